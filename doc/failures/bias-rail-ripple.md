# Rail ripple above 10 mV

With the sine sequence running at 1.2 GHz, bias_rails (schematic) prints a peak-to-peak ripple of 25 to 32 mV on VCN, 18 to 24 mV on VCP and 18 to 62 mV on VMID across typical, slow_cold and fast_hot, against a target of 10 mV.

## Cause

At a code edge up to seven cells turn on at once. Each moves about 50 fC of cascode gate charge, plus its driver's crowbar charge, into VCN and VCP, so the 20 pF and 40 pF at the array step by about 20 mV before the shunt stacks recover. The mean switching current also shifts VCN down by about 70 mV and VCP up by about 60 mV from their idle levels. VMID moves with the LNTA output current through R_DC, and the inverter shunt has a high output resistance at slow_cold.

## Fix

Not yet fixed. The cascode widths (40 µm nMOS, 64 µm pMOS) set the charge, and narrower cascodes or more decoupling at the array are the options, because the ripple scales with charge over capacitance. VMID needs a lower output resistance than the inverter shunt gives.
