# VMID held by a diode-connected inverter

## Symptom

VMID restored only about 15 µA for 70 mV of error. From a supply ramp, VMID and the LNTA outputs were still drifting by 15 to 24 mV per 100 ns after 1 µs (startup bench, typical, schematic), and bias_rails showed 18 to 62 mV peak to peak on VMID.

## Cause

The inverter's two diodes are its only gain, so its output conductance is a fraction of a millisiemens at slow_cold. The four R_DC carry the LNTA output imbalance (up to 7 × 0.5 mA × the n/p mismatch at a frozen peak code) and move four C_AC at start-up, both of which need a source and sink of about 0.3 mA.

## Fix

VMID is now driven by a symmetric OTA. Its pMOS pair compares VMID/2 with VDD/4 from rsil dividers, because at slow_cold a mid-supply input leaves no room for either type of pair. The output mirrors are 6 times the pair's 62.5 µA half current, so the buffer sources and sinks up to 750 µA. A 10 pF MIM at VMID sets the dominant pole with the R_DC network. The bias block draws 0.49 mA more than the first cut at typical (0.59 mW), most of it in the OTA's output branch (operating point of the bias block alone with its four TIA bias loads, schematic).

With the sequence running, after 94 ns of settling, bias_rails (schematic) gives the figures below. The VMID drift follows the array's own start from an operating point with every cell off, which the buffer tracks.

| Corner | vmid_v (V) | vmid_ripple_mv | vmid_drift_mv over 13.3 ns |
|---|---|---|---|
| typical | 0.624 | 3.1 | −1.7 |
| slow_cold | 0.573 | 5.7 | −2.6 |
| fast_hot | 0.698 | 2.0 | −1.4 |

At the frozen peak code, array_dc (operating point, schematic) puts VMID at 0.591 V, 0.496 V and 0.682 V at the three corners, with the enabled LNTA output 21 mV below, 48 mV below and 27 mV above it.
