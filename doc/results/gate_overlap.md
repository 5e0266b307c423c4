# Gate overlap of the extracted array

Extracted MOS devices are simulated with `pre_layout=0`, which shortens the modelled gate overlap on
the understanding that the extraction adds it back as wiring capacitance, and Magic adds back little
of it. The array_dc bench was run at typical on the schematic array, on the extracted array as it is
signed off, and on the same extracted netlist with `pre_layout=1`. The gain and concurrent benches were
then run at slow_cold, the corner of least gain, on both extracted variants. The run is `make overlap`.

| Array netlist | RF load (pF) | G_m,pk (mS) |
|---|---|---|
| schematic array | 3.138 | 66.56 |
| extracted array, as signed off | 2.782 | 65.78 |
| extracted array, gate overlap put back | 3.844 | 65.33 |

The extracted array as signed off loads the RF node 1.06 pF less than the same netlist with the
overlap put back, and the drawn wiring adds 0.71 pF to the schematic's load.

| Figure | extracted, as signed off | overlap put back |
|---|---|---|
| gain.cg_low_db at slow_cold | 23.47 | 22.62 |
| gain.cg_high_db at slow_cold | 23.71 | 22.98 |
| gain.cg_flatness_db at slow_cold | 0.24 | 0.36 |
| concurrent.sbr_db at slow_cold | 34.08 | 29.00 |
| concurrent.sir_db at slow_cold | 34.61 | 30.27 |
| concurrent.spur_db at slow_cold | 9.62 | 8.25 |

This file is written by `python3 -m grovemix.record` from the run's own logs.
