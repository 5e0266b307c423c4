# TIA loop gain at 10 MHz

## Symptom

The first sizing met the phase margin but gave a differential loop gain of only 15.2 dB at 10 MHz (tia_loop, typical, schematic), against the 20 dB of the architecture plan, Blocks and ports.

## Cause

The first stage had plain diode loads beside 0.75x cross-coupled loads and 0.2 µm channels, so its gain was low (about 4 by hand estimate) and the Miller pole sat near 10 MHz instead of well below it. The amplifier was then far short of its gain-bandwidth product at 10 MHz. Note that with the input network attached the output resistance of the second stage also loads the loop, because the feedback network presents only about 1.4 kΩ at 10 MHz.

## Fix

The cross-coupled loads were raised to 0.9x the diodes and every first-stage and driver channel was lengthened to 0.3 µm, which roughly doubles the first-stage gain. The Miller capacitor was then cut from 2.4 pF to 1 pF with a 630 Ω nulling resistor. The loop gain at 10 MHz is now 22.1 dB at typical, 22.5 dB at slow_cold and 21.9 dB at fast_hot, with 62.6 to 71.7 degrees of phase margin (tia_loop, schematic).
