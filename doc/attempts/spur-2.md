# Baseband spur, attempt 2

Change: both cascode drivers start from one enable edge through a phase splitter, with strong
turn-on and weak turn-off devices, so that the n and p on-windows agree within 5 ps at typical,
slow_cold and fast_hot (gm_cell bench); the rails are regulated and each cell carries gate-charge
dummies.

Figure: spur_db is 20.4 dB at typical and 13.2 dB at slow_cold, still at −50 MHz of the 550 MHz
carrier's output. The net edge charge that the first cut left is now small: the gm_cell bench reads
q_edges_fc of −1.5, −6.2 and −0.1 fC per cell and cycle at typical, slow_cold and fast_hot. The
remaining spur is therefore not explained by the window mismatch alone. Its source was not found in
this attempt. The candidates are the rail steps of about 15 mV on VCN at each group A edge, which
modulate every cell that is on, and the cells' n/p imbalance of −0.6% at typical and −2.2% at
slow_cold (array_dc), which the enables switch at code edges.

Run: `make window` (concurrent_late at typical and slow_cold, schematic), doc/results/window.md.
