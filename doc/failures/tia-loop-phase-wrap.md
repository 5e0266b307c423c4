# TIA loop bench: phase margin read through a wrapped phase

## Symptom

With the planted compensation fault applied, the tia_loop bench printed a differential phase margin of
372 to 380 degrees at the three corners, so the fault was not caught by the tia_stability row
(faults check of `signoff run`, schematic).

## Cause

The bench took the phase margin as 180 degrees plus the unwrapped loop phase at the unity-gain
frequency. With the fault, the unwrapped phase passes +180 degrees on its way to the crossing (it
reads +192 to +200 degrees), so the sum came out above 360 degrees.

## Fix

The phase at the crossing is folded into −180 to +180 degrees, and the margin is 180 degrees less its
magnitude. The clean TIA still reads 66 to 76 degrees, and the faulted one now reads 12 to 20 degrees
at the three corners (tia_loop, schematic).
