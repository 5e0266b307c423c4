"""Baseband figures of the branch from its transient waveforms."""

import math

import numpy as np

MHZ = 1e6

# Carriers and where each lands
OFFSET_LOW = 10 * MHZ
OFFSET_HIGH = 20 * MHZ
SIR_SPAN = 25 * MHZ
SPUR_SPAN = 60 * MHZ

# A carrier below this at its own output means the branch did not convert at all
SIGNAL_FLOOR = 1e-6


class MeasureError(ValueError):
    """The waveforms cannot give the figure asked for."""


def window(time, value, start, length):
    """The waveform as arrays, once it is checked to be finite, rising in time and to hold the window."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value)
    if time.ndim != 1 or time.shape != value.shape[:1] or len(time) < 2:
        raise MeasureError("time and values must be one-dimensional and of equal length")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(value)):
        raise MeasureError("the waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must rise strictly")
    if start < time[0] - 1e-15 or start + length > time[-1] + 1e-15:
        raise MeasureError(f"the window {start:.4g} s to {start + length:.4g} s lies outside the run ({time[0]:.4g} s to {time[-1]:.4g} s)")
    return time, value


def bin_of(time, value, frequency, start, length, step=2e-12):
    """(1/T) times the integral of value(t)·exp(−j2πft) over the window.

    A real tone A·cos(2πft + φ) gives A/2·exp(jφ) at +f; a complex tone B·exp(j2πft) gives B at f.
    The window must hold whole cycles of every tone, so that neighbouring bins do not leak.
    """
    time, value = window(time, value, start, length)
    points = int(round(length / step))
    grid = start + np.arange(points) * (length / points)
    if np.iscomplexobj(value):
        samples = np.interp(grid, time, value.real) + 1j * np.interp(grid, time, value.imag)
    else:
        samples = np.interp(grid, time, value)
    # Rectangle rule on a uniform periodic grid is exact for the window's whole-cycle tones.
    return complex(np.mean(samples * np.exp(-2j * math.pi * frequency * (grid - start))))


def db(ratio):
    if not ratio > 0 or not math.isfinite(ratio):
        raise MeasureError(f"a ratio of {ratio!r} has no value in dB")
    return 20 * math.log10(ratio)


def combined(outputs):
    """z1 and z2 from the four differential outputs {'II': ..., 'IQ': ..., 'QI': ..., 'QQ': ...}."""
    missing = {"II", "IQ", "QI", "QQ"} - set(outputs)
    if missing:
        raise MeasureError(f"outputs {sorted(missing)} are missing")
    ii, iq, qi, qq = (np.asarray(outputs[name], dtype=float) for name in ("II", "IQ", "QI", "QQ"))
    z_low = (ii + qq) + 1j * (iq - qi)
    z_high = (ii - qq) + 1j * (iq + qi)
    return z_low, z_high


def conversion_gain_db(time, rf, z, rf_frequency, baseband_frequency, start, length):
    """Amplitude of Re z at the baseband tone over the RF node's amplitude at the RF tone, in dB."""
    output = abs(bin_of(time, z, baseband_frequency, start, length))
    source = abs(bin_of(time, rf, rf_frequency, start, length))
    if source == 0:
        raise MeasureError(f"the RF node carries nothing at {rf_frequency / MHZ:g} MHz")
    return db(output / (2 * source))


def above_floor(signal, frequency):
    """A carrier's amplitude at its own output, which must be above the floor."""
    if signal < SIGNAL_FLOOR:
        raise MeasureError(f"the carrier at {frequency / MHZ:g} MHz of its output is {signal:.3g} V: nothing was converted")
    return signal


def sideband_rejection_db(time, z_low, z_high, start, length, offset_low=OFFSET_LOW, offset_high=OFFSET_HIGH):
    """Each carrier's own output over its leak into the other output, at the same baseband frequency; the worse carrier.

    The low carrier is at −offset_low in z_low, the high carrier at −offset_high in z_high. A leak is taken from
    both bins at ±offset of the other output, added in power.
    """
    def rejection(own, other, offset):
        signal = above_floor(abs(bin_of(time, own, -offset, start, length)), -offset)
        leak = math.hypot(abs(bin_of(time, other, -offset, start, length)), abs(bin_of(time, other, offset, start, length)))
        if leak == 0:
            raise MeasureError("no leak at all was found: the outputs are not independent waveforms")
        return db(signal / leak)

    return min(rejection(z_low, z_high, offset_low), rejection(z_high, z_low, offset_high))


def carrier_over_other_bins_db(time, z, own, span, excluded, start, length):
    """The carrier at `own` of output z over the largest other bin within ±span, DC and the `excluded` bins left out."""
    resolution = 1 / length
    count = int(math.floor(span / resolution + 1e-9))
    frequencies = [k * resolution for k in range(-count, count + 1) if k != 0]
    bins = {frequency: abs(bin_of(time, z, frequency, start, length)) for frequency in frequencies}
    signal = above_floor(bins.pop(min(bins, key=lambda frequency: abs(frequency - own))), own)
    for frequency in excluded:
        bins.pop(min(bins, key=lambda each: abs(each - frequency)), None)
    if not bins:
        raise MeasureError(f"no bin is left within ±{span / MHZ:g} MHz to compare the carrier with")
    return db(signal / max(bins.values()))


def signal_to_interference_db(time, z_low, z_high, start, length, offset_low=OFFSET_LOW, offset_high=OFFSET_HIGH, span=SIR_SPAN):
    """The smaller, over both outputs, of the own carrier over the largest other bin within ±span, DC excluded."""
    return min(carrier_over_other_bins_db(time, z_low, -offset_low, span, (), start, length),
               carrier_over_other_bins_db(time, z_high, -offset_high, span, (), start, length))


def spur_rejection_db(time, z_low, z_high, start, length, offset_low=OFFSET_LOW, offset_high=OFFSET_HIGH, span=SPUR_SPAN):
    """The smaller, over both outputs, of the own carrier over the largest bin within ±span that holds no carrier.

    DC, the own carrier and both bins where the other carrier leaks in are left out, because sideband
    rejection already judges the leaks. What remains is spurs: clock and sequence products, not signal.
    """
    return min(carrier_over_other_bins_db(time, z_low, -offset_low, span, (-offset_high, offset_high), start, length),
               carrier_over_other_bins_db(time, z_high, -offset_high, span, (-offset_low, offset_low), start, length))


def folding_rejection_db(time, rf, z_low, wanted_rf, folded_rf, start, length, offset=OFFSET_LOW):
    """Gain of the wanted tone (at −offset of z_low) over the gain of the folded tone (at +offset), both referred to the RF node."""
    wanted = conversion_gain_db(time, rf, z_low, wanted_rf, -offset, start, length)
    folded = conversion_gain_db(time, rf, z_low, folded_rf, offset, start, length)
    return wanted - folded


def drift_mv(time, value, start, length, span):
    """Mean over the last span of the window less the mean over its first span, in mV."""
    time, value = window(time, value, start, length)
    first = bin_of(time, value, 0.0, start, span).real
    last = bin_of(time, value, 0.0, start + length - span, span).real
    return 1e3 * (last - first)


def settle_time(time, value, final, tolerance):
    """The last time at which the value lies outside final ± tolerance, or the first sample's time if it never does."""
    time = np.asarray(time, dtype=float)
    outside = np.flatnonzero(np.abs(np.asarray(value, dtype=float) - final) > tolerance)
    if len(outside) and outside[-1] == len(time) - 1:
        raise MeasureError("the value is still outside its tolerance at the end of the run")
    return float(time[outside[-1] + 1]) if len(outside) else float(time[0])
