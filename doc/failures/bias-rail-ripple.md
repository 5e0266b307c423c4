# Rail ripple above 10 mV

With the sine sequence running at 1.2 GHz, bias_rails (schematic) prints a peak-to-peak ripple of 25 to 32 mV on VCN, 18 to 24 mV on VCP and 18 to 62 mV on VMID across typical, slow_cold and fast_hot, against a target of 10 mV.

## Cause

At a code edge up to seven cells turn on at once. Each moves about 50 fC of cascode gate charge, plus its driver's crowbar charge, into VCN and VCP, so the 20 pF and 40 pF at the array step by about 20 mV before the shunt stacks recover. The mean switching current also shifts VCN down by about 70 mV and VCP up by about 60 mV from their idle levels. VMID moves with the LNTA output current through R_DC, and the inverter shunt has a high output resistance at slow_cold.

## Fix

Most of the figure was not ripple. The bench's operating point is taken with every cell off, and its 20 ns window started 14 ns into the run, while VCN, VCP and VMID were still moving to their running levels. The bench now measures over three IF periods after 94 ns and prints the drift of each rail across its window apart from the peak-to-peak ripple. VMID is also buffered now (see the VMID buffer note). With the sequence running, bias_rails (schematic) gives:

| Corner | vcn_ripple_mv | vcp_ripple_mv | vmid_ripple_mv | vcn_drift_mv | vcp_drift_mv | vmid_drift_mv |
|---|---|---|---|---|---|---|
| typical | 6.0 | 5.0 | 2.7 | −0.16 | −0.01 | −1.4 |
| slow_cold | 4.2 | 4.2 | 5.1 | −0.17 | −0.04 | −2.2 |
| fast_hot | 7.5 | 5.5 | 1.8 | −0.16 | −0.02 | −1.2 |

Those figures were taken with the first-cut cell. The mean shift of VCN and VCP with the switching current remained (0.846 V at the frozen peak code and 0.755 V with the sequence running, typical), and it is now removed by the rail regulators (see the note on the bias drift).

With the rebalanced cell, whose drivers turn the cascodes on much faster, and the regulated rails, bias_rails (schematic) gives the figures below. The mean shift from the idle operating point is now a few millivolts on each rail and about 1 mV on VBN and VBP, but VCN ripples by more than the plan's 10 mV, because each group A edge now takes its cascode-gate charge from the 20 pF at once. This is listed in `signoff/pending`.

| Corner | vcn_ripple_mv | vcp_ripple_mv | vmid_ripple_mv | vcn_shift_mv | vcp_shift_mv | vbn_shift_mv | vbp_shift_mv |
|---|---|---|---|---|---|---|---|
| typical | 12.7 | 7.8 | 1.4 | −8.5 | 7.5 | 0.64 | −0.72 |
| slow_cold | 10.7 | 6.5 | 0.5 | −5.8 | 8.8 | 0.42 | −1.13 |
| fast_hot | 14.5 | 8.3 | 1.2 | −20.2 | 8.1 | 1.41 | −0.48 |
