# Run time, attempt 4

Change: trapezoidal integration (method=trap) in place of Gear, with the same reltol of 3e-4 and
XSPICE trtol of 7.

Figure: 69,388 Newton iterations against 92,114 (25% fewer), 16,249 accepted and 2,925 rejected time
points against 20,347 and 5,488. sbr_db fell from 34.08 to 31.86 dB, sir_db from 34.61 to 33.25 dB,
and spur_db rose from 9.62 to 10.51 dB. Not kept, because it moves sbr_db by 2.2 dB.

Run: the concurrent bench's slow_cold deck from a CI build (extracted array), run by hand with only
the options line changed, as in attempt 3.
