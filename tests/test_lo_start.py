"""LO start-up measurement, on phase waveforms with known answers."""

import numpy as np
import pytest

from grovemix import lo_start
from grovemix.measure import MeasureError

VDD = 1.08
PERIOD = 1 / 700e6


def phases(order=(0, 1, 2, 3), period=PERIOD, start=1e-9, length=30e-9, step=3e-12):
    """A table of four 25% pulses of the given period, the phase in slot k rising at k quarter periods."""
    time = start + np.arange(0, length, step)
    time[1:-1] += 0.2 * step * np.sin(np.arange(1, len(time) - 1))
    table = {"time": time, "v(vdd)": np.full_like(time, VDD)}
    for slot, phase in enumerate(order):
        position = ((time - slot * period / 4) / period) % 1
        table[lo_start.PHASES[phase]] = np.where(position < 0.25, VDD, 0.0)
    return table


def joined(early, late, at):
    """The early table's phases before the time at (from the table's start) and the late one's after."""
    table = dict(late)
    keep = late["time"] - late["time"][0] < at
    for name in lo_start.PHASES:
        table[name] = np.where(keep, early[name], late[name])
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


def test_only_the_last_10_ns_count():
    assert lo_start.failure(joined(phases(order=(0, 3, 2, 1)), phases(), 15e-9)) is None
    assert lo_start.failure(joined(phases(), phases(order=(0, 3, 2, 1)), 25e-9)) is not None


def test_a_short_window_fails():
    with pytest.raises(MeasureError):
        lo_start.failure(phases(length=8e-9))


def test_start_of_a_clean_table_is_its_first_edge():
    # LO0 rises at 0, LO90 a quarter period later; the table starts just after LO0's edge.
    table = phases(start=0.1e-9)
    assert lo_start.start_time(table) == pytest.approx(PERIOD / 4 - 0.1e-9, abs=5e-12)


def test_start_after_phases_out_of_order():
    # LO0 and LO180 keep their slots, so the start is LO90's or LO270's first edge after the change.
    table = joined(phases(order=(0, 3, 2, 1), start=0.0), phases(start=0.0), 5e-9)
    assert 5e-9 - 5e-12 <= lo_start.start_time(table) < 5e-9 + PERIOD


def test_start_after_a_dead_stretch():
    dead = phases(start=0.0)
    for name in lo_start.PHASES:
        dead[name] = np.zeros_like(dead["time"])
    # LO90 is high at 12 ns, so its cut pulse breaks its period and the start is its next edge.
    start = lo_start.start_time(joined(dead, phases(start=0.0), 12e-9))
    assert start == pytest.approx(12e-9 + 0.85 * PERIOD, abs=5e-12)


def test_start_after_twice_the_lo_frequency():
    table = joined(phases(period=PERIOD / 2, start=0.0), phases(start=0.0), 8e-9)
    assert 8e-9 - 5e-12 <= lo_start.start_time(table) < 8e-9 + PERIOD


def test_dead_runs_are_counted(tmp_path):
    write(tmp_path / "lo_start_1.txt", phases())
    write(tmp_path / "lo_start_2.txt", phases(order=(0, 3, 2, 1)))
    write(tmp_path / "lo_start_3.txt", phases(period=PERIOD / 2))
    found = lo_start.figures(tmp_path)
    assert {name: found[name] for name in ("dead_1", "dead_2", "dead_3", "dead_runs")} == {"dead_1": 0, "dead_2": 1, "dead_3": 1, "dead_runs": 2}
    # A dead run counts as its whole table, 30 ns.
    assert found["start_2_ns"] == pytest.approx(30, abs=0.01)
    assert found["start_ns"] == pytest.approx(30, abs=0.01)


def test_the_latest_start_is_reported(tmp_path):
    dead = phases()
    for name in lo_start.PHASES:
        dead[name] = np.zeros_like(dead["time"])
    write(tmp_path / "lo_start_1.txt", joined(dead, phases(), 3e-9))
    write(tmp_path / "lo_start_2.txt", joined(dead, phases(), 9e-9))
    write(tmp_path / "lo_start_3.txt", phases())
    found = lo_start.figures(tmp_path)
    assert found["dead_runs"] == 0
    assert 9 - 0.005 <= found["start_2_ns"] < 9 + PERIOD * 1e9
    assert found["start_ns"] == found["start_2_ns"]
    assert found["start_1_ns"] < found["start_2_ns"]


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
