# LNTA output window in the mismatch samples

The array_dc bench was run in the 8 fixed-seed mismatch samples at slow_cold and at fast_hot, the
corners where CI draws no samples. At each of the eight frozen codes it reads the four LNTA outputs, and
the margin is the smallest distance of any of them from its window, 0.30 V from either rail. The
imbalance is that of the cells' pMOS against their nMOS current at the peak code. The run is
`make window-samples`, on the drawn array's extracted netlist with the bias block's schematic.

| Sample | slow_cold margin (V) | slow_cold outputs, lowest to highest (V) | slow_cold imbalance (%) | fast_hot margin (V) | fast_hot outputs, lowest to highest (V) | fast_hot imbalance (%) |
|---|---|---|---|---|---|---|
| 1 | 0.044 | 0.344 to 0.500 | -4.35 | 0.274 | 0.574 to 0.706 | -0.36 |
| 2 | 0.104 | 0.404 to 0.493 | -2.81 | 0.278 | 0.614 to 0.742 | +0.24 |
| 3 | 0.139 | 0.439 to 0.512 | -2.40 | 0.246 | 0.653 to 0.774 | -0.17 |
| 4 | 0.100 | 0.400 to 0.504 | -2.13 | 0.267 | 0.621 to 0.753 | +1.32 |
| 5 | 0.128 | 0.428 to 0.503 | -2.71 | 0.285 | 0.585 to 0.718 | -1.23 |
| 6 | 0.158 | 0.458 to 0.522 | -1.06 | 0.254 | 0.682 to 0.766 | +1.21 |
| 7 | 0.128 | 0.428 to 0.530 | -0.41 | 0.187 | 0.689 to 0.833 | +2.04 |
| 8 | 0.107 | 0.407 to 0.524 | -3.70 | 0.281 | 0.586 to 0.739 | -1.30 |

Every output stays inside its window at every code in every sample.

This file is written by `python3 -m grovemix.record` from the run's own logs.
