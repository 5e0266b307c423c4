"""Post script of the whole-branch decks: prints their figures from the run's waveform table."""

import os
import sys
from pathlib import Path

from . import lo_start, waves
from .branch import LATE_START, Run, startup_figures
from .measure import MeasureError


def figures(bench, folder):
    if bench == "lo_start":
        return lo_start.figures(folder)
    table = waves.read(Path(folder) / "waves.txt")
    if bench == "startup":
        return startup_figures(table)
    if bench == "concurrent_late":
        return window_shift_figures(table)
    run = Run(table, bench)
    found = {"settle_mv": run.settle_mv()}
    if bench == "concurrent":
        found["sbr_db"] = run.sideband_rejection_db()
        found["sir_db"] = run.signal_to_interference_db()
        found["spur_db"] = run.spur_rejection_db()
    elif bench == "folding":
        found["fold_650_db"] = run.folding_rejection_db()
    else:
        raise MeasureError(f"bench {bench!r} has no post script")
    return found


def window_shift_figures(table):
    """The concurrent figures in the usual window and in one that starts 50 ns later, and how far sbr_db moves."""
    early, late = Run(table, "concurrent_late"), Run(table, "concurrent_late", LATE_START)
    found = {"settle_mv": early.settle_mv(), "sbr_db": early.sideband_rejection_db(), "spur_db": early.spur_rejection_db(),
             "late_settle_mv": late.settle_mv(), "late_sbr_db": late.sideband_rejection_db(), "late_spur_db": late.spur_rejection_db()}
    found["sbr_shift_db"] = found["late_sbr_db"] - found["sbr_db"]
    return found


def report(argv, figures_of, module, benches):
    """Print the figures of the run folder that SIGNOFF_DIR names, as 'name = number' lines."""
    if len(argv) != 2:
        raise SystemExit(f"usage: python3 -m {module} {benches} (in a run folder given by SIGNOFF_DIR)")
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("SIGNOFF_DIR is not set")
    print(f"reading the {argv[1]} run in {folder}")
    try:
        found = figures_of(argv[1], folder)
    except MeasureError as error:
        raise SystemExit(f"post script failed: {error}") from None
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


def main(argv):
    report(argv, figures, "grovemix.post", "BENCH")


if __name__ == "__main__":
    main(sys.argv)
