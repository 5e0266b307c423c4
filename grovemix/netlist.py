"""Kit-cell SPICE from a Yosys or OpenROAD structural netlist, with the routed wiring's capacitance from SPEF."""

import argparse
import re
import sys
from pathlib import Path


class NetlistError(ValueError):
    """The structural netlist or the cell library cannot be read."""


def kit_ports(spice_text):
    """{cell: [port, ...]} of every .subckt in the kit's SPICE library."""
    ports = {}
    for line in spice_text.replace("\n+", " ").splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            ports[words[1]] = words[2:]
    return ports


def _net(name):
    """A SPICE node name for a Verilog net or bit."""
    name = name.strip().lstrip("\\")
    match = re.fullmatch(r"(\w+)\s*\[\s*(\d+)\s*\]", name)
    return f"{match[1]}_{match[2]}" if match else name


def _bits(declaration, name):
    match = re.fullmatch(r"\[\s*(\d+)\s*:\s*(\d+)\s*\]", declaration.strip()) if declaration else None
    if not match:
        return [name]
    high, low = int(match[1]), int(match[2])
    step = -1 if high >= low else 1
    return [f"{name}_{bit}" for bit in range(high, low + step, step)]


# output pins of the kit's cells, which may be left open
OPEN_OUTPUTS = ("Y", "X", "Q")

SPEF_UNITS = {"FF": 1e-15, "PF": 1e-12}


def spef_loads(spef_text):
    """{SPICE node: farads} from each *D_NET's total, the wiring's capacitance of that net lumped at one node."""
    unit = re.search(r"^\*C_UNIT\s+(\S+)\s+(\w+)", spef_text, re.M)
    if not unit or unit[2].upper() not in SPEF_UNITS:
        raise NetlistError("the SPEF has no *C_UNIT in pF or fF")
    scale = float(unit[1]) * SPEF_UNITS[unit[2].upper()]
    names = dict(re.findall(r"^(\*\d+)\s+(\S+)\s*$", spef_text.split("*PORTS")[0], re.M))
    loads = {}
    for net, total in re.findall(r"^\*D_NET\s+(\S+)\s+(\S+)", spef_text, re.M):
        name = names.get(net, net) if net.startswith("*") else net
        if name.startswith("*"):
            raise NetlistError(f"SPEF net {net} is not in its name map")
        loads[_net(name.replace("\\", ""))] = float(total) * scale
    if not loads:
        raise NetlistError("the SPEF holds no *D_NET")
    return loads


def convert(verilog_text, ports, supplies=("VDD", "VSS"), loads=None, groups=()):
    """One .subckt for the module, with each kit cell's pins in the kit's order and the supplies last.

    loads ({node: farads}, from spef_loads) adds a capacitor to the second supply at each of those nodes.
    groups ((pin, pattern), ...) feeds the instances whose names match a pattern from a supply pin of their
    own, placed before the supplies, so that a bench can read their power apart; the first match counts."""
    text = re.sub(r"/\*.*?\*/|//[^\n]*", "", verilog_text, flags=re.S)
    module = re.search(r"\bmodule\s+(\w+)\s*\(([^)]*)\)\s*;(.*?)\bendmodule", text, re.S)
    if not module:
        raise NetlistError("no module found")
    name, body = module[1], module[3]
    if re.search(r"\bassign\b", body):
        raise NetlistError("assign statements are not handled; run opt_clean and hilomap before write_verilog")
    directions = {}
    for direction, declaration, names in re.findall(r"\b(input|output)\s*(\[[^\]]*\])?\s*([\w\s,]+);", body):
        for port in names.replace(",", " ").split():
            directions[port] = _bits(declaration, port)
    order = [port.strip() for port in module[2].split(",") if port.strip()]
    if set(order) != set(directions):
        raise NetlistError(f"ports {order} and declarations {sorted(directions)} differ")
    pins = [bit for port in order for bit in directions[port]] + [pin for pin, _ in groups] + list(supplies)
    used = set()
    lines = [f".subckt {name} " + " ".join(pins)]
    for cell, instance, connections in re.findall(r"\b(\w+)\s+(\\?\S+)\s*\((\s*\..*?)\)\s*;", body, re.S):
        if cell not in ports:
            raise NetlistError(f"cell {cell} is not in the kit library")
        given = {pin: _net(net) for pin, net in re.findall(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)", connections)}
        label = re.sub(r"\W", "_", instance.lstrip("\\"))
        supply = next((pin for pin, pattern in groups if re.search(pattern, label)), supplies[0])
        used.add(supply)
        given |= {"VDD": supply, "VSS": supplies[1]}
        # a clock tree's dummy loads leave their outputs open; each gets a node of its own
        given |= {pin: f"open_{label}_{pin}" for pin in ports[cell] if pin not in given and pin in OPEN_OUTPUTS}
        missing = [pin for pin in ports[cell] if pin not in given]
        if missing:
            raise NetlistError(f"instance {instance} of {cell} leaves {missing} unconnected")
        lines.append(f"X{label} " + " ".join(given[pin] for pin in ports[cell]) + f" {cell}")
    if len(lines) == 1:
        raise NetlistError("the module has no cell instances")
    empty = [pin for pin, _ in groups if pin not in used]
    if empty:
        raise NetlistError(f"no instance matches the supply group {empty}")
    if loads:
        nodes = {node for line in lines[1:] for node in line.split()[1:-1]} | set(pins)
        unknown = sorted(set(loads) - nodes)
        if unknown:
            raise NetlistError(f"wiring loads on nodes the netlist does not have: {unknown[:5]}")
        lines.append("* routed wiring, each net's total capacitance from SPEF")
        lines += [f"Cw_{node} {node} {supplies[1]} {farads:.6g}" for node, farads in sorted(loads.items())]
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m grovemix.netlist", description=__doc__)
    parser.add_argument("source", type=Path, help="structural Verilog netlist")
    parser.add_argument("library", type=Path, help="the kit cells' SPICE library")
    parser.add_argument("target", type=Path, help="SPICE subcircuit to write")
    parser.add_argument("--spef", type=Path, help="routed wiring, lumped per net")
    parser.add_argument("--group", action="append", default=[], metavar="PIN=PATTERN",
                        help="supply pin of the instances whose names match PATTERN")
    args = parser.parse_args(argv[1:])
    source, library, target = args.source, args.library, args.target
    groups = [tuple(group.split("=", 1)) for group in args.group]
    if any(len(group) != 2 or not all(group) for group in groups):
        raise SystemExit("a --group is PIN=PATTERN")
    loads = spef_loads(args.spef.read_text()) if args.spef else None
    print(f"converting {source} onto the cells of {library.name}" + (f" with the wiring of {args.spef}" if loads else ""))
    text = convert(source.read_text(), kit_ports(library.read_text(errors="replace")), loads=loads, groups=groups)
    made = f"{source.name} and {args.spef.name}" if loads else source.name
    target.write_text(f"* {source.stem} on kit cells, generated by grovemix.netlist from {made}\n" + text)
    cells = sum(line.startswith("X") for line in text.splitlines())
    print(f"wrote {target} with {cells} cells" + (f" and {len(loads)} wiring loads" if loads else ""))


if __name__ == "__main__":
    main(sys.argv)
