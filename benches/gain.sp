grovemix conversion gain
* both carriers at a 10 MHz offset, at -10 MHz of z1 and z2
.param tone_a_hz=560e6 tone_b_hz=860e6
.param release=1n iref_start=50u ramp=1n stop=150n
.include branch_rig.sp
.include branch_window.sp
.end
