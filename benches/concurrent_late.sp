grovemix concurrent carriers, window moved 50 ns later
* the concurrent bench, run 50 ns longer so that its figures can also be taken from 100 to 200 ns
.param tone_a_hz=560e6 tone_b_hz=870e6
.param release=1n iref_start=50u ramp=1n stop=200n
.include branch_rig.sp
.include branch_window.sp
.end
