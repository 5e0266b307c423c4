"""LO generator start-up: whether each run ends with the four phases in order at F_LO, and when they came."""

from pathlib import Path

import numpy as np

from . import measure, waves
from .measure import MeasureError

F_LO = 700e6
PHASES = ("v(lo0)", "v(lo90)", "v(lo180)", "v(lo270)")
RUNS = 3

# The LO must run in the last part of each run
LAST = 10e-9

# Every period between rising edges must lie this close to 1/F_LO
PERIOD_TOLERANCE = 0.05


def rising_edges(time, value, level):
    """Times at which value rises through level, interpolated between samples."""
    below = value < level
    index = np.flatnonzero(below[:-1] & ~below[1:])
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def checked(table):
    """Time, the threshold and the four phases, once the table is checked."""
    time = waves.column(table, "time")
    columns = np.column_stack([waves.column(table, name) for name in ("v(vdd)", *PHASES)])
    time, columns = measure.window(time, columns, time[0], LAST)
    supply, phases = columns[:, 0], list(columns[:, 1:].T)
    return time, 0.5 * float(np.mean(supply[time >= time[-1] - LAST])), phases


def failure(table):
    """Why the last 10 ns do not show the LO running, or None when they do.

    The LO runs when every phase rises once per LO period and the rising edges of all four
    phases come round in the order LO0, LO90, LO180, LO270. The threshold is half the supply.
    """
    time, level, phases = checked(table)
    last = time >= time[-1] - LAST
    periods = LAST * F_LO
    labelled = []
    for number, (name, value) in enumerate(zip(PHASES, phases)):
        edges = rising_edges(time[last], value[last], level)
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


def start_time(table):
    """Time from the table's start to the first rising edge from which every edge comes in order.

    An edge breaks the order when it does not follow the previous edge's phase, or when it comes
    more than the tolerance away from one LO period after the previous edge of its own phase.
    The start is the last edge that breaks it, or the first edge when none does.
    """
    time, level, phases = checked(table)
    labelled = sorted((edge, number) for number, value in enumerate(phases) for edge in rising_edges(time, value, level))
    if not labelled:
        raise MeasureError("no phase rises at all")
    start = labelled[0][0]
    previous = {}
    for index, (edge, number) in enumerate(labelled):
        out_of_order = index > 0 and number != (labelled[index - 1][1] + 1) % 4
        off_period = number in previous and abs((edge - previous[number]) * F_LO - 1) > PERIOD_TOLERANCE
        if out_of_order or off_period:
            start = edge
        previous[number] = edge
    return start - time[0]


def figures(folder, runs=RUNS):
    """dead_runs counts the runs whose last 10 ns do not show the LO running.

    start_ns is the latest time, after the end of a run's ramp, from which its four phases come in
    order. A dead run counts as the whole of its table, because it never started.
    """
    found = {}
    latest = 0.0
    for run in range(1, runs + 1):
        path = Path(folder) / f"lo_start_{run}.txt"
        table = waves.read(path)
        reason = failure(table)
        time = waves.column(table, "time")
        start = time[-1] - time[0] if reason is not None else start_time(table)
        print(f"run {run}: " + (f"LO running from {start * 1e9:.2f} ns after the ramp" if reason is None else f"dead, {reason}"))
        found[f"dead_{run}"] = 0 if reason is None else 1
        found[f"start_{run}_ns"] = start * 1e9
        latest = max(latest, start)
    found["dead_runs"] = sum(found[f"dead_{run}"] for run in range(1, runs + 1))
    found["start_ns"] = latest * 1e9
    return found
