* whole-branch rig
.include ../circuits/grovemix.spice

xdut rf ckp ckn iref en0 en1 en2 en3 en4 en5 en6 en7
+ bb_ii_p bb_ii_n bb_iq_p bb_iq_n bb_qi_p bb_qi_n bb_qq_p bb_qq_n vdd 0 grovemix

* two tones of -40 dBm available from 50 ohm, into the 50 ohm termination
vtone_a tone_a 0 sin(0 6.3246m {tone_a_hz})
vtone_b tone_b tone_a sin(0 6.3246m {tone_b_hz})
rsource tone_b rf 50
rterm rf 0 50

* 1.4 GHz differential clock through 50 ohm
vckp ckp_source 0 pulse(0 {vdd} 0 30p 30p 327.143p 714.286p)
vckn ckn_source 0 pulse({vdd} 0 0 30p 30p 327.143p 714.286p)
rckp ckp_source ckp 50
rckn ckn_source ckn 50

* reference current with finite output resistance
iref vdd iref pwl(0 {iref_start} {ramp} 50u)
rref vdd iref 1meg

* sequencer RTL at 1.2 GHz
vclk clk_source 0 pulse(0 {vdd} 0.2n 30p 30p 386.667p 833.333p)
rclk clk_source clk 50
vrst rst_n 0 pwl(0 0 {release} 0 {release+3e-11} {vdd})
vfreeze test_freeze 0 0
vcode test_code 0 0
aseq_in [clk rst_n test_freeze test_code test_code test_code] [d_clk d_rst_n d_freeze d_code2 d_code1 d_code0] seq_in
.model seq_in adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)
aseq [d_clk d_rst_n d_freeze d_code2 d_code1 d_code0] [d_en7 d_en6 d_en5 d_en4 d_en3 d_en2 d_en1 d_en0] seq_rtl
.model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer.vvp"]
aseq_out [d_en7 d_en6 d_en5 d_en4 d_en3 d_en2 d_en1 d_en0] [q7 q6 q5 q4 q3 q2 q1 q0] seq_out
.model seq_out dac_bridge(out_low=0 out_high={vdd} out_undef=0 t_rise=30p t_fall=30p)

* kit output buffers in place of the sequencer's routed output stage, fed by a source that follows VDD
* (and its ramp) but is not counted: the gain bench counts the routed stage from benches/sequencer_power.sp
estand vdd_stand 0 vdd 0 1
xbuf0 en0 q0 vdd_stand 0 sg13g2_buf_4
xbuf1 en1 q1 vdd_stand 0 sg13g2_buf_4
xbuf2 en2 q2 vdd_stand 0 sg13g2_buf_4
xbuf3 en3 q3 vdd_stand 0 sg13g2_buf_4
xbuf4 en4 q4 vdd_stand 0 sg13g2_buf_4
xbuf5 en5 q5 vdd_stand 0 sg13g2_buf_4
xbuf6 en6 q6 vdd_stand 0 sg13g2_buf_4
xbuf7 en7 q7 vdd_stand 0 sg13g2_buf_4

* next stage, 100 fF on every output
xload_ii_p bb_ii_p 0 cap_cmim w=8u l=8u
xload_ii_n bb_ii_n 0 cap_cmim w=8u l=8u
xload_iq_p bb_iq_p 0 cap_cmim w=8u l=8u
xload_iq_n bb_iq_n 0 cap_cmim w=8u l=8u
xload_qi_p bb_qi_p 0 cap_cmim w=8u l=8u
xload_qi_n bb_qi_n 0 cap_cmim w=8u l=8u
xload_qq_p bb_qq_p 0 cap_cmim w=8u l=8u
xload_qq_n bb_qq_n 0 cap_cmim w=8u l=8u
