"""LO generator start-up: whether each run ends with the four phases in order at F_LO."""

from pathlib import Path

import numpy as np

from . import waves
from .measure import MeasureError

F_LO = 700e6
PHASES = ("v(lo0)", "v(lo90)", "v(lo180)", "v(lo270)")
RUNS = 3

# Every period between rising edges must lie this close to 1/F_LO
PERIOD_TOLERANCE = 0.05


def rising_edges(time, value, level):
    """Times at which value rises through level, interpolated between samples."""
    below = value < level
    index = np.flatnonzero(below[:-1] & ~below[1:])
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def failure(table):
    """Why the window does not show the LO running, or None when it does.

    The LO runs when every phase rises once per LO period and the rising edges of all four
    phases come round in the order LO0, LO90, LO180, LO270. The threshold is half the supply.
    """
    time = waves.column(table, "time")
    supply = waves.column(table, "v(vdd)")
    phases = [waves.column(table, name) for name in PHASES]
    if not np.all(np.isfinite(np.stack([time, supply, *phases]))):
        raise MeasureError("the waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must rise strictly")
    periods = (time[-1] - time[0]) * F_LO
    if periods < 4:
        raise MeasureError(f"the window holds {periods:.2f} LO periods, fewer than 4")

    level = 0.5 * float(np.mean(supply))
    labelled = []
    for number, (name, value) in enumerate(zip(PHASES, phases)):
        edges = rising_edges(time, value, level)
        if len(edges) < int(periods) - 1:
            return f"{name} rises {len(edges)} times in {periods:.1f} LO periods"
        error = np.abs(np.diff(edges) * F_LO - 1)
        if np.max(error) > PERIOD_TOLERANCE:
            return f"{name} has a period {np.max(error):.1%} away from 1/F_LO"
        labelled += [(edge, number) for edge in edges]

    order = [number for _, number in sorted(labelled)]
    for before, after in zip(order, order[1:]):
        if after != (before + 1) % 4:
            return f"{PHASES[after]} rises after {PHASES[before]}, out of order"
    return None


def figures(folder, runs=RUNS):
    """dead_runs counts the runs whose last window does not show the LO running."""
    found = {}
    dead = 0
    for run in range(1, runs + 1):
        path = Path(folder) / f"lo_start_{run}.txt"
        reason = failure(waves.read(path))
        print(f"run {run}: {'LO running' if reason is None else 'dead, ' + reason}")
        found[f"dead_{run}"] = 0 if reason is None else 1
        dead += found[f"dead_{run}"]
    found["dead_runs"] = dead
    return found
