grovemix array I/Q balance over the eight frozen codes

* supplies and reference current from the platform
VDD vdd 0 {vdd}
IREF vdd iref 50u
RREF vdd iref 1meg

* bias and array; the other blocks are not drawn, so the array's configuration takes them from their schematics
.include ../circuits/bias.spice
.include ../circuits/mixer.spice
XBIAS iref vbn vbp vcn vcp vmid vcm ibt0 ibt1 ibt2 ibt3 vdd 0 bias
XARRAY gn gp en0 en1 en2 en3 en4 en5 en6 en7 out_ip out_in out_qp out_qn vcn vcp vdd 0 gm_array
XDCN vcn 0 cap_cmim w=115u l=115u
XDCP vdd vcp cap_cmim w=163u l=163u

* TIA bias sinks, each into the diode of its TIA
XLT0 ibt0 ibt0 vdd vdd sg13_lv_pmos w=5u l=0.4u
XLT1 ibt1 ibt1 vdd vdd sg13_lv_pmos w=5u l=0.4u
XLT2 ibt2 ibt2 vdd vdd sg13_lv_pmos w=5u l=0.4u
XLT3 ibt3 ibt3 vdd vdd sg13_lv_pmos w=5u l=0.4u

* RF node from 50 ohm into the 50 ohm termination
VRF src 0 dc 0 ac 1
XRS src rf 0 rsil w=5u l=36.6u
XRT rf 0 0 rsil w=5u l=36.6u

* coupling and gate bias, as in the branch
XCCN rf gn cap_cmim w=100u l=100u
XCCP rf gp cap_cmim w=73u l=73u
XRGN gn vbn 0 rsil w=0.5u l=357u
XRGP gp vbp 0 rsil w=0.5u l=357u

* LNTA outputs held at VMID by R_DC
XRDIP out_ip vmid 0 rsil w=1u l=142u
XRDIN out_in vmid 0 rsil w=1u l=142u
XRDQP out_qp vmid 0 rsil w=1u l=142u
XRDQN out_qn vmid 0 rsil w=1u l=142u

* mixer side of every output: C_AC, a probe, then the mixer with its LO0 switches held on
* A frozen LO makes the load of one LO phase, the product's load at 700 MHz while that phase is on.
* The TIA inputs are virtual grounds at 700 MHz behind C_BB, so each baseband node is held at VCM
* through 1 kohm and grounded for RF by 5 pF.
XCIP out_ip cip cap_cmim w=82u l=82u
VMIP cip mix_ip 0
XCIN out_in cin cap_cmim w=82u l=82u
VMIN cin mix_in 0
XCQP out_qp cqp cap_cmim w=82u l=82u
VMQP cqp mix_qp 0
XCQN out_qn cqn cap_cmim w=82u l=82u
VMQN cqn mix_qn 0
XMIXI mix_ip mix_in vdd 0 0 0 ii_ip ii_in iq_ip iq_in 0 mixer
XMIXQ mix_qp mix_qn vdd 0 0 0 qi_ip qi_in qq_ip qq_in 0 mixer
XVG1 ii_ip 0 cap_cmim w=36u l=36u
XVR1 ii_ip vcm 0 rsil w=1u l=142u
XVG2 ii_in 0 cap_cmim w=36u l=36u
XVR2 ii_in vcm 0 rsil w=1u l=142u
XVG3 iq_ip 0 cap_cmim w=36u l=36u
XVR3 iq_ip vcm 0 rsil w=1u l=142u
XVG4 iq_in 0 cap_cmim w=36u l=36u
XVR4 iq_in vcm 0 rsil w=1u l=142u
XVG5 qi_ip 0 cap_cmim w=36u l=36u
XVR5 qi_ip vcm 0 rsil w=1u l=142u
XVG6 qi_in 0 cap_cmim w=36u l=36u
XVR6 qi_in vcm 0 rsil w=1u l=142u
XVG7 qq_ip 0 cap_cmim w=36u l=36u
XVR7 qq_ip vcm 0 rsil w=1u l=142u
XVG8 qq_in 0 cap_cmim w=36u l=36u
XVR8 qq_in vcm 0 rsil w=1u l=142u

* estimated wire load of the RF node, which is not drawn
CWRF rf 0 50f

* enables through the sequencer's kit output buffers, all off until a code is set
XE0 en0 ei0 vdd 0 sg13g2_buf_4
XE1 en1 ei1 vdd 0 sg13g2_buf_4
XE2 en2 ei2 vdd 0 sg13g2_buf_4
XE3 en3 ei3 vdd 0 sg13g2_buf_4
XE4 en4 ei4 vdd 0 sg13g2_buf_4
XE5 en5 ei5 vdd 0 sg13g2_buf_4
XE6 en6 ei6 vdd 0 sg13g2_buf_4
XE7 en7 ei7 vdd 0 sg13g2_buf_4
VE0 ei0 0 0
VE1 ei1 0 0
VE2 ei2 0 0
VE3 ei3 0 0
VE4 ei4 0 0
VE5 ei5 0 0
VE6 ei6 0 0
VE7 ei7 0 0

.control
set num_threads=1
set wr_singlescale
set appendwrite
op
let vdd_level = v(vdd)

* enables of each code, EN0 first
* I weight +7 +5 0 -5 -7 -5 0 +5, Q the same two codes later. The table lives in the
* const plot, because every analysis makes a new current plot.
setplot const
let supply = op1.vdd_level
let table = vector(64)*0
let table[0] = 1
let table[1] = 1
let table[8] = 1
let table[12] = 1
let table[20] = 1
let table[21] = 1
let table[26] = 1
let table[28] = 1
let table[34] = 1
let table[35] = 1
let table[42] = 1
let table[46] = 1
let table[54] = 1
let table[55] = 1
let table[56] = 1
let table[62] = 1
setplot op1

* set each code, then take the op and the 700 MHz response
echo "frequency row i_re i_im q_re q_im rf_re rf_im gate_re gate_im" > gains.txt
foreach code 0 1 2 3 4 5 6 7
  foreach line 0 1 2 3 4 5 6 7
    let level = const.supply*const.table[8*$code + $line]
    alter @ve$line[dc] = $&level
  end
  op
  let out_ip_v = v(out_ip)
  let out_qp_v = v(out_qp)
  echo "code $code: out_ip at $&out_ip_v V, out_qp at $&out_qp_v V"
  ac lin 1 700e6 700e6
  let row = $code
  let lnta_i = i(vmip) - i(vmin)
  let lnta_q = i(vmqp) - i(vmqn)
  let gate = (v(gn) + v(gp))/2
  wrdata gains.txt row lnta_i lnta_q v(rf) gate
end
.endc

.end
