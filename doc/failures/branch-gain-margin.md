# Conversion gain near its limit at typical

## Symptom

The first whole-branch run at typical (concurrent bench, reltol 1e-4, schematic) converted the 560 MHz
carrier with 21.2 dB and the 870 MHz carrier with 21.0 dB, only about 1 dB above the 20 dB limit. At
slow_cold the rsil feedback resistors are 32% low, which would take about 3 dB off and put both
carriers below the limit.

## Cause

The array gives G_m,pk of about 67 mS instead of the planned 80 mS, because the 3 pF limit on the RF
load leaves only about 10 mS a cell at 0.5 mA. With R_F at 700 ohm the gain came out about 1.6 dB
below the budget of the architecture plan.

## Fix

R_F was raised to 1.2 kohm and C_F cut to 2.9 pF, which keeps the 45 MHz feedback pole. The TIA keeps
a differential phase margin of 66 to 76 degrees, a CM phase margin of 52 to 57 degrees and 20.5 to
21.5 dB of loop gain at 10 MHz at the three corners (tia_loop, schematic), and settles from both
start states within 41 ns (tia_start, schematic).
