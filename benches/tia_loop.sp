TIA loop gain

* mixer side of one TIA input: switch held on, C_AC, R_DC to VMID, wire
.subckt tia_source IN VMID VDD VSS
XSW IN VDD SW VSS sg13_lv_nmos w=40u l=0.13u ng=8
XCAC SW LNTA cap_cmim w=81.6u l=81.6u
XRDC LNTA VMID VSS rsil w=2u l=287u
XCW IN VSS cap_cmim w=8u l=8u
.ends tia_source

* supplies and platform reference
VDD vdd 0 {vdd}
VBENCH vbench 0 {vdd}
IREF vbench iref 50u
RREF vbench iref 1meg

* VMID, VCM and TIA bias currents from the bias block
XBIAS iref vbn vbp vcn vcp vmid vcm ibt0 ibt1 ibt2 ibt3 vbench 0 bias

* load the unused TIA bias outputs as the other TIAs do
XLT2 ibt2 ibt2 vbench vbench sg13_lv_pmos w=10u l=0.4u ng=2
XLT3 ibt3 ibt3 vbench vbench sg13_lv_pmos w=10u l=0.4u ng=2

* pass 100 uA through one switch held on, for its resistance at VCM
IRONIN 0 ron_in 100u
IRONOUT ron_out 0 100u
XRH ron_out vcm 0 rsil w=1u l=40u
XRON ron_in vbench ron_out 0 sg13_lv_nmos w=40u l=0.13u ng=8

* closed-loop TIA for the supply current
XSCP icp vmid vbench 0 tia_source
XSCN icn vmid vbench 0 tia_source
XCL icp icn ocp ocn vcm ibt0 vdd 0 tia
XLCP ocp 0 cap_cmim w=8u l=8u
XLCN ocn 0 cap_cmim w=8u l=8u

* TIA of the same parts with both loops opened by probes
XSLP inp vmid vbench 0 tia_source
XSLN inn vmid vbench 0 tia_source
XAMP inp inn ap an cmcy ibt1 vbench 0 tia_amp
XCMFB ap an vcm cmcx ibt1 vbench 0 tia_cmfb
XFBP fp inp 0 tia_feedback
XFBN fn inn 0 tia_feedback
XLP ap 0 cap_cmim w=8u l=8u
XLN an 0 cap_cmim w=8u l=8u

* differential probes between the amplifier outputs and the feedback network
VPP fp ap dc 0 ac 0
VPN fn an dc 0 ac 0
IPP 0 ap dc 0 ac 0
IPN 0 an dc 0 ac 0

* common-mode probe between the CMFB output and the pull-down gates
VPC cmcy cmcx dc 0 ac 0
IPC 0 cmcx dc 0 ac 0

* start the operating point near VCM, because from zero it needs the transient fallback at slow_cold with res wcs
.nodeset v(ocp)=0.25 v(ocn)=0.25 v(icp)=0.25 v(icn)=0.25 v(ap)=0.25 v(an)=0.25 v(inp)=0.25 v(inn)=0.25

.control
set num_threads=1
op
let itia_ma = -1000*i(vdd)
let vcm_v = v(vcm)
let r_on_ohm = (v(ron_in) - v(ron_out))/100u
print itia_ma vcm_v r_on_ohm

* differential, voltage then current injection
alter @vpp[acmag] = 1
alter @vpn[acmag] = 1
alter @vpn[acphase] = 180
ac dec 40 1k 10g
alter @vpp[acmag] = 0
alter @vpn[acmag] = 0
alter @ipp[acmag] = 1
alter @ipn[acmag] = 1
alter @ipn[acphase] = 180
ac dec 40 1k 10g
alter @ipp[acmag] = 0
alter @ipn[acmag] = 0

* common mode, voltage then current injection
alter @vpc[acmag] = 1
ac dec 40 1k 10g
alter @vpc[acmag] = 0
alter @ipc[acmag] = 1
ac dec 40 1k 10g

* combine the injections into the return ratio
let tv = -(ac1.v(ap) - ac1.v(an)) / (ac1.v(fp) - ac1.v(fn))
let iy = -ac2.i(vpp) + ac2.i(vpn)
let ti = (2 - iy) / iy
let t = (tv*ti - 1) / (tv + ti + 2)
let tcv = -ac3.v(cmcx) / ac3.v(cmcy)
let icy = -ac4.i(vpc)
let tci = (1 - icy) / icy
let tc = (tcv*tci - 1) / (tcv + tci + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
let tcdb = db(tc)
let tcph = 180/pi*cph(tc)

* margins at the unity-gain crossings
meas ac ugf_hz when tdb=0 fall=1
meas ac ph_ugf find tph at=ugf_hz
meas ac cm_ugf_hz when tcdb=0 fall=1
meas ac cm_ph_ugf find tcph at=cm_ugf_hz
meas ac lg_10mhz_db find tdb at=10e6
meas ac dc_loop_db find tdb at=1e3
meas ac cm_dc_loop_db find tcdb at=1e3
* The unwrapped phase can pass +180 on its way to the crossing, so fold it into -180..180 first.
let ph_wrapped = ph_ugf - 360*floor((ph_ugf + 180)/360)
let cm_ph_wrapped = cm_ph_ugf - 360*floor((cm_ph_ugf + 180)/360)
let pm_deg = 180 - abs(ph_wrapped)
let cm_pm_deg = 180 - abs(cm_ph_wrapped)
let ugf_mhz = ugf_hz/1e6
let cm_ugf_mhz = cm_ugf_hz/1e6
print pm_deg cm_pm_deg ugf_mhz cm_ugf_mhz lg_10mhz_db dc_loop_db cm_dc_loop_db
.endc

.end
