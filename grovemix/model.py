"""Theory of the sine-weighted LNTA branch."""

import math

import numpy as np

from .balance import CODES, IDEAL_Q_OVER_I, RESOLUTION_DB, imbalance, rejection_db
from .measure import MeasureError

# The equations are those of G. Han and P. R. Kinget, "Double-Conversion, Noise-Cancelling Receivers
# Using Modulated LNTAs and Double-Layer Passive Mixers for Concurrent Signal Reception With Tuned RF
# Interface", IEEE Transactions on Circuits and Systems I, 2021, cited below as the article.

MHZ = 1e6
F_LO = 700e6
F_IF = 150e6
LO_PHASES = 4
CARRIER_LOW = F_LO - F_IF
CARRIER_HIGH = F_LO + F_IF

# Code table, in units of the peak transconductance
CELLS = 7
I_WEIGHTS = np.array([7, 5, 0, -5, -7, -5, 0, 5]) / CELLS
Q_WEIGHTS = np.roll(I_WEIGHTS, 2)

# Reference temperature of a noise figure (K)
T0 = 290.0

# Search range for folded tones
LO_ORDERS = 15
IF_ORDERS = 63
BASEBAND_HZ = 20e6

# A folded gain below the wanted one by more than the tables resolve counts as no fold at all
FOLD_FLOOR = 10 ** (-RESOLUTION_DB / 20)


def sinc(x):
    """sin(x)/x, with sinc(0) = 1."""
    value = np.sinc(np.asarray(x, dtype=float) / math.pi)
    return float(value) if value.ndim == 0 else value


def finite(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} must be a number, not {value!r}") from None
    if not math.isfinite(number):
        raise MeasureError(f"{name} must be finite, not {value!r}")
    return number


def positive(name, value):
    number = finite(name, value)
    if not number > 0:
        raise MeasureError(f"{name} must be above zero, not {value!r}")
    return number


def not_negative(name, value):
    number = finite(name, value)
    if number < 0:
        raise MeasureError(f"{name} must not be negative, not {value!r}")
    return number


def count(name, value, least):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < least:
        raise MeasureError(f"{name} must be an integer of at least {least}, not {value!r}")
    return int(value)


def weight_vector(name, weights, length=None):
    """The weights as a complex array, once its shape and values are checked."""
    try:
        vector = np.asarray(weights, dtype=complex)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} must be a vector of numbers") from None
    if vector.ndim != 1 or len(vector) < 2:
        raise MeasureError(f"{name} must be a vector of at least two weights, not of shape {vector.shape}")
    if length is not None and len(vector) != length:
        raise MeasureError(f"{name} holds {len(vector)} weights, not {length}")
    if not np.all(np.isfinite(vector)):
        raise MeasureError(f"{name} holds a weight that is not finite")
    return vector


def quantized_weights(m, cells=CELLS):
    """cos(2πk/M) rounded to the nearest whole number of cells out of `cells`, for k = 0 to M − 1.

    The article states no rounding rule, so this is plain rounding. With M = 8 it gives the branch's code
    table for 7 cells, and for 15 and 31 cells the harmonic rejection that the article quotes for 4-bit
    and 5-bit LNTAs (Section III-D).
    """
    m = count("m", m, 3)
    cells = count("cells", cells, 1)
    return np.round(cells * np.cos(2 * math.pi * np.arange(m) / m)) / cells


def harmonic(weights, order):
    """Fourier coefficient at IF harmonic `order` of the staircase that holds weights[k] for T/M centred on k·T/M.

    This is the integral of the article's eq. (38) (Section III-D), (1/M)·Σ w_k·exp(−j2π·order·k/M) times
    the hold factor sinc(order·π/M), so that cos weights give ½·sinc(π/M) at order 1, as in eq. (27).
    """
    vector = weight_vector("weights", weights)
    if isinstance(order, bool) or not isinstance(order, (int, np.integer)):
        raise MeasureError(f"a harmonic order must be an integer, not {order!r}")
    m = len(vector)
    kernel = np.exp(-2j * math.pi * order * np.arange(m) / m)
    return complex(np.sum(vector * kernel) / m * sinc(order * math.pi / m))


def lo_harmonic(order, phases=LO_PHASES):
    """Fourier coefficient at LO harmonic `order` of the I mixer's window LO0 less LO180.

    Each phase conducts for T/N, so each window gives (1/N)·sinc(order·π/N) (the article's G_MX,LO,
    Section III-B), and the two windows add at odd orders and cancel at even ones.
    """
    if order % 2 == 0:
        return 0.0
    return 2 / phases * sinc(order * math.pi / phases)


def output_terms(tone_hz, i_weights, q_weights, baseband_hz):
    """Every path by which a tone reaches z1 or z2 within the baseband, as (output, n, m, amplitude, offset_hz).

    Each component of the real tone, at +f and at −f, passes the LNTA's IF harmonic m and the mixer's LO
    harmonic n. The −f component sees the conjugate weights, because the weights stand for the LNTAs'
    complex gains at positive frequency. The pair is given so that the tone is near |n·F_LO + m·F_IF| with
    n > 0.
    """
    terms = []
    for sign in (1, -1):
        weights_i = i_weights if sign > 0 else np.conj(i_weights)
        weights_q = q_weights if sign > 0 else np.conj(q_weights)
        for n in range(-LO_ORDERS, LO_ORDERS + 1):
            lo = lo_harmonic(n)
            if lo == 0:
                continue

            # the Q mixer's window is a quarter LO period after the I mixer's
            quarter = (-1j) ** (n % 4)
            for m in range(-IF_ORDERS, IF_ORDERS + 1):
                offset = sign * tone_hz + m * F_IF + n * F_LO
                if abs(offset) > baseband_hz:
                    continue
                lnta_i = harmonic(weights_i, m)
                lnta_q = harmonic(weights_q, m)
                ii, iq = lnta_i * lo, lnta_i * lo * quarter
                qi, qq = lnta_q * lo, lnta_q * lo * quarter
                low = (ii + qq) + 1j * (iq - qi)
                high = (ii - qq) + 1j * (iq + qi)
                order_n, order_m = -sign * n, -sign * m
                if order_n < 0:
                    order_n, order_m = -order_n, -order_m
                terms.append((CARRIER_LOW, order_n, order_m, abs(low), offset))
                terms.append((CARRIER_HIGH, order_n, order_m, abs(high), offset))
    return terms


def carrier_gain(carrier_hz, i_weights, q_weights):
    """Amplitude of a carrier at its own output, through the fundamentals of both clocks."""
    order_m = -1 if carrier_hz == CARRIER_LOW else 1
    gains = [amplitude for output, n, m, amplitude, offset in output_terms(carrier_hz, i_weights, q_weights, 1.0)
             if output == carrier_hz and (n, m) == (1, order_m)]
    gain = max(gains, default=0.0)
    if not gain > 0:
        raise MeasureError(f"the weights give the {carrier_hz / MHZ:g} MHz carrier no gain at its own output")
    return gain


def worst_fold(tone_hz, carrier_hz=None, i_weights=I_WEIGHTS, q_weights=None, baseband_hz=BASEBAND_HZ):
    """(rejection_db, carrier_hz, n, m) of the strongest fold of the tone onto a carrier's baseband."""
    tone_hz = positive("the tone frequency", tone_hz)
    baseband_hz = positive("the baseband", baseband_hz)
    if baseband_hz >= F_IF / 2:
        raise MeasureError(f"a baseband of ±{baseband_hz / MHZ:g} MHz would overlap the next IF harmonic")
    carriers = (CARRIER_LOW, CARRIER_HIGH)
    if carrier_hz is not None and carrier_hz not in carriers:
        raise MeasureError(f"the carriers are at {CARRIER_LOW / MHZ:g} and {CARRIER_HIGH / MHZ:g} MHz, not {carrier_hz!r} Hz")
    i_weights = weight_vector("i_weights", i_weights, CODES)
    q_weights = np.roll(i_weights, 2) if q_weights is None else weight_vector("q_weights", q_weights, CODES)
    for carrier in carriers:
        if abs(tone_hz - carrier) <= baseband_hz:
            raise MeasureError(f"{tone_hz / MHZ:g} MHz lies in the band of the {carrier / MHZ:g} MHz carrier: "
                               "its leak is sideband rejection, not folding")

    # compare each fold with the wanted carrier at the same output
    wanted = {carrier: carrier_gain(carrier, i_weights, q_weights) for carrier in carriers}
    folds = []
    for output, n, m, amplitude, offset in output_terms(tone_hz, i_weights, q_weights, baseband_hz):
        if carrier_hz is not None and output != carrier_hz:
            continue
        if amplitude > FOLD_FLOOR * wanted[output]:
            folds.append((20 * math.log10(wanted[output] / amplitude), output, n, m))
    if not folds:
        onto = "either carrier" if carrier_hz is None else f"the {carrier_hz / MHZ:g} MHz carrier"
        raise MeasureError(f"no harmonic of F_LO up to order {LO_ORDERS} or of F_IF up to order {IF_ORDERS} folds "
                           f"{tone_hz / MHZ:g} MHz onto {onto} within ±{baseband_hz / MHZ:g} MHz of its baseband")
    return min(folds)


def folding_rejection_db(tone_hz, carrier_hz=None, i_weights=I_WEIGHTS, q_weights=None, baseband_hz=BASEBAND_HZ):
    """Gain of the wanted carrier over the gain of a tone folded onto its baseband, in dB.

    This is the harmonic folding rejection of the article's eq. (22) (Section II-E) and, with quantized
    weights, eq. (41) (Section III-D), for the branch's four-phase mixer and eight-code LNTAs. Tones at
    650, 350 and 1950 MHz give 9, 7 and 3 (19.1, 16.9 and 9.5 dB). The LO harmonic n and the IF harmonic m
    are found from the frequencies. The weights may be the measured complex gains of each code (LNTA-Q
    defaults to LNTA-I two codes later). Without a carrier, the carrier with the worse rejection is taken.

    Like the article, the result is first order: it keeps the strongest path alone. The other pairs that
    land in the same bin add coherently and are left out (for 650 MHz the next is n = 11 with m = 47, at
    1.7% of the first), so an ideal branch reads a few tenths of a dB below this figure.
    """
    return worst_fold(tone_hz, carrier_hz, i_weights, q_weights, baseband_hz)[0]


def folding_orders(tone_hz, carrier_hz=None, i_weights=I_WEIGHTS, q_weights=None, baseband_hz=BASEBAND_HZ):
    """(carrier_hz, n, m) of the fold that folding_rejection_db judges, with the tone near |n·F_LO + m·F_IF|."""
    return worst_fold(tone_hz, carrier_hz, i_weights, q_weights, baseband_hz)[1:]


def sideband_rejection_db(gain_error, phase_error_deg):
    """Image rejection (1 + 2g·cosθ + g²)/(1 − 2g·cosθ + g²) in dB, with g = 1 + gain_error.

    This is |1 + r|²/|1 − r|² for a Q path that is r = g·exp(jθ) times its ideal. It equals the article's
    eq. (42) (Section III-E) for a phase error alone, and for a gain error alone when the ε of (42) is
    the difference of the two paths over their mean. It reads no higher than the tables resolve.
    """
    gain = 1 + finite("the gain error", gain_error)
    if not gain > 0:
        raise MeasureError(f"a gain error of {gain_error!r} leaves the Q path no gain")
    cosine = math.cos(math.radians(finite("the phase error", phase_error_deg)))
    return rejection_db(1 + 2 * gain * cosine + gain ** 2, 1 - 2 * gain * cosine + gain ** 2)


def sideband_rejection_from_fundamentals(fundamental_i, fundamental_q):
    """Image rejection from the DFT fundamentals of LNTA-I's and LNTA-Q's gains over the eight codes.

    With the kernel exp(−j2πk/8), Q two codes after I has the fundamental I·(−j).
    """
    values = []
    for name, value in (("LNTA-I", fundamental_i), ("LNTA-Q", fundamental_q)):
        try:
            value = complex(value)
        except (TypeError, ValueError):
            raise MeasureError(f"the fundamental of {name} must be a number, not {value!r}") from None
        if not (math.isfinite(value.real) and math.isfinite(value.imag)):
            raise MeasureError(f"the fundamental of {name} is not finite")
        values.append(value)
    gain_error, phase_error = imbalance(values[0], values[1], IDEAL_Q_OVER_I)
    return sideband_rejection_db(gain_error, math.degrees(phase_error))


def noise_factor(gm_pk, gamma, rs=50.0, m=8, n=4, weights=None, extra=0.0):
    """Noise factor of the branch with its termination, the article's eq. (31) (Section III-C).

    F = [2 + extra + (4γ/(G_m,pk·R_S))·(4/M)·Σ_{k<M/2}|w_k|] / [sinc²(π/N)·sinc²(π/M)], with
    w_k = cos(2πk/M) unless weights are given. The 2 is the source and the equal termination. extra
    takes further input-referred noise in the same units (noise power over the source's), and N is the
    number of LO phases. Weights are in units of G_m,pk, so the largest must be 1.
    """
    gm_pk = positive("G_m,pk", gm_pk)
    gamma = not_negative("gamma", gamma)
    rs = positive("R_S", rs)
    extra = not_negative("extra", extra)
    m = count("m", m, 3)
    n = count("n", n, 3)
    if weights is None:
        weights = np.cos(2 * math.pi * np.arange(m) / m)
    weights = weight_vector("weights", weights, m)
    if abs(np.max(np.abs(weights)) - 1) > 1e-6:
        raise MeasureError(f"the weights peak at {np.max(np.abs(weights)):.6g}, not 1, so they are not in units of G_m,pk")

    # Cell noise goes with the mean number of enabled cells, (1/M)·Σ|w_k| over the period, and the signal
    # with the fundamental |W1|/M, which is ½ for cos weights. So (31)'s cell term becomes
    # (2/M)·Σ|w_k| / (2|W1|/M)², which is (31)'s own term for cos weights, since |w_(k+M/2)| = |w_k|.
    cell_noise = 2 / m * np.sum(np.abs(weights))
    signal = 2 * abs(np.sum(weights * np.exp(-2j * math.pi * np.arange(m) / m))) / m
    if not signal > 1e-9:
        raise MeasureError("the weights have no fundamental, so the branch has no signal gain")
    bracket = 2 + extra + 4 * gamma / (gm_pk * rs) * cell_noise / signal ** 2
    return float(bracket / (sinc(math.pi / n) ** 2 * sinc(math.pi / m) ** 2))


def ideal_noise_factor(gm_pk, gamma, rs=50.0):
    """2 + 16γ/(π·G_m,pk·R_S), the limit of eq. (31) with both sinc factors at one (the article, Section III-F, eq. (43))."""
    gm_pk = positive("G_m,pk", gm_pk)
    gamma = not_negative("gamma", gamma)
    rs = positive("R_S", rs)
    return 2 + 16 * gamma / (math.pi * gm_pk * rs)


def noise_figure_db(factor):
    """10·log10(F)."""
    factor = finite("the noise factor", factor)
    if factor < 1:
        raise MeasureError(f"a noise factor of {factor!r} is below 1")
    return 10 * math.log10(factor)


def lnta_fundamental(gains):
    """Complex IF fundamental of one LNTA's gains over the codes (A/V), with the hold factor."""
    return harmonic(weight_vector("the LNTA gains", gains, CODES), 1)


def lo_fundamental(duty=1 / LO_PHASES):
    """Fundamental of the I mixer's window LO0 less LO180 when each phase conducts for `duty` of a period.

    (2/π)·sin(π·duty), which is lo_harmonic(1) for the ideal duty of 1/N. A gap between the phases at
    the switch threshold shortens the duty and costs gain.
    """
    duty = positive("the LO duty", duty)
    if duty > 0.5:
        raise MeasureError(f"an LO duty of {duty!r} would overlap the opposite phase")
    return 2 / math.pi * math.sin(math.pi * duty)


def conversion_gain(gain_i, gain_q, transimpedance, duty=1 / LO_PHASES):
    """Amplitude of a carrier's real combined output over the RF node's, from the blocks' parameters.

    gain_i and gain_q are each LNTA's differential output current into its mixer per volt at the RF
    node, one a code. The mixer takes the current's component near F_LO to baseband with its LO
    fundamental, ½·sinc(π/N) for the ideal duty, the TIA turns it into voltage with its transimpedance
    (output over the difference of its input currents), and the I and Q paths add in the combined
    output. With cos weights this is ½·G_m,pk·R_F·sinc(π/N)·sinc(π/M), the article's eq. (29)
    (Section III-B).
    """
    transimpedance = positive("the transimpedance", abs(complex(transimpedance)))
    lnta = abs(lnta_fundamental(gain_i)) + abs(lnta_fundamental(gain_q))
    return transimpedance * lo_fundamental(duty) * lnta


def branch_noise_factor(gain_i, gain_q, transimpedance, rf_noise, cell_noise, cells_i, cells_q,
                        output_noise, tia_noise, duty=1 / LO_PHASES, temperature=T0):
    """Noise factor of the branch from its blocks, and each contributor's share of it.

    Each noise source is carried to the real combined output and compared with the source resistor's
    own noise at the carrier's frequency alone, which is the article's reference (Section III-C), with
    the source at the standard 290 K; the circuit's own sources are at its temperature:
    - rf_noise (V²/Hz at the RF node, a dict that holds "source"): sources that reach the cells as the
      signal does, so they pass every code's gain and both LO windows, and fold like the signal.
    - cell_noise (A²/Hz at an LNTA output, for one enabled cell) with the enabled cells of each code.
    - output_noise (A²/Hz of one LNTA's differential output current): R_DC, C_AC and the switches,
      which only the LO windows carry.
    - tia_noise (V²/Hz of one TIA's differential output, at baseband).
    Each LO window pair is on for twice the duty, and the I and Q windows never overlap, so no noise is
    shared between BB_II and BB_QQ. With cos weights, the ideal duty, the source and termination alone
    and the circuit at 290 K, this gives eq. (31).
    """
    if "source" not in rf_noise:
        raise MeasureError("the RF-node noise holds no source resistor")
    gain_i = weight_vector("the LNTA-I gains", gain_i, CODES)
    gain_q = weight_vector("the LNTA-Q gains", gain_q, CODES)
    cells_i = weight_vector("LNTA-I's enabled cells", cells_i, CODES).real
    cells_q = weight_vector("LNTA-Q's enabled cells", cells_q, CODES).real
    transimpedance = positive("the transimpedance", abs(complex(transimpedance)))

    # output noise of the real combined output (BB_II + BB_QQ), V²/Hz
    windows = 2 * positive("the LO duty", duty)
    paths = np.mean(np.abs(gain_i) ** 2) + np.mean(np.abs(gain_q) ** 2)
    out = {name: not_negative(f"the {name} noise", power) * transimpedance ** 2 * windows * paths
           for name, power in rf_noise.items()}
    out["cells"] = (not_negative("the cell noise", cell_noise) * transimpedance ** 2 * windows
                    * (np.mean(cells_i) + np.mean(cells_q)))
    out["output"] = not_negative("the output noise", output_noise) * transimpedance ** 2 * 2 * windows
    out["tia"] = 2 * not_negative("the TIA noise", tia_noise)

    gain = conversion_gain(gain_i, gain_q, transimpedance, duty)
    standard = T0 / positive("the temperature", temperature)
    reference = 2 * positive("the source noise", rf_noise["source"]) * standard * gain ** 2
    shares = {name: float(power / reference) for name, power in out.items()}
    return sum(shares.values()), shares
