# TIA output common mode offset

## Symptom

In the first operating point of the TIA with its input network, the output common mode sat 17 mV above VCM at typical and 24 mV above it at slow_cold (schematic). The start-up window of the specification is 10 mV, so the TIA could never have settled into it.

## Cause

The CMFB pull-downs were small (4 µm wide), so CMC had to rise about 0.15 V above the CMFB diode node CMA to carry their share of the output current. The reference pair then ran with about 0.12 V across it, close to the triode region, and the short (0.2 µm) CMFB devices turned that drain-voltage difference into a current error of the sense amplifier.

## Fix

The pull-downs were widened to 8 µm so that CMC sits near CMA, the sense and reference pairs were made 16/1 µm and the mirror load 6/4 µm. The remaining offset is +1.3 mV at typical, +4.4 mV at slow_cold and −1.7 mV at fast_hot (tia_start, end of run, schematic).
