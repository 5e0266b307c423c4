# Bias drifting through the measurement window

## Symptom

In every whole-branch run the LNTA outputs, VMID and the gate-bias nodes were still moving when the
window opened. With the sequence played by pulse sources into the first-cut array and bias (a
300 ns copy of the bias_rails bench at typical, schematic), GN rose from 0.5653 V at the operating
point to 0.5725 V after 280 ns and GP fell from 0.5307 V to 0.5247 V, both with a time constant of
about 150 ns. The LNTA outputs and VMID followed.

## Cause

Two effects add. The larger one is the rails. The operating point is taken in reset with every cell
off, and once the cells switch they draw their mean cascode-gate current from VCN (about 0.19 mA)
and push it into VCP (about 0.25 mA). The shunt stacks gave way by 92 mV (VCN, 0.846 V to 0.754 V)
and 70 mV (VCP). The bias replicas take VCN and VCP as their cascode gates, so VBN rose by 8 mV and
VBP fell by 6.6 mV, and GN and GP followed them through 10 kΩ and about 17 pF. The smaller effect is
the input devices' gate charge (about 4.7 fC into GN and 4.3 fC out of GP at each turn-on, from the
gm_cell bench), which the running cells hold on average and the reset state does not. It moved GN
by about 3 mV in the first 20 ns.

## Fix

VCN and VCP are now regulated. A one-finger replica of each shunt stack gives the rail's idle level,
and a slow amplifier (3 pF compensation) trims a bleeder on VCN and a sink on VCP, so that the
switching current comes out of the regulator and not out of the stack. A step of 0.2 mA drawn from
VCN now leaves −8.9, −5.8 and −22 mV at typical, slow_cold and fast_hot (against −92 mV at typical
before), and 0.25 mA pushed into VCP leaves 7 to 9 mV. The rails recover from the step in about
40 ns with a few millivolts of overshoot (a step deck of the bias block with the rail MIMs, schematic,
not kept). In the 300 ns run above, VBN then moved by 1.3 mV and VBP by 0.9 mV.

Each cell also carries two dummy devices on its enable nodes, whose channels take the input devices'
gate charge back on the same edges (3 µm nMOS on GN, 5 µm pMOS on GP, sized in that run). GN and GP
then settle within about 60 ns. The dummies add about 0.27 pF to the RF node: array_dc reads 3.14 pF at
typical at the peak code, against 2.87 pF without them, which is over the plan's 3 pF.
