# VCM outside the TIA and mixer window

## Symptom

VCM was 62.5 µA into an rsil resistor, so it followed the rsil corner and its temperature coefficient: 0.178 V at slow_cold, 0.279 V at typical and 0.395 V at fast_hot. At ss, 1.08 V, 85 C (res wcs, cap wcs) it rose to about 0.4 V, where the mixer switch reached 71 Ω and the TIA tail and CMFB tail left saturation. At slow_cold the CMFB reference pair was in triode and tia_start settled in 110.8 ns.

## Cause

The window is narrow at ss. A DC sweep of VCM through the first-cut TIA with its input network showed the CMFB reference pair saturated only above about 0.21 V, the tail only below 0.29 to 0.30 V, and the switch R_on under 50 Ω only below 0.27 to 0.28 V (slow_cold and ss, 1.08 V, 85 C, schematic). A mirrored current into rsil has no relation to any of these limits.

## Fix

VCM is now half the source voltage of a replica of one switch finger whose gate is at VDD, with its body at VSS and 65 to 105 µA through it. VCM so falls with the switch threshold and with the supply, and the switch keeps its overdrive at every corner. The TIA range was widened at the same time (see the TIA start-up note). The resulting values are in the table below (tia_loop, schematic).

| Corner | VCM (V) | R_on (Ω) |
|---|---|---|
| typical | 0.293 | 28.6 |
| slow_cold | 0.201 | 34.7 |
| fast_hot | 0.386 | 26.6 |
| ss, 1.08 V, 85 C, res wcs, cap wcs | 0.241 | 41.7 |
| ff, 1.08 V, 85 C, res wcs, cap bcs | 0.284 | 35.5 |
| ff, 1.08 V, −40 C, res wcs, cap bcs | 0.248 | 30.0 |
| ss, 1.08 V, −40 C, res wcs, cap bcs | 0.208 | 35.8 |
