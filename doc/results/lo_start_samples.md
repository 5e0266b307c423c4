# LO start-up in the mismatch samples

The lo_start bench was run in the 8 fixed-seed mismatch samples at slow_cold and at fast_hot, the
corners where CI draws no samples. Each run starts the LO generator, with both mixers as its load,
three times from a supply ramp with the clock running and no initial condition: a 1 ns and a 300 ns
ramp with the clock's levels following the supply, and a 10 ns ramp with the clock at full level.
A start is dead when the last 10 ns do not show every phase rising once per 700 MHz period in the
order LO0, LO90, LO180, LO270. The latest start is the longest time, over the three starts, from
the end of the ramp to the edge from which the phases come in order. The run is
`make lo-start-samples`, on the schematic netlists.

| Sample | slow_cold dead starts | slow_cold latest start (ns) | fast_hot dead starts | fast_hot latest start (ns) |
|---|---|---|---|---|
| 1 | 0 | 4.27 | 0 | 1.52 |
| 2 | 0 | 3.60 | 0 | 0.41 |
| 3 | 0 | 3.61 | 0 | 1.52 |
| 4 | 0 | 3.53 | 0 | 0.09 |
| 5 | 0 | 2.87 | 0 | 1.52 |
| 6 | 0 | 3.27 | 0 | 0.11 |
| 7 | 0 | 2.14 | 0 | 1.52 |
| 8 | 0 | 3.96 | 0 | 0.15 |

The LO runs at the end of every start in every sample.

This file is written by `python3 -m grovemix.record` from the run's own logs.
