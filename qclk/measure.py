# ==============================================================================
# measure.py  Edges, frequency, phase and power of waveforms
# ==============================================================================

import numpy as np


class MeasurementError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------------------

def _waveform(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.shape != t.shape:
        raise MeasurementError("time and value must be 1-D arrays of equal length")
    if t.size < 3:
        raise MeasurementError("waveform has fewer than three points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasurementError("waveform holds NaN or infinite values")
    if np.any(np.diff(t) < 0):
        raise MeasurementError("time is not monotonic")
    return t, v


def _window(t, v, start, stop):
    if start is None and stop is None:
        return t, v
    start = t[0] if start is None else start
    stop = t[-1] if stop is None else stop
    if start < t[0] or stop > t[-1] or stop <= start:
        raise MeasurementError(f"window {start:g} to {stop:g} lies outside the waveform")
    keep = (t >= start) & (t <= stop)
    return t[keep], v[keep]


# ------------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------------

def crossings(t, v, level, edge="rise", start=None, stop=None):
    """Times at which v crosses level, linearly interpolated.

    edge is 'rise', 'fall' or 'both'.
    """
    if edge not in ("rise", "fall", "both"):
        raise MeasurementError(f"unknown edge {edge!r}")
    t, v = _waveform(t, v)
    t, v = _window(t, v, start, stop)
    above = v >= level
    change = np.nonzero(above[1:] != above[:-1])[0]
    if edge == "rise":
        change = change[above[change + 1]]
    elif edge == "fall":
        change = change[~above[change + 1]]
    v0 = v[change]
    v1 = v[change + 1]
    t0 = t[change]
    t1 = t[change + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(t, v, level, start=None, stop=None, minimum_cycles=3):
    """Mean frequency from the first to the last rising crossing in a window."""
    edges = crossings(t, v, level, "rise", start, stop)
    if edges.size < minimum_cycles + 1:
        raise MeasurementError(f"only {edges.size} rising edges, {minimum_cycles + 1} needed")
    return (edges.size - 1) / (edges[-1] - edges[0])


def differential_frequency(t, vp, vn, start=None, stop=None, minimum_cycles=3):
    """Mean frequency of a differential signal from its zero crossings."""
    t, vp = _waveform(t, vp)
    _, vn = _waveform(t, vn)
    return frequency(t, vp - vn, 0.0, start, stop, minimum_cycles)


def edges_per_interval(edges, marks):
    """Number of edges in each interval [marks[i], marks[i+1])."""
    edges = np.sort(np.asarray(edges, dtype=float))
    marks = np.asarray(marks, dtype=float)
    if marks.size < 2:
        raise MeasurementError("fewer than two marks")
    if np.any(np.diff(marks) <= 0):
        raise MeasurementError("marks are not increasing")
    positions = np.searchsorted(edges, marks, side="left")
    return np.diff(positions)


def nearest_edges(edges, times):
    """For each time, the edge nearest to it."""
    edges = np.sort(np.asarray(edges, dtype=float))
    times = np.asarray(times, dtype=float)
    if edges.size == 0:
        raise MeasurementError("no edges")
    index = np.clip(np.searchsorted(edges, times), 1, max(edges.size - 1, 1))
    before = edges[index - 1]
    after = edges[np.minimum(index, edges.size - 1)]
    return np.where(np.abs(times - before) <= np.abs(after - times), before, after)


# ------------------------------------------------------------------------------
# Phase
# ------------------------------------------------------------------------------

def lead_degrees(first_edges, second_edges):
    """Mean phase in degrees by which the first signal leads the second.

    Both are rising-edge times of signals of one frequency. The result lies in
    (-180, 180]: a positive value means that the first signal rises earlier.
    """
    first = np.sort(np.asarray(first_edges, dtype=float))
    second = np.sort(np.asarray(second_edges, dtype=float))
    if first.size < 3 or second.size < 3:
        raise MeasurementError("at least three edges of each signal are needed")
    period = np.median(np.diff(first))
    if period <= 0:
        raise MeasurementError("edges of the first signal do not advance")
    following = np.searchsorted(second, first)
    keep = following < second.size
    if not np.any(keep):
        raise MeasurementError("the second signal has no edge after the first")
    delay = second[following[keep]] - first[keep]
    angle = 2 * np.pi * delay / period
    mean = np.angle(np.mean(np.exp(1j * angle)))
    degrees = np.degrees(mean)
    return 180.0 if degrees <= -180.0 else float(degrees)


# ------------------------------------------------------------------------------
# Power
# ------------------------------------------------------------------------------

def mean_power(t, supply_current, vdd, start=None, stop=None):
    """Mean power delivered by a supply between two times.

    supply_current is the current out of the supply's positive terminal, so a
    load gives a positive power. ngspice reports the branch current of a
    voltage source flowing into its positive terminal: pass its negative.
    """
    t, i = _waveform(t, supply_current)
    t, i = _window(t, i, start, stop)
    if t[-1] <= t[0]:
        raise MeasurementError("window has no length")
    return float(vdd * np.trapezoid(i, t) / (t[-1] - t[0]))
