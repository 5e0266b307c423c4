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

Every rail is now under the 10 mV of the architecture plan. The mean shift of VCN and VCP with the switching current remains. At typical, VCN is 0.846 V at the frozen peak code (array_dc) and 0.755 V with the sequence running (bias_rails).
