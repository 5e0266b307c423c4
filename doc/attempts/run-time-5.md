# Run time, attempt 5

Change: reltol 6e-4 in place of 3e-4, halfway to the 1e-3 of attempt 2.

Figure: 73,271 Newton iterations against 92,114 (20% fewer), 16,746 accepted and 3,469 rejected time
points. sbr_db moved from 34.08 to 34.12 dB and sir_db from 34.61 to 34.64 dB, but spur_db from 9.62
to 10.38 dB. Not kept, because the spur moves by 0.76 dB, outside the 0.3 dB bound.

The move is of the size of the 0.75 dB that sbr_db moved between reltol 3e-4 and 3e-5 on the
schematic (`make reltol`), so the present tolerance already leaves about this much numerical error in
the whole-branch figures.

Run: the concurrent bench's slow_cold deck from a CI build (extracted array), run by hand with only
the options line changed, as in attempt 3.
