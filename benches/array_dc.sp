* grovemix array at the frozen peak code

* supplies
* The array has its own supply and ground sources, so that its nMOS and pMOS currents can be read apart.
VDD vdd 0 {vdd}
VDDA vdda 0 {vdd}
VSSA vssa 0 0

* reference current from the platform
IREF vdd iref 50u
RREF vdd iref 1meg

* blocks
XBIAS iref vbn vbp vcn vcp vmid vcm ibt0 ibt1 ibt2 ibt3 vdd 0 bias
XARRAY gn gp en0 en1 en2 en3 en4 en5 en6 en7 out_ip out_in out_qp out_qn vcn vcp vdda vssa gm_array

* rail decoupling at the array
XCVCN vcn 0 cap_cmim w=115.5u l=115.5u
XCVCP vcp 0 cap_cmim w=163.3u l=163.3u

* TIA bias inputs
XLT0 ibt0 ibt0 vdd vdd sg13_lv_pmos w=10u l=0.4u ng=2
XLT1 ibt1 ibt1 vdd vdd sg13_lv_pmos w=10u l=0.4u ng=2
XLT2 ibt2 ibt2 vdd vdd sg13_lv_pmos w=10u l=0.4u ng=2
XLT3 ibt3 ibt3 vdd vdd sg13_lv_pmos w=10u l=0.4u ng=2

* RF node, 50 ohm source and 50 ohm termination
VRF src 0 dc 0 ac 1
XRS src rf 0 rsil w=5u l=36.6u
XRT rf 0 0 rsil w=5u l=36.6u

* coupling and gate bias
XCCN rf gnc cap_cmim w=81.6u l=81.6u
VIGN gnc gn 0
XCCP rf gpc cap_cmim w=81.6u l=81.6u
VIGP gpc gp 0
XRBN vbn gn 0 rsil w=0.5u l=733u
XRBP vbp gp 0 rsil w=0.5u l=733u

* LNTA outputs held at VMID
XRDIP out_ip vmid 0 rsil w=1u l=147u
XRDIN out_in vmid 0 rsil w=1u l=147u
XRDQP out_qp vmid 0 rsil w=1u l=147u
XRDQN out_qn vmid 0 rsil w=1u l=147u

* short-circuit output current at RF
* Each output sees 20 pF (11 ohm at 700 MHz), so the cell current, not R_DC, takes the AC.
VMIP out_ip mip 0
XCMIP mip 0 cap_cmim w=115.5u l=115.5u
VMIN out_in min 0
XCMIN min 0 cap_cmim w=115.5u l=115.5u

* peak code: I_P_A and I_P_B asserted
XE0 en0 ei0 vdd 0 sg13g2_buf_4
XE1 en1 ei1 vdd 0 sg13g2_buf_4
XE2 en2 ei2 vdd 0 sg13g2_buf_4
XE3 en3 ei3 vdd 0 sg13g2_buf_4
XE4 en4 ei4 vdd 0 sg13g2_buf_4
XE5 en5 ei5 vdd 0 sg13g2_buf_4
XE6 en6 ei6 vdd 0 sg13g2_buf_4
XE7 en7 ei7 vdd 0 sg13g2_buf_4
VE0 ei0 0 {vdd}
VE1 ei1 0 {vdd}
VE2 ei2 0 0
VE3 ei3 0 0
VE4 ei4 0 0
VE5 ei5 0 0
VE6 ei6 0 0
VE7 ei7 0 0

.control
set num_threads=1
save all
op

* print bias levels
let vbn_v = v(vbn)
let vbp_v = v(vbp)
let vcn_v = v(vcn)
let vcp_v = v(vcp)
let vmid_v = v(vmid)
let vcm_v = v(vcm)
echo "vbn_v = $&vbn_v"
echo "vbp_v = $&vbp_v"
echo "vcn_v = $&vcn_v"
echo "vcp_v = $&vcp_v"
echo "vmid_v = $&vmid_v"
echo "vcm_v = $&vcm_v"

* print LNTA output levels
let out_ip_v = v(out_ip)
let out_in_v = v(out_in)
let out_qp_v = v(out_qp)
let out_qn_v = v(out_qn)
echo "out_ip_v = $&out_ip_v"
echo "out_in_v = $&out_in_v"
echo "out_qp_v = $&out_qp_v"
echo "out_qn_v = $&out_qn_v"

* compare pMOS and nMOS currents of the enabled half
let in_tot = i(vssa)
let ip_tot = -i(vdda)
let cell_ma = in_tot / 7 * 1e3
let imbalance_pct = (ip_tot - in_tot) / in_tot * 100
echo "cell_ma = $&cell_ma"
echo "imbalance_pct = $&imbalance_pct"

* take G_m and input capacitance at 700 MHz
ac lin 1 700e6 700e6
let vgate = (v(gn) + v(gp)) / 2
let gm_pk_ms = abs((i(vmip) - i(vmin)) / vgate) * 1e3
let cin_pf = (imag(i(vign) / v(gn)) + imag(i(vigp) / v(gp))) / (2 * pi * 700e6) * 1e12
let gm_pk = real(gm_pk_ms)
let cin = real(cin_pf)
echo "gm_pk_ms = $&gm_pk"
echo "cin_pf = $&cin"
.endc

.end
