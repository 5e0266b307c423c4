# reltol check, attempt 1

Change: the configuration's options set reltol=1e-3 (with xtrtol=7 and gear), chosen to bring a
whole-branch run from about 13.5 to about 6 CPU-minutes.

Figure: sbr_db at typical is 48.31 dB at reltol 1e-3 and 46.94 dB at 1e-4, a change of −1.36 dB
against the 1 dB bound.

Run: `make reltol` (concurrent and concurrent_tight benches, typical, schematic), recorded in
doc/results/reltol.md.
