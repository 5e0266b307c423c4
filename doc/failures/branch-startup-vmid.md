# Slow start-up of VMID and the LNTA outputs

## Symptom

From a 10 ns supply ramp at typical (`make startup`, schematic), VMID and the four LNTA outputs were
still falling by 15 mV and 24 mV per 100 ns at the end of the 1 µs run. The LNTA outputs had been
pulled to about 1.0 V and VMID to about 0.87 V in the first 100 ns, against about 0.6 V when settled.
The TIA outputs and VCM settled within 110 ns.

## Cause

The gate-bias networks charge GN and GP with a time constant of 10 kΩ times 15 pF and 8 pF, so for the
first few hundred nanoseconds GN sits well below VBN while GP is already near VBP. The enabled cells'
pMOS stacks then carry more current than their nMOS stacks, and the difference flows through R_DC into
VMID. VMID is a diode-connected inverter, which restores only about 15 µA for 70 mV of error and has to
move the four 10 pF C_AC through R_DC, so it recovers over microseconds.

## Fix

Not fixed in the first cut. The whole-branch benches start from a converged operating point, so their
figures are not affected, and this start-up is recorded as it is. VMID is now driven by a feedback
buffer that sinks and sources more than 0.3 mA (see the VMID buffer note), but `make startup` has not
been rerun on it, so doc/results/startup.md still holds the first cut's start-up.
