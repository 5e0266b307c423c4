"""Sequencer flow figures"""

import argparse
import math
import re
import sys
from pathlib import Path

ENABLES = [f"en[{index}]" for index in range(8)]
EDGES = ("rise", "fall")
LIBRARIES = ("slow", "fast")


class FigureError(ValueError):
    """A report or table cannot give the figure asked for."""


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise FigureError(f"{path}: missing")
    return path.read_text(encoding="utf-8", errors="replace")


def parse_number(text, path, number):
    try:
        value = float(text)
    except ValueError:
        raise FigureError(f"{path}:{number}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise FigureError(f"{path}:{number}: '{text}' is not a finite number")
    return value


def route_violations(report_path, log_path):
    """Violations of the final detailed route, from its report and its log, which must agree."""
    report = read_text(report_path)
    in_report = len(re.findall(r"(?m)^violation type:", report))
    if report.strip() and not in_report:
        raise FigureError(f"{report_path}: holds text but no 'violation type:' entry")

    counts = []
    for number, line in enumerate(read_text(log_path).splitlines(), 1):
        if "Number of violations" not in line:
            continue
        match = re.search(r"Number of violations = (\d+)\.?\s*$", line)
        if not match:
            raise FigureError(f"{log_path}:{number}: cannot read '{line.strip()}'")
        counts.append(int(match.group(1)))
    if not counts:
        raise FigureError(f"{log_path}: no 'Number of violations' line")
    in_log = counts[-1]

    if in_log != in_report:
        raise FigureError(
            f"{report_path} lists {in_report} violations, but the last count in {log_path} is {in_log}")
    return in_log


def read_table(path):
    """One library's STA table, written by flow/sta.tcl."""
    table = {"delay_ns": {}, "driver": {}, "stage": {}}
    for number, line in enumerate(read_text(path).splitlines(), 1):
        words = line.split()
        if not words:
            continue
        key = words[0]
        if key == "library" and len(words) == 2:
            table["library"] = words[1]
        elif key in ("setup_slack_ns", "hold_slack_ns") and len(words) == 2:
            table[key] = parse_number(words[1], path, number)
        elif key == "delay_ns" and len(words) == 4 and words[1] in ENABLES and words[2] in EDGES:
            if (words[1], words[2]) in table["delay_ns"]:
                raise FigureError(f"{path}:{number}: second delay for {words[1]} {words[2]}")
            table["delay_ns"][words[1], words[2]] = parse_number(words[3], path, number)
        elif key == "driver" and len(words) == 4 and words[1] in ENABLES:
            if words[1] in table["driver"]:
                raise FigureError(f"{path}:{number}: {words[1]} has more than one driver")
            table["driver"][words[1]] = (words[2], words[3])
        elif key == "stage" and len(words) == 3 and words[1] in ENABLES:
            if words[1] in table["stage"]:
                raise FigureError(f"{path}:{number}: second output stage for {words[1]}")
            table["stage"][words[1]] = words[2].split(">")
        elif key == "die_um" and len(words) == 3:
            table[key] = (parse_number(words[1], path, number), parse_number(words[2], path, number))
        elif key in ("cells", "fill_cells") and len(words) == 2:
            table[key] = int(parse_number(words[1], path, number))
        else:
            raise FigureError(f"{path}:{number}: unexpected line '{line.strip()}'")

    missing = [key for key in ("library", "setup_slack_ns", "hold_slack_ns", "die_um", "cells", "fill_cells")
               if key not in table]
    missing += [f"delay of {port} {edge}" for port in ENABLES for edge in EDGES
                if (port, edge) not in table["delay_ns"]]
    missing += [f"driver of {port}" for port in ENABLES if port not in table["driver"]]
    missing += [f"output stage of {port}" for port in ENABLES if port not in table["stage"]]
    if missing:
        raise FigureError(f"{path}: missing {', '.join(missing)}")
    return table


def enable_spread_ps(delays):
    """Largest minus smallest clock-to-enable delay over every enable and both edges, in ps."""
    values = [delays[port, edge] for port in ENABLES for edge in EDGES]
    return (max(values) - min(values)) * 1000.0


def worst_slack_ns(table):
    return min(table["setup_slack_ns"], table["hold_slack_ns"])


def figures(drc_report, route_log, tables):
    for library in LIBRARIES:
        if f"_{library}_" not in tables[library]["library"]:
            raise FigureError(f"the {library} table was timed at {tables[library]['library']}")
    lines = [f"route_violations = {route_violations(drc_report, route_log)}"]
    for library in LIBRARIES:
        lines.append(f"slack_{library}_ns = {worst_slack_ns(tables[library]):.4f}")
    for library in LIBRARIES:
        lines.append(f"enable_spread_{library}_ps = {enable_spread_ps(tables[library]['delay_ns']):.2f}")

    # Informational lines
    for library in LIBRARIES:
        table = tables[library]
        lines.append(f"setup_slack_{library}_ns = {table['setup_slack_ns']:.4f}")
        lines.append(f"hold_slack_{library}_ns = {table['hold_slack_ns']:.4f}")
        for index, port in enumerate(ENABLES):
            for edge in EDGES:
                lines.append(f"en{index}_{edge}_delay_{library}_ps = {table['delay_ns'][port, edge] * 1000.0:.2f}")
    slow, fast = tables["slow"], tables["fast"]
    if any(slow[key] != fast[key] for key in ("driver", "stage", "die_um", "cells", "fill_cells")):
        raise FigureError("the slow and fast tables describe different layouts")
    for port in ENABLES:
        cell, instance = slow["driver"][port]
        lines.append(f"{port} is driven by {cell} ({instance}), output stage {' > '.join(slow['stage'][port])}")
    width, height = slow["die_um"]
    lines.append(f"die_width_um = {width:.2f}")
    lines.append(f"die_height_um = {height:.2f}")
    lines.append(f"cells = {slow['cells']}")
    lines.append(f"fill_cells = {slow['fill_cells']}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--drc-report", required=True)
    parser.add_argument("--route-log", required=True)
    parser.add_argument("--slow", required=True)
    parser.add_argument("--fast", required=True)
    args = parser.parse_args(argv)
    try:
        tables = {"slow": read_table(args.slow), "fast": read_table(args.fast)}
        lines = figures(args.drc_report, args.route_log, tables)
    except FigureError as error:
        print(f"figures: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
