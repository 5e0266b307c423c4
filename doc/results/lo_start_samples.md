# LO start-up in the mismatch samples

The lo_start bench was run in the 8 fixed-seed mismatch samples at slow_cold and at fast_hot, the
corners where CI draws no samples. Each run starts the LO generator, with both mixers as its load,
three times from a supply ramp with the clock running and no initial condition: a 1 ns and a 300 ns
ramp with the clock's levels following the supply, and a 10 ns ramp with the clock at full level.
A start is dead when the last 10 ns do not show every phase rising once per 700 MHz period in the
order LO0, LO90, LO180, LO270. The run is `make lo-start-samples`, on the schematic netlists.

| Sample | slow_cold dead starts | fast_hot dead starts |
|---|---|---|
| 1 | 0 | 0 |
| 2 | 0 | 0 |
| 3 | 0 | 0 |
| 4 | 0 | 0 |
| 5 | 0 | 0 |
| 6 | 0 | 0 |
| 7 | 0 | 0 |
| 8 | 0 | 0 |

The LO runs at the end of every start in every sample.

This file is written by `python3 -m grovemix.record` from the run's own logs.
