# Sequencer flow

The sequencer (rtl/sequencer.sv) is placed and routed by the stock OpenROAD-flow-scripts flow on
the ihp-sg13g2 platform at 1.2 GHz, and the routed layout is then timed at the kit's slow library
(sg13g2_stdcell_slow_1p08V_125C) and fast library (sg13g2_stdcell_fast_1p32V_m40C), one library
in each OpenSTA session, with the flow's own OpenRCX parasitics and a 5% derate. You run it from
the project's root:

    flow/run

It needs `FLOW_HOME` to point at OpenROAD-flow-scripts' `flow` folder, and openroad, yosys and
klayout on PATH. It empties build/flow, runs the flow there (work, logs, reports and results, with
HOME and the temporary folders pointed into it), and prints its figures as `name = number` lines.
It exits non-zero when the flow or either STA session fails, or when a figure cannot be read. It
does not judge the figures: the specification's rows do.

| Figure | Meaning |
|---|---|
| route_violations | detailed-routing violations of the final route, from the route report and the route log, which must agree |
| slack_slow_ns, slack_fast_ns | worst of setup and hold slack (recovery and removal included) at that library, in ns |
| enable_spread_slow_ps, enable_spread_fast_ps | largest minus smallest clock-to-enable delay over the eight enables and both edges, in ps |
| setup_slack_*_ns, hold_slack_*_ns | the two slacks apart |
| enK_rise_delay_*_ps, enK_fall_delay_*_ps | late arrival at port en[K] after the clock edge at port clk, with the port's load and the derate |
| die_width_um, die_height_um, cells, fill_cells | die size, and the instances other than fill and the fill cells |

It also prints the cells of each enable's routed output stage, from its register to its port.

## Constraints

The SDC is flow/constraint.sdc. Every input is driven by sg13g2_buf_4, and each enable port carries
the estimated load of its line: 0.43 pF on en[0], en[2], en[4] and en[6] (group A, five cells) and
0.29 pF on en[1], en[3], en[5] and en[7] (group B, two cells). An enable must settle within the
cycle, counted from the registers' mean clock arrival, so the port budgets follow the built tree.
The flow therefore repairs timing only after the tree is built, once it has read the SDC again.

rst_n and test_freeze are asynchronous. Each is bounded to one period from the port, with no hold
check. test_code is a false path, because it must be stable before test_freeze rises and is loaded
only one synchronized clock later.

## Enable output stage

Every enable leaves through its own lane, built by flow/output_stage.tcl after the floorplan: its
register and a driver chain in one row against the core's east edge, with its pin on that edge at
the row. The lanes are fixed in place, and the chain cells and nets are kept from the resizer.

| Group | Lines | Lane |
|---|---|---|
| A | en[0], en[2], en[4], en[6] | sg13g2_dfrbpq_2, sg13g2_buf_2, sg13g2_inv_4, sg13g2_inv_16 |
| B | en[1], en[3], en[5], en[7] | sg13g2_dfrbpq_2, sg13g2_inv_2, sg13g2_inv_8, sg13g2_buf_8 |

In an early run of the stock flow with no lanes and its default clock buffers, the rising delays alone
spread by about 67 ps at the slow library. One driver on every line would not do either: from the
Liberty tables, sg13g2_buf_16 on every line puts group A about 40 ps behind group B at the slow
library. Each group therefore has a chain of its own, chosen first from the Liberty tables and then
from routed results, so that both edges of both groups leave at nearly the same time at both
libraries. The clock tree is built from sg13g2_buf_16, and the eight lane registers see the clock
within 1.9 ps of each other at the slow library and 0.7 ps at the fast one.

Note that the balance rests on the load estimates. Timed on the layout below, a 10% change of one
group's load alone gives a spread of 14 to 20 ps at the slow library and 6 to 11 ps at the fast
one. The route from each driver to its pin (about 48 Ω, mostly its two single-cut vias) also adds a
delay that grows with the line's load.

## Results

`flow/run` in the CI runs on clean clones of 3d40750 and 685a73f gave these figures, the same in both
and the same as a run by hand before them, from the routed layout with the flow's OpenRCX parasitics
(one nominal extraction, used at both libraries).

| Figure | Slow library | Fast library |
|---|---|---|
| Worst slack | 0.0205 ns (setup) | 0.1262 ns (hold) |
| Enable spread, at the sequencer's ports, each line a lumped load without its coupling to the neighbouring lines | 7.83 ps | 5.89 ps |
| Routing violations | 0 | |

The die is 95.04 µm by 98.28 µm and holds 125 cells besides the fill cells. A run of `flow/run` by hand took 2 min 32 s
of wall time and 168 s of CPU (user and system) on a machine shared with other jobs.

At the slow library a register alone takes about 0.55 ns of the 0.833 ns period (clock to Q with its
loads, and setup), so a register-to-register path has room for about two small gates. The counter's
choice of run, hold or load is therefore registered a clock ahead of its use, with the code to load,
and its next state is one AND-OR per bit. The first frozen clock and test_code's Johnson state are
registered a clock ahead of the load, and the flag that clears an illegal count is one NAND gate after
the count. Synthesis maps for area (ABC_AREA), because the speed script built that flag from two gates.
An earlier RTL, whose next state decoded the freeze on the way (three gates), missed setup by 0.0996 ns
with the same flow, and neither the flow's timing repair, a clock tree of sg13g2_buf_16, tighter ABC
delay targets nor OpenROAD's restructure closed it. The clock tree's leaves differ by up to about
40 ps, so the slack of a path moves by tens of ps between placements; each change of the RTL was
therefore closed on its routed result.

Note that the parasitics are not cornered: both sessions use the flow's one nominal extraction.
