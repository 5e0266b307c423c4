* Four-phase passive mixer

.subckt mixer IN_P IN_N LO0 LO90 LO180 LO270 BBI_P BBI_N BBQ_P BBQ_N VSS

* switch the I outputs
* 40 um gives 43 ohm at slow_cold with the channel at 0.25 V, under the 50 ohm budget with
* room for mismatch. Every micron more costs lo_gen drive power.
XM0P BBI_P LO0 IN_P VSS sg13_lv_nmos w=40u l=0.13u ng=8 $ R_on 43 ohm at slow_cold
XM0N BBI_N LO0 IN_N VSS sg13_lv_nmos w=40u l=0.13u ng=8 $ same as XM0P
XM180P BBI_N LO180 IN_P VSS sg13_lv_nmos w=40u l=0.13u ng=8 $ same as XM0P
XM180N BBI_P LO180 IN_N VSS sg13_lv_nmos w=40u l=0.13u ng=8 $ same as XM0P

* switch the Q outputs
XM90P BBQ_P LO90 IN_P VSS sg13_lv_nmos w=40u l=0.13u ng=8 $ same as XM0P
XM90N BBQ_N LO90 IN_N VSS sg13_lv_nmos w=40u l=0.13u ng=8 $ same as XM0P
XM270P BBQ_N LO270 IN_P VSS sg13_lv_nmos w=40u l=0.13u ng=8 $ same as XM0P
XM270N BBQ_P LO270 IN_N VSS sg13_lv_nmos w=40u l=0.13u ng=8 $ same as XM0P
.ends mixer
