# Noise figure, attempt 3

Change: attempt 1, and R_DC doubled on every LNTA output (rsil l=142u to l=284u, about 2 kΩ), which
raises the LNTA side's impedance at F_LO, so more of the cells' current reaches the mixers, the TIAs'
noise gain falls, and R_DC's own noise current halves.

Figure: nf_db 8.92 dB at slow_cold (worse carrier), against 9.14 dB for attempt 1. The share of R_DC,
C_AC and the switches fell from 0.28 to 0.17 and the TIA share from 2.72 to 2.42 of the source's noise.

Run: `signoff sim signoff/grovemix.toml model --corner slow_cold` in a scratch copy of the tree with
the change (model bench, extracted array). Not kept: it misses the limit, and the doubled R_DC doubles
the LNTA output's offset from the cells' n/p imbalance (2.2% at slow_cold in array_dc) at a frozen code.

## What the three attempts show

With attempts 2 and 3 together, the TIA and output shares would fall to about 1.9 at slow_cold and the
figure to about 8.5 dB, with the cells' share of 3.0 left. The cells' share goes with γ/G_m,pk: the
array gives 51 mS at the RF node (58 mS at the gates, γ of 0.9) against the plan's 80 mS, so the limit
needs G_m,pk back as well, either by cell current, which the power row (21.9 of 23 mW) leaves little
room for, or by width, which the RF load (over 3 pF already) does not. That is a change of the array
and its layout.
