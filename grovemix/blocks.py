"""Block simulations that give the model its parameters at one corner."""

import math
import os
import re
from pathlib import Path

import numpy as np

from . import model
from .balance import read_table
from .measure import MeasureError
from .spice import KIT_CELLS, ROOT, SimulationError, body, simulate

CODES = 8
ARRAY_COLUMNS = ["frequency", "code", "code_im", "i_re", "i_im", "q_re", "q_im", "rf_re", "rf_im",
                 "gn_re", "gn_im", "gp_re", "gp_im"]
ARRAY_FREQUENCIES = (560e6, 710e6, 860e6)
ZRF_COLUMNS = ["frequency", "z_re", "z_im"]
ZT_COLUMNS = ["frequency", "zt_re", "zt_im"]
LO_FREQUENCY = 710e6
BASEBAND = 10e6

# contributors of the array's output noise, by the instance path that holds them
ARRAY_NOISE_GROUPS = {
    "source": r"xrs\.",
    "termination": r"xrt\.",
    "gate_bias": r"xlnta\.(xrg[np]|xcc[np])\.",
    "cells": r"xlnta\.xarray\.",
    "output": r"(xlnta\.xrdc_|xc)(ip|in|qp|qn)\.",
    "mixer": r"xmix[iq]\.",
    "bias": r"(xbias|xlnta\.xdc[np])\.",
    "bench": r"(xb(ii|iq|qi|qq)|xe\d|xlt\d)\.|rref$",
}

# contributors of the TIA's output noise
TIA_NOISE_GROUPS = {
    "feedback": r"xtia\.xfb[pn]\.",
    "amplifier": r"xtia\.(xamp|xcmfb)\.",
    "source": r"xs[pn]\.",
    "bench": r"(xbias|xlt\d|xrh|xron|xl[pn])\.|rref$",
}


def read_raw(path):
    """Vectors of an ASCII rawfile as {name: array}; complex values are not expected here."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no rawfile at {path}")
    lines = path.read_text(errors="replace").splitlines()
    plots = sum(line.startswith("Plotname:") for line in lines)
    if plots != 1:
        raise MeasureError(f"{path} holds {plots} plots, not one")
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise MeasureError(f"{path} is not an ASCII rawfile") from None

    names = []
    for line in lines[start:start + count]:
        fields = line.split("\t")
        if len(fields) < 4:
            raise MeasureError(f"{path}: variable line {line!r} is garbled")
        names.append(fields[2])

    numbers = [line.split("\t")[-1] for line in lines[values_at:] if line.strip()]
    if len(numbers) != count * points:
        raise MeasureError(f"{path} holds {len(numbers)} values, not {count} x {points}")
    try:
        table = np.array([float(number) for number in numbers]).reshape(points, count)
    except ValueError:
        raise MeasureError(f"{path} holds a value that is not a number") from None
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path} holds a value that is not finite")
    return {name: table[:, index] for index, name in enumerate(names)}


def device_totals(vectors):
    """Each device's total output noise density, leaving out its named parts (flicker, thermal, ...)."""
    names = [name[len("onoise_"):] for name in vectors
             if name.startswith("onoise_") and name != "onoise_spectrum"]
    known = set(names)
    totals = {}
    for name in names:
        parts = [name[:cut] for cut in range(len(name)) if name[cut] == "_" and name[:cut] in known]
        if not parts:
            totals[name] = vectors["onoise_" + name]
    if not totals:
        raise MeasureError("the noise run reported no device")

    # the devices must add up to the run's own total
    total = vectors.get("onoise_spectrum")
    if total is None:
        raise MeasureError("the noise run reported no onoise_spectrum")
    summed = sum(np.asarray(density) ** 2 for density in totals.values())
    if not np.allclose(summed, np.asarray(total) ** 2, rtol=0.01, atol=0):
        raise MeasureError("the devices' noise does not add up to the run's total")
    return totals


def group_noise(totals, groups):
    """Noise power density of each group of contributors; a device of no group is an error."""
    power = {group: 0.0 for group in groups}
    for name, density in totals.items():
        parts = name.split(".")
        path = ".".join(parts[1:]) if len(parts) > 2 and len(parts[0]) == 1 else name
        found = [group for group, pattern in groups.items() if re.match(pattern, path)]
        if len(found) != 1:
            raise MeasureError(f"noise contributor {name} belongs to {len(found)} groups, not one")
        power[found[0]] = power[found[0]] + np.asarray(density) ** 2
    return power


def baseband_source(folder):
    """The LNTA side as a TIA sees it through the mixer at baseband, as a series R and C.

    The 25% mixer takes the LNTA side's impedance at F_LO to baseband scaled by 2/sinc²(π/4), from
    the fundamental of its switching alone; the higher LO harmonics, which lower it, are left out.
    """
    z_rf = read_table(Path(folder) / "model_zrf.txt", ZRF_COLUMNS, len(ARRAY_FREQUENCIES))
    at_lo = ARRAY_FREQUENCIES.index(LO_FREQUENCY)
    z = 2 * complex(z_rf[at_lo, 1], z_rf[at_lo, 2]) / model.sinc(math.pi / 4) ** 2
    if not (z.real > 0 and z.imag < 0):
        raise MeasureError(f"the LNTA side's impedance {z:.4g} ohm is not resistive and capacitive")
    return z.real, -1 / (2 * math.pi * BASEBAND * z.imag)


def run_decks(folder, header, netlist):
    """Simulate the array deck, then the TIA deck with the source that the array run gives."""
    folder = Path(folder)
    kit = os.path.expandvars(KIT_CELLS)
    start = [f".include {header}", f".include {netlist}", f".include {kit}"]
    simulate("model_array", ["* model_array"] + start + body(ROOT / "benches" / "model_array.sp"), folder)
    simulate("model_lo", ["* model_lo"] + start + body(ROOT / "benches" / "lo_phases.sp"), folder)
    resistance, capacitance = baseband_source(folder)
    source = [f".param zbb_r={resistance:.6g} zbb_c={capacitance:.6g}"]
    simulate("model_tia", ["* model_tia"] + start + source + body(ROOT / "benches" / "model_tia.sp"), folder)
    return folder


def parameters(folder, temperature):
    """The model's parameters from the block runs in the folder, at the corner's temperature (C)."""
    folder = Path(folder)
    rows = read_table(folder / "model_array.txt", ARRAY_COLUMNS, CODES * len(ARRAY_FREQUENCIES))
    frequencies = rows[:, 0].reshape(CODES, -1)[0]
    if not np.allclose(frequencies, ARRAY_FREQUENCIES, rtol=1e-6):
        raise MeasureError(f"the array run was not at {ARRAY_FREQUENCIES} Hz")
    codes = rows[:, 1].reshape(CODES, -1)[:, 0]
    if not np.array_equal(codes, np.arange(CODES)):
        raise MeasureError("the array run's codes are not 0 to 7 in order")

    def per_code(real, imag):
        return (rows[:, real] + 1j * rows[:, imag]).reshape(CODES, -1)

    rf = per_code(7, 8)
    gate_n = per_code(9, 10)
    gain_i = per_code(3, 4) / rf
    gain_q = per_code(5, 6) / rf

    z_rf = read_table(folder / "model_zrf.txt", ZRF_COLUMNS, len(ARRAY_FREQUENCIES))
    zt = read_table(folder / "model_zt.txt", ZT_COLUMNS, 1)
    noise = group_noise(device_totals(read_raw(folder / "model_noise.raw")), ARRAY_NOISE_GROUPS)
    tia = group_noise(device_totals(read_raw(folder / "model_tia_noise.raw")), TIA_NOISE_GROUPS)

    r_on = printed(folder / "model_tia.log", "r_on_ohm")
    if not r_on > 0:
        raise MeasureError(f"the TIA run gave a switch resistance of {r_on} ohm")
    gap = printed(folder / "model_lo.log", "gap_ps")
    duty = 1 / model.LO_PHASES - gap * 1e-12 * model.F_LO
    if not 0 < duty < 0.5:
        raise MeasureError(f"the LO run gave a gap of {gap} ps between its phases")

    return {
        "frequencies": np.array(ARRAY_FREQUENCIES),
        "gain_i": gain_i,
        "gain_q": gain_q,
        "gate_n": gate_n / rf,
        "z_rf": z_rf[:, 1] + 1j * z_rf[:, 2],
        "array_noise": noise,
        "r_on": r_on,
        "lo_gap_ps": gap,
        "lo_duty": duty,
        "temperature": finite_temperature(temperature),
        "z_t": complex(zt[0, 1], zt[0, 2]),
        "tia_noise": {group: float(np.ravel(power)[0]) for group, power in tia.items()},
    }


def printed(log, name):
    """The one value that a run printed as 'name = number'."""
    found = re.findall(rf"^{name}\s*=\s*(\S+)", Path(log).read_text(errors="replace"), re.M)
    if len(found) != 1:
        raise MeasureError(f"{log} printed {len(found)} values of {name}, not one")
    try:
        value = float(found[0])
    except ValueError:
        raise MeasureError(f"{log}: {name} = {found[0]} is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{log}: {name} is not finite")
    return value


def finite_temperature(celsius):
    """The temperature in kelvin."""
    kelvin = float(celsius) + 273.15
    if not (math.isfinite(kelvin) and kelvin > 0):
        raise MeasureError(f"a temperature of {celsius!r} C is not one")
    return kelvin


def simulate_parameters(folder, header, netlist, temperature):
    """Run the block decks and read the model's parameters."""
    if not Path(netlist).is_file():
        raise SimulationError(f"no netlist at {netlist}")
    return parameters(run_decks(folder, header, netlist), temperature)
