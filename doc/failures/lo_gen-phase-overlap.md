# lo_gen: adjacent LO phases overlapping

## Symptom
In the first sizing the lo_phases testbench at typical showed each LO phase rising 43 ps before the previous one fell through the switch threshold, so two switches of a mixer conducted at once. The rising edges at the switch gates also took 66 ps to 73 ps.

## Cause
The falling edge of a phase is started by a latch output rising, and the next phase's rising edge by a latch output falling. In the clocked inverters the pull-up was the slower side, so the rising latch output came 15 ps late. The NOR pull-down used a 1 um nMOS into a much larger first buffer and came another 25 ps late. The first buffer stage drove the last one at a fan-out of about 17, which slowed the rising edge at the switch gates.

## Fix
The clocked inverters were given a 3:1 pMOS to nMOS width, the NOR pull-down was widened to 3 um, and the first buffer stage was made a fan-out of 4 into the last. The gap is now set by the width of the NOR's stacked pMOS. At 9.5 um the gap at the switch threshold is 11 ps at fast_hot and 21 ps at slow_cold, and the edges are 54 ps at slow_cold (lo_phases, schematic). The gap changes by about 20 ps at slow_cold for each micron of that width, so you should rerun lo_phases at both extreme corners after any change in the decode or buffer stages.
