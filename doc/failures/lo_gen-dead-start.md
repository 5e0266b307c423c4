# lo_gen: divider dead after power-up

## Symptom
Started from a supply ramp with the 1.4 GHz clock running and no initial condition, the LO generator often gave no LO at all. In the lo_start bench (both mixers as the load, three starts a run: a 1 ns and a 300 ns ramp with the clock's levels following the supply, and a 10 ns ramp with the clock at full level), 1 to 3 of the three starts ended dead at typical, at slow_cold and at each of the four crossings of `make crossed` with nominal devices, in seven of the eight mismatch samples at slow_cold and in all eight at typical. In a dead divider master_q and master_qb both swing between 0.01 and 0.38 V and slave_q and slave_qb both between 0.69 and 1.12 V with every clock, and the state lasts as long as the clock runs. Only fast_hot started every time. These runs used the schematic netlists and the old keepers (1 µm and 2 µm, clocked with the data inverters), and ran the lo_start deck outside signoff with its model sections, seeds and options; `signoff sim` gave the same counts at typical and in samples 1 and 2 at slow_cold.

The benches had not shown it, because each of them set the divider state by `.ic`. The first reading of the state at slow_cold was the metastable point of an exactly symmetric netlist, which mismatch would leave. That reading was wrong.

## Cause
Each latch drives its two outputs by two separate clocked inverters, and only the keepers tie the outputs to each other, in the holding half period. A state in which each latch's two outputs are equal is carried round the ring unchanged: both inverting stages pass the common mode, so the common-mode loop is a latch of its own. The keepers, 1 µm and 2 µm wide in a stack, could not pull two equal outputs from the rail to the trip point within a hold phase (0.38 V of about 0.5 V at slow_cold), so their gain never acted on the difference, and the data inverters, driven far past their trip point, crushed it again. Started in that state by `.ic` with 1 mV between the master outputs, the divider stayed dead for 20 ns at slow_cold, at ss 1.08 V 85 °C and at typical (nominal devices).

## Fix
The keepers are 3 µm nMOS and 3 µm pMOS, which take two equal outputs to the trip point early in the hold phase and split them there. Keepers that strong, clocked with the data inverters, fought the data inverters at each clock edge: the gap at slow_cold grew from 18 to 39 ps and the quadrature spread of the eight samples grew by about a fifth at slow_cold. The keepers therefore take their clock from the first clock buffer stage, one stage early, so they are off before the data inverters drive, and that stage is 3 µm and 6 µm wide so that it carries them. One master keeper is 1% wider than the other, so that equal outputs split the same way without mismatch. Exactly symmetric, the divider took up to 18 ns at slow_cold to leave the equal state on the simulator's rounding alone; with the 1% it leaves in 2.8 ns at slow_cold, slow_cold passives and ss 1.08 V 85 °C.

With the fix, every start in the lo_start bench ends with the four phases in order at 700 MHz at the three corners, the four crossings and the eight samples at typical, slow_cold and fast_hot (schematic). Against the old divider, on the same lo_phases and lo_skew decks run the same way: gap 8.7, 14.7 and 16.7 ps at typical, slow_cold and fast_hot (was 9.3, 18.3 and 17.2), the same edges, 0.2 to 0.35 ps of nominal rise skew from the 1% keeper, LO power 2.88 mW at typical (was 2.79), and a standard deviation of LO90, LO180 and LO270 over the eight samples of 4.6, 6.1 and 6.5 ps at typical (was 4.8, 5.8 and 6.3) and 6.3, 10.0 and 11.4 ps at slow_cold (was 6.9, 9.6 and 11.5).
