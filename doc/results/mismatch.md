# Mismatch of the blocks

Each block that sets the I/Q balance of the branch was simulated alone, on its own bias block, with its
real source network and its next stage as the load, in 8 fixed-seed mismatch samples (seeds 1 to 8).
The array bench runs on the drawn array's extracted netlist (fingers merged), the others on the
schematic netlists with estimated wire loads. The
circuits were those of commit 465ff0c (Start the LO divider from any state: strong keepers clocked one stage early, and a start-up bench). The circuits may have changed since, so rerun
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
gate-bias resistors of the branch, with the enables set through the sequencer's kit buffers. It takes each
LNTA's differential output current into C_AC at 700 MHz at each of the eight frozen codes, over the
RF node voltage. The DFT fundamental over the codes gives each LNTA's gain, and Q against −j times I
gives ε and θ. G_m,pk is the peak code's current over the mean gate voltage.

At typical:

| Sample | ε (%) | θ (deg) | sbr_db | G_m,pk I (mS) | G_m,pk Q (mS) |
|---|---|---|---|---|---|
| 1 | -1.008 | -0.300 | 44.9 | 48.2 | 47.8 |
| 2 | -0.371 | -0.062 | 54.3 | 45.8 | 45.5 |
| 3 | -0.417 | -0.028 | 53.5 | 46.6 | 46.4 |
| 4 | -0.285 | -0.108 | 55.3 | 44.5 | 44.4 |
| 5 | +0.256 | -0.012 | 57.8 | 44.8 | 45.1 |
| 6 | +0.060 | -0.067 | 63.7 | 47.0 | 46.8 |
| 7 | +1.524 | -0.156 | 42.3 | 45.0 | 45.3 |
| 8 | +0.175 | -0.030 | 60.8 | 46.3 | 46.2 |
| mean | -0.008 | -0.095 | 54.1 | 46.0 | 45.9 |
| sigma | 0.740 | 0.095 | 7.3 | 1.3 | 1.1 |

At slow_cold:

| Sample | ε (%) | θ (deg) | sbr_db | G_m,pk I (mS) | G_m,pk Q (mS) |
|---|---|---|---|---|---|
| 1 | -0.297 | -0.540 | 46.1 | 47.3 | 47.2 |
| 2 | -0.322 | -0.062 | 55.4 | 45.5 | 45.3 |
| 3 | -0.249 | -0.059 | 57.4 | 46.2 | 46.1 |
| 4 | -0.117 | -0.107 | 59.1 | 44.4 | 44.3 |
| 5 | +0.160 | +0.007 | 61.9 | 44.6 | 44.8 |
| 6 | +0.052 | -0.051 | 65.8 | 46.6 | 46.4 |
| 7 | +1.132 | -0.024 | 45.0 | 44.9 | 45.3 |
| 8 | +0.060 | -0.060 | 64.4 | 46.0 | 45.8 |
| mean | +0.052 | -0.112 | 56.9 | 45.7 | 45.7 |
| sigma | 0.472 | 0.176 | 7.8 | 1.0 | 0.9 |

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
| 1 | +5.28 | +9.44 | +0.59 | 9.44 | 5.06 | -0.093 | +0.497 | 47.2 |
| 2 | +8.65 | +5.27 | +8.87 | 8.87 | 10.55 | -0.032 | -1.526 | 37.5 |
| 3 | -0.35 | -7.90 | -3.76 | 7.90 | 3.77 | -0.883 | +0.015 | 47.1 |
| 4 | -1.05 | -4.36 | +4.95 | 9.31 | 10.99 | +0.596 | -1.375 | 38.2 |
| 5 | -0.12 | +2.02 | +0.33 | 2.13 | 7.68 | +0.374 | +0.029 | 54.5 |
| 6 | +0.11 | -4.24 | -0.92 | 4.35 | 9.59 | -0.535 | -0.149 | 50.5 |
| 7 | +0.10 | -6.62 | -11.39 | 11.49 | 6.77 | +0.392 | +0.384 | 48.2 |
| 8 | -7.02 | -2.05 | -7.25 | 7.25 | 10.82 | +0.257 | +1.391 | 38.3 |
| mean | +0.70 | -1.05 | -1.07 | 7.59 | 8.15 | +0.009 | -0.092 | 45.2 |
| sigma | 4.62 | 6.09 | 6.46 | 3.02 | 2.77 | 0.506 | 0.964 | 6.4 |

At slow_cold:

| Sample | LO90 (ps) | LO180 (ps) | LO270 (ps) | rise spread (ps) | fall spread (ps) | ε (%) | θ (deg) | sbr_db |
|---|---|---|---|---|---|---|---|---|
| 1 | +5.82 | +10.35 | -0.05 | 10.41 | 7.50 | +0.458 | +0.335 | 48.6 |
| 2 | +9.56 | +14.32 | +13.33 | 14.32 | 12.47 | +0.756 | -1.472 | 37.5 |
| 3 | -5.72 | -11.87 | -9.55 | 11.87 | 6.22 | -0.514 | +0.703 | 43.5 |
| 4 | -0.45 | -3.62 | +9.14 | 12.77 | 16.04 | +0.848 | -2.022 | 34.8 |
| 5 | +1.77 | +2.33 | +2.19 | 2.33 | 12.87 | +0.162 | -0.271 | 52.0 |
| 6 | -1.43 | -5.74 | -1.40 | 5.74 | 13.66 | -0.776 | +0.028 | 48.2 |
| 7 | +0.75 | -13.96 | -21.55 | 22.30 | 9.10 | +0.689 | +0.520 | 44.9 |
| 8 | -10.56 | +1.37 | -12.00 | 13.37 | 17.24 | +0.964 | +2.505 | 33.0 |
| mean | -0.03 | -0.85 | -2.49 | 11.64 | 11.89 | +0.323 | +0.041 | 42.8 |
| sigma | 6.27 | 9.97 | 11.46 | 5.95 | 3.96 | 0.650 | 1.387 | 7.0 |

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
| 1 | 1118.0 | 1113.8 | 1112.0 | 1115.6 | -0.215 | -0.171 | -0.169 | -0.096 | 56.2 |
| 2 | 1109.8 | 1116.5 | 1107.8 | 1110.1 | +0.021 | +0.189 | -0.783 | -0.285 | 49.1 |
| 3 | 1118.4 | 1110.1 | 1108.1 | 1108.8 | -0.854 | -0.465 | -0.182 | -0.005 | 47.5 |
| 4 | 1112.9 | 1108.1 | 1107.9 | 1105.4 | -0.675 | -0.028 | -0.014 | -0.035 | 52.4 |
| 5 | 1110.9 | 1111.9 | 1111.9 | 1113.6 | +0.245 | +0.046 | -0.002 | +0.039 | 60.5 |
| 6 | 1110.5 | 1107.3 | 1113.5 | 1110.3 | -0.018 | +0.017 | +0.554 | +0.236 | 52.3 |
| 7 | 1107.0 | 1108.6 | 1112.7 | 1109.1 | +0.193 | +0.171 | +0.374 | +0.249 | 52.4 |
| 8 | 1105.8 | 1108.3 | 1111.4 | 1118.2 | +1.129 | +0.501 | +0.281 | +0.150 | 45.7 |
| mean | 1111.7 | 1110.6 | 1110.7 | 1111.4 | -0.022 | +0.033 | +0.007 | +0.032 | 52.0 |
| sigma | 4.6 | 3.2 | 2.3 | 4.1 | 0.609 | 0.282 | 0.414 | 0.180 | 4.8 |

At slow_cold:

| Sample | Z_T II (Ω) | Z_T IQ (Ω) | Z_T QI (Ω) | Z_T QQ (Ω) | ε QQ/II (%) | θ QQ/II (deg) | ε QI/IQ (%) | θ QI/IQ (deg) | sbr_db |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 760.7 | 757.5 | 755.5 | 758.6 | -0.288 | -0.191 | -0.265 | -0.134 | 54.0 |
| 2 | 752.5 | 758.8 | 751.4 | 754.2 | +0.223 | +0.253 | -0.981 | -0.357 | 47.0 |
| 3 | 761.8 | 753.6 | 752.4 | 752.1 | -1.267 | -0.607 | -0.164 | +0.003 | 44.6 |
| 4 | 756.3 | 751.7 | 751.3 | 749.6 | -0.876 | -0.118 | -0.048 | -0.051 | 49.8 |
| 5 | 754.4 | 755.6 | 755.7 | 756.6 | +0.283 | +0.045 | +0.016 | +0.034 | 59.5 |
| 6 | 753.6 | 751.4 | 756.7 | 753.0 | -0.073 | -0.007 | +0.709 | +0.286 | 50.2 |
| 7 | 750.5 | 751.0 | 756.8 | 752.5 | +0.267 | +0.177 | +0.768 | +0.405 | 48.0 |
| 8 | 749.4 | 752.2 | 755.2 | 761.0 | +1.546 | +0.630 | +0.404 | +0.194 | 43.2 |
| mean | 754.9 | 754.0 | 754.4 | 754.7 | -0.023 | +0.023 | +0.055 | +0.047 | 49.5 |
| sigma | 4.5 | 3.0 | 2.3 | 3.7 | 0.849 | 0.360 | 0.573 | 0.244 | 5.3 |

## Budget

The cost of a block is its sideband rejection at 3 sigma of its own ε and θ, taken as
4/(ε² + θ²). For the TIAs, ε and θ are the rms over the two pairs, because an error in one pair
leaks half as much as the same error in both, as an LNTA or LO error is. The leaks of independent
blocks add in power.

| Block, corner | σ ε (%) | σ θ (deg) | sbr_db at 3σ | Worst sample sbr_db |
|---|---|---|---|---|
| array, typical | 0.740 | 0.095 | 38.9 | 42.3 |
| lo_gen, typical | 0.506 | 0.964 | 31.6 | 37.5 |
| TIAs, typical | 0.521 | 0.236 | 40.0 | 45.7 |
| array, slow_cold | 0.472 | 0.176 | 41.5 | 45.0 |
| lo_gen, slow_cold | 0.650 | 1.387 | 28.5 | 33.0 |
| TIAs, slow_cold | 0.724 | 0.308 | 37.4 | 43.2 |

At 3 sigma, array, LO and TIAs together allow 30.3 dB at typical and 27.8 dB at slow_cold.
The specification sets 30 dB in every sample at every corner. The mixers' own switch mismatch, the
enable skew, and the C_AC and R_DC of the branch outside these benches are not included.

## Model prediction

The model adds the Q-path errors of the array, the LO and the TIA pair II and QQ of one sample number
and takes the image rejection of the sum. Because a seed draws different devices in each bench, the
eight predictions are a distribution to compare with the branch's samples, not sample by sample.

| Corner | predicted sbr_db, each sample | least | median | branch samples, least | median |
|---|---|---|---|---|---|
| typical | 43.6, 38.2, 38.7, 37.5, 47.2, 50.4, 39.2, 34.9 | 34.9 | 38.9 | not in build/ | not in build/ |
| slow_cold | 49.1, 38.7, 39.8, 34.1, 49.0, 47.9, 38.5, 30.5 | 30.5 | 39.2 | not in build/ | not in build/ |

The branch's samples are those of `signoff run signoff/grovemix.toml` (typical, its values.csv)
and of `make corner-samples` (slow_cold), read from build/ where they are there.

This file is written by `python3 -m grovemix.mismatch` from the runs' own logs.
