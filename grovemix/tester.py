"""Frozen-code tester procedure."""

import argparse
import cmath
import json
import math
import sys
from pathlib import Path

import numpy as np

from . import model
from .balance import ARRAY_COLUMNS, CODES, IDEAL_Q_OVER_I, fundamental, imbalance, read_table
from .measure import MeasureError

HEADER = ["lnta", "code", "gain", "phase_deg"]
LNTAS = ("I", "Q")
IDEAL = {"I": model.I_WEIGHTS, "Q": model.Q_WEIGHTS}
FOLDED_TONES = (650e6, 350e6, 1950e6)


def expected_records():
    return [(lnta, code) for lnta in LNTAS for code in range(CODES)]


def parse_record(path, number, line):
    """(lnta, code, gain) of one record line, the gain complex."""
    words = line.split()
    if len(words) != len(HEADER):
        raise MeasureError(f"{path} line {number} has {len(words)} fields, not {len(HEADER)}: {line.strip()[:80]!r}")
    lnta, code, gain, phase = words
    if lnta not in LNTAS:
        raise MeasureError(f"{path} line {number} names the unknown LNTA {lnta!r} (the LNTAs are I and Q)")
    try:
        code = int(code)
    except ValueError:
        raise MeasureError(f"{path} line {number}: the code {code!r} is not a whole number") from None
    if not 0 <= code < CODES:
        raise MeasureError(f"{path} line {number}: the code {code} is not one of 0 to {CODES - 1}")
    values = []
    for name, word in (("gain", gain), ("phase_deg", phase)):
        try:
            value = float(word)
        except ValueError:
            raise MeasureError(f"{path} line {number}: {name} {word!r} is not a number") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path} line {number}: {name} {word!r} is not finite")
        values.append(value)
    gain, phase = values
    if gain < 0:
        raise MeasureError(f"{path} line {number}: the gain {gain:g} is negative, but a gain is a magnitude (put the sign in the phase)")
    return lnta, code, gain * cmath.exp(1j * math.radians(phase))


def read_records(path):
    """{'I': gains, 'Q': gains} of a record file, each eight complex gains in code order.

    After any blank or '#' lines, the header 'lnta code gain phase_deg' comes first, then one record a
    line: codes 0 to 7 of I, then of Q. The gain is a linear magnitude, in any unit common to every
    record, because a zero-weight code ideally reads zero, which no dB figure can hold. The phase is in
    degrees, and a negative weight reads as 180 degrees.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no records at {path}")

    # find the header, then read one record a line
    header = None
    records = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        if header is None:
            if line.split() != HEADER:
                raise MeasureError(f"{path} line {number} is not the header {' '.join(HEADER)!r}, which must come before the records")
            header = number
            continue
        records.append((number, *parse_record(path, number, line)))
    if header is None:
        raise MeasureError(f"{path} holds no header {' '.join(HEADER)!r}")

    # reject repeats, then gaps, then order
    seen = {}
    for number, lnta, code, gain in records:
        if (lnta, code) in seen:
            raise MeasureError(f"{path} line {number} repeats the record {lnta} {code} of line {seen[lnta, code]}")
        seen[lnta, code] = number
    previous = header
    for lnta, code in expected_records():
        if (lnta, code) not in seen:
            raise MeasureError(f"{path}: the record {lnta} {code} is missing (expected after line {previous})")
        previous = seen[lnta, code]
    for (number, lnta, code, gain), expected in zip(records, expected_records()):
        if (lnta, code) != expected:
            raise MeasureError(f"{path} line {number}: the record {lnta} {code} is out of order, {expected[0]} {expected[1]} "
                               "belongs here (codes 0 to 7 of I, then of Q)")

    gains = {lnta: np.zeros(CODES, dtype=complex) for lnta in LNTAS}
    for number, lnta, code, gain in records:
        gains[lnta][code] = gain
    print(f"read {len(records)} records from {path}", file=sys.stderr)
    return gains


def records_from_array(path):
    """{'I': gains, 'Q': gains} from the array bench's table, each LNTA's output current over the RF node."""
    path = Path(path)
    table = read_table(path, ARRAY_COLUMNS, CODES)
    if not np.array_equal(table[:, 1], np.arange(CODES)):
        raise MeasureError(f"{path}: the codes are {table[:, 1].tolist()}, not 0 to {CODES - 1} in order")
    rf = table[:, 6] + 1j * table[:, 7]
    if np.any(np.abs(rf) < 1e-9):
        raise MeasureError(f"{path}: the RF node carries no signal")
    print(f"read {CODES} codes of both LNTAs from {path}", file=sys.stderr)
    return {"I": (table[:, 2] + 1j * table[:, 3]) / rf, "Q": (table[:, 4] + 1j * table[:, 5]) / rf}


def format_records(gains, note):
    """Record file text of the gains, with a comment line first."""
    lines = [f"# {note}", " ".join(HEADER)]
    for lnta in LNTAS:
        for code, gain in enumerate(gains[lnta]):
            lines.append(f"{lnta} {code} {abs(gain):.10g} {math.degrees(cmath.phase(gain)):.10g}")
    return "\n".join(lines) + "\n"


def figures(gains):
    """Weight errors of every code, I/Q imbalance, and the predicted folding and sideband rejection."""
    found = {}
    fundamentals = {}
    for lnta in LNTAS:
        measured = np.asarray(gains[lnta], dtype=complex)
        ideal = IDEAL[lnta]
        try:
            fundamentals[lnta] = fundamental(measured)
        except MeasureError as error:
            raise MeasureError(f"LNTA-{lnta}: {error}") from None

        # The measured gain of a weight of one. A zero-weight code has no relative error, so its
        # residual is given against this peak instead.
        scale = fundamentals[lnta] / fundamental(ideal)
        prefix = lnta.lower()
        for code in range(CODES):
            if ideal[code] == 0:
                found[f"{prefix}_code{code}_residual_pct"] = 100 * abs(measured[code] / scale)
            else:
                ratio = measured[code] / (ideal[code] * scale)
                found[f"{prefix}_code{code}_gain_error_pct"] = 100 * (abs(ratio) - 1)
                found[f"{prefix}_code{code}_phase_error_deg"] = math.degrees(cmath.phase(ratio))

    # balance of Q against I, and what it allows
    gain_error, phase_error = imbalance(fundamentals["I"], fundamentals["Q"], IDEAL_Q_OVER_I)
    found["iq_gain_error_pct"] = 100 * gain_error
    found["iq_phase_error_deg"] = math.degrees(phase_error)
    found["sbr_db"] = model.sideband_rejection_from_fundamentals(fundamentals["I"], fundamentals["Q"])

    # fold each tone onto the carrier that the ideal table folds it onto
    for tone in FOLDED_TONES:
        carrier = model.folding_orders(tone)[0]
        found[f"fold_{tone / 1e6:.0f}_db"] = model.folding_rejection_db(tone, carrier, gains["I"], gains["Q"])
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m grovemix.tester",
                                     description="Weight errors and predicted rejection from frozen-code tester records.")
    parser.add_argument("records", nargs="?", help="record file: a header 'lnta code gain phase_deg', then I's codes 0 to 7 and Q's")
    parser.add_argument("--from-array", metavar="GAINS", help="take the records from the array bench's gains.txt instead")
    parser.add_argument("--save", metavar="RECORDS", help="write the records taken from the array bench to this file")
    parser.add_argument("--json", action="store_true", help="print the figures as one JSON object")
    arguments = parser.parse_args(argv)
    if (arguments.records is None) == (arguments.from_array is None):
        parser.error("give either a record file or --from-array GAINS")
    if arguments.save and not arguments.from_array:
        parser.error("--save writes records taken with --from-array")

    try:
        if arguments.from_array:
            gains = records_from_array(arguments.from_array)
            if arguments.save:
                Path(arguments.save).write_text(format_records(gains, f"made by grovemix.tester from {arguments.from_array}"))
                print(f"wrote {arguments.save}", file=sys.stderr)
        else:
            gains = read_records(arguments.records)
        found = figures(gains)
    except MeasureError as error:
        raise SystemExit(f"tester procedure failed: {error}") from None

    if arguments.json:
        print(json.dumps(found, indent=1))
    else:
        for name, value in found.items():
            print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
