# VCN regulator crossing next to its rail pole

## Symptom

The bias_loop bench (each bias loop broken at its sense gate, the branch's loads attached, extracted
array, schematic bias) gave the VCN regulator 45.1 to 45.4° of phase margin at typical and fast_hot,
crossing at 17.6 to 18.3 MHz, and 57.1 to 57.5° at slow_cold. The worst state was the array frozen at
code 1, with ten cells on. The VCP regulator kept 71 to 83° and the VMID buffer more than 100°.

## Cause

CCN returned the amplifier output (CNG) to VSS, which made it the dominant pole, but the rail's own
pole (the stack's conductance of about 3 mS into the 20 pF at the array) sits near 20 MHz, where the
loop crossed. Above that pole the loop gain falls at 40 dB a decade, so a larger CCN lowers the
crossing only as its square root: at fast_hot, 5 pF gave 51.2° and 6 pF 53.6° (bias_loop on
working copies that are not kept).

## Fix

CCN (still 3 pF) now sits across the bleeder, from CNG to VCN, as a Miller capacitor. At high
frequency the bleeder then acts as a diode on the rail, which splits the amplifier's pole from the
rail's. The worst margin over reset and codes 0 and 1 is 66.3° at typical, 71.7° at slow_cold and
67.5° at fast_hot, crossing at 12.1, 10.9 and 12.3 MHz (bias_loop in the CI run of c3daf64,
extracted array, schematic bias).
A 5 pF Miller capacitor gave 73.3° at fast_hot, crossing at 8.0 MHz (a working copy, not kept), and
was not adopted, because the regulator must follow the cells' switching current as fast as it can.
