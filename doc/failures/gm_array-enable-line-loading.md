# Unequal enable-line loads in the first drawn array

The first drawing of the array ran the eight enable lines and the four output lines side by side in each column, 0.4 µm apart, with the enable bundle's first line (I_P_A) at the edge of the column and the output lines next to the last enable line.

## Cause

Extracted, the I_P_A line carried 348 fF and the Q_P_A, I_N_A and Q_N_A lines 469 fF, because the edge line had one neighbour where the others had two. Driven by the sequencer's output buffers, LNTA-I's peak group then switched tens of picoseconds before LNTA-Q's, a phase error of a few degrees at 150 MHz. Each output line also coupled 164 fF to its neighbouring enable line and 169 fF to its partner. The whole branch at typical gave sbr_db of 26.4 dB and spur_db of 4.7 dB (`signoff sim` of the gain and concurrent benches at typical with nominal devices, on the extraction of that first drawing, which was not committed), against 44.3 and 20.4 dB on the schematic, although the array alone at frozen codes gave 43.4 dB (array bench, extracted). A frozen-code bench cannot see a skew between the groups' edges.

## Fix

Each bundle has a supply line at both ends at the same spacing, so every enable line has two neighbours. The outputs are ordered I_P, I_N, Q_N, Q_P between supply lines, and their Metal3 tracks lie between supply tracks, away from the enable tracks. The lines are 0.8 µm apart and the bars at the array's edges 0.9 µm apart. The A lines now carry 296 to 301 fF and the B lines 232 to 236 fF, each output 480 to 484 fF, with 3 to 5 fF from any output to any enable (Magic's extraction, summed by net).

The coupling between neighbouring enable lines (about 79 fF a pair) remains, and it still costs sideband rejection at slow_cold. Shielding every line was tried and undone, because the added load slowed the enable edges too much for the benches' output buffers (doc/attempts/sbr-extracted-2.md).
