grovemix array I/Q balance over the eight frozen codes

* supplies and reference current from the platform
VDD vdd 0 {vdd}
IREF vdd iref 50u
RREF vdd iref 1meg

* bias and array; the bias block is not drawn, so the array's configuration takes it from its schematic
.include ../circuits/bias.spice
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
XRGN gn vbn 0 rsil w=0.5u l=714u
XRGP gp vbp 0 rsil w=0.5u l=714u

* LNTA outputs held at VMID by R_DC
XRDIP out_ip vmid 0 rsil w=1u l=142u
XRDIN out_in vmid 0 rsil w=1u l=142u
XRDQP out_qp vmid 0 rsil w=1u l=142u
XRDQN out_qn vmid 0 rsil w=1u l=142u

* output current through each C_AC into an AC ground
* The mixer and TIA input are taken as a short, so the probes read the cells' own current.
VMIP mip 0 0
XCIP out_ip mip cap_cmim w=82u l=82u
VMIN min 0 0
XCIN out_in min cap_cmim w=82u l=82u
VMQP mqp 0 0
XCQP out_qp mqp cap_cmim w=82u l=82u
VMQN mqn 0 0
XCQN out_qn mqn cap_cmim w=82u l=82u

* estimated wire loads of the branch
CWRF rf 0 50f
CWGN gn 0 30f
CWGP gp 0 30f
CWIP out_ip 0 40f
CWIN out_in 0 40f
CWQP out_qp 0 40f
CWQN out_qn 0 40f
CWE0 en0 0 20f
CWE1 en1 0 20f
CWE2 en2 0 20f
CWE3 en3 0 20f
CWE4 en4 0 20f
CWE5 en5 0 20f
CWE6 en6 0 20f
CWE7 en7 0 20f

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
