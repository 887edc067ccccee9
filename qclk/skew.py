# ==============================================================================
# skew.py  ref_late against the divided edge
# ==============================================================================

import numpy as np

from qclk import measure
from qclk.measure import MeasurementError

TRIM_CODES = 16


# ------------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------------

def pulse_centres(t, gate, start=None):
    """Centre of each gate pulse, halfway between its half-height crossings.

    The rest level is the median of the gate. A pulse is a run above a fifth
    of the largest excursion, widened to where it leaves the rest level, and
    its half height is taken from its own peak, so a weak pulse is centred on
    its own shape.
    """
    t, gate = measure._waveform(t, gate)
    if start is not None:
        t, gate = measure._window(t, gate, start, None)
    rest = float(np.median(gate))
    height = float(np.max(gate)) - rest
    if height <= 0.05:
        raise MeasurementError("the gate has no pulse")
    above = gate > rest + 0.2 * height
    starts = np.nonzero(~above[:-1] & above[1:])[0] + 1
    ends = np.nonzero(above[:-1] & ~above[1:])[0] + 1
    centres = []
    for first in starts:
        after = ends[ends > first]
        if after.size == 0:
            break
        low, high = first, after[0]
        while low > 0 and gate[low] > rest + 0.02 * height:
            low -= 1
        while high < gate.size - 1 and gate[high] > rest + 0.02 * height:
            high += 1
        keep = slice(low, high + 1)
        peak = float(np.max(gate[keep]))
        level = rest + 0.5 * (peak - rest)
        rise = measure.crossings(t[keep], gate[keep], level, "rise")
        fall = measure.crossings(t[keep], gate[keep], level, "fall")
        if rise.size == 0 or fall.size == 0:
            raise MeasurementError("a pulse has no half-height crossing")
        centres.append(0.5 * (rise[0] + fall[-1]))
    if not centres:
        raise MeasurementError("no whole gate pulse")
    return np.array(centres)


def following(marks, edges):
    """For each mark, the time from it to the first edge after it."""
    edges = np.sort(np.asarray(edges, dtype=float))
    marks = np.asarray(marks, dtype=float)
    index = np.searchsorted(edges, marks, side="right")
    if np.any(index >= edges.size):
        raise MeasurementError("a mark has no edge after it")
    return edges[index] - marks


def path_delay(t, port, divided, vdd, frequency, start):
    """Delay from the latest port crossing (either sense) to the divided edges
    after start, modulo half the port period."""
    crossings = measure.crossings(t, port, 0.0, "both", start=start)
    edges = measure.crossings(t, divided, vdd / 2, "rise", start=start)
    edges = edges[edges > crossings[0]] if crossings.size else edges
    if crossings.size < 2 or edges.size < 1:
        raise MeasurementError("no divided edge after a port crossing")
    index = np.searchsorted(crossings, edges, side="right") - 1
    delays = edges - crossings[index]
    half = 0.5 / frequency
    if np.any(delays > 1.2 * half):
        raise MeasurementError("port crossings are missing before a divided edge")

    # circular mean, so delays spread across 0 and half do not average to half / 2
    angle = 2 * np.pi * delays / half
    mean = np.angle(np.mean(np.exp(1j * angle)))
    return float((mean / (2 * np.pi)) % 1.0 * half)


# ------------------------------------------------------------------------------
# Skew and trim
# ------------------------------------------------------------------------------

def fold(value, period):
    """value taken into [-period / 2, period / 2)."""
    if not period > 0:
        raise MeasurementError("period must be positive")
    return float((value + period / 2) % period - period / 2)


def skew(reference_delay, divided_delay, frequency):
    """ref_late less the nearest divided edge that a locked crossing can give.

    Either port crossing can hold the lock, so the divided edge can sit at any
    multiple of half a port period: the skew is folded into a quarter period
    either side. Positive means ref_late comes after the divided edge.
    """
    return fold(reference_delay - divided_delay, 0.5 / frequency)


def after_trim(skew_at_middle, step, middle=8):
    """Smallest remaining skew over every trim code, taking each code to move
    ref_late by step from the middle code."""
    codes = np.arange(TRIM_CODES)
    return float(np.min(np.abs(skew_at_middle + (codes - middle) * step)))
