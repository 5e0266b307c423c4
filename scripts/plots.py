"""Datasheet plots from a signoff run of the branch."""

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

CORNERS = ("typical", "slow_cold", "fast_hot")
LO_PERIOD = 1 / 700e6


def values(path):
    """{(row, where): value} of signoff's values.csv."""
    if not path.is_file():
        raise SystemExit(f"{path} is missing: run signoff run signoff/grovemix.toml first")
    with path.open() as handle:
        found = {(line["row"], line["where"]): float(line["value"]) for line in csv.DictReader(handle)}
    if not found:
        raise SystemExit(f"{path} holds no values")
    return found


def pick(found, row, where):
    if (row, where) not in found:
        raise SystemExit(f"the run holds no {row} at {where}")
    return found[row, where]


def corners(found, out):
    """Conversion gain of both carriers and the sideband rejection at the three corners."""
    print(f"writing {out}")
    figure, (gain, rejection) = plt.subplots(1, 2, figsize=(7.5, 3.0))
    places = np.arange(len(CORNERS))
    for offset, (row, label) in zip((-0.2, 0.2), (("cg_low", "550 MHz carrier"), ("cg_high", "850 MHz carrier"))):
        gain.bar(places + offset, [pick(found, row, corner) for corner in CORNERS], 0.4, label=label)
    gain.axhline(20, color="k", linestyle="--", linewidth=1, label="limit")
    gain.set_ylabel("conversion gain (dB)")
    gain.set_ylim(15, 35)
    rejection.bar(places, [pick(found, "sbr", corner) for corner in CORNERS], 0.5, color="tab:green")
    rejection.axhline(30, color="k", linestyle="--", linewidth=1)
    rejection.set_ylabel("sideband rejection (dB)")
    rejection.set_ylim(20, 50)
    for axis in (gain, rejection):
        axis.set_xticks(places, CORNERS)
        axis.grid(axis="y", alpha=0.3)
    gain.legend(fontsize=7, loc="lower right")
    figure.tight_layout()
    figure.savefig(out, dpi=100)


def samples(found, out):
    """Sideband rejection of each fixed-seed mismatch sample at typical."""
    print(f"writing {out}")
    runs = sorted((int(where.split()[-1]), value) for (row, where), value in found.items()
                  if row == "sbr_mismatch" and where.startswith("typical sample "))
    if not runs:
        raise SystemExit("the run holds no mismatch samples of sbr")
    figure, axis = plt.subplots(figsize=(4.5, 3.0))
    axis.bar([number for number, _ in runs], [value for _, value in runs], 0.6)
    axis.axhline(30, color="k", linestyle="--", linewidth=1, label="limit")
    axis.axhline(pick(found, "sbr", "typical"), color="tab:orange", linewidth=1, label="no mismatch")
    axis.set_xlabel("sample (seed)")
    axis.set_ylabel("sideband rejection (dB)")
    axis.set_ylim(20, 50)
    axis.grid(axis="y", alpha=0.3)
    axis.legend(fontsize=7, loc="lower right")
    figure.tight_layout()
    figure.savefig(out, dpi=100)


def lo_phases(table, out):
    """The four LO phases at the mixer switches over two LO periods."""
    print(f"writing {out}")
    if not table.is_file():
        raise SystemExit(f"{table} is missing: the model bench writes it at each corner")
    data = np.loadtxt(table, skiprows=1)
    if data.ndim != 2 or data.shape[1] != 5:
        raise SystemExit(f"{table} does not hold time and four LO phases")
    time = data[:, 0]
    keep = time >= time[-1] - 2 * LO_PERIOD
    figure, axis = plt.subplots(figsize=(6.0, 2.8))
    for column, label in enumerate(("LO0", "LO90", "LO180", "LO270"), start=1):
        axis.plot(1e9 * (time[keep] - time[keep][0]), data[keep, column], label=label)
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("V")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, ncol=4, loc="lower center", bbox_to_anchor=(0.5, 1.0), frameon=False)
    figure.tight_layout()
    figure.savefig(out, dpi=100)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 scripts/plots.py", description=__doc__)
    parser.add_argument("run", type=Path, help="the output folder of signoff run signoff/grovemix.toml")
    parser.add_argument("--out", type=Path, default=Path("doc"), help="folder for the PNG files")
    arguments = parser.parse_args(argv)
    found = values(arguments.run / "spec" / "values.csv")
    corners(found, arguments.out / "corners.png")
    samples(found, arguments.out / "sbr_samples.png")
    lo_phases(arguments.run / "spec" / "model" / "typical" / "lo_phases.txt", arguments.out / "lo_phases.png")


if __name__ == "__main__":
    sys.exit(main())
