"""Results generator of the block mismatch runs."""

import math

import pytest

from grovemix import mismatch


def write_samples(root, bench, corner, values, skip=None):
    for sample in range(1, mismatch.SAMPLES + 1):
        folder = root / f"grovemix.sim.{bench}/spec/{bench}/{corner}_sample_{sample}"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n")
        lines = [f"{name} = {value(sample)}" for name, value in values.items() if not (sample == 8 and name == skip)]
        (folder / "post.log").write_text("reading the run\n" + "\n".join(lines) + "\n")


def test_samples_are_read_in_order(tmp_path, monkeypatch):
    print("reading eight written samples")
    monkeypatch.setattr(mismatch, "RUNS", tmp_path)
    write_samples(tmp_path, "array", "typical", {"sbr_db": lambda n: 40 + n})
    rows = mismatch.samples("array", "typical", ["sbr_db"])
    assert [row["sbr_db"] for row in rows] == [41, 42, 43, 44, 45, 46, 47, 48]
    assert mismatch.worst(rows) == 41


def test_missing_figure_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(mismatch, "RUNS", tmp_path)
    write_samples(tmp_path, "array", "typical", {"sbr_db": lambda n: 40.0, "gm_i_pk_ms": lambda n: 64.0}, skip="sbr_db")
    with pytest.raises(SystemExit, match="no figure sbr_db"):
        mismatch.samples("array", "typical", ["sbr_db", "gm_i_pk_ms"])


def test_garbled_figure_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(mismatch, "RUNS", tmp_path)
    write_samples(tmp_path, "array", "typical", {"sbr_db": lambda n: "4O.1"})
    with pytest.raises(SystemExit, match="not a number"):
        mismatch.samples("array", "typical", ["sbr_db"])


def test_missing_run_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(mismatch, "RUNS", tmp_path)
    with pytest.raises(SystemExit, match="did not finish"):
        mismatch.samples("tia_gain", "slow_cold", ["sbr_db"])


def test_leak_at_three_sigma():
    print("checking 1% and 0.5 degree sigma at 3 sigma")
    expected = 10 * math.log10(4 / (0.03 ** 2 + math.radians(1.5) ** 2))
    assert mismatch.rejection_db(mismatch.array_leak(1.0, 0.5)) == pytest.approx(expected, abs=1e-9)
    assert expected == pytest.approx(34.02, abs=0.01)
    # gain and phase in either order of size
    assert mismatch.array_leak(0.5, 1.0) > mismatch.array_leak(1.0, 0.5)
