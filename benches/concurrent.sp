grovemix concurrent carriers
* 560 MHz lands at -10 MHz of z1 and 870 MHz at -20 MHz of z2, so every leak has a bin of its own
.param tone_a_hz=560e6 tone_b_hz=870e6
.param release=1n iref_start=50u ramp=1n stop=150n
.include branch_rig.sp
.include branch_window.sp
.end
