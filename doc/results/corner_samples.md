# Mismatch samples at the extreme corners

The concurrent bench was run in the 8 fixed-seed mismatch samples at slow_cold and at fast_hot,
the corners where CI draws no samples. The run is `make corner-samples`, on the drawn array's
extracted netlist with the other blocks' schematics.

| Sample | slow_cold sbr_db | slow_cold spur_db | fast_hot sbr_db | fast_hot spur_db |
|---|---|---|---|---|
| 1 | 28.72 | 9.74 | 33.18 | 15.46 |
| 2 | 34.70 | 9.03 | 37.62 | 15.34 |
| 3 | 33.19 | 9.93 | 41.44 | 14.80 |
| 4 | 33.67 | 9.20 | 36.30 | 15.40 |
| 5 | 30.38 | 9.11 | 39.24 | 14.91 |
| 6 | 33.24 | 9.28 | 38.29 | 15.22 |
| 7 | 32.84 | 8.87 | 43.33 | 14.79 |
| 8 | 34.00 | 9.72 | 36.12 | 12.40 |

These samples miss the specification's 30 dB: sample 1 at slow_cold (28.72 dB). Each is listed in signoff/pending.

This file is written by `python3 -m grovemix.record` from the run's own logs.
