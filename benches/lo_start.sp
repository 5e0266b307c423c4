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

* generator, both mixers and the bias, on the ramped supply
.include lo_rig.sp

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
