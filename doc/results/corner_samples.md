# Mismatch samples at the extreme corners

The concurrent bench was run in the 8 fixed-seed mismatch samples at slow_cold and at fast_hot,
the corners where CI draws no samples. The run is `make corner-samples`, on the drawn array's
extracted netlist with the other blocks' schematics.

| Sample | slow_cold sbr_db | slow_cold spur_db | fast_hot sbr_db | fast_hot spur_db |
|---|---|---|---|---|
| 1 | 34.83 | 9.58 | 33.52 | 12.49 |
| 2 | 34.02 | 11.88 | 41.23 | 14.99 |
| 3 | 30.49 | 9.10 | 37.87 | 14.45 |
| 4 | 33.44 | 9.76 | 40.07 | 13.98 |
| 5 | 33.56 | 9.16 | 41.23 | 14.10 |
| 6 | 34.48 | 9.43 | 37.85 | 12.07 |
| 7 | 32.84 | 9.50 | 39.12 | 14.15 |
| 8 | 33.64 | 10.72 | 38.07 | 14.53 |

Every sample meets the specification's 30 dB.

This file is written by `python3 -m grovemix.record` from the run's own logs.
