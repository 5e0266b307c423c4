"""Figures of a whole-branch run, from its waveform table."""

import math

import numpy as np

from . import measure, waves
from .measure import MHZ, MeasureError

START = 50e-9
LATE_START = 100e-9
LENGTH = 100e-9
SETTLE_SPAN = 20e-9

# -40 dBm available from 50 ohm puts 3.16 mV on the terminated RF node
TONE_AMPLITUDE = math.sqrt(2 * 1e-7 * 50)

TONES = {
    "gain": (560 * MHZ, 860 * MHZ),
    "concurrent": (560 * MHZ, 870 * MHZ),
    "folding": (560 * MHZ, 660 * MHZ),
    "concurrent_late": (560 * MHZ, 870 * MHZ),
}

OUTPUTS = ("II", "IQ", "QI", "QQ")
SLOW_NODES = ("v(xdut.out_ip)", "v(xdut.out_in)", "v(xdut.out_qp)", "v(xdut.out_qn)", "v(xdut.vcn)", "v(xdut.vcp)", "v(xdut.vmid)")


class Run:
    """The waveforms of one whole-branch run."""

    def __init__(self, table, bench, start=START):
        if bench not in TONES:
            raise MeasureError(f"no tones are known for bench {bench!r}")
        self.table, self.bench, self.start = table, bench, start
        self.time = waves.column(table, "time")
        self.rf = waves.column(table, "v(rf)")
        self.outputs = {name: self.differential(name) for name in OUTPUTS}
        self.z_low, self.z_high = measure.combined(self.outputs)
        self.check_tones()

    def differential(self, name):
        return waves.column(self.table, f"v(bb_{name.lower()}_p)") - waves.column(self.table, f"v(bb_{name.lower()}_n)")

    def check_tones(self):
        """Each tone of the bench must reach the RF node near its stated level, and no other setting is measured."""
        for tone in TONES[self.bench]:
            amplitude = 2 * abs(measure.bin_of(self.time, self.rf, tone, self.start, LENGTH))
            if not 0.5 < amplitude / TONE_AMPLITUDE < 2:
                raise MeasureError(f"the RF node holds {amplitude * 1e3:.3g} mV at {tone / MHZ:g} MHz, "
                                   f"not about {TONE_AMPLITUDE * 1e3:.3g} mV: the deck's tones differ from bench {self.bench}'s")

    def settle_mv(self):
        """Largest drift across the window of a TIA output common mode, an LNTA output or a bias rail."""
        nodes = {f"cm_{name.lower()}": (waves.column(self.table, f"v(bb_{name.lower()}_p)") + waves.column(self.table, f"v(bb_{name.lower()}_n)")) / 2
                 for name in OUTPUTS}
        nodes |= {name: waves.column(self.table, name) for name in SLOW_NODES}
        return max(abs(measure.drift_mv(self.time, value, self.start, LENGTH, SETTLE_SPAN)) for value in nodes.values())

    def supply_mw(self, vdd):
        current = measure.bin_of(self.time, waves.column(self.table, "i(vdd)"), 0.0, self.start, LENGTH).real
        return -1e3 * current * vdd

    def gains_db(self):
        low, high = TONES[self.bench]
        return (measure.conversion_gain_db(self.time, self.rf, self.z_low, low, -measure.OFFSET_LOW, self.start, LENGTH),
                measure.conversion_gain_db(self.time, self.rf, self.z_high, high, -measure.OFFSET_LOW, self.start, LENGTH))

    def sideband_rejection_db(self):
        return measure.sideband_rejection_db(self.time, self.z_low, self.z_high, self.start, LENGTH)

    def signal_to_interference_db(self):
        return measure.signal_to_interference_db(self.time, self.z_low, self.z_high, self.start, LENGTH)

    def spur_rejection_db(self):
        return measure.spur_rejection_db(self.time, self.z_low, self.z_high, self.start, LENGTH)

    def folding_rejection_db(self):
        wanted, folded = TONES[self.bench]
        return measure.folding_rejection_db(self.time, self.rf, self.z_low, wanted, folded, self.start, LENGTH)


STARTUP_NODES = ("vbn", "vbp", "xlnta.gn", "xlnta.gp", "vcn", "vcp", "vmid", "vcm", "out_ip", "out_in", "out_qp", "out_qn")
STARTUP_TOLERANCE = 1e-3
OUTPUT_TOLERANCE = 10e-3
# 100 ns holds whole periods of both tones, the clocks and their products, which are all multiples of 10 MHz
STARTUP_SPAN = 100e-9
OUTPUT_NODES = ("out_ip", "out_in", "out_qp", "out_qn", "vmid") + tuple(f"cm_{name.lower()}" for name in OUTPUTS)


def startup_figures(table, step=20e-12, tail=100e-9):
    """Time for each bias node, and each TIA output common mode, to come within 1 mV of its final value.

    Each node is first averaged over a trailing 100 ns, which holds whole periods of the tones, the clocks and
    their products, so that neither the switching ripple nor the converted tones count as unsettled. The final
    value is the last average, so each node also reports how far it still moved over the run's last 100 ns; a
    node that moved more than the tolerance there has not settled within the run, whatever its settling time
    reads. The LNTA outputs, VMID and the TIA output common modes also report when they came within 10 mV,
    and output_settle_ns is the latest of those.
    """
    time = waves.column(table, "time")
    nodes = {name.split(".")[-1]: waves.column(table, f"v(xdut.{name})") for name in STARTUP_NODES}
    nodes |= {f"cm_{name.lower()}": (waves.column(table, f"v(bb_{name.lower()}_p)") + waves.column(table, f"v(bb_{name.lower()}_n)")) / 2
              for name in OUTPUTS}
    span, back = int(round(STARTUP_SPAN / step)), int(round(tail / step))
    grid = np.arange(time[0], time[-1] + step / 2, step)
    found, unsettled = {}, 0
    for name, value in nodes.items():
        samples = np.interp(grid, time, value)
        average = np.convolve(samples, np.ones(span) / span, mode="valid")
        if len(average) <= back:
            raise MeasureError("the start-up run is too short to judge its settling")
        found[f"{name}_settle_ns"] = 1e9 * measure.settle_time(grid[span - 1:], average, average[-1], STARTUP_TOLERANCE)
        found[f"{name}_end_drift_mv"] = 1e3 * (average[-1] - average[-1 - back])
        if name in OUTPUT_NODES:
            found[f"{name}_within_10mv_ns"] = 1e9 * measure.settle_time(grid[span - 1:], average, average[-1], OUTPUT_TOLERANCE)
        unsettled += abs(found[f"{name}_end_drift_mv"]) > 1e3 * STARTUP_TOLERANCE
    found["bias_settle_ns"] = max(value for name, value in found.items() if name.endswith("_settle_ns"))
    found["output_settle_ns"] = max(found[f"{name}_within_10mv_ns"] for name in OUTPUT_NODES)
    found["unsettled_nodes"] = unsettled
    return found
