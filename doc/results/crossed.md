# Blocks at crossed corners

Each block's shortest bench was run once at the crossings of process, supply, temperature and
passives that the specification's ranges allow, outside CI. The corners are defined in
benches/crossed.toml, and the run is `make crossed` (schematic netlists, nominal devices). The aims
are the specification's limits where a row exists and the plan's budgets otherwise. A dash marks a
run that printed no such figure.

| Figure | Aim | ss, 1.08 V, 85 °C, rsil and MIM wcs | ff, 1.08 V, 85 °C, rsil wcs, MIM bcs | ff, 1.08 V, −40 °C, rsil and MIM bcs | ss, 1.08 V, −40 °C, rsil wcs, MIM bcs |
|---|---|---|---|---|---|
| TIA start-up (ns) | ≤ 50 | 45.43 | 44.82 | 38.59 | 38.98 |
| VCM (V) |  | 0.2405 | 0.284 | 0.2412 | 0.2077 |
| TIA phase margin (deg) | ≥ 55 | 65.49 | 62.2 | 57.2 | 59.91 |
| TIA CM phase margin (deg) | ≥ 45 | 75.61 | 62.66 | 60.24 | 70.08 |
| TIA loop gain at 10 MHz (dB) | ≥ 20 | 20.34 | 23.02 | 26.1 | 24.36 |
| mixer R_on (Ω) | ≤ 50 | 41.74 | 35.47 | 29.26 | 35.76 |
| LO edge (ps) | ≤ 60 | 59.02 | 43.47 | 39.63 | 54.54 |
| LO gap (ps) | 0 to 50 | 15.26 | 25.86 | 24.91 | 19.27 |
| LO rise skew (ps) | ≤ 2 | 0.001964 | 0.003571 | 0.002321 | 0.001393 |
| VCN ripple (mV) | ≤ 10 | 10.65 | 13.05 | 13.12 | 12.87 |
| VCP ripple (mV) | ≤ 10 | 6.434 | 7.806 | 7.807 | 7.437 |
| VMID ripple (mV) | ≤ 10 | 2.973 | 0.5713 | 1.815 | 1.341 |
| VBN shift, idle to running (mV) |  | 1.327 | 1.551 | 0.3953 | 0.4132 |
| VBP shift, idle to running (mV) |  | -2.448 | -0.7789 | -0.6374 | -1.119 |
| G_m,pk (mS) |  | 57.87 | 62.9 | 70.71 | 65.7 |
| n/p imbalance (%) | within ±3 | -1.66 | -0.2628 | -0.7955 | -2.064 |
| LNTA output at peak code (V) | 0.3 to 0.78 | 0.4303 | 0.5245 | 0.5052 | 0.441 |
| RF load (pF) | ≤ 3 | 2.989 | 3.141 | 3.336 | 3.157 |
| n/p window skew (ps) | ≤ 4 | 8.903 | 6.875 | 8.35 | 3.374 |
| window narrowing (ps) |  | -36.87 | -26.84 | 8.603 | 3.213 |
| turn-on, nMOS (ps) |  | 330.9 | 208.5 | 238 | 365.7 |
| turn-off, nMOS (ps) |  | 372.2 | 231.9 | 225.3 | 364.2 |

This file is written by `python3 -m grovemix.record` from the run's own logs.
