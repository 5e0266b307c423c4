"""Tests of the model's block-run readers and of the branch figures built from block parameters."""

import math
from pathlib import Path

import numpy as np
import pytest

from grovemix import blocks, model
from grovemix.measure import MeasureError

CASES = Path(__file__).parent / "cases"
RAW = CASES / "model_noise_rawfile.txt"
BOLTZMANN = 1.380649e-23
GROUPS = {"source": r"xrs\.", "cells": r"xarray\.", "bench": r"rref$"}


def cos_weights(shift=0):
    return np.roll(np.cos(2 * math.pi * np.arange(8) / 8), shift)


# rawfile reading

def test_raw_vectors_and_device_totals():
    vectors = blocks.read_raw(RAW)
    assert vectors["frequency"] == pytest.approx([560e6, 860e6])
    totals = blocks.device_totals(vectors)
    assert set(totals) == {"n.xrs.nr1", "n.xarray.xm0.nsg13_lv_nmos", "rref"}
    power = blocks.group_noise(totals, GROUPS)
    assert np.sqrt(power["source"]) == pytest.approx([3e-11, 5e-11])
    assert np.sqrt(power["cells"]) == pytest.approx([4e-11, 1.2e-10])


def test_device_in_no_group_fails():
    totals = blocks.device_totals(blocks.read_raw(RAW))
    with pytest.raises(MeasureError, match="rref"):
        blocks.group_noise(totals, {"source": r"xrs\.", "cells": r"xarray\."})


def test_device_in_two_groups_fails():
    totals = blocks.device_totals(blocks.read_raw(RAW))
    with pytest.raises(MeasureError, match="2 groups"):
        blocks.group_noise(totals, {**GROUPS, "array": r"xarr"})


def test_devices_that_do_not_add_up_fail(tmp_path):
    text = RAW.read_text().replace("\t5.0e-11\n\t3.0e-11", "\t9.0e-11\n\t3.0e-11", 1)
    raw = tmp_path / "noise.raw"
    raw.write_text(text)
    with pytest.raises(MeasureError, match="add up"):
        blocks.device_totals(blocks.read_raw(raw))


@pytest.mark.parametrize("edit", [
    ("No. Points: 2", "No. Points: 3"),
    ("\t1.2e-10\n", "\tgarbage\n"),
    ("\t1.2e-10\n", "\tnan\n"),
    ("Variables:\n", "Vars:\n"),
])
def test_garbled_raw_fails(tmp_path, edit):
    raw = tmp_path / "noise.raw"
    raw.write_text(RAW.read_text().replace(*edit, 1))
    with pytest.raises(MeasureError):
        blocks.read_raw(raw)


def test_two_plots_fail(tmp_path):
    raw = tmp_path / "noise.raw"
    raw.write_text(RAW.read_text() * 2)
    with pytest.raises(MeasureError, match="2 plots"):
        blocks.read_raw(raw)


def test_missing_raw_fails(tmp_path):
    with pytest.raises(MeasureError, match="no rawfile"):
        blocks.read_raw(tmp_path / "none.raw")


# conversion gain from block parameters

def test_conversion_gain_is_eq_29_for_cos_weights():
    gm_pk, feedback = 0.09, 1000.0
    gain = model.conversion_gain(gm_pk * cos_weights(), gm_pk * cos_weights(2), -feedback)
    expected = 0.5 * gm_pk * feedback * model.sinc(math.pi / 4) * model.sinc(math.pi / 8)
    assert gain == pytest.approx(expected, rel=1e-9)


def test_conversion_gain_follows_each_lnta():
    full = model.conversion_gain(0.09 * cos_weights(), 0.09 * cos_weights(2), 1000)
    half_q = model.conversion_gain(0.09 * cos_weights(), 0.045 * cos_weights(2), 1000)
    assert half_q / full == pytest.approx(0.75)


def test_conversion_gain_refuses_bad_parameters():
    with pytest.raises(MeasureError):
        model.conversion_gain(0.09 * cos_weights()[:7], 0.09 * cos_weights(2), 1000)
    with pytest.raises(MeasureError):
        model.conversion_gain(0.09 * cos_weights(), 0.09 * cos_weights(2), 0)


# noise factor from block parameters

def branch(gm_pk=0.09, gamma=2 / 3, temperature=300.0, **changes):
    """The ideal branch of eq. (31): cos weights, the source and termination, and the cells alone."""
    source = BOLTZMANN * temperature * 50
    cells = np.abs(cos_weights()) * 7
    arguments = dict(gain_i=gm_pk * cos_weights(), gain_q=gm_pk * cos_weights(2), transimpedance=1000.0,
                     rf_noise={"source": source, "termination": source},
                     cell_noise=4 * BOLTZMANN * temperature * gamma * gm_pk / 7,
                     cells_i=cells, cells_q=np.roll(cells, 2), output_noise=0.0, tia_noise=0.0)
    arguments.update(changes)
    return model.branch_noise_factor(**arguments)


def test_branch_noise_factor_is_eq_31():
    factor, shares = branch()
    assert factor == pytest.approx(model.noise_factor(0.09, 2 / 3, m=8, n=4), rel=1e-9)
    assert shares["source"] == pytest.approx(1 / (model.sinc(math.pi / 4) * model.sinc(math.pi / 8)) ** 2)


def test_cell_share_goes_with_gamma_over_gm():
    base = branch()[1]["cells"]
    assert branch(gamma=4 / 3)[1]["cells"] == pytest.approx(2 * base)
    assert branch(gm_pk=0.18)[1]["cells"] == pytest.approx(base / 2)


def test_tia_and_output_noise_add_in_their_place():
    gain = model.conversion_gain(0.09 * cos_weights(), 0.09 * cos_weights(2), 1000.0)
    source = BOLTZMANN * 300.0 * 50
    _, shares = branch(tia_noise=1e-16, output_noise=1e-22)
    assert shares["tia"] == pytest.approx(2 * 1e-16 / (2 * source * gain ** 2))
    assert shares["output"] == pytest.approx(1e6 * 1e-22 / (2 * source * gain ** 2))


def test_branch_noise_factor_needs_the_source():
    with pytest.raises(MeasureError, match="source"):
        branch(rf_noise={"termination": 2e-19})
    with pytest.raises(MeasureError):
        branch(cell_noise=-1e-23)


def test_lo_duty_scales_the_gain():
    ideal = model.conversion_gain(0.09 * cos_weights(), 0.09 * cos_weights(2), 1000)
    short = model.conversion_gain(0.09 * cos_weights(), 0.09 * cos_weights(2), 1000, duty=0.2)
    assert short / ideal == pytest.approx(math.sin(0.2 * math.pi) / math.sin(0.25 * math.pi))
    with pytest.raises(MeasureError):
        model.conversion_gain(0.09 * cos_weights(), 0.09 * cos_weights(2), 1000, duty=0.6)


def test_noise_is_referred_to_a_source_at_290_k():
    source = BOLTZMANN * 580.0 * 50
    _, hot = model.branch_noise_factor(0.09 * cos_weights(), 0.09 * cos_weights(2), 1000.0,
                                       {"source": source, "termination": source}, 0.0,
                                       np.zeros(8), np.zeros(8), 0.0, 0.0, temperature=580.0)
    assert hot["source"] == pytest.approx(2 * branch(temperature=290.0)[1]["source"])
