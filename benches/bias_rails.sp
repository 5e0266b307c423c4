* grovemix bias rails under the running sine sequence

* supplies
* The TIA stand-ins and the enable drivers have their own sources, so that power_mw holds only bias and array.
VDD vdd 0 {vdd}
VDDT vddt 0 {vdd}
VDDL vddl 0 {vdd}

* reference current from the platform
IREF vdd iref 50u
RREF vdd iref 1meg

* blocks
XBIAS iref vbn vbp vcn vcp vmid vcm ibt0 ibt1 ibt2 ibt3 vdd 0 bias
XARRAY gn gp en0 en1 en2 en3 en4 en5 en6 en7 out_ip out_in out_qp out_qn vcn vcp vdd 0 gm_array

* rail decoupling at the array
XCVCN vcn 0 cap_cmim w=115u l=115u
XCVCP vdd vcp cap_cmim w=163u l=163u

* TIA bias inputs
XLT0 ibt0 ibt0 vddt vddt sg13_lv_pmos w=10u l=0.4u ng=2
XLT1 ibt1 ibt1 vddt vddt sg13_lv_pmos w=10u l=0.4u ng=2
XLT2 ibt2 ibt2 vddt vddt sg13_lv_pmos w=10u l=0.4u ng=2
XLT3 ibt3 ibt3 vddt vddt sg13_lv_pmos w=10u l=0.4u ng=2

* quiet RF node, 50 ohm source and 50 ohm termination in parallel
XRRF rf 0 0 rsil w=5u l=18.3u

* coupling and gate bias
XCCN rf gn cap_cmim w=100u l=100u
XCCP rf gp cap_cmim w=73u l=73u
XRBN vbn gn 0 rsil w=0.5u l=357u
XRBP vbp gp 0 rsil w=0.5u l=357u

* LNTA outputs: R_DC to VMID, C_AC into a mixer and TIA stand-in
XRDIP out_ip vmid 0 rsil w=1u l=142u
XRDIN out_in vmid 0 rsil w=1u l=142u
XRDQP out_qp vmid 0 rsil w=1u l=142u
XRDQN out_qn vmid 0 rsil w=1u l=142u
XCAIP out_ip mip cap_cmim w=82u l=82u
XCAIN out_in min cap_cmim w=82u l=82u
XCAQP out_qp mqp cap_cmim w=82u l=82u
XCAQN out_qn mqn cap_cmim w=82u l=82u
XRMIP mip 0 0 rsil w=2u l=14.7u
XRMIN min 0 0 rsil w=2u l=14.7u
XRMQP mqp 0 0 rsil w=2u l=14.7u
XRMQN mqn 0 0 rsil w=2u l=14.7u

* enable drivers
XE0 en0 ei0 vddl 0 sg13g2_buf_4
XE1 en1 ei1 vddl 0 sg13g2_buf_4
XE2 en2 ei2 vddl 0 sg13g2_buf_4
XE3 en3 ei3 vddl 0 sg13g2_buf_4
XE4 en4 ei4 vddl 0 sg13g2_buf_4
XE5 en5 ei5 vddl 0 sg13g2_buf_4
XE6 en6 ei6 vddl 0 sg13g2_buf_4
XE7 en7 ei7 vddl 0 sg13g2_buf_4

* play the eight codes at 1.2 GHz, code 0 starting at 1 ns
* Each window is three codes (group A) or one code (group B) long, less one 30 ps edge.
VE0 ei0 0 pulse(0 {vdd} 6.8333n 30p 30p 2.47n 6.6667n)
VE1 ei1 0 pulse(0 {vdd} 1n 30p 30p 0.8033n 6.6667n)
VE2 ei2 0 pulse(0 {vdd} 3.5n 30p 30p 2.47n 6.6667n)
VE3 ei3 0 pulse(0 {vdd} 4.3333n 30p 30p 0.8033n 6.6667n)
VE4 ei4 0 pulse(0 {vdd} 1.8333n 30p 30p 2.47n 6.6667n)
VE5 ei5 0 pulse(0 {vdd} 2.6667n 30p 30p 0.8033n 6.6667n)
VE6 ei6 0 pulse(0 {vdd} 5.1667n 30p 30p 2.47n 6.6667n)
VE7 ei7 0 pulse(0 {vdd} 6n 30p 30p 0.8033n 6.6667n)

.control
set num_threads=1
save v(vdd) v(vcn) v(vcp) v(vmid) v(vcm) v(vbn) v(vbp) i(vdd) v(out_ip) v(out_in)
tran 10p 114.33n 0 20p

* measure ripple over three IF periods after fourteen periods of settling
* The operating point is taken with every cell off, and the rails take tens of ns to reach their running levels.
meas tran vcn_max max v(vcn) from=94.33n to=114.33n
meas tran vcn_min min v(vcn) from=94.33n to=114.33n
meas tran vcp_max max v(vcp) from=94.33n to=114.33n
meas tran vcp_min min v(vcp) from=94.33n to=114.33n
meas tran vmid_max max v(vmid) from=94.33n to=114.33n
meas tran vmid_min min v(vmid) from=94.33n to=114.33n
meas tran vcn_avg avg v(vcn) from=94.33n to=114.33n
meas tran vcp_avg avg v(vcp) from=94.33n to=114.33n
meas tran vmid_avg avg v(vmid) from=94.33n to=114.33n
* drift of VMID and the rails, first against last IF period of the window
meas tran vmid_first avg v(vmid) from=94.33n to=101n
meas tran vmid_last avg v(vmid) from=107.67n to=114.33n
meas tran vcn_first avg v(vcn) from=94.33n to=101n
meas tran vcn_last avg v(vcn) from=107.67n to=114.33n
meas tran vcp_first avg v(vcp) from=94.33n to=101n
meas tran vcp_last avg v(vcp) from=107.67n to=114.33n
meas tran vcm_avg avg v(vcm) from=94.33n to=114.33n
meas tran vcm_max max v(vcm) from=94.33n to=114.33n
meas tran vcm_min min v(vcm) from=94.33n to=114.33n
meas tran idd_avg avg i(vdd) from=94.33n to=114.33n

* shift of each level from the idle operating point to the running mean
* The gate-bias networks follow VBN and VBP with a time constant of about 150 ns, so a shift here is a
* slow drift in every whole-branch run.
meas tran vcn_idle find v(vcn) at=0.5n
meas tran vcp_idle find v(vcp) at=0.5n
meas tran vbn_idle find v(vbn) at=0.5n
meas tran vbp_idle find v(vbp) at=0.5n
meas tran vbn_avg avg v(vbn) from=94.33n to=114.33n
meas tran vbp_avg avg v(vbp) from=94.33n to=114.33n
meas tran vdd_avg avg v(vdd) from=94.33n to=114.33n

* print figures
let vcn_ripple_mv = (vcn_max - vcn_min) * 1e3
let vcp_ripple_mv = (vcp_max - vcp_min) * 1e3
let vmid_ripple_mv = (vmid_max - vmid_min) * 1e3
let vcm_ripple_mv = (vcm_max - vcm_min) * 1e3
let power_mw = -idd_avg * vdd_avg * 1e3
echo "vcn_ripple_mv = $&vcn_ripple_mv"
echo "vcp_ripple_mv = $&vcp_ripple_mv"
echo "vmid_ripple_mv = $&vmid_ripple_mv"
echo "vcn_v = $&vcn_avg"
echo "vcp_v = $&vcp_avg"
echo "vmid_v = $&vmid_avg"
echo "vcm_v = $&vcm_avg"
echo "vcm_ripple_mv = $&vcm_ripple_mv"
let vmid_drift_mv = (vmid_last - vmid_first) * 1e3
let vcn_drift_mv = (vcn_last - vcn_first) * 1e3
let vcp_drift_mv = (vcp_last - vcp_first) * 1e3
echo "vmid_drift_mv = $&vmid_drift_mv"
echo "vcn_drift_mv = $&vcn_drift_mv"
echo "vcp_drift_mv = $&vcp_drift_mv"
echo "power_mw = $&power_mw"
let vcn_shift_mv = (vcn_avg - vcn_idle) * 1e3
let vcp_shift_mv = (vcp_avg - vcp_idle) * 1e3
let vbn_shift_mv = (vbn_avg - vbn_idle) * 1e3
let vbp_shift_mv = (vbp_avg - vbp_idle) * 1e3
echo "vcn_shift_mv = $&vcn_shift_mv"
echo "vcp_shift_mv = $&vcp_shift_mv"
echo "vbn_shift_mv = $&vbn_shift_mv"
echo "vbp_shift_mv = $&vbp_shift_mv"
.endc

.end
