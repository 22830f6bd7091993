"""Figures from simulated waveforms: edge times, frequency, duty, phase error, power.

Every function refuses an input it cannot judge (too few edges, unequal lengths, a time axis that does
not increase, a window outside the data) with MeasureError, and never returns a made-up figure.
"""

import numpy as np


class MeasureError(ValueError):
    """The waveform cannot give this figure."""


def _checked(t, v):
    t, v = np.asarray(t, float), np.asarray(v, float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 2:
        raise MeasureError(f"time and value need equal lengths of two or more (got {t.shape} and {v.shape})")
    if not np.all(np.isfinite(t)) or not np.all(np.isfinite(v)):
        raise MeasureError("the waveform holds a value that is not finite")
    if np.any(np.diff(t) < 0):
        raise MeasureError("the time axis goes backwards")
    return t, v


def edges(t, v, level, rising=True, t0=None, t1=None):
    """Times where v crosses level upwards (rising) or downwards, linearly interpolated, within [t0, t1]."""
    t, v = _checked(t, v)
    if t0 is not None and t1 is not None and t1 <= t0:
        raise MeasureError(f"the window ends ({t1}) before it starts ({t0})")
    if t0 is not None and t0 > t[-1] or t1 is not None and t1 < t[0]:
        raise MeasureError(f"the window [{t0}, {t1}] lies outside the run [{t[0]}, {t[-1]}]")
    above = v > level
    index = np.nonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0]
    ta, tb, va, vb = t[index], t[index + 1], v[index], v[index + 1]
    times = ta + (level - va) * (tb - ta) / (vb - va)
    if t0 is not None:
        times = times[times >= t0]
    if t1 is not None:
        times = times[times <= t1]
    return times


def frequency(times):
    """Mean frequency of a train of edge times: (edges - 1) over their span."""
    times = np.asarray(times, float)
    if len(times) < 2:
        raise MeasureError(f"a frequency needs two edges or more (got {len(times)})")
    span = times[-1] - times[0]
    if span <= 0:
        raise MeasureError("the edges do not advance in time")
    return (len(times) - 1) / span


def duty(t, v, level, t0=None, t1=None):
    """Share of time above level between the first and the last rising edge in the window, in percent."""
    rises = edges(t, v, level, True, t0, t1)
    if len(rises) < 2:
        raise MeasureError(f"a duty cycle needs two rising edges or more (got {len(rises)})")
    falls = edges(t, v, level, False, rises[0], rises[-1])
    if len(falls) != len(rises) - 1:
        raise MeasureError(f"{len(rises)} rising and {len(falls)} falling edges do not alternate")
    return 100.0 * float(np.sum(falls - rises[:-1])) / (rises[-1] - rises[0])


def phase_errors(ref, fb):
    """fb - ref for each reference edge, against the feedback edge nearest to it (positive: fb late)."""
    ref, fb = np.asarray(ref, float), np.asarray(fb, float)
    if len(ref) < 1 or len(fb) < 1:
        raise MeasureError("a phase error needs reference and feedback edges")
    after = np.clip(np.searchsorted(fb, ref), 1, len(fb) - 1) if len(fb) > 1 else np.zeros(len(ref), int)
    before = after - 1 if len(fb) > 1 else after
    pick = np.where(np.abs(fb[after] - ref) < np.abs(fb[before] - ref), after, before)
    return fb[pick] - ref


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("no finite values to choose a worst from")
    return float(values[np.argmax(np.abs(values))])


def average_power(t, current, volts, t0, t1):
    """Mean of volts * current over [t0, t1] (trapezoids); current drawn from the supply is positive."""
    t, current = _checked(t, current)
    if t0 < t[0] or t1 > t[-1] or t1 <= t0:
        raise MeasureError(f"the window [{t0}, {t1}] is not inside the run [{t[0]}, {t[-1]}]")
    inside = (t >= t0) & (t <= t1)
    tw = np.concatenate([[t0], t[inside], [t1]])
    iw = np.interp(tw, t, current)
    return float(volts * np.trapezoid(iw, tw) / (t1 - t0))
