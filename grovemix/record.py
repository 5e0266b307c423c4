"""Records the results of the long make targets in doc/results."""

import re
import sys
from pathlib import Path

from . import tester as procedure
from .measure import MeasureError

RUNS = Path("build/signoff")
RELTOL_LIMIT_DB = 1.0
WINDOW_LIMIT_DB = 1.0
SBR_LIMIT_DB = 30.0
SAMPLES = 8


def options(folder):
    """The .option line of the deck that the run used."""
    deck = folder / "run.sp"
    found = re.findall(r"^\.option (.*)$", deck.read_text(), re.M) if deck.is_file() else []
    if not found:
        raise SystemExit(f"{deck} is missing or has no .option line")
    return found[0].replace("seed=1 ", "")


def deck_parameter(deck, name):
    """The value in seconds of a .param of the deck that the run used, such as release=300n."""
    found = re.findall(rf"^\.param .*\b{name}=([0-9.eE+-]+)([munp]?)\b", deck.read_text(), re.M) if deck.is_file() else []
    if not found:
        raise SystemExit(f"{deck} is missing or sets no {name}")
    number, prefix = found[0]
    return float(number) * {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}[prefix]


def figures(path):
    """{name: value} of the 'name = number' lines of a post script's log."""
    if not path.is_file():
        raise SystemExit(f"{path} is missing: the run did not finish")
    found = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", path.read_text(), re.M)}
    if not found:
        raise SystemExit(f"{path} holds no figures")
    return found


def startup(target):
    folder = RUNS / "grovemix.sim.startup/spec/startup/typical"
    found = figures(folder / "post.log")
    nodes = [name.removesuffix("_settle_ns") for name in found
             if name.endswith("_settle_ns") and name not in ("bias_settle_ns", "output_settle_ns")]
    release = deck_parameter(folder / "run.sp", "release")
    lines = ["# Start-up from a supply ramp", "",
             "The whole branch was started at the typical corner with no `.nodeset` and no `.ic`, from a supply and",
             f"reference current that ramp from zero in 10 ns, with rst_n held low until {release * 1e9:.0f} ns. Each node is",
             "averaged over a trailing 100 ns, whole periods of both tones, the clocks and their products, so that",
             "the converted tones on the LNTA outputs do not count as unsettled, and each time below lags by up to",
             "that much. A node's settling time is when it last left a 1 mV band about its value at the",
             "end of the run, and its end drift is how far it moved over the run's last 100 ns. The LNTA outputs, VMID",
             "and the TIA output common modes also give the time at which they came within 10 mV of their final values.",
             f"The run is `make startup` (bench startup, on the drawn array's extracted netlist with the other blocks' schematics),",
             f"with the options {options(folder)}.", "",
             "| Node | Within 10 mV after (ns) | Within 1 mV after (ns) | End drift (mV per 100 ns) |", "|---|---|---|---|"]
    for node in nodes:
        within = found.get(node + "_within_10mv_ns")
        lines.append(f"| {node} | {'' if within is None else f'{within:.1f}'} | {found[node + '_settle_ns']:.1f} | "
                     f"{found[node + '_end_drift_mv']:+.1f} |")
    still = [node for node in nodes if abs(found[node + "_end_drift_mv"]) > 1.0]
    end = max(found[node + "_settle_ns"] for node in nodes)
    lines += ["", f"The LNTA outputs, VMID and every TIA output common mode are within 10 mV of their final values "
                  f"{found['output_settle_ns']:.0f} ns after the supply starts to rise."]
    if still:
        lines += ["", f"Not every node has settled to 1 mV within the {end:.0f} ns run: {', '.join(still)} still moved by",
                  "more than 1 mV over the run's last 100 ns, so their 1 mV settling times only mark the end of the run."]
    else:
        lines += ["", f"Every bias node and TIA output common mode has settled to 1 mV after {end:.0f} ns."]
    return lines


def reltol(target):
    loose = figures(RUNS / "grovemix.sim.concurrent+concurrent_tight/spec/concurrent/typical/post.log")
    tight = figures(RUNS / "grovemix.sim.concurrent+concurrent_tight/spec/concurrent_tight/typical/post.log")
    change = tight["sbr_db"] - loose["sbr_db"]
    verdict = "meets" if abs(change) < RELTOL_LIMIT_DB else "misses"
    return ["# Time-step accuracy of the sideband rejection", "",
            "The concurrent bench was run at the typical corner at the configured reltol of 3e-4 and again at",
            "3e-5 (bench concurrent_tight). The run is `make reltol` (schematic netlists).", "",
            "| reltol | sbr_db | sir_db |", "|---|---|---|",
            f"| 3e-4 | {loose['sbr_db']:.2f} | {loose['sir_db']:.2f} |",
            f"| 3e-5 | {tight['sbr_db']:.2f} | {tight['sir_db']:.2f} |", "",
            f"The tighter tolerance moves sbr_db by {change:+.2f} dB, which {verdict} the bound of {RELTOL_LIMIT_DB:g} dB."]


def window_samples(target):
    lines = ["# LNTA output window in the mismatch samples", "",
             f"The array_dc bench was run in the {SAMPLES} fixed-seed mismatch samples at slow_cold and at fast_hot, the",
             "corners where CI draws no samples. At each of the eight frozen codes it reads the four LNTA outputs, and",
             "the margin is the smallest distance of any of them from its window, 0.30 V from either rail. The",
             "imbalance is that of the cells' pMOS against their nMOS current at the peak code. The run is",
             "`make window-samples`, on the drawn array's extracted netlist with the bias block's schematic.", "",
             "| Sample | " + " | ".join(f"{corner} margin (V) | {corner} outputs, lowest to highest (V) | {corner} imbalance (%)"
                                       for corner in ("slow_cold", "fast_hot")) + " |",
             "|---|" + "---|---|---|" * 2]
    misses = []
    for seed in range(1, SAMPLES + 1):
        row = [str(seed)]
        for corner in ("slow_cold", "fast_hot"):
            log = RUNS / f"window_samples/spec/array_dc/{corner}_sample_{seed}/run.log"
            if not log.is_file():
                raise SystemExit(f"{log} is missing: the run did not finish")
            text = log.read_text(errors="replace")
            margin, imbalance = printed(text, "window_margin_v"), printed(text, "imbalance_pct")
            levels = [printed(text, f"{out}_code{code}_v") for out in ("out_ip", "out_in", "out_qp", "out_qn") for code in range(8)]
            if margin is None or imbalance is None or None in levels:
                raise SystemExit(f"{log} lacks the margin, the imbalance or an output level")
            row += [f"{margin:.3f}", f"{min(levels):.3f} to {max(levels):.3f}", f"{imbalance:+.2f}"]
            if margin < 0:
                misses.append(f"sample {seed} at {corner} ({margin:.3f} V)")
        lines.append("| " + " | ".join(row) + " |")
    verdict = (f"The outputs leave their window in {', '.join(misses)}." if misses else
               "Every output stays inside its window at every code in every sample.")
    return lines + ["", verdict]


def window(target):
    lines = ["# Sideband rejection in a later window", "",
             "The concurrent bench was run 50 ns longer (bench concurrent_late), and its figures were taken in the",
             "usual window from 50 to 150 ns and again from 100 to 200 ns. The run is `make window` (schematic",
             "netlists).", "",
             "| Corner | sbr_db | later sbr_db | change (dB) | settle_mv | later settle_mv | spur_db | later spur_db |",
             "|---|---|---|---|---|---|---|---|"]
    misses = []
    for corner in ("typical", "slow_cold"):
        found = figures(RUNS / f"grovemix.sim.concurrent_late/spec/concurrent_late/{corner}/post.log")
        lines.append(f"| {corner} | {found['sbr_db']:.2f} | {found['late_sbr_db']:.2f} | {found['sbr_shift_db']:+.2f} | "
                     f"{found['settle_mv']:.2f} | {found['late_settle_mv']:.2f} | {found['spur_db']:.2f} | {found['late_spur_db']:.2f} |")
        if abs(found["sbr_shift_db"]) >= WINDOW_LIMIT_DB:
            misses.append(corner)
    verdict = (f"sbr_db moves by more than {WINDOW_LIMIT_DB:g} dB at {', '.join(misses)}." if misses else
               f"sbr_db moves by less than {WINDOW_LIMIT_DB:g} dB at both corners.")
    return lines + ["", verdict]


def samples(target):
    lines = ["# Mismatch samples at the extreme corners", "",
             f"The concurrent bench was run in the {SAMPLES} fixed-seed mismatch samples at slow_cold and at fast_hot,",
             "the corners where CI draws no samples. The run is `make corner-samples`, on the drawn array's",
             "extracted netlist with the other blocks' schematics.", "",
             "| Sample | " + " | ".join(f"{corner} sbr_db | {corner} spur_db" for corner in ("slow_cold", "fast_hot")) + " |",
             "|---|" + "---|---|" * 2]
    misses = []
    for seed in range(1, SAMPLES + 1):
        row = [str(seed)]
        for corner in ("slow_cold", "fast_hot"):
            found = figures(RUNS / f"samples_{corner}/spec/concurrent/{corner}_sample_{seed}/post.log")
            row += [f"{found['sbr_db']:.2f}", f"{found['spur_db']:.2f}"]
            if found["sbr_db"] < SBR_LIMIT_DB:
                misses.append(f"sample {seed} at {corner} ({found['sbr_db']:.2f} dB)")
        lines.append("| " + " | ".join(row) + " |")
    lines.append("")
    if misses:
        lines.append(f"These samples miss the specification's {SBR_LIMIT_DB:g} dB: {'; '.join(misses)}. Each is listed in signoff/pending.")
    else:
        lines.append(f"Every sample meets the specification's {SBR_LIMIT_DB:g} dB.")
    return lines


CROSSINGS = {
    "ss_low_hot": "ss, 1.08 V, 85 °C, rsil and MIM wcs",
    "ff_low_hot": "ff, 1.08 V, 85 °C, rsil wcs, MIM bcs",
    "ff_low_cold": "ff, 1.08 V, −40 °C, rsil and MIM bcs",
    "slow_cold_passives": "ss, 1.08 V, −40 °C, rsil wcs, MIM bcs",
}
CROSSED_FIGURES = {
    "tia_start": [("settle_ns", "TIA start-up (ns)", "≤ 50"), ("vcm_v", "VCM (V)", "")],
    "tia_loop": [("pm_deg", "TIA phase margin (deg)", "≥ 55"), ("cm_pm_deg", "TIA CM phase margin (deg)", "≥ 45"),
                 ("lg_10mhz_db", "TIA loop gain at 10 MHz (dB)", "≥ 20"), ("r_on_ohm", "mixer R_on (Ω)", "≤ 50")],
    "lo_phases": [("edge_ps", "LO edge (ps)", "≤ 60"), ("gap_ps", "LO gap (ps)", "0 to 50"), ("skew_ps", "LO rise skew (ps)", "≤ 2")],
    "lo_start": [("dead_runs", "LO starts without the four phases, of 3", "0"), ("start_ns", "LO latest start after the ramp (ns)", "")],
    "bias_rails": [("vcn_ripple_mv", "VCN ripple (mV)", "≤ 10"), ("vcp_ripple_mv", "VCP ripple (mV)", "≤ 10"),
                   ("vmid_ripple_mv", "VMID ripple (mV)", "≤ 10"), ("vbn_shift_mv", "VBN shift, idle to running (mV)", ""),
                   ("vbp_shift_mv", "VBP shift, idle to running (mV)", "")],
    "array_dc": [("gm_pk_ms", "G_m,pk (mS)", ""), ("imbalance_pct", "n/p imbalance (%)", "within ±3"),
                 ("out_ip_v", "LNTA output at peak code (V)", "0.3 to 0.78"), ("cin_pf", "RF load (pF)", "≤ 3"),
                 ("window_margin_v", "LNTA output window margin, every code (V)", "≥ 0")],
    "gm_cell": [("window_skew_ps", "n/p window skew (ps)", "≤ 4"), ("narrowing_ps", "window narrowing (ps)", ""),
                ("ton_n_ps", "turn-on, nMOS (ps)", ""), ("toff_n_ps", "turn-off, nMOS (ps)", "")],
    "bias_loop": [("vcn_pm_deg", "VCN loop phase margin (deg)", "≥ 45"), ("vcn_ugf_mhz", "VCN loop crossover (MHz)", ""),
                  ("vcp_pm_deg", "VCP loop phase margin (deg)", "≥ 45"), ("vcp_ugf_mhz", "VCP loop crossover (MHz)", ""),
                  ("vmid_pm_deg", "VMID loop phase margin (deg)", "≥ 45"), ("vmid_dc_loop_db", "VMID DC loop gain (dB)", "")],
}


def lo_start_samples(target):
    lines = ["# LO start-up in the mismatch samples", "",
             f"The lo_start bench was run in the {SAMPLES} fixed-seed mismatch samples at slow_cold and at fast_hot, the",
             "corners where CI draws no samples. Each run starts the LO generator, with both mixers as its load,",
             "three times from a supply ramp with the clock running and no initial condition: a 1 ns and a 300 ns",
             "ramp with the clock's levels following the supply, and a 10 ns ramp with the clock at full level.",
             "A start is dead when the last 10 ns do not show every phase rising once per 700 MHz period in the",
             "order LO0, LO90, LO180, LO270. The latest start is the longest time, over the three starts, from",
             "the end of the ramp to the edge from which the phases come in order. The run is",
             "`make lo-start-samples`, on the schematic netlists.", "",
             "| Sample | slow_cold dead starts | slow_cold latest start (ns) | fast_hot dead starts | fast_hot latest start (ns) |",
             "|---|---|---|---|---|"]
    misses = []
    for seed in range(1, SAMPLES + 1):
        row = [str(seed)]
        for corner in ("slow_cold", "fast_hot"):
            found = figures(RUNS / f"lo_start_samples/spec/lo_start/{corner}_sample_{seed}/post.log")
            if "dead_runs" not in found or "start_ns" not in found:
                raise SystemExit(f"the lo_start run of sample {seed} at {corner} printed no dead_runs or start_ns")
            dead = int(found["dead_runs"])
            row += [str(dead), f"{found['start_ns']:.2f}"]
            if dead:
                misses.append(f"sample {seed} at {corner} ({dead} of 3)")
        lines.append("| " + " | ".join(row) + " |")
    verdict = (f"The LO stays dead in {', '.join(misses)}." if misses else
               "The LO runs at the end of every start in every sample.")
    return lines + ["", verdict]


def printed(log, name):
    """The last value that a deck printed as 'name = number' in its run log."""
    found = re.findall(rf"^{name}\s*=\s*(\S+)", log, re.M)
    if not found:
        return None
    try:
        return float(found[-1])
    except ValueError:
        raise SystemExit(f"{name} = {found[-1]} is not a number")


def crossed(target):
    lines = ["# Blocks at crossed corners", "",
             "Each block's shortest bench was run once at the crossings of process, supply, temperature and",
             "passives that the specification's ranges allow, outside CI. The corners are defined in",
             "benches/crossed.toml, and the run is `make crossed` (schematic netlists, nominal devices). The aims",
             "are the specification's limits where a row exists and the plan's budgets otherwise. A dash marks a",
             "run that printed no such figure.", "",
             "| Figure | Aim | " + " | ".join(CROSSINGS.values()) + " |", "|---|---|" + "---|" * len(CROSSINGS)]
    missing = []
    for bench, wanted in CROSSED_FIGURES.items():
        logs = {}
        for corner in CROSSINGS:
            path = RUNS / f"crossed.sim.{'+'.join(CROSSED_FIGURES)}/spec/{bench}/{corner}/run.log"
            if not path.is_file():
                raise SystemExit(f"{path} is missing: the run did not finish")
            logs[corner] = path.read_text(errors="replace")
            # A post script prints its figures in its own log.
            post = path.with_name("post.log")
            if post.is_file():
                logs[corner] += post.read_text(errors="replace")
        for name, label, aim in wanted:
            values = [printed(logs[corner], name) for corner in CROSSINGS]
            missing += [f"{bench}.{name} at {corner}" for corner, value in zip(CROSSINGS, values) if value is None]
            lines.append(f"| {label} | {aim} | " + " | ".join("–" if value is None else f"{value:.4g}" for value in values) + " |")
    if missing:
        lines += ["", f"These runs printed no figure: {'; '.join(missing)}."]
    return lines


def overlap(target):
    """RF load and branch figures with the gate overlap that the extracted devices lose put back."""
    variants = (("overlap_schematic", "schematic array"), ("overlap_extracted", "extracted array, as signed off"),
                ("overlap_restored", "extracted array, gate overlap put back"))
    lines = ["# Gate overlap of the extracted array", "",
             "Extracted MOS devices are simulated with `pre_layout=0`, which shortens the modelled gate overlap on",
             "the understanding that the extraction adds it back as wiring capacitance, and Magic adds back little",
             "of it. The array_dc bench was run at typical on the schematic array, on the extracted array as it is",
             "signed off, and on the same extracted netlist with `pre_layout=1`. The gain and concurrent benches were",
             "then run at slow_cold, the corner of least gain, on both extracted variants. The run is `make overlap`.", "",
             "| Array netlist | RF load (pF) | G_m,pk (mS) |", "|---|---|---|"]
    loads = {}
    for folder, label in variants:
        log = (RUNS / folder / "spec/array_dc/typical/run.log")
        if not log.is_file():
            raise SystemExit(f"{log} is missing: the run did not finish")
        text = log.read_text(errors="replace")
        cin, gm = printed(text, "cin_pf"), printed(text, "gm_pk_ms")
        if cin is None or gm is None:
            raise SystemExit(f"{log} holds no cin_pf or gm_pk_ms")
        loads[folder] = cin
        lines.append(f"| {label} | {cin:.3f} | {gm:.2f} |")
    lost = loads["overlap_restored"] - loads["overlap_extracted"]
    wiring = loads["overlap_restored"] - loads["overlap_schematic"]
    lines += ["", f"The extracted array as signed off loads the RF node {lost:.2f} pF less than the same netlist with the",
              f"overlap put back, and the drawn wiring adds {wiring:.2f} pF to the schematic's load.", "",
              "| Figure | extracted, as signed off | overlap put back |", "|---|---|---|"]
    for bench, names in (("gain", ("cg_low_db", "cg_high_db", "cg_flatness_db")), ("concurrent", ("sbr_db", "sir_db", "spur_db"))):
        found = {}
        for folder in ("overlap_extracted_branch", "overlap_restored_branch"):
            log = RUNS / folder / f"spec/{bench}/slow_cold/{'command.log' if bench == 'gain' else 'post.log'}"
            if not log.is_file():
                raise SystemExit(f"{log} is missing: the run did not finish")
            found[folder] = log.read_text(errors="replace")
        for name in names:
            values = [printed(found[folder], name) for folder in ("overlap_extracted_branch", "overlap_restored_branch")]
            if None in values:
                raise SystemExit(f"{bench}.{name} was not printed at slow_cold")
            lines.append(f"| {bench}.{name} at slow_cold | {values[0]:.2f} | {values[1]:.2f} |")
    return lines


def tester(target):
    """The tester procedure on the extracted array's frozen codes, beside the transistor figures."""
    lines = ["# Tester procedure on the extracted array", "",
             "The array bench (`signoff/gm_array.toml`, Magic's extraction of the drawn array, .ac at 700 MHz at",
             "each frozen code) stands in for a tester's frozen-code readings. The tester procedure turns its",
             "complex gains into weight errors and predicts the folding and sideband rejection with the model. The",
             "transistor figures beside them are the array bench's own I/Q balance and the folding bench of the",
             "whole branch on the extracted array (merged fingers) with the schematics of the other blocks. The",
             "run is `make tester`.", "",
             "| Corner | sbr_db predicted | array_iq_balance (array bench) | fold_650_db predicted | fold_650_db (folding bench) | fold_350_db predicted | fold_1950_db predicted |",
             "|---|---|---|---|---|---|---|"]
    for corner in ("typical", "slow_cold", "fast_hot"):
        folder = RUNS / f"tester_array/spec/array/{corner}"
        try:
            predicted = procedure.figures(procedure.records_from_array(folder / "gains.txt"))
        except MeasureError as error:
            raise SystemExit(f"tester procedure failed at {corner}: {error}") from None
        balance = figures(folder / "post.log")["sbr_db"]
        folding = RUNS / f"tester_folding/spec/folding/{corner}/post.log"
        fold = f"{figures(folding)['fold_650_db']:.2f}" if folding.is_file() else "not run to the end"
        lines.append(f"| {corner} | {predicted['sbr_db']:.2f} | {balance:.2f} | {predicted['fold_650_db']:.2f} | {fold} | "
                     f"{predicted['fold_350_db']:.2f} | {predicted['fold_1950_db']:.2f} |")
    lines += ["", "The predicted folding takes each code's gain at 700 MHz for the tone's frequency too, and keeps the",
              "strongest folding path alone, as the article's expression does, so an ideal branch reads 19.08 dB at",
              "650 MHz where every path together gives about 18.75 dB."]
    return lines


RECORDS = {"window_samples": window_samples, "lo_start_samples": lo_start_samples, "tester": tester, "overlap": overlap, "startup": startup, "reltol": reltol, "window": window, "samples": samples, "crossed": crossed}


def main(argv):
    if len(argv) != 3 or argv[1] not in RECORDS:
        raise SystemExit(f"usage: python3 -m grovemix.record {'|'.join(RECORDS)} OUT.md")
    print(f"recording {argv[1]} in {argv[2]}")
    lines = RECORDS[argv[1]](argv[2])
    lines += ["", "This file is written by `python3 -m grovemix.record` from the run's own logs."]
    Path(argv[2]).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main(sys.argv)
