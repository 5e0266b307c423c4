"""Model bench: the branch's noise figure and conversion gain from its blocks, at one corner."""

import math
import os
import sys
from pathlib import Path

import numpy as np

from . import blocks, model
from .spice import SimulationError
from .measure import MeasureError

# carriers and the tones that the gain bench applies to them
CARRIERS = {"low": (model.CARRIER_LOW, 560e6), "high": (model.CARRIER_HIGH, 860e6)}
PEAK_CODE = 0
BOLTZMANN = 1.380649e-23


def enabled_cells(weights):
    """Cells on in an LNTA at each code, from its weights in units of the peak."""
    return np.abs(np.asarray(weights)) * model.CELLS


def carrier(parameters, tone_hz):
    """Conversion gain (dB), noise factor and the noise shares for the carrier that the tone falls on."""
    frequencies = list(parameters["frequencies"])
    at_tone, at_lo = frequencies.index(tone_hz), frequencies.index(blocks.LO_FREQUENCY)

    # The cells' current leaves near F_LO whatever the tone, so the gains are taken at F_LO and moved
    # to the tone by the gate coupling alone.
    coupling = np.mean(parameters["gate_n"][:, at_tone] / parameters["gate_n"][:, at_lo])
    gain_i = parameters["gain_i"][:, at_lo] * coupling
    gain_q = parameters["gain_q"][:, at_lo] * coupling
    gain = model.conversion_gain(gain_i, gain_q, parameters["z_t"], parameters["lo_duty"])

    # RF-node sources, referred to the RF node through the peak code's gain at the tone
    noise = parameters["array_noise"]
    peak = abs(parameters["gain_i"][PEAK_CODE, at_tone]) ** 2
    rf_noise = {name: noise[name][at_tone] / peak for name in ("source", "termination", "gate_bias", "bias")}
    cells_i, cells_q = enabled_cells(model.I_WEIGHTS), enabled_cells(model.Q_WEIGHTS)
    cell_noise = noise["cells"][at_lo] / cells_i[PEAK_CODE]
    output_noise = noise["output"][at_lo] + noise["mixer"][at_lo]
    tia_noise = parameters["tia_noise"]["amplifier"] + parameters["tia_noise"]["feedback"]

    factor, shares = model.branch_noise_factor(gain_i, gain_q, parameters["z_t"], rf_noise, cell_noise,
                                               cells_i, cells_q, output_noise, tia_noise,
                                               parameters["lo_duty"], parameters["temperature"])
    return 20 * math.log10(gain), factor, shares


def figures(parameters):
    """Both carriers' model figures, and the parameters worth printing, as (name, value) pairs."""
    rows = []
    frequencies = list(parameters["frequencies"])
    at_lo = frequencies.index(blocks.LO_FREQUENCY)
    gm_pk = abs(parameters["gain_i"][PEAK_CODE, at_lo])
    gm_gate = gm_pk / abs(parameters["gate_n"][PEAK_CODE, at_lo])
    cell_noise = parameters["array_noise"]["cells"][at_lo] / model.CELLS
    rows += [("gm_pk_ms", 1e3 * gm_pk),
             ("gamma_cell", cell_noise / (4 * BOLTZMANN * parameters["temperature"] * gm_gate / model.CELLS)),
             ("r_on_ohm", parameters["r_on"]),
             ("lo_duty", parameters["lo_duty"]),
             ("zt_ohm", abs(parameters["z_t"])),
             ("tia_noise_nv", 1e9 * math.sqrt(parameters["tia_noise"]["amplifier"]
                                              + parameters["tia_noise"]["feedback"]))]

    factors = []
    for name, (carrier_hz, tone_hz) in CARRIERS.items():
        gain_db, factor, shares = carrier(parameters, tone_hz)
        factors.append(factor)
        rows.append((f"model_cg_{name}_db", gain_db))
        rows.append((f"nf_{name}_db", model.noise_figure_db(factor)))
        rows += [(f"share_{name}_{part}", value) for part, value in shares.items()]
    rows.append(("nf_db", model.noise_figure_db(max(factors))))
    return rows


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    print(f"model bench at {os.environ.get('SIGNOFF_CORNER', '?')}: block runs, then the model")
    parameters = blocks.simulate_parameters(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                                            os.environ["SIGNOFF_TEMP"])
    print("noise figures are estimates from .noise at frozen codes, put together by the model")
    for name, value in figures(parameters):
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, SimulationError, KeyError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
