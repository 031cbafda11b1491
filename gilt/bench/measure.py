"""Figures from AC sweeps and operating points of the amplifier benches."""

import math

import numpy as np


class MeasureError(ValueError):
    """A sweep or an operating point from which a figure cannot be taken."""


def _log_cross(f, level, index, target):
    """Frequency where a level crosses target between samples index and index + 1, in log f."""
    low, high = math.log(f[index]), math.log(f[index + 1])
    fraction = (target - level[index]) / (level[index + 1] - level[index])
    return math.exp(low + fraction * (high - low))


def passband(frequency, gain):
    """Peak gain in dB and the lower and upper -3 dB frequencies around the peak."""
    f = np.asarray(frequency, dtype=float)
    g = np.abs(np.asarray(gain, dtype=complex))
    if f.ndim != 1 or f.shape != g.shape or len(f) < 3:
        raise MeasureError("the sweep needs at least three points of frequency and gain")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(g))) or np.any(g <= 0) or np.any(np.diff(f) <= 0):
        raise MeasureError("the sweep holds a value that is not finite, positive or rising")
    level = 20 * np.log10(g)
    peak = int(np.argmax(level))
    target = level[peak] - 3.0103
    upper = lower = None
    for index in range(peak, len(f) - 1):
        if level[index + 1] < target <= level[index]:
            upper = _log_cross(f, level, index, target)
            break
    for index in range(peak - 1, -1, -1):
        if level[index] < target <= level[index + 1]:
            lower = _log_cross(f, level, index, target)
            break
    if upper is None:
        raise MeasureError(f"the gain does not fall 3 dB below its peak before {f[-1]:g} Hz")
    return {"gain_db": float(level[peak]), "bw_hz": upper,
            "fhp_hz": lower if lower is not None else float("nan"), "peak_hz": float(f[peak])}


def at_frequency(frequency, values, target):
    """A complex quantity interpolated in log f at one frequency inside the sweep."""
    f = np.asarray(frequency, dtype=float)
    if not f[0] <= target <= f[-1]:
        raise MeasureError(f"{target:g} Hz lies outside the sweep {f[0]:g} to {f[-1]:g} Hz")
    values = np.asarray(values, dtype=complex)
    real = np.interp(math.log(target), np.log(f), values.real)
    imag = np.interp(math.log(target), np.log(f), values.imag)
    return complex(real, imag)


def smallest_margin(margins):
    """The device with the least VDS - VDSsat."""
    if not margins:
        raise MeasureError("no device margin to pick from")
    name = min(margins, key=margins.get)
    return name, margins[name]


def settle_time(time, value, final, tolerance, start):
    """Time after start from which value stays within tolerance of final to the end of the record."""
    t = np.asarray(time, dtype=float)
    v = np.asarray(value, dtype=float)
    if t.shape != v.shape or len(t) < 2:
        raise MeasureError("the record needs at least two samples of time and value")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v)) and math.isfinite(final)):
        raise MeasureError("the record holds a value that is not finite")
    if not t[-1] > start:
        raise MeasureError(f"the record ends at {t[-1]:g} s, not after the start at {start:g} s")
    outside = np.flatnonzero((np.abs(v - final) > tolerance) & (t >= start))
    if len(outside) and outside[-1] == len(t) - 1:
        raise MeasureError(f"the value is still {abs(v[-1] - final):.3g} away from its final value at the end")
    last = t[outside[-1] + 1] if len(outside) else start
    return float(max(last, start) - start)
