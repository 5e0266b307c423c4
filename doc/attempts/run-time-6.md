# Run time, attempt 6

Change: abstol 1e-10 in place of ngspice's 1e-12, so that the current criterion of Newton's method
stops asking for picoamperes at nodes that carry tens of microamperes.

Figure: 90,461 Newton iterations against 92,114 (2% fewer), 20,320 accepted and 5,471 rejected time
points against 20,347 and 5,488. sbr_db 34.08, sir_db 34.61 and spur_db 9.61 dB, within 0.01 dB of the
present settings. Not kept, because it saves almost nothing: the iterations are set by the voltage
tolerance and the rejected steps, not by the current one.

Run: the concurrent bench's slow_cold deck from a CI build (extracted array), run by hand with only
the options line changed, as in attempt 3.
