grovemix model: TIA transimpedance and noise
* Run by the model's block simulations after the corner's header and netlist.

* mixer side of one TIA input at baseband: a switch held on, then the LNTA side as the mixer
* translates it, 2/sinc^2(pi/4) times its impedance at F_LO (zbb_r, zbb_c from the array run)
.subckt model_tia_source IN VDD VSS
CWIN IN VSS 20f
XSW IN VDD MIX VSS sg13_lv_nmos w=40u l=0.13u ng=8
RBB MIX LNTA {zbb_r}
CBB LNTA VSS {zbb_c}
.ends model_tia_source

* supply, reference current and bias
VDD vdd 0 {vdd}
IREF vdd iref 50u
RREF vdd iref 1meg
XBIAS iref vbn vbp vcn vcp vmid vcm ibt0 ibt1 ibt2 ibt3 vdd 0 bias
XLT1 ibt1 ibt1 vdd vdd sg13_lv_pmos w=10u l=0.4u ng=2
XLT2 ibt2 ibt2 vdd vdd sg13_lv_pmos w=10u l=0.4u ng=2
XLT3 ibt3 ibt3 vdd vdd sg13_lv_pmos w=10u l=0.4u ng=2

* one TIA, its source networks and the next stage
XSP ip vdd 0 model_tia_source
XSN in vdd 0 model_tia_source
XTIA ip in op on vcm ibt0 vdd 0 tia
XLP op 0 cap_cmim w=8u l=8u
XLN on 0 cap_cmim w=8u l=8u

* baseband current into the inputs, 1 A into P and out of N
ID in ip dc 0 ac 1

* one switch held on at VCM, 100 uA through it for its resistance
IRONIN 0 ron_in 100u
IRONOUT ron_out 0 100u
XRH ron_out vcm 0 rsil w=1u l=40u
XRON ron_in vdd ron_out 0 sg13_lv_nmos w=40u l=0.13u ng=8

* start from outputs at VCM, away from the state with the input pair off
.nodeset v(op)=0.25 v(on)=0.25

.control
set num_threads=1
set wr_singlescale
op
let r_on_ohm = (v(ron_in) - v(ron_out))/100u
let vcm_v = v(vcm)
echo "r_on_ohm = $&r_on_ohm"
echo "vcm_v = $&vcm_v"

* transimpedance at 10 MHz, differential output over the difference of the input currents
ac lin 1 10e6 10e6
let zt = (v(op) - v(on))/2
set appendwrite
echo "frequency zt_re zt_im" > model_zt.txt
wrdata model_zt.txt zt

* output noise at 10 MHz by contributor
destroy all
op
noise v(op, on) id lin 1 10e6 10e6 1
setplot noise1
set filetype=ascii
unset appendwrite
write model_tia_noise.raw
.endc

.end
