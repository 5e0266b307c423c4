# Power over 23 mW once the routed sequencer is counted

Fault: the gain bench counted the sequencer as a plain synthesis of its RTL (0.97 mW) whose enable
registers drove only sg13g2_buf_4 inputs, and the eight sg13g2_buf_4 that stand in for the routed
output stage sat on the branch's VDD. The routed sequencer's enable lanes, which drive the array's
enable lines from sg13g2_inv_16 and sg13g2_buf_8, and its clock tree of sg13g2_buf_16 were in neither
figure, so power_mw read 22.95 mW against the 23 mW limit.

Cause: the power run was built before the flow gave the sequencer its lanes and clock tree, and was
not changed when it did.

Fix: `make` now runs the flow and converts its routed netlist, with each net's wiring from its SPEF,
to kit-cell SPICE with the lanes and the clock tree on supplies of their own; the gain bench runs it
into the LNTA pair's extracted enable lines and counts its three parts, and the stand-in buffers of the
whole-branch runs are fed from a source that is not counted. power_mw then reads 24.19 mW at typical,
a miss that stays open with three recorded attempts (doc/attempts/power-1.md to power-3.md).
