"""Waveform tables written by ngspice's wrdata."""

from pathlib import Path

import numpy as np

from .measure import MeasureError


def read(path):
    """{name in lower case: column} of a table written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no waveform table at {path}")
    lines = path.read_text(errors="replace").splitlines()
    if len(lines) < 3:
        raise MeasureError(f"{path} holds no samples")
    names = [name.lower() for name in lines[0].split()]
    if not names or names[0] != "time" or len(set(names)) != len(names):
        raise MeasureError(f"{path} does not start with a header 'time name ...' of distinct names")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(names):
            raise MeasureError(f"{path} line {number} has {len(words)} columns, not {len(names)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"{path} line {number} is not a row of numbers: {line[:80]!r}") from None
    table = np.array(rows)
    # ngspice repeats a time point at a breakpoint; keep the later sample.
    keep = np.append(np.diff(table[:, 0]) > 0, True)
    table = table[keep]
    return {name: table[:, column] for column, name in enumerate(names)}


def column(table, name):
    try:
        return table[name.lower()]
    except KeyError:
        raise MeasureError(f"the waveform table has no column {name!r}") from None
