"""Measurement code of the whole-branch benches, on signals with known answers."""

import math
from pathlib import Path

import numpy as np
import pytest

from grovemix import branch, measure, waves
from grovemix.measure import MHZ, MeasureError

CASES = Path(__file__).parent / "cases"
START, LENGTH = 50e-9, 100e-9


def grid(step=5e-12, end=150e-9):
    # Uneven steps, as a transient run gives them.
    time = np.arange(0, end + step / 2, step)
    time[1:-1] += 0.3 * step * np.sin(np.arange(1, len(time) - 1))
    return time


def tone(time, amplitude, frequency, phase=0.0):
    return amplitude * np.cos(2 * math.pi * frequency * time + phase)


def carrier_outputs(time, amplitude, offset, high=False, phase=0.3):
    """Four outputs that put a complex tone of this amplitude at -offset of z1 (or of z2)."""
    c, s = tone(time, amplitude / 2, offset, phase), amplitude / 2 * np.sin(2 * math.pi * offset * time + phase)
    if high:
        return {"II": c, "QQ": -c, "IQ": -s, "QI": -s}
    return {"II": c, "QQ": c, "IQ": -s, "QI": s}


def add(*outputs):
    return {name: sum(one[name] for one in outputs) for name in ("II", "IQ", "QI", "QQ")}


def test_real_tone_gives_half_its_amplitude():
    time = grid()
    value = measure.bin_of(time, tone(time, 0.8, 560 * MHZ, 0.4), 560 * MHZ, START, LENGTH)
    assert abs(value) == pytest.approx(0.4, rel=1e-4)


def test_complex_tone_gives_its_amplitude_at_its_sign_only():
    time = grid()
    z = 0.5 * np.exp(-2j * math.pi * 10 * MHZ * time)
    assert abs(measure.bin_of(time, z, -10 * MHZ, START, LENGTH)) == pytest.approx(0.5, rel=1e-4)
    assert abs(measure.bin_of(time, z, 10 * MHZ, START, LENGTH)) < 1e-4


@pytest.mark.parametrize("gain", [3.0, 17.8, 40.0])
def test_conversion_gain_is_real_output_over_rf_amplitude(gain):
    time = grid()
    rf = tone(time, 3.16e-3, 560 * MHZ)
    z_low, _ = measure.combined(carrier_outputs(time, gain * 3.16e-3, 10 * MHZ))
    found = measure.conversion_gain_db(time, rf, z_low, 560 * MHZ, -10 * MHZ, START, LENGTH)
    # Reading the ratio of the two bins alone would be 6 dB high.
    assert found == pytest.approx(20 * math.log10(gain), abs=0.01)


def test_combination_signs_send_each_carrier_to_its_own_output():
    time = grid()
    z_low, z_high = measure.combined(carrier_outputs(time, 1.0, 10 * MHZ))
    assert abs(measure.bin_of(time, z_low, -10 * MHZ, START, LENGTH)) == pytest.approx(1.0, rel=1e-4)
    assert abs(measure.bin_of(time, z_high, -10 * MHZ, START, LENGTH)) < 1e-4
    assert abs(measure.bin_of(time, z_high, 10 * MHZ, START, LENGTH)) < 1e-4
    z_low, z_high = measure.combined(carrier_outputs(time, 1.0, 10 * MHZ, high=True))
    assert abs(measure.bin_of(time, z_high, -10 * MHZ, START, LENGTH)) == pytest.approx(1.0, rel=1e-4)
    assert abs(measure.bin_of(time, z_low, -10 * MHZ, START, LENGTH)) < 1e-4


def test_swapped_quadrature_moves_the_carrier():
    time = grid()
    outputs = carrier_outputs(time, 1.0, 10 * MHZ)
    outputs["IQ"], outputs["QI"] = outputs["QI"], outputs["IQ"]
    z_low, z_high = measure.combined(outputs)
    assert abs(measure.bin_of(time, z_low, 10 * MHZ, START, LENGTH)) == pytest.approx(1.0, rel=1e-4)
    assert abs(measure.bin_of(time, z_low, -10 * MHZ, START, LENGTH)) < 1e-4


def leaky_pair(time, leak_low, leak_high):
    """Carriers at -10 MHz of z1 and -20 MHz of z2, with leaks (minus bin, plus bin) into the other output."""
    outputs = add(carrier_outputs(time, 1.0, 10 * MHZ), carrier_outputs(time, 1.0, 20 * MHZ, high=True),
                  carrier_outputs(time, leak_low[0], 10 * MHZ, high=True), carrier_outputs(time, leak_low[1], -10 * MHZ, high=True),
                  carrier_outputs(time, leak_high[0], 20 * MHZ), carrier_outputs(time, leak_high[1], -20 * MHZ))
    return measure.combined(outputs)


@pytest.mark.parametrize("leak_low, leak_high, expected", [
    ((0.02, 0.01), (0.005, 0.0), -10 * math.log10(0.02**2 + 0.01**2)),
    ((0.0, 0.005), (0.02, 0.01), -10 * math.log10(0.02**2 + 0.01**2)),
    ((0.03, 0.0), (0.0, 0.03), -20 * math.log10(0.03)),
])
def test_sideband_rejection_adds_both_leak_bins_and_takes_the_worse_carrier(leak_low, leak_high, expected):
    time = grid()
    z_low, z_high = leaky_pair(time, leak_low, leak_high)
    assert measure.sideband_rejection_db(time, z_low, z_high, START, LENGTH) == pytest.approx(expected, abs=0.02)


def test_sir_excludes_dc_and_takes_the_largest_other_bin():
    time = grid()
    z_low, z_high = leaky_pair(time, (0.001, 0.0), (0.001, 0.0))
    z_low = z_low + 5.0 + 0.05 * np.exp(2j * math.pi * 20 * MHZ * time)
    found = measure.signal_to_interference_db(time, z_low, z_high, START, LENGTH)
    assert found == pytest.approx(-20 * math.log10(0.05), abs=0.02)


def test_sir_worst_output_in_both_orders():
    time = grid()
    for low, high in ((0.1, 0.01), (0.01, 0.1)):
        z_low, z_high = leaky_pair(time, (0.0, 0.0), (0.0, 0.0))
        z_low = z_low + low * np.exp(2j * math.pi * 10 * MHZ * time)
        z_high = z_high + high * np.exp(-2j * math.pi * 10 * MHZ * time)
        assert measure.signal_to_interference_db(time, z_low, z_high, START, LENGTH) == pytest.approx(20, abs=0.02)


def test_spur_rejection_leaves_out_the_leaks_and_finds_a_spur_out_to_60_mhz():
    time = grid()
    z_low, z_high = leaky_pair(time, (0.1, 0.05), (0.1, 0.05))
    z_low = z_low + 0.3 + 0.01 * np.exp(-2j * math.pi * 50 * MHZ * time)
    # The leaks are 20 dB under the carriers and DC is above them, but neither counts as a spur.
    assert measure.spur_rejection_db(time, z_low, z_high, START, LENGTH) == pytest.approx(40.0, abs=0.02)
    # Beyond 60 MHz it is outside the span.
    z_far = leaky_pair(time, (0.1, 0.05), (0.1, 0.05))[0] + 0.1 * np.exp(-2j * math.pi * 70 * MHZ * time)
    z_far = z_far + 0.001 * np.exp(2j * math.pi * 30 * MHZ * time)
    assert measure.spur_rejection_db(time, z_far, z_high, START, LENGTH) == pytest.approx(60.0, abs=0.02)


def test_spur_rejection_worst_output_in_both_orders():
    time = grid()
    for low, high in ((0.02, 0.002), (0.002, 0.02)):
        z_low, z_high = leaky_pair(time, (0.0, 0.0), (0.0, 0.0))
        z_low = z_low + low * np.exp(2j * math.pi * 50 * MHZ * time)
        z_high = z_high + high * np.exp(-2j * math.pi * 40 * MHZ * time)
        assert measure.spur_rejection_db(time, z_low, z_high, START, LENGTH) == pytest.approx(-20 * math.log10(0.02), abs=0.02)


def test_folding_rejection_refers_both_tones_to_the_rf_node():
    time = grid()
    rf = tone(time, 3.0e-3, 560 * MHZ) + tone(time, 1.5e-3, 660 * MHZ)
    outputs = add(carrier_outputs(time, 10 * 3.0e-3, 10 * MHZ), carrier_outputs(time, 1.0 * 1.5e-3, -10 * MHZ))
    z_low, _ = measure.combined(outputs)
    found = measure.folding_rejection_db(time, rf, z_low, 560 * MHZ, 660 * MHZ, START, LENGTH)
    assert found == pytest.approx(20.0, abs=0.02)


def test_drift_is_last_span_less_first():
    time = grid()
    value = 0.25 + 1e-3 * (time - START) / LENGTH + tone(time, 0.01, 150 * MHZ)
    assert measure.drift_mv(time, value, START, LENGTH, 20e-9) == pytest.approx(0.8, abs=0.01)


def test_window_outside_the_run_fails():
    time = grid(end=120e-9)
    with pytest.raises(MeasureError, match="outside the run"):
        measure.bin_of(time, tone(time, 1, 560 * MHZ), 560 * MHZ, START, LENGTH)


def test_values_that_are_not_finite_fail():
    time = grid()
    value = tone(time, 1, 560 * MHZ)
    value[1000] = np.nan
    with pytest.raises(MeasureError, match="not finite"):
        measure.bin_of(time, value, 560 * MHZ, START, LENGTH)


def test_missing_output_fails():
    with pytest.raises(MeasureError, match="missing"):
        measure.combined({"II": [0.0], "IQ": [0.0], "QI": [0.0]})


def test_missing_table_fails(tmp_path):
    with pytest.raises(MeasureError, match="no waveform table"):
        waves.read(tmp_path / "waves.txt")


def test_garbled_table_fails():
    with pytest.raises(MeasureError, match="line 4"):
        waves.read(CASES / "garbled_waves.txt")


def test_short_row_fails():
    with pytest.raises(MeasureError, match="columns"):
        waves.read(CASES / "short_row_waves.txt")


def write_table(path, time, columns):
    names = ["time", *columns]
    rows = np.column_stack([time, *columns.values()])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.10e}" for value in row) for row in rows) + "\n")


def branch_table(time, rf_tones, gain=10.0):
    """A table as the whole-branch decks write it, with the low carrier's tone converted at a known gain."""
    columns = {"v(rf)": sum(tone(time, branch.TONE_AMPLITUDE, frequency) for frequency in rf_tones)}
    outputs = add(carrier_outputs(time, gain * branch.TONE_AMPLITUDE, 10 * MHZ),
                  carrier_outputs(time, gain * branch.TONE_AMPLITUDE, 10 * MHZ, high=True))
    for name, value in outputs.items():
        columns[f"v(bb_{name.lower()}_p)"] = 0.25 + value / 2
        columns[f"v(bb_{name.lower()}_n)"] = 0.25 - value / 2
    for node in branch.SLOW_NODES:
        columns[node] = np.full_like(time, 0.6)
    columns["i(vdd)"] = np.full_like(time, -1e-2)
    return columns


def test_branch_run_reads_a_table(tmp_path):
    time = grid(step=10e-12)
    write_table(tmp_path / "waves.txt", time, branch_table(time, branch.TONES["gain"]))
    run = branch.Run(waves.read(tmp_path / "waves.txt"), "gain")
    low, _ = run.gains_db()
    assert low == pytest.approx(20.0, abs=0.02)
    assert run.supply_mw(1.2) == pytest.approx(12.0, rel=1e-6)
    assert abs(run.settle_mv()) < 1e-6


def test_branch_run_with_other_tones_fails(tmp_path):
    time = grid(step=10e-12)
    write_table(tmp_path / "waves.txt", time, branch_table(time, (560 * MHZ, 880 * MHZ)))
    with pytest.raises(MeasureError, match="870 MHz"):
        branch.Run(waves.read(tmp_path / "waves.txt"), "concurrent")


def test_branch_run_without_an_output_fails(tmp_path):
    time = grid(step=10e-12)
    columns = branch_table(time, branch.TONES["gain"])
    del columns["v(bb_qq_n)"]
    write_table(tmp_path / "waves.txt", time, columns)
    with pytest.raises(MeasureError, match="bb_qq_n"):
        branch.Run(waves.read(tmp_path / "waves.txt"), "gain")


def test_settle_time_is_the_last_excursion():
    time = np.linspace(0, 100e-9, 1001)
    value = 0.6 + 0.1 * np.exp(-time / 10e-9)
    # 0.1·exp(-t/10 ns) falls to 1 mV at 46.05 ns
    assert measure.settle_time(time, value, 0.6, 1e-3) == pytest.approx(46.1e-9, abs=0.11e-9)


def test_settle_time_of_a_node_still_moving_fails():
    time = np.linspace(0, 100e-9, 1001)
    with pytest.raises(MeasureError, match="still outside"):
        measure.settle_time(time, 0.6 + time * 1e5, 0.6, 1e-3)


def test_outputs_with_nothing_converted_fail():
    time = grid()
    z_low, z_high = leaky_pair(time, (0.0, 0.0), (0.0, 0.0))
    with pytest.raises(MeasureError, match="nothing was converted"):
        measure.sideband_rejection_db(time, 1e-9 * z_low, 1e-9 * z_high, START, LENGTH)
    with pytest.raises(MeasureError, match="nothing was converted"):
        measure.signal_to_interference_db(time, 1e-9 * z_low, 1e-9 * z_high, START, LENGTH)
    with pytest.raises(MeasureError, match="nothing was converted"):
        measure.spur_rejection_db(time, 1e-9 * z_low, 1e-9 * z_high, START, LENGTH)


def startup_table(time, tau_of):
    """A start-up table whose nodes settle exponentially from 0.1 V away, each with its own time constant."""
    columns = {}
    for name in branch.STARTUP_NODES:
        columns[f"v(xdut.{name})"] = 0.6 - 0.1 * np.exp(-time / tau_of(name))
    for name in branch.OUTPUTS:
        columns[f"v(bb_{name.lower()}_p)"] = 0.25 + 0.1 * np.exp(-time / tau_of(f"cm_{name.lower()}"))
        columns[f"v(bb_{name.lower()}_n)"] = 0.25 + 0.1 * np.exp(-time / tau_of(f"cm_{name.lower()}"))
    return columns


@pytest.mark.parametrize("slow", ["out_qn", "vmid", "cm_qi"])
def test_output_settling_is_the_latest_within_10_mv(tmp_path, slow):
    time = np.arange(0, 1000e-9, 0.5e-9)
    write_table(tmp_path / "waves.txt", time, startup_table(time, lambda name: 40e-9 if name == slow else 20e-9))
    found = branch.startup_figures(waves.read(tmp_path / "waves.txt"))
    # The 100 ns trailing average of 0.1·exp(-t/τ) is 0.1·(τ/100 ns)·(exp(100 ns/τ) - 1)·exp(-t/τ), which
    # falls to 10 mV at 151.9 ns for τ = 40 ns and at 113.7 ns for τ = 20 ns.
    assert found[f"{slow}_within_10mv_ns"] == pytest.approx(found["output_settle_ns"])
    assert found["output_settle_ns"] == pytest.approx(151.9, abs=1.0)
    assert found["out_ip_within_10mv_ns" if slow != "out_ip" else "vmid_within_10mv_ns"] == pytest.approx(113.7, abs=1.0)
    assert "vcn_within_10mv_ns" not in found
    assert found["unsettled_nodes"] == 0


def test_output_still_moving_at_the_end_counts_as_unsettled(tmp_path):
    time = np.arange(0, 1000e-9, 0.5e-9)
    columns = startup_table(time, lambda name: 20e-9)
    columns["v(xdut.out_ip)"] = 0.6 - 0.1e6 * time
    write_table(tmp_path / "waves.txt", time, columns)
    found = branch.startup_figures(waves.read(tmp_path / "waves.txt"))
    assert found["out_ip_end_drift_mv"] == pytest.approx(-10.0, rel=0.01)
    assert found["unsettled_nodes"] == 1
    assert found["output_settle_ns"] > 850


def test_startup_table_without_a_node_fails(tmp_path):
    time = np.arange(0, 1000e-9, 0.5e-9)
    columns = startup_table(time, lambda name: 20e-9)
    del columns["v(xdut.vmid)"]
    write_table(tmp_path / "waves.txt", time, columns)
    with pytest.raises(MeasureError, match="vmid"):
        branch.startup_figures(waves.read(tmp_path / "waves.txt"))
