grovemix harmonic folding
* 560 MHz lands at -10 MHz of z1, and 660 MHz, folded by the ninth IF harmonic, at +10 MHz
.param tone_a_hz=560e6 tone_b_hz=660e6
.param release=1n iref_start=50u ramp=1n stop=150n
.include branch_rig.sp
.include branch_window.sp
.end
