grovemix TIA transimpedance and pair balance

* mixer side of one TIA input: wire, switch held on, C_AC, R_DC to VMID and the LNTA output wire
.subckt tia_gain_source IN MIX VMID VDD VSS
CWIN IN VSS 20f
XSW IN VDD MIX VSS sg13_lv_nmos w=40u l=0.13u ng=8
CWMIX MIX VSS 20f
XCAC MIX LNTA cap_cmim w=82u l=82u
XRDC LNTA VMID VSS rsil w=1u l=142u
CWLNTA LNTA VSS 40f
.ends tia_gain_source

* supply, reference current and bias
VDD vdd 0 {vdd}
IREF vdd iref 50u
RREF vdd iref 1meg
XBIAS iref vbn vbp vcn vcp vmid vcm ibt0 ibt1 ibt2 ibt3 vdd 0 bias

* four TIAs, each with its own two source networks and the next stage on its outputs
XSIIP ii_ip ii_mp vmid vdd 0 tia_gain_source
XSIIN ii_in ii_mn vmid vdd 0 tia_gain_source
XTII ii_ip ii_in ii_op ii_on vcm ibt0 vdd 0 tia
XLIIP ii_op 0 cap_cmim w=8u l=8u
XLIIN ii_on 0 cap_cmim w=8u l=8u

XSIQP iq_ip iq_mp vmid vdd 0 tia_gain_source
XSIQN iq_in iq_mn vmid vdd 0 tia_gain_source
XTIQ iq_ip iq_in iq_op iq_on vcm ibt1 vdd 0 tia
XLIQP iq_op 0 cap_cmim w=8u l=8u
XLIQN iq_on 0 cap_cmim w=8u l=8u

XSQIP qi_ip qi_mp vmid vdd 0 tia_gain_source
XSQIN qi_in qi_mn vmid vdd 0 tia_gain_source
XTQI qi_ip qi_in qi_op qi_on vcm ibt2 vdd 0 tia
XLQIP qi_op 0 cap_cmim w=8u l=8u
XLQIN qi_on 0 cap_cmim w=8u l=8u

XSQQP qq_ip qq_mp vmid vdd 0 tia_gain_source
XSQQN qq_in qq_mn vmid vdd 0 tia_gain_source
XTQQ qq_ip qq_in qq_op qq_on vcm ibt3 vdd 0 tia
XLQQP qq_op 0 cap_cmim w=8u l=8u
XLQQN qq_on 0 cap_cmim w=8u l=8u

* baseband current into the mixer side, 1 A into P and out of N
* It stands for the mixer's converted LNTA current, which reaches this node after C_AC.
IDII ii_mn ii_mp dc 0 ac 1
IDIQ iq_mn iq_mp dc 0 ac 1
IDQI qi_mn qi_mp dc 0 ac 1
IDQQ qq_mn qq_mp dc 0 ac 1

* start from outputs at VCM, away from the state with the input pair off
.nodeset v(ii_op)=0.25 v(ii_on)=0.25 v(iq_op)=0.25 v(iq_on)=0.25 v(qi_op)=0.25 v(qi_on)=0.25 v(qq_op)=0.25 v(qq_on)=0.25

.control
set num_threads=1
set wr_singlescale
op

* check that every output common mode sits at VCM
let vcm_v = v(vcm)
let cm_ii_mv = ((v(ii_op) + v(ii_on))/2 - vcm_v)*1e3
let cm_iq_mv = ((v(iq_op) + v(iq_on))/2 - vcm_v)*1e3
let cm_qi_mv = ((v(qi_op) + v(qi_on))/2 - vcm_v)*1e3
let cm_qq_mv = ((v(qq_op) + v(qq_on))/2 - vcm_v)*1e3
print vcm_v cm_ii_mv cm_iq_mv cm_qi_mv cm_qq_mv

* transimpedance at 10 MHz, differential output over differential input current
ac lin 1 10e6 10e6
let zt_ii = (v(ii_op) - v(ii_on))/2
let zt_iq = (v(iq_op) - v(iq_on))/2
let zt_qi = (v(qi_op) - v(qi_on))/2
let zt_qq = (v(qq_op) - v(qq_on))/2
echo "frequency ii_re ii_im iq_re iq_im qi_re qi_im qq_re qq_im" > transimpedance.txt
set appendwrite
wrdata transimpedance.txt zt_ii zt_iq zt_qi zt_qq
.endc

.end
