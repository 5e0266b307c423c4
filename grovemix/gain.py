"""Gain bench: conversion gain of both carriers and the supply power, at one corner."""

import os
import re
import sys
from pathlib import Path

from . import blocks, model_bench, waves
from .branch import LENGTH, START, Run
from .measure import MeasureError
from .spice import KIT_CELLS, ROOT, SimulationError, body, simulate

SEQUENCER_VVP = ROOT / "build" / "sequencer.vvp"
SEQUENCER_ROUTED = ROOT / "build" / "sequencer_routed.spice"
# the sequencer's supplies in benches/sequencer_power.sp
SEQUENCER_PARTS = ("lanes", "clock", "logic")


def link_cosim(lines, folder):
    """ngspice lowers the case of sim_args, so the compiled RTL is linked into the run folder under a plain name."""
    if not SEQUENCER_VVP.is_file():
        raise SimulationError(f"{SEQUENCER_VVP} is missing: run make first")
    place = folder / "sequencer.vvp"
    place.unlink(missing_ok=True)
    place.symlink_to(SEQUENCER_VVP)
    return [line.replace(str(SEQUENCER_VVP), "./sequencer.vvp") for line in lines]


def sequencer_mw(header, netlist, vdd, folder):
    """{part: mW} of the routed sequencer at the branch's clock, driving the array's enable lines, from a short run."""
    if not SEQUENCER_ROUTED.is_file():
        raise SimulationError(f"{SEQUENCER_ROUTED} is missing: run make first")
    lines = ["* sequencer power", f".include {header}", f".include {netlist}", f".include {os.path.expandvars(KIT_CELLS)}",
             f".include {SEQUENCER_ROUTED}", f".include {ROOT / 'circuits' / 'grovemix.spice'}"]
    log = simulate("sequencer_power", lines + body(ROOT / "benches" / "sequencer_power.sp"), folder)
    parts = {}
    for part in SEQUENCER_PARTS:
        found = re.findall(rf"^{part}_idd\s*=\s*(\S+)", log, re.M)
        if len(found) != 1:
            raise SimulationError(f"the sequencer run printed no single {part}_idd")
        parts[part] = -1e3 * float(found[0]) * vdd
    return parts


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
    sequencer = sequencer_mw(header, netlist, vdd, folder)

    # the model's own block runs at this corner
    parameters = blocks.simulate_parameters(folder, header, netlist, os.environ["SIGNOFF_TEMP"])
    model_low = model_bench.carrier(parameters, model_bench.CARRIERS["low"][1])[0]
    model_high = model_bench.carrier(parameters, model_bench.CARRIERS["high"][1])[0]

    print(f"settle_mv = {run.settle_mv():.6g}")
    print(f"cg_low_db = {low:.6g}")
    print(f"cg_high_db = {high:.6g}")
    print(f"cg_flatness_db = {abs(high - low):.6g}")
    print(f"branch_power_mw = {branch:.6g}")
    for part, power in sequencer.items():
        print(f"sequencer_{part}_mw = {power:.6g}")
    print(f"sequencer_power_mw = {sum(sequencer.values()):.6g}")
    print(f"power_mw = {branch + sum(sequencer.values()):.6g}")
    print(f"model_cg_low_db = {model_low:.6g}")
    print(f"model_cg_high_db = {model_high:.6g}")
    print(f"model_error_db = {max(abs(model_low - low), abs(model_high - high)):.6g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, SimulationError, KeyError) as error:
        print(f"gain bench failed: {error}", file=sys.stderr)
        sys.exit(1)
