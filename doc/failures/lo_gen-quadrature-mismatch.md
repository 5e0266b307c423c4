# lo_gen: quadrature error under mismatch

## Symptom
In 8 fixed-seed mismatch samples (bench lo_skew, schematic, `make mismatch-blocks` on the circuits of commit a63f50f), the rise of each LO phase through the switch threshold lies 4.9 ps to 5.6 ps (sigma) from its ideal quarter-period place against LO0 at typical, and 6.2 ps to 8.5 ps at slow_cold. The sideband rejection budget of the architecture (section Budgets) allows a quadrature error sigma of 2.3 ps. The phase error that the mixers see has a sigma of 0.74 degrees at typical and 0.96 degrees at slow_cold, and the unequal pulse widths add a gain error with a sigma of 0.79% and 1.28%, which the budget does not carry at all.

The LO alone then allows 32.9 dB at typical and 30.0 dB at slow_cold at 3 sigma, and its worst samples give 37.6 dB and 35.3 dB. It is the largest of the block errors. With the array and the TIAs it allows 29.4 dB at slow_cold at 3 sigma. That agrees with the two whole-branch samples under 30 dB at slow_cold, although those samples draw other devices and a sigma from 8 samples is only known to about 25%.

## Cause
A one-off diagnostic deck, a copy of lo_skew that also timed every stage at mid-supply in the same 8 samples at typical and is not kept, split the rise offsets (each phase against LO0) into about 2.4 ps rms from the divider latches, 2.5 ps rms from the decode NORs and 1.9 ps rms from the buffer chains. No single stage dominates. Every stage is built from minimum-length devices of 1 um to 16 um, and the NOR output rises through two stacked pMOS devices, so its slow edge turns a few millivolts of threshold mismatch into picoseconds.

## Fix
Not fixed yet. Device area in the latches, NORs and first buffer stage must grow by roughly a factor of 4 to halve the offsets, or the NOR rise must be made faster, and each costs lo_gen power. You should rerun `make mismatch-blocks` after any change in lo_gen and compare its LO table.
