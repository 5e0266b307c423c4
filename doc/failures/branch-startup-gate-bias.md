# Cells running before their gates are biased

## Symptom

Started from a supply ramp with the sequencer released at 12 ns (make startup's bench, typical,
extracted array, the circuits before these changes), VMID rose to 0.87 V and the LNTA outputs to
1.04 V within 100 ns, above the output window, and were still falling at 1 µs: VMID by 18 mV and every
LNTA output by 31 mV per 100 ns.

| Node (V, 20 ns average) | 100 ns | 300 ns | 500 ns | 700 ns | 1000 ns |
|---|---|---|---|---|---|
| GN | 0.188 | 0.436 | 0.522 | 0.551 | 0.562 |
| GP | 0.300 | 0.523 | 0.536 | 0.531 | 0.528 |
| VMID | 0.870 | 0.850 | 0.790 | 0.702 | 0.615 |
| OUT_IP | 1.041 | 1.012 | 0.919 | 0.776 | 0.626 |

## Cause

C_cn and C_cp hold GN and GP at 0 V when the supply comes up, and the gate-bias resistors (10 kΩ)
charge them with 170 ns (GN, which also pulls VBN down while it charges) and 86 ns (GP). While GN is
low the enabled cells' nMOS are off, and while GP is low their pMOS are fully on, so both errors push
current into R_DC in the same direction, far more than the VMID buffer's 0.75 mA can take. Matching
the two time constants does not cancel this, because the two errors add. The output only comes back
as GN's last millivolts settle: with about 50 mS of G_m in an enabled half and 1 kΩ of R_DC, 10 mV at
an output takes GN within about 0.2 mV of its bias.

## Fix

The sequencer's reset holds every cell off while the bias comes up, and the gate-bias resistors are
5 kΩ, the least that the plan allows, whose noise is still negligible (at typical the model's
gate-bias share of the noise factor is 0.04 against the source's 1.37, and nf_db moves by +0.02 dB
against 10 kΩ, model bench at typical on the extracted array, runs on two working copies that are not
kept). That gives GN a time constant of about 110 ns and GP one of about 45 ns.
The datasheet gives the time from the supply and IREF to the release of rst_n, 500 ns after the
supply starts to rise. In `make startup` (typical, extracted array) the LNTA outputs then rise by up
to 68 mV above their final values at the release and are within 10 mV of them 773 ns after the supply
starts to rise, with VMID and every TIA output common mode (doc/results/startup.md).
