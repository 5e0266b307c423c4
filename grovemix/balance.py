"""I/Q balance of the array and the TIAs from their AC runs."""

import cmath
import math
import sys
from pathlib import Path

import numpy as np

from .measure import MeasureError
from .post import report

CODES = 8

# Q follows I by two codes of eight, a quarter period, so with the DFT kernel exp(-j2πk/8)
# its fundamental is I's times exp(-jπ/2).
IDEAL_Q_OVER_I = -1j

# A fundamental below this (A/V) means the cells did not respond at all
GAIN_FLOOR = 1e-6

# The tables carry ten significant digits, so a mismatch-free run reads at this limit
RESOLUTION_DB = 180.0

ARRAY_COLUMNS = ["frequency", "row", "i_re", "i_im", "q_re", "q_im", "rf_re", "rf_im", "gate_re", "gate_im"]
TIA_COLUMNS = ["frequency", "ii_re", "ii_im", "iq_re", "iq_im", "qi_re", "qi_im", "qq_re", "qq_im"]
TIAS = ("ii", "iq", "qi", "qq")
LO_COLUMNS = ["phase", "rise_ps", "fall_ps"]
LO_PHASES = (0, 90, 180, 270)
LO_PERIOD_PS = 1e12 / 700e6


def read_table(path, columns, rows):
    """The table as an array of rows, once its header, row count and numbers are checked."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no table at {path}")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines or lines[0].split() != columns:
        raise MeasureError(f"{path} does not start with the header {' '.join(columns)!r}")
    if len(lines) - 1 != rows:
        raise MeasureError(f"{path} holds {len(lines) - 1} rows, not {rows}")
    table = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(columns):
            raise MeasureError(f"{path} line {number} has {len(words)} columns, not {len(columns)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path} line {number} is not a row of numbers: {line[:80]!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path} line {number} holds a value that is not finite")
        table.append(values)
    return np.array(table)


def fundamental(gains):
    """DFT fundamental of one LNTA's complex gains over the eight codes, sum of g_k·exp(-j2πk/8)."""
    gains = np.asarray(gains, dtype=complex)
    if gains.shape != (CODES,):
        raise MeasureError(f"a fundamental needs exactly {CODES} gains, not {gains.shape}")
    value = complex(np.sum(gains * np.exp(-2j * math.pi * np.arange(CODES) / CODES)))
    if abs(value) < GAIN_FLOOR:
        raise MeasureError(f"the fundamental {abs(value):.3g} is below the floor {GAIN_FLOOR:g}, so the cells did not respond")
    return value


def imbalance(reference, other, ideal=1.0):
    """Gain error (fraction) and phase error (rad) of other against reference·ideal."""
    if abs(reference) < GAIN_FLOOR or abs(other) < GAIN_FLOOR:
        raise MeasureError("a gain of an I/Q pair is below the floor")
    ratio = other / (reference * ideal)
    return abs(ratio) - 1, cmath.phase(ratio)


def image_rejection_db(gain_error, phase_error):
    """Exact image rejection |1 + r|²/|1 − r|² of a quadrature pair whose ratio r has this gain error (fraction) and phase error (rad)."""
    ratio = (1 + gain_error) * cmath.exp(1j * phase_error)
    return rejection_db(abs(1 + ratio) ** 2, abs(1 - ratio) ** 2)


def rejection_db(own, leak):
    """Own power over leak power in dB, read no higher than the tables resolve."""
    if not own > 0:
        raise MeasureError("the own carrier has no power")
    return min(RESOLUTION_DB, 10 * math.log10(own / max(leak, own * 10 ** (-RESOLUTION_DB / 10))))


def array_figures(table):
    """Figures of the array bench from its table, one row a code."""
    if not np.array_equal(table[:, 1], np.arange(CODES)):
        raise MeasureError(f"the codes are {table[:, 1].tolist()}, not 0 to {CODES - 1} in order")
    rf = table[:, 6] + 1j * table[:, 7]
    gate = table[:, 8] + 1j * table[:, 9]
    if np.any(np.abs(rf) < 1e-9) or np.any(np.abs(gate) < 1e-9):
        raise MeasureError("the RF node or the gates carry no signal")
    current_i = table[:, 2] + 1j * table[:, 3]
    current_q = table[:, 4] + 1j * table[:, 5]

    # take each LNTA's gain from the RF node and its fundamental
    lnta_i = fundamental(current_i / rf)
    lnta_q = fundamental(current_q / rf)
    gain_error, phase_error = imbalance(lnta_i, lnta_q, IDEAL_Q_OVER_I)

    # read the peak transconductance at each LNTA's own peak code
    return {
        "gain_error_pct": 100 * gain_error,
        "phase_error_deg": math.degrees(phase_error),
        "sbr_db": image_rejection_db(gain_error, phase_error),
        "gm_i_pk_ms": 1e3 * abs(current_i[0] / gate[0]),
        "gm_q_pk_ms": 1e3 * abs(current_q[2] / gate[2]),
    }


def tia_figures(table):
    """Figures of the TIA bench: each transimpedance and the balance of the pairs that combine."""
    gain = {name: complex(table[0, 1 + 2 * index], table[0, 2 + 2 * index]) for index, name in enumerate(TIAS)}
    for name, value in gain.items():
        if abs(value) < 1.0:
            raise MeasureError(f"TIA {name.upper()} has a transimpedance of {abs(value):.3g} ohm, so it does not amplify")
    error_a, phase_a = imbalance(gain["ii"], gain["qq"])
    error_b, phase_b = imbalance(gain["iq"], gain["qi"])

    # own carrier over its leak into the other output, both bins of the leak in power
    own = abs((gain["ii"] + gain["qq"] + gain["iq"] + gain["qi"]) / 2) ** 2
    leak = (abs(gain["ii"] - gain["qq"]) ** 2 + abs(gain["iq"] - gain["qi"]) ** 2) / 2
    found = {f"zt_{name}_ohm": abs(value) for name, value in gain.items()}
    found.update({
        "ii_qq_gain_error_pct": 100 * error_a,
        "ii_qq_phase_error_deg": math.degrees(phase_a),
        "iq_qi_gain_error_pct": 100 * error_b,
        "iq_qi_phase_error_deg": math.degrees(phase_b),
        "sbr_db": rejection_db(own, leak),
    })
    return found


def pulse_fundamental(start_ps, end_ps):
    """Fundamental at F_LO of a unit pulse from start to end, (1/T) times the integral of exp(-jωt)."""
    omega = 2 * math.pi / LO_PERIOD_PS
    return (cmath.exp(-1j * omega * start_ps) - cmath.exp(-1j * omega * end_ps)) / (1j * omega * LO_PERIOD_PS)


def lo_figures(table):
    """I/Q balance of the mixers' LO from each phase's threshold crossings.

    The table holds each phase's rise and fall against their ideal times, k·T/4 and (k+1)·T/4
    after LO0's rise. The I mixer sees LO0 less LO180 and the Q mixer LO90 less LO270.
    """
    if table[:, 0].tolist() != list(LO_PHASES):
        raise MeasureError(f"the phases are {table[:, 0].tolist()}, not {list(LO_PHASES)}")
    quarter = LO_PERIOD_PS / 4
    pulse = [pulse_fundamental(k * quarter + rise, (k + 1) * quarter + fall)
             for k, (rise, fall) in enumerate(table[:, 1:3])]
    for k, (rise, fall) in enumerate(table[:, 1:3]):
        if not abs(rise) < quarter / 2 or not abs(fall) < quarter / 2:
            raise MeasureError(f"LO{LO_PHASES[k]} is more than an eighth of a period off its ideal edges")
    gain_error, phase_error = imbalance(pulse[0] - pulse[2], pulse[1] - pulse[3], IDEAL_Q_OVER_I)
    return {
        "lo_gain_error_pct": 100 * gain_error,
        "lo_phase_error_deg": math.degrees(phase_error),
        "sbr_db": image_rejection_db(gain_error, phase_error),
    }


def figures(bench, folder):
    folder = Path(folder)
    if bench == "array":
        return array_figures(read_table(folder / "gains.txt", ARRAY_COLUMNS, CODES))
    if bench == "tia_gain":
        return tia_figures(read_table(folder / "transimpedance.txt", TIA_COLUMNS, 1))
    if bench == "lo_skew":
        return lo_figures(read_table(folder / "lo_edges.txt", LO_COLUMNS, len(LO_PHASES)))
    raise MeasureError(f"bench {bench!r} has no balance figures")


def main(argv):
    report(argv, figures, "grovemix.balance", "array|tia_gain|lo_skew")


if __name__ == "__main__":
    main(sys.argv)
