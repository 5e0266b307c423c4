# Blocks at crossed corners

Each block's shortest bench was run once at the crossings of process, supply, temperature and
passives that the specification's ranges allow, outside CI. The corners are defined in
benches/crossed.toml, and the run is `make crossed` (schematic netlists, nominal devices). The aims
are the specification's limits where a row exists and the plan's budgets otherwise. A dash marks a
run that printed no such figure.

| Figure | Aim | ss, 1.08 V, 85 °C, rsil and MIM wcs | ff, 1.08 V, 85 °C, rsil wcs, MIM bcs | ff, 1.08 V, −40 °C, rsil and MIM bcs | ss, 1.08 V, −40 °C, rsil wcs, MIM bcs |
|---|---|---|---|---|---|
| TIA start-up (ns) | ≤ 50 | 45.37 | 44.7 | 38.53 | 38.95 |
| VCM (V) |  | 0.2405 | 0.284 | 0.2412 | 0.2077 |
| TIA phase margin (deg) | ≥ 55 | 65.49 | 62.2 | 57.2 | 59.91 |
| TIA CM phase margin (deg) | ≥ 45 | 75.61 | 62.66 | 60.24 | 70.08 |
| TIA loop gain at 10 MHz (dB) | ≥ 20 | 20.34 | 23.02 | 26.1 | 24.36 |
| mixer R_on (Ω) | ≤ 50 | 41.74 | 35.47 | 29.26 | 35.76 |
| LO edge (ps) | ≤ 60 | 59.29 | 43.37 | 39.62 | 54.49 |
| LO gap (ps) | 0 to 50 | 9.648 | 27.48 | 26.27 | 15.68 |
| LO rise skew (ps) | ≤ 2 | 0.2874 | 0.2174 | 0.2166 | 0.3031 |
| LO starts without the four phases, of 3 | 0 | 0 | 0 | 0 | 0 |
| LO latest start after the ramp (ns) |  | 3.6 | 1.984 | 1.208 | 5.723 |
| VCN ripple (mV) | ≤ 10 | 10.65 | 12.91 | 12.92 | 12.68 |
| VCP ripple (mV) | ≤ 10 | 6.427 | 7.808 | 7.827 | 7.415 |
| VMID ripple (mV) | ≤ 10 | 2.401 | 0.9709 | 0.7175 | 0.7002 |
| VBN shift, idle to running (mV) |  | 1.267 | 1.482 | 0.3851 | 0.4067 |
| VBP shift, idle to running (mV) |  | -2.666 | -0.8001 | -0.7193 | -1.275 |
| G_m,pk (mS) |  | 58.45 | 63.52 | 71.47 | 66.52 |
| n/p imbalance (%) | within ±3 | -1.683 | -0.2572 | -0.7972 | -2.082 |
| LNTA output at peak code (V) | 0.3 to 0.78 | 0.4315 | 0.5254 | 0.5058 | 0.4424 |
| RF load (pF) | ≤ 3 | 2.951 | 3.103 | 3.293 | 3.117 |
| LNTA output window margin, every code (V) | ≥ 0 | 0.1315 | 0.2254 | 0.2058 | 0.1424 |
| n/p window skew (ps) | ≤ 4 | 8.302 | 6.965 | 8.219 | 3.053 |
| window narrowing (ps) |  | -36.48 | -26.67 | 8.573 | 3.43 |
| turn-on, nMOS (ps) |  | 326.6 | 205.6 | 235 | 361.4 |
| turn-off, nMOS (ps) |  | 367.2 | 228.8 | 222.3 | 359.4 |
| VCN loop phase margin (deg) | ≥ 45 | 94.49 | 78.46 | 65.22 | 72.23 |
| VCN loop crossover (MHz) |  | 4.15 | 9.657 | 16.65 | 13.04 |
| VCP loop phase margin (deg) | ≥ 45 | 121 | 85.48 | 70.48 | 82.86 |
| VCP loop crossover (MHz) |  | 1.563 | 4.77 | 7.871 | 5.96 |
| VMID loop phase margin (deg) | ≥ 45 | 114.8 | 108.3 | 117.6 | 114.4 |
| VMID DC loop gain (dB) |  | 7.805 | 8.81 | 10.67 | 10.8 |

This file is written by `python3 -m grovemix.record` from the run's own logs.
