# Power at typical, attempt 1

Change: the sequencer's clock tree built from sg13g2_buf_8 in place of sg13g2_buf_16
(CTS_BUF_LIST in flow/config.mk), the rest of the flow as it is. The tree's five buffers and its
clock-pin buffer take 1.20 mW of the sequencer's 2.91 mW at typical, the largest single part of it.

Figure: the routed sequencer took 2.50 mW (clock tree 0.79, enable lanes 1.15, rest 0.56 mW), 0.42 mW
less, from the sequencer_power deck at typical with the array's extracted enable lines (routed netlist and
SPEF of that flow run). The flow closed timing (worst slack 0.026 ns at the slow library) but the
lanes' registers saw the clock further apart, and the enable spread at the slow library read 12.76 ps
against the project's 10 ps (8.43 ps at the fast library). A tree that lets the flow choose between
sg13g2_buf_8 and sg13g2_buf_16 gave the same tree and the same spread, and CTS_CLUSTER_SIZE of 16 or
32 gave the tree of sg13g2_buf_16 unchanged. The change breaks a row that holds now, so it is not
kept.

Run: flow/run on a copy of the project with the changed config.mk, then the sequencer_power deck at
typical with that flow's netlist and wiring (routed layout, extracted array), by hand.
