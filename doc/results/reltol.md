# Time-step accuracy of the sideband rejection

The concurrent bench was run at the typical corner at the configured reltol of 3e-4 and again at
3e-5 (bench concurrent_tight). The run is `make reltol` (schematic netlists).

| reltol | sbr_db | sir_db |
|---|---|---|
| 3e-4 | 48.71 | 51.90 |
| 3e-5 | 47.96 | 49.95 |

The tighter tolerance moves sbr_db by -0.75 dB, which meets the bound of 1 dB.

This file is written by `python3 -m grovemix.record` from the run's own logs.
