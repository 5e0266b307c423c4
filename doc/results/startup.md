# Start-up from a supply ramp

The whole branch was started at the typical corner with no `.nodeset` and no `.ic`, from a supply and
reference current that ramp from zero in 10 ns, and the sequencer released from reset at 12 ns. Each
node is averaged over a trailing 20 ns. Its settling time is when it last left a 1 mV band about its
value at the end of the run, and its end drift is how far it moved over the run's last 100 ns. The run
is `make startup` (bench startup, schematic netlists), with the options reltol=1e-3 method=gear xtrtol=7.

| Node | Settled after (ns) | End drift (mV per 100 ns) |
|---|---|---|
| vbn | 812.6 | +0.4 |
| vbp | 753.6 | -0.3 |
| gn | 948.3 | +2.2 |
| gp | 826.0 | -0.4 |
| vcn | 932.7 | -1.7 |
| vcp | 922.4 | -1.4 |
| vmid | 997.1 | -15.2 |
| vcm | 104.0 | +0.0 |
| out_ip | 997.4 | -24.1 |
| out_in | 998.4 | -24.0 |
| out_qp | 998.2 | -24.0 |
| out_qn | 999.8 | -24.1 |
| cm_ii | 109.9 | +0.0 |
| cm_iq | 109.9 | +0.0 |
| cm_qi | 109.9 | +0.0 |
| cm_qq | 109.9 | +0.0 |

The branch has not settled within the 1000 ns run: gn, vcn, vcp, vmid, out_ip, out_in, out_qp, out_qn still moved by more
than 1 mV over the run's last 100 ns, so their settling times only mark the end of the run.

This file is written by `python3 -m grovemix.record` from the run's own logs.
