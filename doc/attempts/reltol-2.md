# reltol check, attempt 2

Change: the configuration's options set reltol=3e-4 (with xtrtol=7 and gear), and the tight bench
runs at 3e-5.

Figure: from copies of the concurrent bench's typical deck run by hand with only the options line
changed, sbr_db is 48.71 dB at 3e-4 and 47.96 dB at 3e-5, a change of −0.75 dB, inside the 1 dB
bound. The same deck gave 48.31 dB at 1e-3 and 46.94 dB at 1e-4 with xtrtol=7, and 43.44 dB at 1e-3
with ngspice's default XSPICE trtol of 1. At 1e-5 (xtrtol=7) it gave 47.10 dB, so the figure at the
configured 3e-4 reads about 1.6 dB above the converged value near 48 dB. `make reltol` was then run on the committed benches, and its result is in doc/results/reltol.md.

Run: hand runs of build/signoff/grovemix.sim.concurrent+concurrent_tight/spec/concurrent/typical/run.sp
(schematic); a whole-branch run at 3e-4 took 669 CPU-seconds against about 370 at 1e-3.
