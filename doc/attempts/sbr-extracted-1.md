# Sideband rejection on the extracted array, attempt 1

Change: none to the design; the extracted array's netlist was edited for diagnosis, and each edit was run at slow_cold with nominal devices. With every wiring capacitance of the eight enable lines removed, sbr_db is 43.49 dB; with only the couplings between enable lines moved to ground on both sides (each line keeps its load), 41.01 dB; with every wiring capacitance of the four outputs removed, 35.83 dB; as drawn, 34.08 dB (47.7 dB on the schematic array). spur_db stays between 8.2 and 10.4 dB in all four.

Figure: the coupling between neighbouring enable lines (about 79 fF each) costs about 7 dB of sbr_db at slow_cold, and the enable lines' own load about 2.5 dB more. An I line and a Q line with different neighbours switch at different times, because a neighbour that switches at the same edge changes the delay.

Run: `signoff sim` of the concurrent bench at slow_cold with configurations that name the edited netlists (build/diag_*.toml, made by hand from signoff/grovemix.toml), on the drawing with the I and Q outputs parted.
