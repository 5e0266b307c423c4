"""LO start-up measurement, on phase waveforms with known answers."""

import numpy as np
import pytest

from grovemix import lo_start
from grovemix.measure import MeasureError

VDD = 1.08
PERIOD = 1 / 700e6


def phases(order=(0, 1, 2, 3), period=PERIOD, start=21e-9, length=10e-9, step=3e-12):
    """A table of four 25% pulses of the given period, the phase in slot k rising at k quarter periods."""
    time = start + np.arange(0, length, step)
    time[1:-1] += 0.2 * step * np.sin(np.arange(1, len(time) - 1))
    table = {"time": time, "v(vdd)": np.full_like(time, VDD)}
    for slot, phase in enumerate(order):
        position = ((time - slot * period / 4) / period) % 1
        table[lo_start.PHASES[phase]] = np.where(position < 0.25, VDD, 0.0)
    return table


def write(path, table):
    names = list(table)
    rows = np.column_stack([table[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.6e}" for value in row) for row in rows) + "\n")


def test_rising_edges_are_interpolated():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 1.0, 0.0, 0.0, 2.0])
    assert lo_start.rising_edges(time, value, 0.5) == pytest.approx([0.5, 3.25])


def test_four_phases_in_order_run():
    assert lo_start.failure(phases()) is None


def test_swapped_phases_are_out_of_order():
    reason = lo_start.failure(phases(order=(0, 3, 2, 1)))
    assert reason is not None and "out of order" in reason


def test_two_phases_swapped_are_out_of_order():
    assert "out of order" in lo_start.failure(phases(order=(0, 2, 1, 3)))


def test_twice_the_lo_frequency_is_dead():
    assert "period" in lo_start.failure(phases(period=PERIOD / 2))


def test_half_the_lo_frequency_is_dead():
    assert lo_start.failure(phases(period=2 * PERIOD)) is not None


def test_a_stuck_phase_is_dead():
    table = phases()
    table["v(lo180)"] = np.full_like(table["time"], 0.4)
    assert "v(lo180) rises 0 times" in lo_start.failure(table)


def test_a_short_window_fails():
    with pytest.raises(MeasureError):
        lo_start.failure(phases(length=4e-9))


def test_a_missing_phase_fails():
    table = phases()
    del table["v(lo90)"]
    with pytest.raises(MeasureError):
        lo_start.failure(table)


def test_a_value_that_is_not_finite_fails():
    table = phases()
    table["v(lo0)"][100] = np.nan
    with pytest.raises(MeasureError):
        lo_start.failure(table)


def test_dead_runs_are_counted(tmp_path):
    write(tmp_path / "lo_start_1.txt", phases())
    write(tmp_path / "lo_start_2.txt", phases(order=(0, 3, 2, 1)))
    write(tmp_path / "lo_start_3.txt", phases(period=PERIOD / 2))
    found = lo_start.figures(tmp_path)
    assert found == {"dead_1": 0, "dead_2": 1, "dead_3": 1, "dead_runs": 2}


def test_a_missing_run_fails(tmp_path):
    write(tmp_path / "lo_start_1.txt", phases())
    write(tmp_path / "lo_start_3.txt", phases())
    with pytest.raises(MeasureError):
        lo_start.figures(tmp_path)


def test_a_garbled_table_fails(tmp_path):
    for run in (1, 2, 3):
        write(tmp_path / f"lo_start_{run}.txt", phases())
    with open(tmp_path / "lo_start_2.txt", "a") as table:
        table.write("2.1e-08 1.08 0.0 garbled 0.0 0.0\n")
    with pytest.raises(MeasureError):
        lo_start.figures(tmp_path)
