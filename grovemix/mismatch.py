"""Writes doc/results/mismatch.md from the block benches' mismatch runs."""

import csv
import math
import re
import statistics
import subprocess
import sys
from pathlib import Path

from . import model

RUNS = Path("build/signoff")
SAMPLES = 8
CORNERS = ("typical", "slow_cold")
BLOCKS = ("array", "lo_gen", "TIAs")


def figures(path):
    """{name: value} of the 'name = number' lines of a log."""
    if not path.is_file():
        raise SystemExit(f"{path} is missing: the run did not finish")
    found = {}
    for name, value in re.findall(r"^(\w+) = (\S+)$", path.read_text(), re.M):
        try:
            found[name] = float(value)
        except ValueError:
            raise SystemExit(f"{path}: {name} = {value} is not a number") from None
    return found


def samples(bench, corner, names):
    """One {name: value} a sample, from the post script's log and the deck's own log."""
    found = []
    for sample in range(1, SAMPLES + 1):
        folder = RUNS / f"grovemix.sim.{bench}/spec/{bench}/{corner}_sample_{sample}"
        values = figures(folder / "run.log") | figures(folder / "post.log")
        missing = [name for name in names if name not in values or not math.isfinite(values[name])]
        if missing:
            raise SystemExit(f"{folder} has no figure {', '.join(missing)}")
        found.append(values)
    print(f"read {SAMPLES} samples of {bench} at {corner}")
    return found


def table(rows, columns):
    """A results table, one line a sample, then the mean and the sigma of every column."""
    lines = ["| Sample | " + " | ".join(title for title, _, _ in columns) + " |",
             "|---" * (len(columns) + 1) + "|"]
    for number, row in enumerate(rows, start=1):
        lines.append(f"| {number} | " + " | ".join(f"{row[name]:{form}}" for _, name, form in columns) + " |")
    lines.append("| mean | " + " | ".join(f"{statistics.mean([row[name] for row in rows]):{form}}" for _, name, form in columns) + " |")
    lines.append("| sigma | " + " | ".join(f"{statistics.stdev([row[name] for row in rows]):{form.lstrip('+')}}" for _, name, form in columns) + " |")
    return lines


def corner_tables(runs, block, columns):
    lines = []
    for corner in CORNERS:
        lines += [f"At {corner}:", "", *table(runs[block, corner], columns), ""]
    return lines


def sigma(rows, name):
    return statistics.stdev([row[name] for row in rows])


def worst(rows, name="sbr_db"):
    return min(row[name] for row in rows)


def rejection_db(leak):
    """Rejection for a leak power of (ε² + θ²)/4 against the own carrier, ε and θ in radians."""
    return 10 * math.log10(1 / leak)


def array_leak(gain_sigma_pct, phase_sigma_deg, times=3):
    return ((times * gain_sigma_pct / 100) ** 2 + math.radians(times * phase_sigma_deg) ** 2) / 4


def circuits_commit():
    """The last commit that touched circuits/, and whether the tree differs from it."""
    def git(*arguments):
        return subprocess.run(["git", *arguments], capture_output=True, text=True, check=True).stdout.strip()
    commit = git("log", "-1", "--format=%h (%s)", "--", "circuits")
    if not commit:
        raise SystemExit("git knows no commit of circuits/")
    dirty = git("status", "--porcelain", "--", "circuits")
    return commit + (", with uncommitted changes" if dirty else "")


def document():
    array_columns = [("ε (%)", "gain_error_pct", "+.3f"), ("θ (deg)", "phase_error_deg", "+.3f"),
                     ("sbr_db", "sbr_db", ".1f"), ("G_m,pk I (mS)", "gm_i_pk_ms", ".1f"),
                     ("G_m,pk Q (mS)", "gm_q_pk_ms", ".1f")]
    lo_columns = [("LO90 (ps)", "lo90_ps", "+.2f"), ("LO180 (ps)", "lo180_ps", "+.2f"),
                  ("LO270 (ps)", "lo270_ps", "+.2f"), ("rise spread (ps)", "rise_spread_ps", ".2f"),
                  ("fall spread (ps)", "fall_spread_ps", ".2f"), ("ε (%)", "lo_gain_error_pct", "+.3f"),
                  ("θ (deg)", "lo_phase_error_deg", "+.3f"), ("sbr_db", "sbr_db", ".1f")]
    tia_columns = [("Z_T II (Ω)", "zt_ii_ohm", ".1f"), ("Z_T IQ (Ω)", "zt_iq_ohm", ".1f"),
                   ("Z_T QI (Ω)", "zt_qi_ohm", ".1f"), ("Z_T QQ (Ω)", "zt_qq_ohm", ".1f"),
                   ("ε QQ/II (%)", "ii_qq_gain_error_pct", "+.3f"), ("θ QQ/II (deg)", "ii_qq_phase_error_deg", "+.3f"),
                   ("ε QI/IQ (%)", "iq_qi_gain_error_pct", "+.3f"), ("θ QI/IQ (deg)", "iq_qi_phase_error_deg", "+.3f"),
                   ("sbr_db", "sbr_db", ".1f")]
    runs = {(block, corner): samples(bench, corner, [name for _, name, _ in columns])
            for block, bench, columns in (("array", "array", array_columns), ("lo_gen", "lo_skew", lo_columns),
                                          ("TIAs", "tia_gain", tia_columns))
            for corner in CORNERS}

    # sigma of each block's errors, for the TIAs the rms over the two pairs
    sigmas = {}
    for corner in CORNERS:
        array, lo, tia = runs["array", corner], runs["lo_gen", corner], runs["TIAs", corner]
        sigmas["array", corner] = (sigma(array, "gain_error_pct"), sigma(array, "phase_error_deg"))
        sigmas["lo_gen", corner] = (sigma(lo, "lo_gain_error_pct"), sigma(lo, "lo_phase_error_deg"))
        sigmas["TIAs", corner] = (
            math.hypot(sigma(tia, "ii_qq_gain_error_pct"), sigma(tia, "iq_qi_gain_error_pct")) / math.sqrt(2),
            math.hypot(sigma(tia, "ii_qq_phase_error_deg"), sigma(tia, "iq_qi_phase_error_deg")) / math.sqrt(2))
    leak = {key: array_leak(*value) for key, value in sigmas.items()}

    lines = [
        "# Mismatch of the blocks",
        "",
        "Each block that sets the I/Q balance of the branch was simulated alone, on its own bias block, with its",
        "real source network and its next stage as the load, in 8 fixed-seed mismatch samples (seeds 1 to 8).",
        "The array bench runs on the drawn array's extracted netlist (fingers merged), the others on the",
        "schematic netlists with estimated wire loads. The",
        f"circuits were those of commit {circuits_commit()}. The circuits may have changed since, so rerun",
        "`make mismatch-blocks` before you rely on a figure. It runs these commands:",
        "",
        "```",
        "signoff sim -j 2 signoff/grovemix.toml array --corner typical,slow_cold --samples 8",
        "signoff sim -j 2 signoff/grovemix.toml lo_skew --corner typical,slow_cold --samples 8",
        "signoff sim -j 2 signoff/grovemix.toml tia_gain --corner typical,slow_cold --samples 8",
        "python3 -m grovemix.mismatch doc/results/mismatch.md",
        "```",
        "",
        "The gain error ε and phase error θ are those of the Q path against the I path. Each block's sideband",
        "rejection is the exact image rejection of its own errors, with every other block ideal. A sample's",
        "seed draws different devices in each bench, so sample 3 of one bench is not sample 3 of another or of",
        "the whole-branch benches.",
        "",
        "## Array",
        "",
        "The array bench drives the RF node from 50 Ω into the 50 Ω termination, through C_cn, C_cp and the",
        "gate-bias resistors of the branch, with the enables set through the sequencer's kit buffers. It takes each",
        "LNTA's differential output current into C_AC at 700 MHz at each of the eight frozen codes, over the",
        "RF node voltage. The DFT fundamental over the codes gives each LNTA's gain, and Q against −j times I",
        "gives ε and θ. G_m,pk is the peak code's current over the mean gate voltage.",
        "",
        *corner_tables(runs, "array", array_columns),
        "## LO generator",
        "",
        "lo_gen runs from the differential 1.4 GHz clock through 50 Ω with 30 ps edges, with both mixers and",
        "10 fF of wire on each phase, and every mixer terminal held at the bias block's VCM. Each phase's rise",
        "through the switch threshold (VCM plus a switch's V_th) is given against LO0 and its ideal quarter",
        "period, averaged over four LO periods. ε and θ are those of the LO waveform that each mixer sees",
        "(LO0 less LO180 against LO90 less LO270), from the fundamentals of the pulses between the threshold",
        "crossings, so they include the pulse widths as well as the edge times.",
        "",
        *corner_tables(runs, "lo_gen", lo_columns),
        "## TIAs",
        "",
        "The four TIAs run on the bias block. Each input is fed through a switch held on, C_AC and R_DC to",
        "VMID, as from the mixer, and each output drives the next stage's 100 fF. A 10 MHz differential",
        "current enters on the mixer side of the switches. Z_T is the differential output voltage over the",
        "differential input current. The pairs that combine are II with QQ and IQ with QI. Their sideband",
        "rejection is the own carrier over its leak into the other carrier's output, both leak bins added in",
        "power, for z1 = (BB_II + BB_QQ) + j(BB_IQ − BB_QI) and z2 = (BB_II − BB_QQ) + j(BB_IQ + BB_QI).",
        "",
        *corner_tables(runs, "TIAs", tia_columns),
        "## Budget",
        "",
        "The cost of a block is its sideband rejection at 3 sigma of its own ε and θ, taken as",
        "4/(ε² + θ²). For the TIAs, ε and θ are the rms over the two pairs, because an error in one pair",
        "leaks half as much as the same error in both, as an LNTA or LO error is. The leaks of independent",
        "blocks add in power.",
        "",
        "| Block, corner | σ ε (%) | σ θ (deg) | sbr_db at 3σ | Worst sample sbr_db |",
        "|---|---|---|---|---|",
    ]
    for corner in CORNERS:
        for block in BLOCKS:
            lines.append(f"| {block}, {corner} | {sigmas[block, corner][0]:.3f} | {sigmas[block, corner][1]:.3f} | "
                         f"{rejection_db(leak[block, corner]):.1f} | {worst(runs[block, corner]):.1f} |")
    combined = [f"{rejection_db(sum(leak[block, corner] for block in BLOCKS)):.1f} dB at {corner}" for corner in CORNERS]
    lines += [
        "",
        f"At 3 sigma, array, LO and TIAs together allow {' and '.join(combined)}.",
        "The specification sets 30 dB in every sample at every corner. The mixers' own switch mismatch, the",
        "enable skew, and the C_AC and R_DC of the branch outside these benches are not included.",
        "",
        *prediction(runs),
        "This file is written by `python3 -m grovemix.mismatch` from the runs' own logs.",
    ]
    return lines


def branch_samples(corner):
    """sbr_db of the whole branch's mismatch samples at the corner, where a run of them is in build/."""
    if corner == "typical":
        table = RUNS / "grovemix/spec/values.csv"
        if not table.is_file():
            return None
        with table.open() as handle:
            found = {line["where"]: float(line["value"]) for line in csv.DictReader(handle) if line["row"] == "sbr_mismatch"}
        wanted = [f"typical sample {sample}" for sample in range(1, SAMPLES + 1)]
        if any(where not in found for where in wanted):
            raise SystemExit(f"{table} does not hold all {SAMPLES} samples of sbr_mismatch")
        return [found[where] for where in wanted]
    logs = [RUNS / f"samples_{corner}/spec/concurrent/{corner}_sample_{sample}/post.log" for sample in range(1, SAMPLES + 1)]
    if not all(log.is_file() for log in logs):
        return None
    return [figures(log)["sbr_db"] for log in logs]


def prediction(runs):
    """The model's sideband rejection of each sample, from the blocks' errors added, beside the branch's samples."""
    lines = ["## Model prediction", "",
             "The model adds the Q-path errors of the array, the LO and the TIA pair II and QQ of one sample number",
             "and takes the image rejection of the sum. Because a seed draws different devices in each bench, the",
             "eight predictions are a distribution to compare with the branch's samples, not sample by sample.", "",
             "| Corner | predicted sbr_db, each sample | least | median | branch samples, least | median |",
             "|---|---|---|---|---|---|"]
    for corner in CORNERS:
        predicted = []
        for array, lo, tia in zip(runs["array", corner], runs["lo_gen", corner], runs["TIAs", corner]):
            gain = (array["gain_error_pct"] + lo["lo_gain_error_pct"] + tia["ii_qq_gain_error_pct"]) / 100
            phase = array["phase_error_deg"] + lo["lo_phase_error_deg"] + tia["ii_qq_phase_error_deg"]
            predicted.append(model.sideband_rejection_db(gain, phase))
        branch = branch_samples(corner)
        measured = (f"{min(branch):.1f} | {statistics.median(branch):.1f}" if branch
                    else "not in build/ | not in build/")
        lines.append(f"| {corner} | {', '.join(f'{value:.1f}' for value in predicted)} | {min(predicted):.1f} | "
                     f"{statistics.median(predicted):.1f} | {measured} |")
    lines += ["", "The branch's samples are those of `signoff run signoff/grovemix.toml` (typical, its values.csv)",
              "and of `make corner-samples` (slow_cold), read from build/ where they are there.", ""]
    return lines


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: python3 -m grovemix.mismatch OUT.md")
    print(f"recording the block mismatch runs in {argv[1]}")
    Path(argv[1]).write_text("\n".join(document()) + "\n")


if __name__ == "__main__":
    main(sys.argv)
