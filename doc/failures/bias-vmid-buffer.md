# VMID held by a diode-connected inverter

## Symptom

VMID restored only about 15 µA for 70 mV of error. From a supply ramp, VMID and the LNTA outputs were still drifting by 15 to 24 mV per 100 ns after 1 µs (startup bench, typical, schematic), and bias_rails showed 18 to 62 mV peak to peak on VMID.

## Cause

The inverter's two diodes are its only gain, so its output conductance is a fraction of a millisiemens at slow_cold. The four R_DC carry the LNTA output imbalance (up to 7 × 0.5 mA × the n/p mismatch at a frozen peak code) and move four C_AC at start-up, both of which need a source and sink of about 0.3 mA.

## Fix

VMID is now driven by a symmetric OTA. Its pMOS pair compares VMID/2 with VDD/4 from rsil dividers, because at slow_cold a mid-supply input leaves no room for either type of pair. The output mirrors are 6 and 6.5 times the pair's 62.5 µA half current, so the buffer sinks up to 750 µA and sources up to 810 µA. The extra half finger on the source side takes up the feedback divider current and the mirrors' drain-voltage errors, which had left VMID 16 to 27 mV low. A 10 pF MIM at VMID sets the dominant pole with the R_DC network. The bias block draws 0.51 mA more than the first cut at typical (0.62 mW), most of it in the OTA's output branch (operating point of the bias block alone with its four TIA bias loads, schematic).

With the sequence running, after 94 ns of settling, bias_rails (schematic) gives the figures below. The VMID drift follows the array's own start from an operating point with every cell off, which the buffer tracks.

| Corner | vmid_v (V) | vmid_ripple_mv | vmid_drift_mv over 13.3 ns |
|---|---|---|---|
| typical | 0.620 | 2.7 | −1.4 |
| slow_cold | 0.567 | 5.1 | −2.2 |
| fast_hot | 0.691 | 1.8 | −1.2 |

At the frozen peak code, array_dc (operating point, schematic) puts VMID at 0.592 V, 0.505 V and 0.678 V at the three corners, with the enabled LNTA output 21 mV below, 51 mV below and 29 mV above it.

Note that the buffer's low-frequency output resistance is still 0.33 to 0.44 kΩ (AC impedance of the bias block alone with four R_DC and C_AC loads, typical, slow_cold, fast_hot and ss, 1.08 V, 85 C, schematic, a design deck that is not kept), with no peaking up to 3 GHz. A full 0.3 mA of imbalance therefore moves VMID by 0.1 to 0.13 V, which a two-stage buffer would reduce.
