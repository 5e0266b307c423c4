# Start-up from a supply ramp

The whole branch was started at the typical corner with no `.nodeset` and no `.ic`, from a supply and
reference current that ramp from zero in 10 ns, with rst_n held low until 500 ns. Each node is
averaged over a trailing 100 ns, whole periods of both tones, the clocks and their products, so that
the converted tones on the LNTA outputs do not count as unsettled, and each time below lags by up to
that much. A node's settling time is when it last left a 1 mV band about its value at the
end of the run, and its end drift is how far it moved over the run's last 100 ns. The LNTA outputs, VMID
and the TIA output common modes also give the time at which they came within 10 mV of their final values.
The run is `make startup` (bench startup, on the drawn array's extracted netlist with the other blocks' schematics),
with the options reltol=3e-4 method=gear xtrtol=7.

| Node | Within 10 mV after (ns) | Within 1 mV after (ns) | End drift (mV per 100 ns) |
|---|---|---|---|
| vbn |  | 573.5 | +0.0 |
| vbp |  | 649.2 | -0.0 |
| gn |  | 743.2 | +0.0 |
| gp |  | 673.4 | -0.0 |
| vcn |  | 619.2 | -0.0 |
| vcp |  | 659.6 | +0.0 |
| vmid | 719.8 | 946.9 | -0.1 |
| vcm |  | 129.8 | -0.0 |
| out_ip | 773.2 | 997.8 | -0.3 |
| out_in | 773.0 | 997.8 | -0.3 |
| out_qp | 773.3 | 995.3 | -0.2 |
| out_qn | 773.5 | 993.7 | -0.2 |
| cm_ii | 102.0 | 133.4 | -0.0 |
| cm_iq | 102.0 | 133.4 | -0.0 |
| cm_qi | 102.0 | 133.4 | -0.0 |
| cm_qq | 102.0 | 133.4 | -0.0 |

The LNTA outputs, VMID and every TIA output common mode are within 10 mV of their final values 773 ns after the supply starts to rise.

Every bias node and TIA output common mode has settled to 1 mV after 998 ns.

This file is written by `python3 -m grovemix.record` from the run's own logs.
