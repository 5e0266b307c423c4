# Rail followers without headroom at slow_cold

The first bias used an nMOS source follower for VCN, a pMOS source follower for VCP and a follower pair for VMID, so that each rail would drive its switching current in the follower's strong direction.

## Cause

At slow_cold (1.08 V, −40 °C) an nMOS follower on VCN (about 0.82 V) needs its gate near 1.35 V, and a pMOS follower on VCP (about 0.15 to 0.25 V) needs its gate below VSS. At mid-supply the two followers of a VMID buffer need gates at about 1.07 V and 0 V (array_dc probe, schematic), which leaves no room for their current sources.

## Fix

VCN is a shunt stack of six fingers of the cell's nMOS cascode over a triode device, fed 375 µA from a pMOS mirror, so the rail sources up to 375 µA. VCP is the pMOS mirror image, drained by 875 µA, so it sinks up to 875 µA. VMID is a diode-connected inverter that works in class AB. The class-A currents cost about 1.25 mA at typical, which puts bias over its 1.5 mW share of the power budget.
