# Mismatch of the blocks

Each block that sets the I/Q balance of the branch was simulated alone, on its own bias block, with its
real source network and its next stage as the load, in 8 fixed-seed mismatch samples (seeds 1 to 8).
Every figure below is from the schematic netlists, with estimated wire loads and no extraction. The
circuits were those of commit a63f50f (Raise the TIA feedback resistor for gain margin; add set-up scripts, pending list and record targets). The circuits may have changed since, so rerun
`make mismatch-blocks` before you rely on a figure. It runs these commands:

```
signoff sim -j 2 signoff/grovemix.toml array --corner typical,slow_cold --samples 8
signoff sim -j 2 signoff/grovemix.toml lo_skew --corner typical,slow_cold --samples 8
signoff sim -j 2 signoff/grovemix.toml tia_gain --corner typical,slow_cold --samples 8
python3 -m grovemix.mismatch doc/results/mismatch.md
```

The gain error ε and phase error θ are those of the Q path against the I path. Each block's sideband
rejection is the exact image rejection of its own errors, with every other block ideal. A sample's
seed draws different devices in each bench, so sample 3 of one bench is not sample 3 of another or of
the whole-branch benches.

## Array

The array bench drives the RF node from 50 Ω into the 50 Ω termination, through C_cn, C_cp and the
10 kΩ gate-bias resistors, with the enables set through the sequencer's kit buffers. It takes each
LNTA's differential output current into C_AC at 700 MHz at each of the eight frozen codes, over the
RF node voltage. The DFT fundamental over the codes gives each LNTA's gain, and Q against −j times I
gives ε and θ. G_m,pk is the peak code's current over the mean gate voltage.

At typical:

| Sample | ε (%) | θ (deg) | sbr_db | G_m,pk I (mS) | G_m,pk Q (mS) |
|---|---|---|---|---|---|
| 1 | +0.042 | -0.521 | 46.8 | 66.8 | 67.0 |
| 2 | -0.751 | -0.056 | 48.4 | 63.7 | 63.8 |
| 3 | +0.664 | +0.047 | 49.5 | 64.8 | 65.7 |
| 4 | +0.719 | -0.511 | 44.9 | 60.2 | 61.2 |
| 5 | -0.198 | -0.310 | 50.8 | 63.2 | 62.9 |
| 6 | -0.580 | +0.255 | 48.7 | 65.0 | 64.9 |
| 7 | +0.146 | +0.338 | 50.3 | 63.8 | 63.1 |
| 8 | -0.121 | +0.026 | 63.8 | 65.3 | 65.4 |
| mean | -0.010 | -0.091 | 50.4 | 64.1 | 64.2 |
| sigma | 0.526 | 0.327 | 5.7 | 1.9 | 1.8 |

At slow_cold:

| Sample | ε (%) | θ (deg) | sbr_db | G_m,pk I (mS) | G_m,pk Q (mS) |
|---|---|---|---|---|---|
| 1 | -0.418 | -0.063 | 53.3 | 67.0 | 67.1 |
| 2 | -0.575 | -0.058 | 50.7 | 63.0 | 63.1 |
| 3 | +0.542 | +0.019 | 51.3 | 63.5 | 64.2 |
| 4 | +0.237 | -0.239 | 52.4 | 59.8 | 60.0 |
| 5 | +0.340 | -0.501 | 46.6 | 61.9 | 61.5 |
| 6 | -0.375 | +0.099 | 53.7 | 64.8 | 65.1 |
| 7 | +0.155 | +0.137 | 56.9 | 63.1 | 62.8 |
| 8 | -0.133 | +0.000 | 63.5 | 64.3 | 64.3 |
| mean | -0.028 | -0.076 | 53.6 | 63.4 | 63.5 |
| sigma | 0.405 | 0.207 | 5.0 | 2.1 | 2.2 |

## LO generator

lo_gen runs from the differential 1.4 GHz clock through 50 Ω with 30 ps edges, with both mixers and
10 fF of wire on each phase, and every mixer terminal held at the bias block's VCM. Each phase's rise
through the switch threshold (VCM plus a switch's V_th) is given against LO0 and its ideal quarter
period, averaged over four LO periods. ε and θ are those of the LO waveform that each mixer sees
(LO0 less LO180 against LO90 less LO270), from the fundamentals of the pulses between the threshold
crossings, so they include the pulse widths as well as the edge times.

At typical:

| Sample | LO90 (ps) | LO180 (ps) | LO270 (ps) | rise spread (ps) | fall spread (ps) | ε (%) | θ (deg) | sbr_db |
|---|---|---|---|---|---|---|---|---|
| 1 | +1.29 | -5.98 | +3.69 | 9.68 | 5.62 | -0.546 | -1.083 | 40.1 |
| 2 | -3.31 | -5.87 | -3.35 | 5.87 | 4.02 | +0.177 | -0.002 | 61.1 |
| 3 | -8.00 | -3.30 | -8.88 | 8.88 | 8.45 | +0.383 | +1.494 | 37.6 |
| 4 | +4.43 | +8.30 | +8.71 | 8.71 | 14.12 | -1.500 | +0.241 | 42.1 |
| 5 | +2.10 | +0.89 | +2.87 | 2.87 | 5.01 | -1.101 | +0.102 | 45.0 |
| 6 | -7.64 | -6.88 | -0.25 | 7.64 | 7.47 | +0.056 | +0.104 | 60.4 |
| 7 | -3.39 | -5.50 | -1.34 | 5.50 | 3.29 | -0.475 | +0.161 | 51.2 |
| 8 | -7.72 | -2.43 | -5.62 | 7.72 | 5.81 | +0.879 | +0.893 | 41.0 |
| mean | -2.78 | -2.60 | -0.52 | 7.11 | 6.72 | -0.266 | +0.239 | 47.3 |
| sigma | 4.90 | 5.07 | 5.59 | 2.24 | 3.43 | 0.790 | 0.742 | 9.2 |

At slow_cold:

| Sample | LO90 (ps) | LO180 (ps) | LO270 (ps) | rise spread (ps) | fall spread (ps) | ε (%) | θ (deg) | sbr_db |
|---|---|---|---|---|---|---|---|---|
| 1 | -2.00 | -7.66 | +6.63 | 14.29 | 6.55 | -0.824 | -1.111 | 39.5 |
| 2 | -7.27 | -11.92 | -6.29 | 11.92 | 8.53 | +0.418 | -0.030 | 53.5 |
| 3 | -10.13 | -7.27 | -14.87 | 14.87 | 13.00 | +0.508 | +1.942 | 35.3 |
| 4 | +4.36 | +10.24 | +11.38 | 11.38 | 18.16 | -1.979 | +0.402 | 39.5 |
| 5 | -2.70 | -0.35 | +1.30 | 4.00 | 8.80 | -0.534 | +0.429 | 46.7 |
| 6 | -9.84 | -9.78 | -1.59 | 9.84 | 12.99 | -0.136 | +0.295 | 51.5 |
| 7 | -3.04 | -10.79 | +0.59 | 11.38 | 4.48 | -1.024 | -0.515 | 43.3 |
| 8 | -15.51 | -4.87 | -9.20 | 15.51 | 8.46 | +2.287 | +1.287 | 36.0 |
| mean | -5.77 | -5.30 | -1.51 | 11.65 | 10.12 | -0.160 | +0.337 | 43.2 |
| sigma | 6.17 | 7.26 | 8.49 | 3.67 | 4.36 | 1.277 | 0.960 | 6.9 |

## TIAs

The four TIAs run on the bias block. Each input is fed through a switch held on, C_AC and R_DC to
VMID, as from the mixer, and each output drives the next stage's 100 fF. A 10 MHz differential
current enters on the mixer side of the switches. Z_T is the differential output voltage over the
differential input current. The pairs that combine are II with QQ and IQ with QI. Their sideband
rejection is the own carrier over its leak into the other carrier's output, both leak bins added in
power, for z1 = (BB_II + BB_QQ) + j(BB_IQ − BB_QI) and z2 = (BB_II − BB_QQ) + j(BB_IQ + BB_QI).

At typical:

| Sample | Z_T II (Ω) | Z_T IQ (Ω) | Z_T QI (Ω) | Z_T QQ (Ω) | ε QQ/II (%) | θ QQ/II (deg) | ε QI/IQ (%) | θ QI/IQ (deg) | sbr_db |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 1132.6 | 1136.6 | 1132.2 | 1133.2 | +0.049 | +0.028 | -0.387 | -0.094 | 56.4 |
| 2 | 1131.4 | 1128.9 | 1127.7 | 1134.9 | +0.312 | +0.317 | -0.106 | -0.103 | 52.5 |
| 3 | 1134.9 | 1134.1 | 1128.1 | 1133.8 | -0.093 | -0.127 | -0.534 | -0.339 | 50.6 |
| 4 | 1135.0 | 1135.0 | 1131.5 | 1141.2 | +0.551 | +0.170 | -0.310 | -0.008 | 52.1 |
| 5 | 1133.2 | 1132.2 | 1133.0 | 1130.2 | -0.258 | -0.069 | +0.071 | +0.062 | 59.1 |
| 6 | 1131.1 | 1126.9 | 1134.0 | 1132.2 | +0.095 | -0.110 | +0.627 | +0.056 | 52.5 |
| 7 | 1132.0 | 1133.2 | 1130.5 | 1135.5 | +0.311 | -0.118 | -0.242 | -0.096 | 55.5 |
| 8 | 1126.2 | 1132.4 | 1133.0 | 1134.3 | +0.724 | +0.405 | +0.052 | +0.236 | 48.3 |
| mean | 1132.0 | 1132.4 | 1131.2 | 1134.4 | +0.211 | +0.062 | -0.104 | -0.036 | 53.4 |
| sigma | 2.8 | 3.2 | 2.3 | 3.2 | 0.328 | 0.211 | 0.362 | 0.167 | 3.5 |

At slow_cold:

| Sample | Z_T II (Ω) | Z_T IQ (Ω) | Z_T QI (Ω) | Z_T QQ (Ω) | ε QQ/II (%) | θ QQ/II (deg) | ε QI/IQ (%) | θ QI/IQ (deg) | sbr_db |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 766.0 | 770.2 | 766.4 | 766.1 | +0.010 | -0.011 | -0.498 | -0.149 | 54.0 |
| 2 | 764.7 | 762.8 | 761.0 | 768.4 | +0.482 | +0.388 | -0.238 | -0.165 | 49.8 |
| 3 | 768.4 | 766.9 | 761.3 | 766.8 | -0.210 | -0.173 | -0.738 | -0.403 | 48.3 |
| 4 | 768.1 | 767.7 | 765.3 | 774.7 | +0.855 | +0.307 | -0.312 | +0.034 | 48.5 |
| 5 | 766.0 | 766.0 | 766.8 | 763.4 | -0.337 | -0.092 | +0.111 | +0.104 | 56.4 |
| 6 | 764.8 | 761.1 | 766.8 | 764.6 | -0.031 | -0.157 | +0.751 | +0.119 | 50.7 |
| 7 | 766.1 | 766.8 | 763.7 | 768.5 | +0.302 | -0.148 | -0.408 | -0.152 | 53.1 |
| 8 | 760.0 | 764.8 | 766.0 | 767.1 | +0.944 | +0.491 | +0.160 | +0.281 | 46.3 |
| mean | 765.5 | 765.8 | 764.7 | 767.4 | +0.252 | +0.076 | -0.146 | -0.041 | 50.9 |
| sigma | 2.6 | 2.9 | 2.4 | 3.4 | 0.478 | 0.274 | 0.470 | 0.216 | 3.4 |

## Budget

The cost of a block is its sideband rejection at 3 sigma of its own ε and θ, taken as
4/(ε² + θ²). For the TIAs, ε and θ are the rms over the two pairs, because an error in one pair
leaks half as much as the same error in both, as an LNTA or LO error is. The leaks of independent
blocks add in power.

| Block, corner | σ ε (%) | σ θ (deg) | sbr_db at 3σ | Worst sample sbr_db |
|---|---|---|---|---|
| array, typical | 0.526 | 0.327 | 38.7 | 44.9 |
| lo_gen, typical | 0.790 | 0.742 | 32.9 | 37.6 |
| TIAs, typical | 0.345 | 0.190 | 42.9 | 48.3 |
| array, slow_cold | 0.405 | 0.207 | 41.8 | 46.6 |
| lo_gen, slow_cold | 1.277 | 0.960 | 30.0 | 35.3 |
| TIAs, slow_cold | 0.474 | 0.247 | 40.4 | 46.3 |

At 3 sigma, array, LO and TIAs together allow 31.5 dB at typical and 29.4 dB at slow_cold.
The specification sets 30 dB in every sample at every corner. The mixers' own switch mismatch, the
enable skew, and the C_AC and R_DC of the branch outside these benches are not included.

This file is written by `python3 -m grovemix.mismatch` from the runs' own logs.
