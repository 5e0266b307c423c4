"""Records the results of the long make targets in doc/results."""

import re
import sys
from pathlib import Path

RUNS = Path("build/signoff")
RELTOL_LIMIT_DB = 1.0


def figures(path):
    """{name: value} of the 'name = number' lines of a post script's log."""
    if not path.is_file():
        raise SystemExit(f"{path} is missing: the run did not finish")
    found = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", path.read_text(), re.M)}
    if not found:
        raise SystemExit(f"{path} holds no figures")
    return found


def startup(target):
    found = figures(RUNS / "grovemix.sim.startup/spec/startup/typical/post.log")
    lines = ["# Start-up from a supply ramp", "",
             "The whole branch was started at the typical corner with no `.nodeset` and no `.ic`, from a supply and",
             "reference current that ramp from zero in 10 ns, and the sequencer released from reset at 12 ns.",
             "Each time below is when the node, averaged over a trailing 20 ns, last left a 1 mV band about its",
             "final value. The run is `make startup` (bench startup, schematic netlists).", "",
             "| Node | Settled after (ns) |", "|---|---|"]
    lines += [f"| {name.removesuffix('_settle_ns')} | {value:.1f} |" for name, value in found.items() if name != "bias_settle_ns"]
    lines += ["", f"Every bias node and TIA output common mode has settled after {found['bias_settle_ns']:.0f} ns."]
    return lines


def reltol(target):
    loose = figures(RUNS / "grovemix.sim.concurrent+concurrent_tight/spec/concurrent/typical/post.log")
    tight = figures(RUNS / "grovemix.sim.concurrent+concurrent_tight/spec/concurrent_tight/typical/post.log")
    change = tight["sbr_db"] - loose["sbr_db"]
    verdict = "meets" if abs(change) < RELTOL_LIMIT_DB else "misses"
    return ["# Time-step accuracy of the sideband rejection", "",
            "The concurrent bench was run at the typical corner at the configured reltol of 1e-4 and again at",
            "1e-5 (bench concurrent_tight). The run is `make reltol` (schematic netlists).", "",
            "| reltol | sbr_db | sir_db |", "|---|---|---|",
            f"| 1e-4 | {loose['sbr_db']:.2f} | {loose['sir_db']:.2f} |",
            f"| 1e-5 | {tight['sbr_db']:.2f} | {tight['sir_db']:.2f} |", "",
            f"The tighter tolerance moves sbr_db by {change:+.2f} dB, which {verdict} the bound of {RELTOL_LIMIT_DB:g} dB."]


def main(argv):
    if len(argv) != 3 or argv[1] not in ("startup", "reltol"):
        raise SystemExit("usage: python3 -m grovemix.record startup|reltol OUT.md")
    print(f"recording {argv[1]} in {argv[2]}")
    lines = {"startup": startup, "reltol": reltol}[argv[1]](argv[2])
    Path(argv[2]).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main(sys.argv)
