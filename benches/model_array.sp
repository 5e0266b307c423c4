grovemix model: array at the frozen codes
* Run by the model's block simulations after the corner's header and netlist. The mixers hold their
* LO0 switches on, because one LO phase is always on in the product.

* TIA input pair at RF
.subckt model_tia_input INP INN VCM
XCBB INP INN cap_cmim w=55u l=55u
XCFP INP 0 cap_cmim w=44u l=44u
XCFN INN 0 cap_cmim w=44u l=44u
XRP INP VCM 0 rsil w=1u l=142u
XRN INN VCM 0 rsil w=1u l=142u
CWP INP 0 20f
CWN INN 0 20f
.ends model_tia_input

* supplies and reference current from the platform
VDD vdd 0 {vdd}
IREF vdd iref 50u
RREF vdd iref 1meg

* bias and the LNTA pair of the branch
.include ../circuits/grovemix.spice
XBIAS iref vbn vbp vcn vcp vmid vcm ibt0 ibt1 ibt2 ibt3 vdd 0 bias
XLNTA rf vbn vbp vcn vcp vmid en0 en1 en2 en3 en4 en5 en6 en7 out_ip out_in out_qp out_qn vdd 0 lnta

* TIA bias sinks, each into the diode of its TIA
XLT0 ibt0 ibt0 vdd vdd sg13_lv_pmos w=10u l=0.4u ng=2
XLT1 ibt1 ibt1 vdd vdd sg13_lv_pmos w=10u l=0.4u ng=2
XLT2 ibt2 ibt2 vdd vdd sg13_lv_pmos w=10u l=0.4u ng=2
XLT3 ibt3 ibt3 vdd vdd sg13_lv_pmos w=10u l=0.4u ng=2

* RF node from 50 ohm into the 50 ohm termination
VRF src 0 dc 0 ac 1
XRS src rf 0 rsil w=5u l=36.6u
XRT rf 0 0 rsil w=5u l=36.6u
CWRF rf 0 50f

* mixer side of every output: C_AC, a probe, then the mixer with its LO0 switches held on
* Each baseband pair is the TIA's input at RF: C_BB across it and C_F to the output, an AC ground,
* with 1 kohm to VCM in place of the loop at DC.
XCIP out_ip cip cap_cmim w=82u l=82u
VMIP cip mix_ip 0
XCIN out_in cin cap_cmim w=82u l=82u
VMIN cin mix_in 0
XCQP out_qp cqp cap_cmim w=82u l=82u
VMQP cqp mix_qp 0
XCQN out_qn cqn cap_cmim w=82u l=82u
VMQN cqn mix_qn 0
CWIP mix_ip 0 20f
CWIN mix_in 0 20f
CWQP mix_qp 0 20f
CWQN mix_qn 0 20f
XMIXI mix_ip mix_in lo0 0 0 0 ii_ip ii_in iq_ip iq_in 0 mixer
XMIXQ mix_qp mix_qn lo0 0 0 0 qi_ip qi_in qq_ip qq_in 0 mixer
VLO lo0 0 {vdd}
XBII ii_ip ii_in vcm model_tia_input
XBIQ iq_ip iq_in vcm model_tia_input
XBQI qi_ip qi_in vcm model_tia_input
XBQQ qq_ip qq_in vcm model_tia_input

* test current into the mixer side of OUT_IP, for the impedance that the TIAs see through the mixer
IZ 0 mix_ip dc 0 ac 0

* LNTA-I's differential output current as a voltage, for .noise
* A noiseless transresistance of 1 ohm, so that the noise output reads in A/sqrt(Hz).
HNIP nip 0 VMIP 1
HNIN nin 0 VMIN 1

* enables through the sequencer's kit output buffers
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
* I weight +7 +5 0 -5 -7 -5 0 +5, Q the same two codes later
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

* take the response at 560, 710 and 860 MHz at each code
echo "frequency code code_im i_re i_im q_re q_im rf_re rf_im gn_re gn_im gp_re gp_im" > model_array.txt
foreach code 0 1 2 3 4 5 6 7
  foreach line 0 1 2 3 4 5 6 7
    let level = const.supply*const.table[8*$code + $line]
    alter @ve$line[dc] = $&level
  end
  op
  ac lin 3 560e6 860e6
  let code = 0*frequency + $code
  let lnta_i = i(vmip) - i(vmin)
  let lnta_q = i(vmqp) - i(vmqn)
  wrdata model_array.txt code lnta_i lnta_q v(rf) v(xlnta.gn) v(xlnta.gp)
end

* noise of LNTA-I's output current at its peak code, by contributor
* The older plots are dropped so that the noise spectrum is plot noise1.
destroy all
foreach line 0 1 2 3 4 5 6 7
  let level = const.supply*const.table[$line]
  alter @ve$line[dc] = $&level
end
op
noise v(nip, nin) vrf lin 3 560e6 860e6 1
setplot noise1
set filetype=ascii
unset appendwrite
write model_noise.raw

* impedance of OUT_IP's mixer side with the switches off, at the peak code
alter @vrf[acmag] = 0
alter @iz[acmag] = 1
alter @vlo[dc] = 0
op
ac lin 3 560e6 860e6
set appendwrite
echo "frequency z_re z_im" > model_zrf.txt
wrdata model_zrf.txt v(mix_ip)
.endc

.end
