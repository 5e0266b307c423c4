# Noise figure, attempt 2

Change: attempt 1, and each TIA's input pair doubled in width at the same tail current (XMP1 and XMP2
160 µm to 320 µm, 32 to 64 fingers), for more g_m1 against the input pair's and the loads' noise.

Figure: nf_db 8.70 dB at slow_cold (worse carrier; 8.59 dB at the 550 MHz carrier), against 9.14 dB
for attempt 1. The TIA share fell to 1.93 of the source's noise; the cells' share (3.04) is unchanged
and now the largest. The TIA's stability with the larger input capacitance was not run.

Run: `signoff sim signoff/grovemix.toml model --corner slow_cold` in a scratch copy of the tree with
the change (model bench, extracted array). Not kept, because it misses the limit and its stability
was not shown.
