# Run time, attempt 3

Change: sine sources in place of the pulse clocks, each through its 50 Ω as before, with the pulse's
mid-rise crossing kept: the 1.4 GHz LO clock alone, the 1.2 GHz sequencer clock alone, and both.

Figure, against the same deck with pulse clocks (92,114 Newton iterations, 20,347 accepted and 5,488
rejected time points, 1,359 CPU-seconds, of which ngspice's rusage put 78% into loading the devices'
equations; sbr_db 34.08, sir_db 34.61, spur_db 9.62 dB):

| Clocks | Iterations | Accepted points | CPU-s | sbr_db | sir_db | spur_db |
|---|---|---|---|---|---|---|
| pulse (present) | 92,114 | 20,347 | 1,359 | 34.08 | 34.61 | 9.62 |
| sine LO clock | 76,643 | 15,632 | 1,184 | 33.49 | 34.26 | 12.05 |
| sine sequencer clock | 88,635 | 18,306 | 1,324 | 34.10 | 34.69 | 9.31 |
| both sine | 72,334 | 13,595 | 1,134 | 28.77 | 31.20 | 12.69 |

With both clocks sine the enables ran and the branch converted; the stall seen before did not
recur. The saving is at most 17% of CPU, and every row moves by more than 0.3 dB except with the
sequencer clock alone, which saves 3%. None is kept.

The rows with both clocks sine show that sbr_db at slow_cold depends on where the enable edges fall
against the LO's edges: the two changes each shift one clock's threshold crossing by a few ps, and
together they cost 5.3 dB. In the product the two clocks come from separate sources with no fixed
phase, so this is a fault of the branch, not of the bench; it is listed in signoff/pending.

Run: the concurrent bench's slow_cold deck from a CI build (extracted array), run by hand in copies
with only the source lines changed and `rusage all` after the run, four runs sharing the 8 cores;
figures from `python3 -m grovemix.post concurrent` on each copy.
