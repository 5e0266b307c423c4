# lo_gen: divider stuck on its metastable point

## Symptom
At slow_cold the lo_phases testbench found no LO edges at all. The master outputs (master_q, master_qb) sat together near 0 V and the slave outputs (slave_q, slave_qb) together near 1 V for the whole run, although the testbench set one valid divider state with `.nodeset`.

## Cause
The divider is a differential master-slave pair of clocked-inverter latches, and its netlist is exactly symmetric. The operating point at slow_cold needs gmin stepping, which ignored the node set and converged on the symmetric point where master_q equals master_qb. The data path carries that common-mode state from latch to latch unchanged, and the keepers can only amplify a difference that is exactly zero, so a mismatch-free simulation never leaves it.

## Fix
Set the divider state with `.ic` instead of `.nodeset`. Without `uic`, `.ic` holds the four latch nodes through the operating point and releases them when the transient starts, so the state is kept whatever method finds the operating point. One valid state, with the clock low at the start of the run, is master_q = slave_q = VDD and master_qb = slave_qb = 0 V. Every whole-branch run must set the divider state this way.
