# TIA common-mode loop margin

## Symptom

The CMFB loop had a phase margin of 41 degrees at typical (tia_loop, schematic), below the 45 degrees of the specification's stability row. It reached 47 degrees at fast_hot after the differential loop was retuned.

## Cause

The CM loop runs through the CMFB sense amplifier, whose output CMC is a high-impedance node, and the pull-downs at the outputs. The 150 fF compensation capacitors from each output to CMC split these two poles too little.

## Fix

The capacitors from each output to CMC were raised to 0.2 pF. They cancel for differential signals, so the differential loop is almost unchanged. The CM phase margin is now 55.9 degrees at typical, 58.2 at slow_cold and 53.6 at fast_hot (tia_loop, schematic).
