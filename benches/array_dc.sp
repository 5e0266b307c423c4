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
XCVCN vcn 0 cap_cmim w=115u l=115u
XCVCP vdd vcp cap_cmim w=163u l=163u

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
XCCN rf gnc cap_cmim w=100u l=100u
VIGN gnc gn 0
XCCP rf gpc cap_cmim w=73u l=73u
VIGP gpc gp 0
XRBN vbn gn 0 rsil w=0.5u l=357u
XRBP vbp gp 0 rsil w=0.5u l=357u

* LNTA outputs held at VMID, with the coupling, gate bias and R_DC of the branch
XRDIP out_ip vmid 0 rsil w=1u l=142u
XRDIN out_in vmid 0 rsil w=1u l=142u
XRDQP out_qp vmid 0 rsil w=1u l=142u
XRDQN out_qn vmid 0 rsil w=1u l=142u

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
let vdd_v = v(vdd)
echo "vbn_v = $&vbn_v"
echo "vbp_v = $&vbp_v"
echo "vcn_v = $&vcn_v"
echo "vcp_v = $&vcp_v"
echo "vmid_v = $&vmid_v"
echo "vcm_v = $&vcm_v"
set supply = "$&vdd_v"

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

* LNTA output levels at each frozen code
* The window is 0.30 V from either rail, which is what a cell's stack needs at slow_cold, and is held
* at every corner. The enables are in EN[7:0] order, one row of eight per code, and the results are
* kept in the const plot so that each code's operating point can read them.
set infix = "_code"
set suffix = "_v"
setplot const
compose enables values 1 1 0 0 0 0 0 0 1 0 0 0 1 0 0 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 0 0 1 1 0 0 0 0 0 0 1 0 0 0 1 0 0 0 0 0 0 0 1 1 1 0 0 0 0 0 1 0
let window_low = 0.3
let window_high = $supply - 0.3
let window_margin_v = 1
foreach code 0 1 2 3 4 5 6 7
  foreach line 0 1 2 3 4 5 6 7
    let drive = enables[8*$code + $line] * $supply
    set drive = "$&drive"
    alter ve$line dc = $drive
  end
  op
  set code_plot = "$curplot"
  let found = v(vmid)
  echo "vmid$infix$code$suffix = $&found"
  foreach out out_ip out_in out_qp out_qn
    setplot $code_plot
    let found = v($out)
    echo "$out$infix$code$suffix = $&found"
    set level = "$&found"
    setplot const
    if $level - window_low < window_margin_v
      let window_margin_v = $level - window_low
    end
    if window_high - $level < window_margin_v
      let window_margin_v = window_high - $level
    end
  end
end
echo "window_margin_v = $&window_margin_v"
.endc

.end
