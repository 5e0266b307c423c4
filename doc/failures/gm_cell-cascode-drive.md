# gm_cell: unequal cascode switching

## Symptom
In the first cut a cell turned on about 220 ps and off about 100 ps after its enable edge at the cell, and the nMOS and pMOS cascodes conducted for windows 14 ps apart at typical (gm_cell bench, schematic). Every group's window was therefore narrowed, and the narrowing moved with the corner, which moved fold_650 from 36.5 dB at typical to 17.9 dB at slow_cold. The unequal n and p windows leave a net charge in the output at every transition, whose 750 MHz content the LO converts to a spur at 50 MHz.

## Cause
CP was driven from EN directly and CN one small inverter later, so the two cascodes saw different enable edges. Both drivers were weak. The nMOS cascode also needs most of its gate swing before it carries half its current, while a drop of about a third of the swing is enough to starve it at turn-off, because the input device then leaves saturation. The pMOS cascode behaves the same way. Symmetric drivers therefore turn a cell on later than they turn it off.

## Fix
EN now drives one small inverter (ENI), which feeds the CN driver through a transmission gate (ENB) and the CP driver through an inverter (ENT), so that both drivers start from the same edge. A pair of minimum inverters holds ENB and ENT complementary. Each driver has a strong device for the turn-on edge and a weak one for the turn-off edge (20 µm against 1.06 µm for CN, 6 µm against 2 µm for CP), which moves the turn-on to the turn-off. The inverter to ENT is weaker than the transmission gate, because the CN pull-up has only VCN of gate drive and is the slower driver.

The gm_cell bench switches group I_P_A of the whole array through the kit's buffer cell and prints the figures below for one cell of the group. The delays are from the enable edge at the cell to 50% of each cascode current. Narrowing is the enable window less the mean of the n and p windows. The three sign-off corners come from `signoff sim signoff/grovemix.toml gm_cell --corner typical,slow_cold,fast_hot --samples 0`, and the crossings from the same bench in a configuration outside the project that adds them as corners (ss with rsil and MIM at wcs, ff with rsil at wcs and MIM at bcs when hot, ff with both at bcs when cold). Every figure is from the schematic.

| Corner | ton_n_ps | ton_p_ps | toff_n_ps | toff_p_ps | window_skew_ps | narrowing_ps |
|---|---|---|---|---|---|---|
| typical | 194.2 | 195.8 | 192.5 | 194.5 | 0.3 | 1.5 |
| slow_cold | 314.2 | 310.0 | 308.2 | 302.7 | 1.3 | 6.6 |
| fast_hot | 135.0 | 139.9 | 135.7 | 139.2 | 1.5 | 0.0 |
| ss, 1.08 V, 85 °C | 279.4 | 294.1 | 319.4 | 313.9 | 20.1 | −29.9 |
| ff, 1.08 V, 85 °C | 178.6 | 184.3 | 203.9 | 207.3 | 2.2 | −24.2 |
| ff, 1.08 V, −40 °C | 207.3 | 201.2 | 194.9 | 196.4 | 7.6 | 8.6 |

Note that the balance holds at the three sign-off corners but not at a low supply when hot. The turn-on devices are driven by VCN and by VDD − VCP, which the bias holds nearly constant, while the turn-off devices are driven by the full supply. At 1.08 V and 85 °C the weak turn-off devices slow down, the windows widen by 24 to 30 ps, and at ss the n window is 20 ps wider than the p window. You should rerun the gm_cell bench at these crossings after any change in the drivers.

The faster drivers move more charge through the cascode rails. Each cell draws 61 fC from VCN when it turns on and returns 15 fC when it turns off, against 37 fC and 2 fC in the first cut, and pushes 65 fC into VCP when it turns on (typical). A group A edge therefore moves VCN by up to about 15 mV on its 20 pF. The mean rail currents with every cell switching once an IF period are about 0.19 mA from VCN and 0.25 mA into VCP, within the 0.375 mA and 0.875 mA that the rails can carry.

The drivers add no load to GN or GP. The array_dc bench reads 2.87 pF on the RF node at typical and 3.05 pF at ff, 1.08 V, −40 °C, which is over the 3 pF budget. The input devices set that figure, and they are unchanged.

Each turn-on still releases about 4.7 fC into GN and −4.3 fC into GP (typical), because the input devices leave triode. The drivers do not change this.

## Rebalance on the regulated rails

Once VCN and VCP were regulated to their idle levels (see the note on the bias drift), the driver
balance above no longer held, because it had been set with the rails sagging under the switching
current. The p window came out 11.7 ps narrower than the n window at typical and 24.6 ps at slow_cold.
The inverter to ENT was widened to 1.7 µm and 3.4 µm, the CP pull-down to 7 µm and the CP pull-up
narrowed to 1.7 µm, and the gate-charge dummies were added. The gm_cell bench then gives the figures
below (`signoff sim` of the gm_cell bench in a configuration outside the project with these sizes,
schematic, identical to the committed cell).

| Corner | ton_n_ps | toff_n_ps | window_skew_ps | narrowing_ps | q_edges_fc |
|---|---|---|---|---|---|
| typical | 225.0 | 220.8 | 5.1 | 1.7 | −1.5 |
| slow_cold | 365.6 | 364.0 | 3.2 | 3.1 | −6.2 |
| fast_hot | 156.1 | 153.1 | 6.4 | −0.2 | −0.1 |

The p window is the wider one at typical and fast_hot and the narrower one at slow_cold. The crossed
corners with this cell are in doc/results/crossed.md.

## Whole branch
With the first version of this cell, on the unregulated rails, `signoff sim signoff/grovemix.toml concurrent --corner typical --samples 0` gives sbr_db = 40.96, sir_db = 40.92 and settle_mv = 20.1, against 48.7, 51.9 and 8.3 for the first cut. `signoff sim signoff/grovemix.toml folding --corner slow_cold --samples 0` gives fold_650_db = 23.5 (17.9 before) with settle_mv = 40.6. Both runs are schematic.

The loss at typical follows the bias rails rather than the windows. While the branch runs, VCN averages 0.721 V against 0.755 V with the first cut and 0.846 V at rest, and the LNTA outputs and VMID drift by about 20 mV across the window. The added VCN sag turns into an nMOS and pMOS imbalance at the outputs. The net VCN charge per cell and cycle had to come down, or VCN had to be held stiffer, before this cell was kept. VCN and VCP are now regulated, and the whole-branch figures with the rebalanced cell are in the README.

A CN driver of 12 µm against 0.8 µm was tried in the same concurrent run to test this. It draws 40 fC net from VCN a cycle in place of 46 fC, VCN averages 0.739 V, and settle_mv falls to 14.2, but sbr_db (41.0) and sir_db (41.0) do not move. Something other than the VCN sag therefore holds both figures near 41 dB at typical, and it has not been found yet. The 12 µm driver gives window skews of 5.8, 10.5 and 0.6 ps at typical, slow_cold and fast_hot (gm_cell bench), so the 20 µm driver is kept.

The net output charge per cycle is not zero even with equal windows (q_edges_fc of −5.6 fC at typical, −8.1 fC at slow_cold and −6.3 fC at fast_hot). Source nodes SN and SP are charged through the cascodes at turn-on and recharged by the input devices at turn-off, which leaves about the charge of a 10 ps window skew at every cycle. A p window about 10 ps wider than the n window would cancel it.
