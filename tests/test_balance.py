"""I/Q balance of the array and TIA benches, on tables with known answers."""

import cmath
import math
from pathlib import Path

import numpy as np
import pytest

from grovemix import balance
from grovemix.measure import MeasureError

CASES = Path(__file__).parent / "cases"

# LNTA-I weights of the code table, and LNTA-Q two codes later
WEIGHTS_I = np.array([7, 5, 0, -5, -7, -5, 0, 5])
WEIGHTS_Q = np.roll(WEIGHTS_I, 2)


def array_table(gain_q=1.0, cell=-3.7e-3 + 1.2e-3j, rf=0.45 - 0.14j, gate=0.40 - 0.12j, weights_q=WEIGHTS_Q):
    """Eight rows as the array bench writes them, with Q scaled by gain_q against I."""
    current_i = WEIGHTS_I * cell * rf
    current_q = weights_q * cell * rf * gain_q
    rows = []
    for code in range(8):
        rows.append([700e6, code, current_i[code].real, current_i[code].imag, current_q[code].real,
                     current_q[code].imag, rf.real, rf.imag, gate.real, gate.imag])
    return np.array(rows)


def tia_table(ii, iq, qi, qq):
    values = [10e6]
    for gain in (ii, iq, qi, qq):
        values += [gain.real, gain.imag]
    return np.array([values])


def test_q_weights_are_two_codes_after_i():
    print("checking the code table")
    assert WEIGHTS_Q.tolist() == [0, 5, 7, 5, 0, -5, -7, -5]


def test_fundamental_of_the_code_table():
    print("checking the DFT fundamental of the I weights")
    # 2·7 + 4·5·cos(45°), real because the weights are even about code 0
    found = balance.fundamental(WEIGHTS_I * 1e-3)
    assert found == pytest.approx((14 + 20 / math.sqrt(2)) * 1e-3, rel=1e-12)


def test_q_fundamental_is_minus_j_times_i():
    print("checking the sign of the ideal Q over I")
    ratio = balance.fundamental(WEIGHTS_Q * 1e-3) / balance.fundamental(WEIGHTS_I * 1e-3)
    assert ratio == pytest.approx(balance.IDEAL_Q_OVER_I, abs=1e-12)
    assert ratio.imag < 0


def test_image_rejection_of_the_specification():
    print("checking 2% and 1 degree against 37.6 dB")
    assert balance.image_rejection_db(0.02, math.radians(1)) == pytest.approx(37.6, abs=0.05)
    # a low Q is 0.1 dB worse than a high one, and the phase sign does not matter
    assert balance.image_rejection_db(-0.02, math.radians(1)) == pytest.approx(37.49, abs=0.01)
    assert balance.image_rejection_db(-0.02, math.radians(-1)) == pytest.approx(37.49, abs=0.01)


def test_balanced_array_reads_at_the_resolution_limit():
    found = balance.array_figures(array_table())
    assert found["gain_error_pct"] == pytest.approx(0, abs=1e-9)
    assert found["phase_error_deg"] == pytest.approx(0, abs=1e-9)
    assert found["sbr_db"] > 150


def test_array_with_known_gain_and_phase_error():
    print("checking an array whose Q is 2% high and leads by 1 degree")
    found = balance.array_figures(array_table(gain_q=1.02 * cmath.exp(1j * math.radians(1))))
    assert found["gain_error_pct"] == pytest.approx(2.0, abs=1e-6)
    assert found["phase_error_deg"] == pytest.approx(1.0, abs=1e-6)
    assert found["sbr_db"] == pytest.approx(37.6, abs=0.05)


def test_array_with_q_at_half_gain():
    found = balance.array_figures(array_table(gain_q=0.5))
    assert found["gain_error_pct"] == pytest.approx(-50, abs=1e-6)
    assert found["sbr_db"] == pytest.approx(20 * math.log10(3), abs=1e-6)


def test_array_peak_transconductance():
    print("checking the peak transconductance at each LNTA's peak code")
    found = balance.array_figures(array_table(gain_q=2.0))
    cell_ms = 1e3 * abs(-3.7e-3 + 1.2e-3j) * abs((0.45 - 0.14j) / (0.40 - 0.12j))
    assert found["gm_i_pk_ms"] == pytest.approx(7 * cell_ms, rel=1e-9)
    assert found["gm_q_pk_ms"] == pytest.approx(14 * cell_ms, rel=1e-9)


def test_array_with_i_and_q_swapped():
    print("checking that Q leading I by two codes reads as a 180 degree error")
    found = balance.array_figures(array_table(weights_q=np.roll(WEIGHTS_I, -2)))
    assert abs(found["phase_error_deg"]) == pytest.approx(180, abs=1e-6)
    assert found["sbr_db"] < -150


def test_array_without_response_fails():
    with pytest.raises(MeasureError, match="did not respond"):
        balance.array_figures(array_table(cell=0j))


def test_array_codes_out_of_order_fail():
    table = array_table()
    table[[1, 2]] = table[[2, 1]]
    with pytest.raises(MeasureError, match="not 0 to 7"):
        balance.array_figures(table)


@pytest.mark.parametrize("case, message", [
    ("array_garbled.txt", "not a row of numbers"),
    ("array_short.txt", "holds 6 rows"),
    ("no_such_table.txt", "no table"),
])
def test_broken_array_tables_fail(case, message):
    print(f"reading {case}")
    with pytest.raises(MeasureError, match=message):
        balance.read_table(CASES / case, balance.ARRAY_COLUMNS, balance.CODES)


@pytest.mark.parametrize("case, message", [
    ("tia_garbled.txt", "not finite"),
    ("tia_no_header.txt", "header"),
])
def test_broken_tia_tables_fail(case, message):
    with pytest.raises(MeasureError, match=message):
        balance.read_table(CASES / case, balance.TIA_COLUMNS, 1)


def test_tia_known_pair_error():
    print("checking one TIA pair at 2% and 1 degree, the other balanced")
    zt = -1100 + 360j
    off = 1.02 * cmath.exp(1j * math.radians(1))
    found = balance.tia_figures(tia_table(zt, zt, zt, zt * off))
    assert found["ii_qq_gain_error_pct"] == pytest.approx(2.0, abs=1e-6)
    assert found["ii_qq_phase_error_deg"] == pytest.approx(1.0, abs=1e-6)
    assert found["iq_qi_gain_error_pct"] == pytest.approx(0, abs=1e-9)
    assert found["zt_qq_ohm"] == pytest.approx(1.02 * abs(zt), rel=1e-9)
    # one pair alone leaks half the power of a whole-LNTA error, so about 3 dB above 37.6 dB
    exact = 10 * math.log10((abs(3 + off) / 2) ** 2 / (abs(1 - off) ** 2 / 2))
    assert exact == pytest.approx(40.56, abs=0.01)
    assert found["sbr_db"] == pytest.approx(exact, abs=1e-9)


def test_tia_pairs_in_both_orders():
    zt = -1100 + 360j
    off = 0.97 * cmath.exp(1j * math.radians(-0.5))
    first = balance.tia_figures(tia_table(zt, zt, zt, zt * off))
    second = balance.tia_figures(tia_table(zt, zt, zt * off, zt))
    assert second["iq_qi_gain_error_pct"] == pytest.approx(-3.0, abs=1e-6)
    assert second["iq_qi_phase_error_deg"] == pytest.approx(-0.5, abs=1e-6)
    assert second["ii_qq_gain_error_pct"] == pytest.approx(0, abs=1e-9)
    assert first["sbr_db"] == pytest.approx(second["sbr_db"], abs=1e-9)


def test_tia_at_twice_the_gain():
    zt = -1100 + 360j
    found = balance.tia_figures(tia_table(zt, 2 * zt, zt, zt))
    assert found["iq_qi_gain_error_pct"] == pytest.approx(-50, abs=1e-6)


def test_tia_without_gain_fails():
    with pytest.raises(MeasureError, match="does not amplify"):
        balance.tia_figures(tia_table(-1100 + 0j, 0j, -1100 + 0j, -1100 + 0j))


def lo_table(rise=(0, 0, 0, 0), fall=(0, 0, 0, 0)):
    return np.array([[phase, rise[k], fall[k]] for k, phase in enumerate((0, 90, 180, 270))])


def test_ideal_lo_is_balanced():
    found = balance.lo_figures(lo_table())
    assert found["lo_gain_error_pct"] == pytest.approx(0, abs=1e-9)
    assert found["lo_phase_error_deg"] == pytest.approx(0, abs=1e-9)


def test_late_lo90_pulse_lags_q():
    print("checking LO90 2 ps late, which turns Q by half of its 0.504 degrees")
    found = balance.lo_figures(lo_table(rise=(0, 2, 0, 0), fall=(0, 2, 0, 0)))
    assert found["lo_phase_error_deg"] == pytest.approx(-360 * 700e6 * 2e-12 / 2, rel=1e-6)
    # Q's two pulses now add at a small angle, so its gain is cos(0.252 degrees), 1e-5 low
    assert found["lo_gain_error_pct"] == pytest.approx(-100 * (1 - math.cos(math.radians(0.252))), rel=1e-2)
    # the same shift on LO0 turns I instead, so Q leads
    found = balance.lo_figures(lo_table(rise=(2, 0, 0, 0), fall=(2, 0, 0, 0)))
    assert found["lo_phase_error_deg"] == pytest.approx(360 * 700e6 * 2e-12 / 2, rel=1e-6)


def test_wide_lo_pulses_raise_their_mixer():
    print("checking LO90 and LO270 10 ps wider than LO0 and LO180")
    found = balance.lo_figures(lo_table(rise=(0, -5, 0, -5), fall=(0, 5, 0, 5)))
    quarter = 1e12 / 700e6 / 4
    expected = math.sin(math.pi * (quarter + 10) / (4 * quarter)) / math.sin(math.pi / 4) - 1
    assert found["lo_gain_error_pct"] == pytest.approx(100 * expected, rel=1e-6)
    assert found["lo_phase_error_deg"] == pytest.approx(0, abs=1e-9)


def test_lo_phases_out_of_order_fail():
    table = lo_table()
    table[[1, 2]] = table[[2, 1]]
    with pytest.raises(MeasureError, match="phases"):
        balance.lo_figures(table)


def test_lo_edge_far_off_fails():
    with pytest.raises(MeasureError, match="eighth"):
        balance.lo_figures(lo_table(rise=(0, 0, 300, 0)))
