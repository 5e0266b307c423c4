"""ngspice runs of the project's own decks."""

import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT_CELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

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
