"""Known answers of the branch model."""

import math

import numpy as np
import pytest

from grovemix import balance, model
from grovemix.measure import MeasureError

COS_8 = np.cos(2 * math.pi * np.arange(8) / 8)


def article_noise_factor(gm_pk, gamma, rs, m, n):
    """Eq. (31) of the article as printed, summed over half the period."""
    total = sum(abs(math.cos(2 * math.pi * k / m)) for k in range(m // 2))
    bracket = 2 + 4 * gamma / (gm_pk * rs) * 4 / m * total
    return bracket / (model.sinc(math.pi / n) ** 2 * model.sinc(math.pi / m) ** 2)


def test_sinc():
    assert model.sinc(0.0) == 1.0
    assert model.sinc(math.pi / 2) == pytest.approx(2 / math.pi, rel=1e-12)
    assert model.sinc(math.pi) == pytest.approx(0.0, abs=1e-15)
    assert model.sinc(-1.0) == model.sinc(1.0)


def test_code_table():
    assert (model.I_WEIGHTS * 7).round().tolist() == [7, 5, 0, -5, -7, -5, 0, 5]
    assert (model.Q_WEIGHTS * 7).round().tolist() == [0, 5, 7, 5, 0, -5, -7, -5]
    assert model.quantized_weights(8) == pytest.approx(model.I_WEIGHTS, abs=1e-15)
    assert model.quantized_weights(4) == pytest.approx([1, 0, -1, 0], abs=1e-15)
    assert (model.quantized_weights(16) * 7).round().tolist()[:5] == [7, 6, 5, 3, 0]


@pytest.mark.parametrize("cells, third_db, fifth_db", [(15, 36.7, 41.1), (31, 56.7, 61.1)])
def test_harmonic_rejection_of_the_article(cells, third_db, fifth_db):
    # Section III-D gives these for 4-bit and 5-bit LNTAs, which rounding to 15 and 31 cells reproduces
    weights = model.quantized_weights(8, cells)
    first = model.harmonic(weights, 1)
    assert 20 * math.log10(abs(first / model.harmonic(weights, 3))) == pytest.approx(third_db, abs=0.05)
    assert 20 * math.log10(abs(first / model.harmonic(weights, 5))) == pytest.approx(fifth_db, abs=0.05)


def test_harmonic_of_ideal_weights():
    assert model.harmonic(COS_8, 1) == pytest.approx(0.5 * model.sinc(math.pi / 8), abs=1e-12)
    assert model.harmonic(COS_8, -1) == pytest.approx(0.5 * model.sinc(math.pi / 8), abs=1e-12)
    assert abs(model.harmonic(COS_8, 3)) < 1e-15
    assert abs(model.harmonic(COS_8, 2)) < 1e-15

    # the 9th and 7th pass the same DFT bin as the 1st, scaled by the hold factor alone
    first = model.harmonic(model.I_WEIGHTS, 1)
    assert abs(first / model.harmonic(model.I_WEIGHTS, 9)) == pytest.approx(9, rel=1e-12)
    assert abs(first / model.harmonic(model.I_WEIGHTS, -7)) == pytest.approx(7, rel=1e-12)


def test_harmonic_of_code_table():
    # (2 + 2·(5/7)·√2)/8 times the hold factor, real because the table is even about code 0
    expected = (2 + 10 * math.sqrt(2) / 7) / 8 * model.sinc(math.pi / 8)
    assert model.harmonic(model.I_WEIGHTS, 1) == pytest.approx(expected, abs=1e-12)

    # Quantization leaves a third harmonic, the article's eq. (39) with ρ = 5/7. Its hold factor is
    # sinc(π/8)/sinc(3π/8), which the quoted 4-bit and 5-bit figures need.
    rho = 5 / 7
    rejection = abs(3 * math.sin(math.pi / 8) / math.sin(3 * math.pi / 8) * (1 + 2 * rho * math.cos(math.pi / 4))
                    / (1 + 2 * rho * math.cos(3 * math.pi / 4)))
    assert abs(model.harmonic(model.I_WEIGHTS, 1) / model.harmonic(model.I_WEIGHTS, 3)) == pytest.approx(rejection, rel=1e-9)

    # Q two codes later is a quarter IF period late at the fundamental
    ratio = model.harmonic(model.Q_WEIGHTS, 1) / model.harmonic(model.I_WEIGHTS, 1)
    assert ratio == pytest.approx(-1j, abs=1e-12)


@pytest.mark.parametrize("tone, carrier, orders, expected", [
    (650e6, model.CARRIER_LOW, (1, -9), 19.1),
    (350e6, model.CARRIER_HIGH, (1, -7), 16.9),
    (1950e6, model.CARRIER_HIGH, (3, -1), 9.5),
])
def test_folding_rejection_of_the_specification(tone, carrier, orders, expected):
    print(f"folding a {tone / 1e6:g} MHz tone")
    assert model.folding_rejection_db(tone) == pytest.approx(expected, abs=0.05)
    assert model.folding_orders(tone) == (carrier, *orders)
    assert model.folding_rejection_db(tone, carrier) == pytest.approx(expected, abs=0.05)


def test_folding_lands_where_the_folding_bench_reads_it():
    # 660 MHz lands 10 MHz from the low carrier, and 19.1 dB holds for cos weights too
    assert model.folding_rejection_db(660e6, model.CARRIER_LOW) == pytest.approx(20 * math.log10(9), abs=1e-9)
    assert model.folding_rejection_db(650e6, i_weights=COS_8) == pytest.approx(20 * math.log10(9), abs=1e-9)


def test_folding_onto_the_other_carrier_is_weaker():
    # 650 MHz reaches the high carrier only through a quantization harmonic
    assert model.folding_rejection_db(650e6, model.CARRIER_HIGH) > 60
    with pytest.raises(MeasureError, match="no harmonic"):
        model.folding_rejection_db(650e6, model.CARRIER_HIGH, i_weights=COS_8)


def test_folding_with_complex_weights():
    # a common complex gain changes nothing
    gain = 0.031 * np.exp(0.7j)
    assert model.folding_rejection_db(650e6, None, model.I_WEIGHTS * gain, model.Q_WEIGHTS * gain) == pytest.approx(
        20 * math.log10(9), abs=1e-9)

    # a Q that is the I table again, not two codes later, folds into both carriers alike
    both = model.folding_rejection_db(650e6, model.CARRIER_HIGH, model.I_WEIGHTS, model.I_WEIGHTS)
    assert both == pytest.approx(20 * math.log10(9), abs=1e-9)


def test_folding_with_a_complex_weight_error():
    # An error at code 1 moves the LNTA's +1 and −1 harmonics apart. 650 MHz folds through −1 against
    # the carrier's +1, and 350 MHz the other way, so the two move by equal and opposite amounts. The
    # same error in LNTA-Q moves them the other way, and one at a peak code (0 or 4) moves neither.
    low, high = 20 * math.log10(9), 20 * math.log10(7)
    error = 1.1 * np.exp(1j * math.radians(20))
    weights = model.I_WEIGHTS * np.where(np.arange(8) == 1, error, 1)
    shift = model.folding_rejection_db(650e6, None, weights, model.Q_WEIGHTS) - low
    assert shift > 0.1
    assert model.folding_rejection_db(350e6, None, weights, model.Q_WEIGHTS) - high == pytest.approx(-shift, abs=1e-9)
    weights_q = model.Q_WEIGHTS * np.where(np.arange(8) == 1, error, 1)
    assert model.folding_rejection_db(650e6, None, model.I_WEIGHTS, weights_q) - low == pytest.approx(-shift, abs=1e-9)
    weights = model.I_WEIGHTS * np.where(np.arange(8) == 0, error, 1)
    assert model.folding_rejection_db(650e6, None, weights, model.Q_WEIGHTS) == pytest.approx(low, abs=1e-9)


def test_folding_rejects_bad_input():
    for tone in (600e6, 675e6, 700e6):
        with pytest.raises(MeasureError, match="no harmonic"):
            model.folding_rejection_db(tone)
    for tone in (550e6, 860e6):
        with pytest.raises(MeasureError, match="band of the"):
            model.folding_rejection_db(tone)
    for tone in (0.0, -650e6, math.nan, math.inf, "650 MHz"):
        with pytest.raises(MeasureError):
            model.folding_rejection_db(tone)
    with pytest.raises(MeasureError, match="carriers are at"):
        model.folding_rejection_db(650e6, 700e6)
    with pytest.raises(MeasureError, match="holds 7 weights"):
        model.folding_rejection_db(650e6, i_weights=model.I_WEIGHTS[:7])
    with pytest.raises(MeasureError, match="not finite"):
        model.folding_rejection_db(650e6, q_weights=[0, 5, 7, 5, 0, -5, math.nan, -5])
    with pytest.raises(MeasureError, match="no gain"):
        model.folding_rejection_db(650e6, i_weights=np.zeros(8), q_weights=np.zeros(8))


def test_sideband_rejection_of_the_specification():
    print("checking 2% and 1 degree against 37.6 dB")
    found = model.sideband_rejection_db(0.02, 1.0)
    assert found == pytest.approx(37.6, abs=0.05)
    assert model.sideband_rejection_db(0.02, -1.0) == pytest.approx(found, abs=1e-9)

    # The expression is even in the phase and in log g. A Q 2% low is 1/1.02 less 0.04%, so 0.1 dB worse.
    assert model.sideband_rejection_db(1 / 1.02 - 1, 1.0) == pytest.approx(found, abs=1e-9)
    assert model.sideband_rejection_db(1 / 1.02 - 1, -1.0) == pytest.approx(found, abs=1e-9)
    assert model.sideband_rejection_db(-0.02, 1.0) == pytest.approx(found - 0.0986, abs=0.001)

    # 4/(ε² + θ²) for small errors, so a doubled error costs 6 dB
    assert model.sideband_rejection_db(0.04, 2.0) == pytest.approx(found - 6.0, abs=0.1)


def test_sideband_rejection_matches_eq_42():
    def eq_42(epsilon, gamma_lo):
        return 10 * math.log10((1 + math.cos(gamma_lo + 2 * math.atan(epsilon / 2)))
                               / (1 - math.cos(gamma_lo - 2 * math.atan(epsilon / 2))))

    assert model.sideband_rejection_db(0, 1.0) == pytest.approx(eq_42(0, math.radians(1)), abs=1e-9)
    # (42)'s ε is the difference over the mean: paths 1.01 and 0.99
    assert model.sideband_rejection_db(1.01 / 0.99 - 1, 0) == pytest.approx(eq_42(0.02, 0), abs=1e-9)


def test_sideband_rejection_from_fundamentals():
    lnta_i = balance.fundamental(model.I_WEIGHTS * (0.02 - 0.01j))
    assert model.sideband_rejection_from_fundamentals(lnta_i, lnta_i * -1j * 1.02 * np.exp(1j * math.radians(1))) \
        == pytest.approx(model.sideband_rejection_db(0.02, 1.0), abs=1e-9)
    assert model.sideband_rejection_from_fundamentals(lnta_i, lnta_i * -1j) == balance.RESOLUTION_DB

    # Q in phase with I, or I·(+j), rejects nothing or inverts the carriers
    assert model.sideband_rejection_from_fundamentals(lnta_i, lnta_i) == pytest.approx(0.0, abs=1e-9)
    assert model.sideband_rejection_from_fundamentals(lnta_i, lnta_i * 1.02j * np.exp(1j * math.radians(1))) < -30


def test_sideband_rejection_rejects_bad_input():
    for gain_error, phase in ((math.nan, 1.0), (0.02, math.inf), (-1.0, 1.0), ("2%", 1.0)):
        with pytest.raises(MeasureError):
            model.sideband_rejection_db(gain_error, phase)
    with pytest.raises(MeasureError):
        model.sideband_rejection_from_fundamentals(0.1, complex(math.nan, 0))
    with pytest.raises(MeasureError):
        model.sideband_rejection_from_fundamentals(0.1, 0.0)


def test_ideal_noise_factor_of_the_specification():
    print("checking the ideal-sine noise factor at 90 mS")
    factor = model.ideal_noise_factor(0.09, 2 / 3, 50.0)
    assert factor == pytest.approx(2 + 16 * (2 / 3) / (math.pi * 4.5), rel=1e-12)
    assert model.noise_figure_db(factor) == pytest.approx(4.40, abs=0.005)

    # a doubled G_m,pk halves the cell term
    assert model.ideal_noise_factor(0.18, 2 / 3) - 2 == pytest.approx((factor - 2) / 2, rel=1e-12)


def test_noise_factor_is_eq_31_for_cos_weights():
    for m in (4, 8, 16, 32):
        for n in (4, 8):
            assert model.noise_factor(0.09, 2 / 3, 50.0, m, n) == pytest.approx(article_noise_factor(0.09, 2 / 3, 50.0, m, n), rel=1e-12)

    # N = M = 8 is the article's eq. (37)
    eq_37 = (2 + 2 * (2 / 3) / 4.5 * (1 + 2 * math.cos(math.pi / 4))) / model.sinc(math.pi / 8) ** 4
    assert model.noise_factor(0.09, 2 / 3, m=8, n=8) == pytest.approx(eq_37, rel=1e-12)

    # the branch's own budget, N = 4 and M = 8 at 80 mS and γ = 1
    assert model.noise_figure_db(model.noise_factor(0.08, 1.0)) == pytest.approx(6.2, abs=0.05)


def test_noise_factor_approaches_the_ideal_limit():
    limit = model.ideal_noise_factor(0.09, 2 / 3) / model.sinc(math.pi / 8) ** 2
    assert model.noise_figure_db(limit) == pytest.approx(4.625, abs=0.001)
    assert model.noise_factor(0.09, 2 / 3, m=1024, n=8) == pytest.approx(limit, rel=1e-4)
    assert model.noise_factor(0.09, 2 / 3, m=1024, n=8) > limit


@pytest.mark.parametrize("m, article_db", [(4, 5.2), (8, 4.7), (16, 4.6), (1024, 4.6)])
def test_noise_figure_of_the_article(m, article_db):
    # The article's figures (Section III-F, N = 8, 90 mS, γ = 2/3) are those of eq. (31) cut to one
    # decimal: 5.27, 4.79, 4.67 and 4.62 dB.
    found = model.noise_figure_db(model.noise_factor(0.09, 2 / 3, m=m, n=8))
    assert article_db <= found < article_db + 0.1


def test_quantized_noise_figure_does_not_rise_with_m():
    found = [model.noise_figure_db(model.noise_factor(0.09, 2 / 3, m=m, weights=model.quantized_weights(m)))
             for m in (4, 8, 16, 32)]
    print("quantized NF over M = 4, 8, 16, 32:", ", ".join(f"{value:.3f}" for value in found))
    assert all(later <= earlier for earlier, later in zip(found, found[1:]))
    assert found[0] - found[-1] > 0.5


def test_noise_factor_keeps_the_signal_normalisation():
    # weights scaled by a common complex factor of magnitude one change nothing
    base = model.noise_factor(0.09, 2 / 3, weights=model.I_WEIGHTS)
    assert model.noise_factor(0.09, 2 / 3, weights=model.I_WEIGHTS * np.exp(0.3j)) == pytest.approx(base, rel=1e-12)

    # Levels 0 and 1 alone: (2/M)·Σ|w| = 3/2 against a fundamental 2|W1|/M = (1 + √2)/2, so the
    # cell term is 6/(1 + √2)² = 18 − 12√2 in place of cos weights' (1 + √2)/2
    three_level = [1, 1, 0, -1, -1, -1, 0, 1]
    cell = 4 * (2 / 3) / (0.09 * 50) * (18 - 12 * math.sqrt(2))
    expected = (2 + cell) / (model.sinc(math.pi / 4) ** 2 * model.sinc(math.pi / 8) ** 2)
    assert model.noise_factor(0.09, 2 / 3, weights=three_level) == pytest.approx(expected, rel=1e-12)

    # extra noise adds inside the bracket
    plain = model.noise_factor(0.09, 2 / 3)
    assert model.noise_factor(0.09, 2 / 3, extra=0.5) - plain == pytest.approx(
        0.5 / (model.sinc(math.pi / 4) ** 2 * model.sinc(math.pi / 8) ** 2), rel=1e-12)


def test_noise_factor_rejects_bad_input():
    for gm_pk in (0.0, -0.09, math.nan, math.inf, None, "90 mS"):
        with pytest.raises(MeasureError):
            model.noise_factor(gm_pk, 2 / 3)
    for gamma in (-0.1, math.nan):
        with pytest.raises(MeasureError):
            model.noise_factor(0.09, gamma)
    with pytest.raises(MeasureError):
        model.noise_factor(0.09, 2 / 3, rs=0.0)
    with pytest.raises(MeasureError):
        model.noise_factor(0.09, 2 / 3, extra=math.nan)
    for m in (2, 8.0, True):
        with pytest.raises(MeasureError):
            model.noise_factor(0.09, 2 / 3, m=m)
    with pytest.raises(MeasureError, match="holds 7 weights"):
        model.noise_factor(0.09, 2 / 3, weights=model.I_WEIGHTS[:7])
    with pytest.raises(MeasureError, match="peak at 7"):
        model.noise_factor(0.09, 2 / 3, weights=model.I_WEIGHTS * 7)
    with pytest.raises(MeasureError, match="not finite"):
        model.noise_factor(0.09, 2 / 3, weights=[1, 5 / 7, 0, -5 / 7, -1, math.inf, 0, 5 / 7])
    with pytest.raises(MeasureError, match="no fundamental"):
        model.noise_factor(0.09, 2 / 3, weights=[1, -1, 1, -1, 1, -1, 1, -1])
    for factor in (0.5, math.nan):
        with pytest.raises(MeasureError):
            model.noise_figure_db(factor)
    with pytest.raises(MeasureError):
        model.ideal_noise_factor(0.0, 2 / 3)
    with pytest.raises(MeasureError):
        model.quantized_weights(8, cells=0)
