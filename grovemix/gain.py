"""Gain bench: conversion gain of both carriers and the supply power, at one corner."""

import os
import re
import subprocess
import sys
from pathlib import Path

from . import waves
from .branch import LENGTH, START, Run
from .measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
KIT_CELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
SEQUENCER_VVP = ROOT / "build" / "sequencer.vvp"
SEQUENCER_CELLS = ROOT / "build" / "sequencer_cells.spice"

# ngspice reports these and runs on
TROUBLE = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|no such vector|"
                     r"unable to open|could not find|undefined parameter|measure .* failed|failed!", re.I | re.M)


class SimulationError(RuntimeError):
    """ngspice did not give a result that can be trusted."""


def inline(path, seen=()):
    """The deck's lines with the project's own .include files read in, and $ROOT written out."""
    path = Path(path).resolve()
    if path in seen:
        raise SimulationError(f"{path} includes itself")
    lines = []
    for line in path.read_text().replace("$ROOT", str(ROOT)).splitlines():
        match = re.match(r"""\s*\.include\s+['"]?([^'"\s]+)""", line, re.I)
        if match and not match[1].startswith(("/", "$")):
            lines += inline(path.parent / match[1], (*seen, path))
        else:
            lines.append(line)
    return lines


def body(deck):
    """A deck without its title line and .end, to follow a header."""
    lines = inline(deck)
    return [line for line in lines[1:] if line.strip().lower() != ".end"]


def link_cosim(lines, folder):
    """ngspice lowers the case of sim_args, so the compiled RTL is linked into the run folder under a plain name."""
    if not SEQUENCER_VVP.is_file():
        raise SimulationError(f"{SEQUENCER_VVP} is missing: run make first")
    place = folder / "sequencer.vvp"
    place.unlink(missing_ok=True)
    place.symlink_to(SEQUENCER_VVP)
    return [line.replace(str(SEQUENCER_VVP), "./sequencer.vvp") for line in lines]


def simulate(name, lines, folder):
    """Run one deck in the folder and return its log."""
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n.end\n")
    print(f"running {deck.name} in {folder}", flush=True)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    trouble = TROUBLE.search(log)
    if done.returncode or trouble:
        reason = trouble[0].strip() if trouble else f"exit code {done.returncode}"
        raise SimulationError(f"{name} failed ({reason}); see {folder / name}.log")
    return log


def sequencer_mw(header, vdd, folder):
    """Supply power of the sequencer's kit-cell netlist at the branch's clock, from a short run."""
    if not SEQUENCER_CELLS.is_file():
        raise SimulationError(f"{SEQUENCER_CELLS} is missing: run make first")
    lines = ["* sequencer power", f".include {header}", f".include {os.path.expandvars(KIT_CELLS)}",
             f".include {SEQUENCER_CELLS}"] + body(ROOT / "benches" / "sequencer_power.sp")
    log = simulate("sequencer_power", lines, folder)
    found = re.findall(r"^seq_idd\s*=\s*(\S+)", log, re.M)
    if len(found) != 1:
        raise SimulationError("the sequencer run printed no single seq_idd")
    return -1e3 * float(found[0]) * vdd


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    print(f"gain bench at {os.environ.get('SIGNOFF_CORNER', '?')}, {vdd:g} V")

    lines = ["* gain", f".include {header}", f".include {netlist}", f".include {os.path.expandvars(KIT_CELLS)}"]
    lines += link_cosim(body(ROOT / "benches" / "gain.sp"), folder)
    simulate("gain", lines, folder)
    run = Run(waves.read(folder / "waves.txt"), "gain")
    low, high = run.gains_db()
    branch = run.supply_mw(vdd)
    sequencer = sequencer_mw(header, vdd, folder)

    print(f"settle_mv = {run.settle_mv():.6g}")
    print(f"cg_low_db = {low:.6g}")
    print(f"cg_high_db = {high:.6g}")
    print(f"cg_flatness_db = {abs(high - low):.6g}")
    print(f"branch_power_mw = {branch:.6g}")
    print(f"sequencer_power_mw = {sequencer:.6g}")
    print(f"power_mw = {branch + sequencer:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, SimulationError, KeyError) as error:
        print(f"gain bench failed: {error}", file=sys.stderr)
        sys.exit(1)
