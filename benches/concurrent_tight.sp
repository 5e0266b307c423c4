grovemix concurrent carriers at a tenfold tighter reltol
* the concurrent bench again; this .options line comes after the configuration's and wins
.options reltol=3e-5
.param tone_a_hz=560e6 tone_b_hz=870e6
.param release=1n iref_start=50u ramp=1n stop=150n
.include branch_rig.sp
.include branch_window.sp
.end
