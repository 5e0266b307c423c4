# Noise figure, attempt 1

Change: each TIA's feedback resistor raised by half (rsil l=173u to l=260u, 1.2 to 1.8 kΩ) and its
feedback capacitor cut to two thirds (cap_cmim 44 µm to 35.9 µm square), which keeps the 45 MHz pole.
The TIAs' own noise then weighs less against the larger gain, and the noise gain of the amplifier
grows less than the gain.

Figure: nf_db (worse carrier) 8.82, 9.14 and 8.98 dB at typical, slow_cold and fast_hot, against 9.05,
9.56 and 9.14 dB before. The TIA share at slow_cold fell from 3.55 to 2.72 of the source's noise; the
cells' share (3.04) is unchanged. The model's conversion gain rose by 3.6 dB (27.8 dB at slow_cold).
The TIA rows still hold: differential phase margin 65.5 to 66.9°, common-mode 56.3 to 74.5°, start-up
at most 42.9 ns.

Run: `signoff sim -j 3 signoff/grovemix.toml model --corner typical,slow_cold,fast_hot` and
`signoff sim -j 3 signoff/grovemix.toml tia_loop tia_start --corner typical,slow_cold,fast_hot` in a
scratch copy of the tree with the change (model bench on the extracted array, TIA benches on the
schematic). The whole-branch benches were not run with the change, so it is not kept.
