# Mismatch of the blocks

Each block that sets the I/Q balance of the branch was simulated alone, on its own bias block, with its
real source network and its next stage as the load, in 8 fixed-seed mismatch samples (seeds 1 to 8).
The array bench runs on the drawn array's extracted netlist (fingers merged), the others on the
schematic netlists with estimated wire loads. The
circuits were those of commit f89994d (Run the model from block simulations at each corner: the noise figure bench, the gain bench's model error, and the LNTA pair as one subcircuit of the top). The circuits may have changed since, so rerun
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
| 1 | -4.584 | +2.266 | 30.3 | 47.1 | 44.2 |
| 2 | -0.809 | -0.013 | 47.8 | 45.4 | 45.1 |
| 3 | -0.717 | -0.000 | 48.9 | 46.4 | 46.0 |
| 4 | +1.885 | -1.263 | 36.8 | 39.5 | 39.9 |
| 5 | -1.235 | +0.309 | 43.4 | 43.5 | 44.2 |
| 6 | +0.778 | -0.418 | 45.5 | 42.9 | 43.6 |
| 7 | +1.201 | -0.953 | 39.8 | 44.1 | 45.4 |
| 8 | +0.813 | -0.141 | 47.5 | 45.5 | 46.2 |
| mean | -0.333 | -0.027 | 42.5 | 44.3 | 44.3 |
| sigma | 2.038 | 1.064 | 6.5 | 2.4 | 2.0 |

At slow_cold:

| Sample | ε (%) | θ (deg) | sbr_db | G_m,pk I (mS) | G_m,pk Q (mS) |
|---|---|---|---|---|---|
| 1 | -1.243 | +0.247 | 43.6 | 48.1 | 47.3 |
| 2 | -0.418 | -0.003 | 53.6 | 45.2 | 45.0 |
| 3 | -0.341 | -0.061 | 54.9 | 45.6 | 45.6 |
| 4 | +1.576 | -0.902 | 39.1 | 40.5 | 40.4 |
| 5 | -0.156 | -0.106 | 58.3 | 42.8 | 43.7 |
| 6 | +0.358 | -0.120 | 53.7 | 45.3 | 45.5 |
| 7 | +0.003 | -0.324 | 51.0 | 45.1 | 45.3 |
| 8 | +0.569 | -0.052 | 50.8 | 45.4 | 45.8 |
| mean | +0.043 | -0.165 | 50.6 | 44.7 | 44.8 |
| sigma | 0.826 | 0.337 | 6.3 | 2.2 | 2.0 |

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
| 1 | +5.72 | +3.50 | +1.68 | 5.72 | 0.74 | -0.529 | -0.202 | 49.9 |
| 2 | +0.45 | -0.60 | +0.21 | 1.05 | 9.84 | +0.859 | -0.614 | 43.3 |
| 3 | -2.42 | +2.91 | -9.01 | 11.91 | 3.00 | +1.280 | +1.109 | 38.7 |
| 4 | -3.72 | +1.55 | -4.54 | 6.10 | 6.39 | +1.022 | +0.675 | 42.2 |
| 5 | -1.53 | +6.77 | -5.66 | 12.43 | 4.39 | +1.007 | +1.206 | 38.7 |
| 6 | +4.19 | +4.87 | +0.90 | 4.87 | 6.05 | +0.544 | -0.325 | 48.1 |
| 7 | -1.68 | -3.70 | +2.76 | 6.45 | 5.45 | -1.006 | -0.048 | 45.9 |
| 8 | -1.29 | +3.60 | -3.12 | 6.72 | 9.50 | +1.290 | +0.285 | 43.3 |
| mean | -0.04 | +2.36 | -2.10 | 6.91 | 5.67 | +0.559 | +0.261 | 43.8 |
| sigma | 3.32 | 3.27 | 4.13 | 3.71 | 3.07 | 0.861 | 0.676 | 4.1 |

At slow_cold:

| Sample | LO90 (ps) | LO180 (ps) | LO270 (ps) | rise spread (ps) | fall spread (ps) | ε (%) | θ (deg) | sbr_db |
|---|---|---|---|---|---|---|---|---|
| 1 | +13.81 | +9.55 | +9.35 | 13.81 | 4.65 | -2.058 | -0.608 | 38.7 |
| 2 | -0.09 | -5.02 | -5.02 | 5.02 | 10.34 | +0.663 | -0.325 | 47.2 |
| 3 | -7.40 | +3.17 | -16.02 | 19.19 | 6.68 | +3.340 | +1.620 | 33.3 |
| 4 | -6.75 | +4.75 | -7.80 | 12.55 | 7.46 | +1.879 | +1.435 | 36.1 |
| 5 | -2.04 | +16.53 | -7.16 | 23.68 | 8.18 | +2.334 | +2.019 | 33.5 |
| 6 | +7.34 | +4.87 | +3.93 | 7.34 | 5.65 | -0.560 | -0.510 | 45.6 |
| 7 | -3.53 | -5.16 | +2.83 | 7.99 | 10.24 | -1.514 | +0.230 | 42.1 |
| 8 | -1.20 | +9.55 | -4.65 | 14.20 | 10.10 | +1.851 | +0.937 | 38.2 |
| mean | +0.02 | +4.78 | -3.07 | 12.97 | 7.91 | +0.742 | +0.600 | 39.3 |
| sigma | 7.20 | 7.38 | 8.03 | 6.27 | 2.19 | 1.943 | 1.039 | 5.2 |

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
| 1 | 1109.0 | 1107.8 | 1112.7 | 1110.8 | +0.167 | +0.053 | +0.438 | +0.275 | 52.4 |
| 2 | 1112.0 | 1106.4 | 1109.5 | 1113.7 | +0.152 | +0.058 | +0.282 | +0.270 | 53.8 |
| 3 | 1115.7 | 1116.7 | 1111.6 | 1107.2 | -0.760 | -0.561 | -0.450 | -0.310 | 45.9 |
| 4 | 1104.7 | 1110.5 | 1109.2 | 1106.5 | +0.163 | +0.078 | -0.116 | +0.007 | 61.3 |
| 5 | 1113.9 | 1108.4 | 1101.0 | 1112.6 | -0.114 | -0.026 | -0.663 | -0.292 | 50.5 |
| 6 | 1111.3 | 1107.0 | 1106.3 | 1108.9 | -0.224 | -0.098 | -0.062 | -0.040 | 59.6 |
| 7 | 1107.6 | 1111.7 | 1107.5 | 1112.0 | +0.400 | +0.280 | -0.373 | -0.274 | 50.2 |
| 8 | 1108.0 | 1111.8 | 1115.3 | 1106.9 | -0.092 | +0.011 | +0.313 | +0.036 | 58.6 |
| mean | 1110.3 | 1110.0 | 1109.2 | 1109.8 | -0.039 | -0.025 | -0.079 | -0.041 | 54.0 |
| sigma | 3.6 | 3.4 | 4.4 | 2.8 | 0.354 | 0.242 | 0.400 | 0.237 | 5.3 |

At slow_cold:

| Sample | Z_T II (Ω) | Z_T IQ (Ω) | Z_T QI (Ω) | Z_T QQ (Ω) | ε QQ/II (%) | θ QQ/II (deg) | ε QI/IQ (%) | θ QI/IQ (deg) | sbr_db |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 753.1 | 751.0 | 756.4 | 755.4 | +0.309 | +0.105 | +0.722 | +0.385 | 48.6 |
| 2 | 756.2 | 750.0 | 753.4 | 757.0 | +0.113 | +0.035 | +0.456 | +0.321 | 51.8 |
| 3 | 760.1 | 760.3 | 754.4 | 750.3 | -1.294 | -0.751 | -0.779 | -0.452 | 42.4 |
| 4 | 748.6 | 753.7 | 753.4 | 750.6 | +0.261 | +0.111 | -0.046 | +0.020 | 58.7 |
| 5 | 757.2 | 751.8 | 744.9 | 756.3 | -0.123 | -0.033 | -0.906 | -0.373 | 48.0 |
| 6 | 754.5 | 750.5 | 749.7 | 752.7 | -0.239 | -0.102 | -0.101 | -0.046 | 58.8 |
| 7 | 750.4 | 755.4 | 751.0 | 755.3 | +0.652 | +0.353 | -0.579 | -0.356 | 47.2 |
| 8 | 751.5 | 755.5 | 758.9 | 750.7 | -0.099 | +0.016 | +0.461 | +0.080 | 55.2 |
| mean | 753.9 | 753.5 | 752.8 | 753.5 | -0.052 | -0.033 | -0.097 | -0.053 | 51.3 |
| sigma | 3.8 | 3.5 | 4.3 | 2.8 | 0.578 | 0.320 | 0.615 | 0.318 | 5.9 |

## Budget

The cost of a block is its sideband rejection at 3 sigma of its own ε and θ, taken as
4/(ε² + θ²). For the TIAs, ε and θ are the rms over the two pairs, because an error in one pair
leaks half as much as the same error in both, as an LNTA or LO error is. The leaks of independent
blocks add in power.

| Block, corner | σ ε (%) | σ θ (deg) | sbr_db at 3σ | Worst sample sbr_db |
|---|---|---|---|---|
| array, typical | 2.038 | 1.064 | 27.7 | 30.3 |
| lo_gen, typical | 0.861 | 0.676 | 33.2 | 38.7 |
| TIAs, typical | 0.377 | 0.240 | 41.5 | 45.9 |
| array, slow_cold | 0.826 | 0.337 | 36.4 | 39.1 |
| lo_gen, slow_cold | 1.943 | 1.039 | 28.0 | 33.3 |
| TIAs, slow_cold | 0.596 | 0.319 | 38.2 | 42.4 |

At 3 sigma, array, LO and TIAs together allow 26.5 dB at typical and 27.1 dB at slow_cold.
The specification sets 30 dB in every sample at every corner. The mixers' own switch mismatch, the
enable skew, and the C_AC and R_DC of the branch outside these benches are not included.

## Model prediction

The model adds the Q-path errors of the array, the LO and the TIA pair II and QQ of one sample number
and takes the image rejection of the sum. Because a seed draws different devices in each bench, the
eight predictions are a distribution to compare with the branch's samples, not sample by sample.

| Corner | predicted sbr_db, each sample | least | median | branch samples, least | median |
|---|---|---|---|---|---|
| typical | 30.1, 45.9, 46.2, 36.0, 37.6, 40.8, 43.2, 40.0 | 30.1 | 40.4 | 35.0 | 37.2 |
| slow_cold | 36.3, 50.1, 39.2, 34.4, 34.3, 43.4, 46.3, 37.1 | 34.3 | 38.2 | not in build/ | not in build/ |

The branch's samples are those of `signoff run signoff/grovemix.toml` (typical, its values.csv)
and of `make corner-samples` (slow_cold), read from build/ where they are there.

This file is written by `python3 -m grovemix.mismatch` from the runs' own logs.
