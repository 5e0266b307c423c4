# Time-step accuracy of the sideband rejection

The concurrent bench was run at the typical corner at the configured reltol of 1e-3 and again at
1e-4 (bench concurrent_tight). The run is `make reltol` (schematic netlists).

| reltol | sbr_db | sir_db |
|---|---|---|
| 1e-3 | 48.31 | 49.93 |
| 1e-4 | 46.94 | 48.18 |

The tighter tolerance moves sbr_db by -1.36 dB, which misses the bound of 1 dB.
