"""Tester procedure on records with known answers."""

import cmath
import json
import math
import subprocess
import sys
from pathlib import Path

import pytest

from grovemix import balance, model, tester
from grovemix.measure import MeasureError

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"


def ideal_gains(gain=1.0):
    return {"I": model.I_WEIGHTS * complex(gain), "Q": model.Q_WEIGHTS * complex(gain)}


def write(tmp_path, gains, name="records.txt"):
    path = tmp_path / name
    path.write_text(tester.format_records(gains, "made by the test from the ideal weights"))
    return path


def array_table(path, gain_q=1.0, cell=-3.7e-3 + 1.2e-3j, rf=0.45 - 0.14j):
    """gains.txt as the array bench writes it, with LNTA-Q scaled by gain_q against LNTA-I."""
    rows = [" ".join(balance.ARRAY_COLUMNS)]
    for code in range(8):
        current_i = model.I_WEIGHTS[code] * 7 * cell * rf
        current_q = model.Q_WEIGHTS[code] * 7 * cell * rf * gain_q
        values = [700e6, code, current_i.real, current_i.imag, current_q.real, current_q.imag, rf.real, rf.imag, 0.4, -0.12]
        rows.append(" ".join(f"{value: .10e}" for value in values))
    path.write_text("\n".join(rows) + "\n")
    return path


def run(*arguments):
    return subprocess.run([sys.executable, "-m", "grovemix.tester", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)


def test_ideal_records_give_the_model_figures():
    print("reading the ideal records")
    found = tester.figures(tester.read_records(CASES / "tester_ideal.txt"))
    assert found["fold_650_db"] == pytest.approx(19.1, abs=0.05)
    assert found["fold_350_db"] == pytest.approx(16.9, abs=0.05)
    assert found["fold_1950_db"] == pytest.approx(9.5, abs=0.05)
    assert found["sbr_db"] > 150
    for name, value in found.items():
        if name.endswith("_pct") or name.endswith("_deg"):
            assert abs(value) < 1e-6, name

    # every code of each LNTA has its figures, the zero-weight codes as a residual
    assert {"i_code2_residual_pct", "i_code6_residual_pct", "q_code0_residual_pct", "q_code4_residual_pct"} <= set(found)
    assert "i_code2_gain_error_pct" not in found
    assert len([name for name in found if name.startswith(("i_code", "q_code"))]) == 2 * (6 * 2 + 2)


def test_gain_and_phase_error_between_the_lntas():
    print("reading 2% and 1 degree between the LNTAs")
    found = tester.figures(tester.read_records(CASES / "tester_gain2_phase1.txt"))
    assert found["sbr_db"] == pytest.approx(37.6, abs=0.1)
    assert found["iq_gain_error_pct"] == pytest.approx(2.0, abs=1e-6)
    assert found["iq_phase_error_deg"] == pytest.approx(1.0, abs=1e-6)

    # a common error of one LNTA's codes is no weight error, and the folding does not move
    assert abs(found["q_code2_gain_error_pct"]) < 1e-6
    assert found["fold_650_db"] == pytest.approx(20 * math.log10(9), abs=1e-6)

    swapped = tester.figures(tester.read_records(CASES / "tester_gain2_phase1_swapped.txt"))
    assert swapped["sbr_db"] == pytest.approx(found["sbr_db"], abs=1e-6)
    assert swapped["iq_gain_error_pct"] == pytest.approx(100 * (1 / 1.02 - 1), abs=1e-6)
    assert swapped["iq_phase_error_deg"] == pytest.approx(-1.0, abs=1e-6)


@pytest.mark.parametrize("phase_sign", [1, -1])
@pytest.mark.parametrize("high", ["I", "Q"])
def test_sign_of_each_error(tmp_path, phase_sign, high):
    gains = ideal_gains()
    gains[high] = gains[high] * 1.02 * cmath.exp(1j * math.radians(phase_sign))
    found = tester.figures(tester.read_records(write(tmp_path, gains)))
    assert found["sbr_db"] == pytest.approx(37.59, abs=0.01)


def test_weight_error_of_one_code(tmp_path):
    gains = ideal_gains(0.05 * cmath.exp(0.4j))
    gains["I"][0] *= 1.1
    gains["I"][2] = 0.01 * 0.05 * cmath.exp(0.4j)
    found = tester.figures(tester.read_records(write(tmp_path, gains)))

    # The table's fundamental is 2 + 10√2/7. A tenth more at code 0 adds 0.1 to it, and the residue
    # at code 2 adds −0.01j.
    scale = abs(1 + (0.1 - 0.01j) / (2 + 10 * math.sqrt(2) / 7))
    assert found["i_code0_gain_error_pct"] == pytest.approx(100 * (1.1 / scale - 1), abs=1e-6)
    assert found["i_code4_gain_error_pct"] == pytest.approx(100 * (1 / scale - 1), abs=1e-6)
    assert found["i_code2_residual_pct"] == pytest.approx(1 / scale, abs=1e-6)
    assert found["q_code0_residual_pct"] < 1e-6
    assert abs(found["q_code2_gain_error_pct"]) < 1e-6

    # a phase error of one code is its own, less the share that the fundamental takes
    gains = ideal_gains()
    gains["Q"][6] *= cmath.exp(1j * math.radians(5))
    found = tester.figures(tester.read_records(write(tmp_path, gains)))
    share = math.degrees(cmath.phase(1 + 10 * math.sqrt(2) / 7 + cmath.exp(1j * math.radians(5))))
    assert found["q_code6_phase_error_deg"] == pytest.approx(5 - share, abs=1e-6)
    assert found["q_code2_phase_error_deg"] == pytest.approx(-share, abs=1e-6)
    assert found["iq_phase_error_deg"] == pytest.approx(share, abs=1e-6)


def test_folding_from_measured_weights(tmp_path):
    # a Q table equal to I's rejects no sideband, but folds 650 MHz as before
    gains = ideal_gains()
    gains["Q"] = gains["I"].copy()
    found = tester.figures(tester.read_records(write(tmp_path, gains)))
    assert found["sbr_db"] == pytest.approx(0.0, abs=1e-6)
    assert found["fold_650_db"] == pytest.approx(20 * math.log10(9), abs=1e-6)

    # Codes 1 and 3 of I swapped is a real weight error, so the 9th and 7th harmonics keep the
    # fundamental's DFT bin and 650 and 350 MHz fold as before.
    gains = ideal_gains()
    gains["I"][[1, 3]] = gains["I"][[3, 1]]
    found = tester.figures(tester.read_records(write(tmp_path, gains)))
    assert abs(found["i_code1_phase_error_deg"]) == pytest.approx(180, abs=1e-6)
    assert found["sbr_db"] < 10
    assert found["fold_650_db"] == pytest.approx(20 * math.log10(9), abs=1e-6)
    assert found["fold_350_db"] == pytest.approx(20 * math.log10(7), abs=1e-6)

    # a complex error at an odd code moves them
    gains = ideal_gains()
    gains["I"][1] *= 1.1 * cmath.exp(1j * math.radians(20))
    found = tester.figures(tester.read_records(write(tmp_path, gains)))
    assert abs(found["fold_650_db"] - 20 * math.log10(9)) > 0.1


@pytest.mark.parametrize("name, message", [
    ("missing", r"tester_missing.txt: the record I 5 is missing \(expected after line 7\)"),
    ("garbled", r"tester_garbled.txt line 6: gain '0.71428S7143' is not a number"),
    ("duplicate", r"tester_duplicate.txt line 16 repeats the record Q 4 of line 15"),
    ("unordered", r"tester_unordered.txt line 4: the record I 2 is out of order, I 1 belongs here"),
    ("nonfinite", r"tester_nonfinite.txt line 17: gain 'nan' is not finite"),
    ("unknown_lnta", r"tester_unknown_lnta.txt line 14 names the unknown LNTA 'R'"),
    ("no_header", r"tester_no_header.txt line 2 is not the header 'lnta code gain phase_deg'"),
])
def test_bad_records_fail_naming_the_record(name, message):
    print(f"reading tester_{name}.txt")
    with pytest.raises(MeasureError, match=message):
        tester.read_records(CASES / f"tester_{name}.txt")


@pytest.mark.parametrize("line, message", [
    ("I 3 0.7142857143", "has 3 fields, not 4"),
    ("I 3 0.7142857143 180 0", "has 5 fields, not 4"),
    ("I 3.0 0.7142857143 180", "the code '3.0' is not a whole number"),
    ("I 8 0.7142857143 180", "the code 8 is not one of 0 to 7"),
    ("I 3 0.7142857143 inf", "phase_deg 'inf' is not finite"),
    ("I 3 -0.7142857143 0", "is negative"),
    ("i 3 0.7142857143 180", "unknown LNTA 'i'"),
])
def test_bad_fields_fail_naming_the_line(tmp_path, line, message):
    text = (CASES / "tester_ideal.txt").read_text().replace("I 3 0.7142857143 180", line)
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match=f"bad.txt line 6.*{message}"):
        tester.read_records(path)


def test_records_that_cannot_be_read(tmp_path):
    with pytest.raises(MeasureError, match="no records at"):
        tester.read_records(tmp_path / "absent.txt")
    empty = tmp_path / "empty.txt"
    empty.write_text("# nothing was measured\n\n")
    with pytest.raises(MeasureError, match="holds no header"):
        tester.read_records(empty)

    # Q's records ahead of I's are out of order
    text = (CASES / "tester_ideal.txt").read_text().splitlines()
    reordered = tmp_path / "reordered.txt"
    reordered.write_text("\n".join(text[:2] + text[10:] + text[2:10]) + "\n")
    with pytest.raises(MeasureError, match="reordered.txt line 3: the record Q 0 is out of order, I 0 belongs here"):
        tester.read_records(reordered)

    # no cell that responds
    silent = write(tmp_path, ideal_gains(0.0), "silent.txt")
    with pytest.raises(MeasureError, match="LNTA-I: the fundamental"):
        tester.figures(tester.read_records(silent))


def test_records_round_trip(tmp_path):
    gains = ideal_gains(0.031 * cmath.exp(-2.1j))
    gains["Q"][5] *= 1.013
    read = tester.read_records(write(tmp_path, gains))
    for lnta in tester.LNTAS:
        assert read[lnta] == pytest.approx(gains[lnta], rel=1e-9, abs=1e-12)


def test_records_from_the_array_bench(tmp_path):
    print("building records from an array table")
    gains = tester.records_from_array(array_table(tmp_path / "gains.txt"))
    found = tester.figures(gains)
    assert found["sbr_db"] > 100
    assert found["fold_650_db"] == pytest.approx(19.1, abs=0.05)

    gains = tester.records_from_array(array_table(tmp_path / "gains.txt", gain_q=1.02 * cmath.exp(1j * math.radians(1))))
    found = tester.figures(gains)
    assert found["sbr_db"] == pytest.approx(37.6, abs=0.1)

    # the same figure as the array bench's own
    table = balance.read_table(tmp_path / "gains.txt", balance.ARRAY_COLUMNS, 8)
    assert found["sbr_db"] == pytest.approx(balance.array_figures(table)["sbr_db"], abs=1e-6)


def test_bad_array_tables_fail():
    with pytest.raises(MeasureError, match="array_garbled.txt"):
        tester.records_from_array(CASES / "array_garbled.txt")
    with pytest.raises(MeasureError, match="array_short.txt"):
        tester.records_from_array(CASES / "array_short.txt")


def test_command_line(tmp_path):
    print("running python3 -m grovemix.tester")
    result = run(CASES / "tester_gain2_phase1.txt")
    assert result.returncode == 0, result.stderr
    lines = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(lines["sbr_db"]) == pytest.approx(37.59, abs=0.01)
    assert float(lines["fold_650_db"]) == pytest.approx(19.08, abs=0.01)

    result = run(CASES / "tester_ideal.txt", "--json")
    assert result.returncode == 0, result.stderr
    assert json.loads(result.stdout)["fold_1950_db"] == pytest.approx(9.54, abs=0.01)

    saved = tmp_path / "saved.txt"
    result = run("--from-array", array_table(tmp_path / "gains.txt"), "--save", saved)
    assert result.returncode == 0, result.stderr
    assert "sbr_db = " in result.stdout
    assert tester.read_records(saved)["I"][0] == pytest.approx(7 * (-3.7e-3 + 1.2e-3j), rel=1e-9)

    # a bad record or a bad call fails with its reason
    result = run(CASES / "tester_missing.txt")
    assert result.returncode != 0
    assert "the record I 5 is missing" in result.stderr
    assert result.stdout == ""
    assert run().returncode != 0
    assert run(CASES / "tester_ideal.txt", "--from-array", CASES / "array_short.txt").returncode != 0
