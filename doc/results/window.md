# Sideband rejection in a later window

The concurrent bench was run 50 ns longer (bench concurrent_late), and its figures were taken in the
usual window from 50 to 150 ns and again from 100 to 200 ns. The run is `make window` (schematic
netlists).

| Corner | sbr_db | later sbr_db | change (dB) | settle_mv | later settle_mv | spur_db | later spur_db |
|---|---|---|---|---|---|---|---|
| typical | 44.35 | 44.22 | -0.13 | 12.58 | 7.15 | 20.39 | 20.37 |
| slow_cold | 47.70 | 48.78 | +1.08 | 13.92 | 4.56 | 13.22 | 13.25 |

sbr_db moves by more than 1 dB at slow_cold.

This file is written by `python3 -m grovemix.record` from the run's own logs.
