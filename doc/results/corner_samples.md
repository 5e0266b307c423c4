# Mismatch samples at the extreme corners

The concurrent bench was run in the 8 fixed-seed mismatch samples at slow_cold and at fast_hot,
the corners where CI draws no samples. The run is `make corner-samples` (schematic netlists).

| Sample | slow_cold sbr_db | slow_cold spur_db | fast_hot sbr_db | fast_hot spur_db |
|---|---|---|---|---|
| 1 | 34.94 | 15.42 | 39.37 | 14.49 |
| 2 | 36.49 | 15.30 | 39.79 | 18.31 |
| 3 | 45.23 | 12.93 | 46.74 | 18.68 |
| 4 | 41.79 | 15.58 | 44.37 | 19.85 |
| 5 | 37.19 | 15.43 | 41.92 | 18.89 |
| 6 | 42.15 | 9.96 | 36.57 | 14.81 |
| 7 | 38.83 | 12.13 | 40.43 | 19.49 |
| 8 | 41.78 | 10.49 | 39.04 | 18.23 |

Every sample meets the specification's 30 dB.

This file is written by `python3 -m grovemix.record` from the run's own logs.

## How these runs were made

This section is not generated. The first `make corner-samples` run allowed 20 minutes a run and shared
the cores with other simulations. Its runs of slow_cold samples 5 to 8 and of every fast_hot sample hit
that limit. Those twelve decks, exactly as `signoff sim` had written them (seed, corner models and
cells), were then run by ngspice in their own folders with the same start-up file, and the post script
read each one. Samples 1 to 4 at slow_cold come from the first run itself. The whole-branch benches now
allow 60 minutes a run. The same run also gave, at slow_cold with nominal devices, sbr_db of 47.70 dB
and spur_db of 13.22 dB; CI gives the nominal figures at every corner.
