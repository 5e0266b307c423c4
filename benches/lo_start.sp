LO generator start-up from a supply ramp with the clock running
* no .ic or .nodeset: every node starts from the operating point with the supply at zero

.param tck={1/1.4e9}
.param ramp=1n follow=1

* supply ramp
VDD vdd 0 pwl(0 0 {ramp} {vdd})

* differential 1.4 GHz clock through 50 ohm, 30 ps edges, at full level or following the supply
VCKU ck_unit 0 pulse(0 1 100p 30p 30p {tck/2-30p} {tck})
BCKP ckp_src 0 v = v(ck_unit)*({follow}*v(vdd) + (1-{follow})*{vdd})
BCKN ckn_src 0 v = (1-v(ck_unit))*({follow}*v(vdd) + (1-{follow})*{vdd})
RGP ckp_src CKP 50
RGN ckn_src CKN 50

* reference current and bias on the same supply
IREF vdd iref 50u
RREF vdd iref 1meg
XBIAS iref vbn vbp vcn vcp vmid vcm ibt0 ibt1 ibt2 ibt3 vdd 0 bias

* TIA bias sinks, each into the diode of its TIA
XLT0 ibt0 ibt0 vdd vdd sg13_lv_pmos w=5u l=0.4u
XLT1 ibt1 ibt1 vdd vdd sg13_lv_pmos w=5u l=0.4u
XLT2 ibt2 ibt2 vdd vdd sg13_lv_pmos w=5u l=0.4u
XLT3 ibt3 ibt3 vdd vdd sg13_lv_pmos w=5u l=0.4u

* generator, 10 fF of wire on each phase
XLO CKP CKN LO0 LO90 LO180 LO270 vdd 0 lo_gen
CW0 LO0 0 10f
CW90 LO90 0 10f
CW180 LO180 0 10f
CW270 LO270 0 10f

* both mixers as the load
XMIXI in_ip in_in LO0 LO90 LO180 LO270 bb_iip bb_iin bb_iqp bb_iqn 0 mixer
XMIXQ in_qp in_qn LO0 LO90 LO180 LO270 bb_qip bb_qin bb_qqp bb_qqn 0 mixer

* hold every mixer terminal at VCM, as C_AC and the TIA virtual grounds do
XRH1 in_ip vcm 0 rsil w=1u l=40u
XRH2 in_in vcm 0 rsil w=1u l=40u
XRH3 bb_iip vcm 0 rsil w=1u l=40u
XRH4 bb_iin vcm 0 rsil w=1u l=40u
XRH5 bb_iqp vcm 0 rsil w=1u l=40u
XRH6 bb_iqn vcm 0 rsil w=1u l=40u
XRH7 in_qp vcm 0 rsil w=1u l=40u
XRH8 in_qn vcm 0 rsil w=1u l=40u
XRH9 bb_qip vcm 0 rsil w=1u l=40u
XRH10 bb_qin vcm 0 rsil w=1u l=40u
XRH11 bb_qqp vcm 0 rsil w=1u l=40u
XRH12 bb_qqn vcm 0 rsil w=1u l=40u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save LO0 LO90 LO180 LO270 vdd

* start three times, keeping the 30 ns after each ramp
* fast ramp with the clock following the supply
alterparam ramp=1n
alterparam follow=1
reset
tran 20p 31n 1n
wrdata lo_start_1.txt v(vdd) v(LO0) v(LO90) v(LO180) v(LO270)

* slow ramp with the clock following the supply
alterparam ramp=300n
alterparam follow=1
reset
tran 20p 330n 300n
wrdata lo_start_2.txt v(vdd) v(LO0) v(LO90) v(LO180) v(LO270)

* 10 ns ramp with the clock at full level from the start
alterparam ramp=10n
alterparam follow=0
reset
tran 20p 40n 10n
wrdata lo_start_3.txt v(vdd) v(LO0) v(LO90) v(LO180) v(LO270)
.endc

.end
