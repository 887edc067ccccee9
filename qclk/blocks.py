# ==============================================================================
# blocks.py  Block measurements that set the model's parameters
# ==============================================================================

import math

import numpy as np

from qclk import measure
from qclk.measure import MeasurementError

# ------------------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------------------


def _times(values, name, minimum=1):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1:
        raise MeasurementError(f"{name} must be a 1-D array")
    if values.size < minimum:
        raise MeasurementError(f"{name} holds {values.size} values, {minimum} needed")
    if not np.all(np.isfinite(values)):
        raise MeasurementError(f"{name} holds NaN or infinite values")
    if np.any(np.diff(values) <= 0):
        raise MeasurementError(f"{name} is not increasing")
    return values


def _positive(value, name):
    value = float(value)
    if not math.isfinite(value) or value <= 0:
        raise MeasurementError(f"{name} must be a positive number, not {value}")
    return value


# ------------------------------------------------------------------------------
# Free-running ring
# ------------------------------------------------------------------------------

def crossing_line(crossings, minimum=8):
    """Half period and a reference crossing from a straight-line fit.

    crossings are the zero crossings of a differential port, both
    directions, so successive ones lie half a period apart. A gap or an
    extra crossing shows as a residual over a tenth of the half period.
    Returns (half period, fitted time of the first crossing).
    """
    crossings = _times(crossings, "crossings", minimum)
    spacing = np.diff(crossings)
    half = float(np.median(spacing))
    if np.any(np.abs(spacing - half) > 0.3 * half):
        raise MeasurementError("crossings are not evenly spaced: a crossing is missing or extra")
    index = np.arange(crossings.size)
    slope, intercept = np.polyfit(index, crossings, 1)
    residual = crossings - (intercept + slope * index)
    if np.max(np.abs(residual)) > 0.1 * slope:
        raise MeasurementError("crossings stray from a straight line")
    return float(slope), float(intercept)


def ring_frequency(crossings, minimum=8):
    half, _ = crossing_line(crossings, minimum)
    return 0.5 / half


def frequency_track(crossings, start, stop, window):
    """Frequency in consecutive windows of crossings, laid back from stop to start.

    Returns (mean crossing time of each window, frequencies), earliest first.
    """
    crossings = _times(crossings, "crossings", 8)
    window = _positive(window, "window")
    count = int((stop - start) / window + 1e-9)
    if count < 1:
        raise MeasurementError(f"no whole window of {window:g} s from {start:g} to {stop:g} s")
    centres, frequencies = [], []
    for index in range(count, 0, -1):
        low = stop - index * window
        inside = crossings[(crossings >= low) & (crossings < low + window)]
        frequencies.append(ring_frequency(inside))
        centres.append(float(np.mean(inside)))
    return np.array(centres), np.array(frequencies)


def climb(crossings, reference, times, window=3e-9):
    """Frequency change of a free-running ring at each of times, in Hz.

    The change is taken against the ring's frequency over reference (start,
    stop) and read from windows of crossings up to the last, interpolated in
    time. The last window's centre must reach the last time.
    """
    crossings = _times(crossings, "crossings", 8)
    times = np.asarray(times, dtype=float)
    if times.ndim != 1 or times.size == 0 or not np.all(np.isfinite(times)):
        raise MeasurementError("times must be a finite 1-D array")
    start, stop = reference
    base = ring_frequency(crossings[(crossings >= start) & (crossings <= stop)])
    if crossings[-1] - window / 2 < times.max():
        raise MeasurementError(f"the crossings stop at {crossings[-1]:g} s, too early for a "
                               f"window around {times.max():g} s")
    centres, frequencies = frequency_track(crossings, start, crossings[-1], window)
    return np.interp(times, centres, frequencies) - base


def fine_per_coarse(points):
    """Fine codes a coarse step, from [coarse, fine, frequency] points.

    Each bank adds capacitance linear in its code, so 1/f^2 is a plane in the
    two codes, and the ratio of its slopes is the ratio of the steps.
    """
    points = np.asarray(points, dtype=float)
    if points.ndim != 2 or points.shape[1] != 3 or points.shape[0] < 3:
        raise MeasurementError("at least three [coarse, fine, frequency] points are needed")
    if not np.all(np.isfinite(points)) or np.any(points[:, 2] <= 0):
        raise MeasurementError("a point is not finite or its frequency is not positive")
    design = np.column_stack([np.ones(len(points)), points[:, 0], points[:, 1]])
    if np.linalg.matrix_rank(design) < 3:
        raise MeasurementError("the points do not vary both codes independently")
    _, per_coarse, per_fine = np.linalg.lstsq(design, points[:, 2] ** -2.0, rcond=None)[0]
    if per_coarse <= 0 or per_fine <= 0:
        raise MeasurementError("the frequency does not fall with both codes")
    return float(per_coarse / per_fine)


def port2_offset(first, second, minimum=8):
    """Median time from each port 1 crossing to the nearest port 2 crossing."""
    first = _times(first, "port 1 crossings", minimum)
    second = _times(second, "port 2 crossings", minimum)
    half = float(np.median(np.diff(first)))
    inside = first[(first > second[0] + half / 2) & (first < second[-1] - half / 2)]
    if inside.size < minimum // 2:
        raise MeasurementError("port 2 crossings do not span the port 1 crossings")
    return float(np.median(measure.nearest_edges(second, inside) - inside))


# ------------------------------------------------------------------------------
# Phase correction of each pulse
# ------------------------------------------------------------------------------

def phase_at(crossings, time, window=1.0e-9, guard=0.15e-9, minimum=6):
    """Time from the ring's nearest crossing to time, read just before it.

    The crossings in the window that ends guard before time are fitted by a
    straight line and extended to time. Positive means that the ring crossed
    first.
    """
    inside = crossings[(crossings > time - guard - window) & (crossings < time - guard)]
    half, first = crossing_line(inside, minimum)
    count = round((time - first) / half)
    return time - (first + count * half)


def pulse_corrections(crossings, centres, half, window=1.0e-9, guard=0.15e-9):
    """Ring phase at each pulse and the crossing shift that the pulse gave.

    The ring phase is read just before each pulse centre, where the ring has
    recovered from the pulse before. A ring left alone would keep its phase
    against the free-running crossings (half is their spacing), so the change
    of phase from one pulse to the next, less the time between them, is the
    shift of the crossings that the first pulse gave, amplitude recovery
    included. The last centre only closes the last period and may be a time
    at which no pulse falls. Returns (errors, shifts), one a pulse but the last.
    """
    crossings = _times(crossings, "crossings", 8)
    centres = _times(centres, "pulse centres", 2)
    half = _positive(half, "half period")
    errors = np.array([phase_at(crossings, centre, window, guard) for centre in centres])
    shifts = np.array([wrap(span + before - after, half)
                       for span, before, after in zip(np.diff(centres), errors[:-1], errors[1:])])
    return errors[:-1], shifts


def fit_injection(errors, shifts, spread=0.5e-12):
    """Small-signal injection strength from the shift that each pulse gave.

    Near its lock point a short moves the crossing by beta times the error,
    so beta is the slope of a straight line through the pulses. Its zero is
    the lock point, which also takes up any drift of the ring against the
    reference, so it is returned but not judged. The errors must spread by
    at least spread. Returns (beta, lock point in seconds).
    """
    errors = np.asarray(errors, dtype=float)
    shifts = np.asarray(shifts, dtype=float)
    if errors.ndim != 1 or errors.shape != shifts.shape:
        raise MeasurementError("errors and shifts must be 1-D arrays of equal length")
    if errors.size < 2:
        raise MeasurementError("at least two pulses are needed")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(shifts))):
        raise MeasurementError("errors or shifts hold NaN or infinite values")
    if np.ptp(errors) < spread:
        raise MeasurementError("pulse errors are too alike to give a slope")
    beta, intercept = np.polyfit(errors, shifts, 1)
    if beta <= 0:
        raise MeasurementError(f"the pulses push the ring away (slope {beta:.3f})")
    if beta >= 1:
        raise MeasurementError(f"fitted beta {beta:.3f} is 1 or more")
    return float(beta), float(-intercept / beta)


# ------------------------------------------------------------------------------
# Timing of the reference path and the divider
# ------------------------------------------------------------------------------

def pulse_centres(t, v, starts, window):
    """Centre of the one positive pulse after each start, at half its height."""
    t, v = measure._waveform(t, v)
    starts = _times(starts, "starts")
    window = _positive(window, "window")
    centres = []
    for start in starts:
        if start < t[0] or start + window > t[-1]:
            raise MeasurementError(f"window at {start:g} s lies outside the waveform")
        keep = (t >= start) & (t <= start + window)
        rest = float(np.interp(start, t, v))
        peak = float(v[keep].max())
        if peak - rest < 0.1:
            raise MeasurementError(f"no pulse after {start:g} s")
        level = rest + 0.5 * (peak - rest)
        rise = measure.crossings(t[keep], v[keep], level, "rise")
        fall = measure.crossings(t[keep], v[keep], level, "fall")
        if rise.size != 1 or fall.size != 1 or fall[0] <= rise[0]:
            raise MeasurementError(f"no single positive pulse after {start:g} s")
        centres.append(0.5 * (rise[0] + fall[0]))
    return np.array(centres)


def first_edges_after(edges, starts, window):
    """The first edge within window after each start; a missing one raises."""
    edges = np.sort(np.asarray(edges, dtype=float))
    starts = _times(starts, "starts")
    index = np.searchsorted(edges, starts)
    if np.any(index >= edges.size):
        raise MeasurementError("a start has no edge after it")
    found = edges[index]
    if np.any(found - starts > window):
        raise MeasurementError("an edge is missing within its window")
    return found


def delay_modulo(edges, crossings, half):
    """Delay from a port crossing to each divided edge, modulo half a period.

    The divider fires on one crossing of every N ring cycles; which one is not
    known, so only the delay modulo the crossing spacing is defined. The
    circular mean over the edges is returned, in 0 to half.
    """
    edges = _times(edges, "divided edges", 2)
    crossings = _times(crossings, "crossings", 2)
    half = _positive(half, "half period")
    before = np.searchsorted(crossings, edges) - 1
    if np.any(before < 0):
        raise MeasurementError("a divided edge comes before every crossing")
    angle = 2 * math.pi * (edges - crossings[before]) / half
    spread = abs(np.mean(np.exp(1j * angle)))
    if spread < 0.9:
        raise MeasurementError("divided edges do not hold one place against the crossings")
    mean = math.atan2(np.mean(np.sin(angle)), np.mean(np.cos(angle)))
    return float((mean / (2 * math.pi)) % 1.0 * half)


def smallest_swing(t, v, period, start):
    """Smallest peak-to-peak swing over any whole period of v from start on."""
    t, v = measure._waveform(t, v)
    period = _positive(period, "period")
    count = int((t[-1] - start) // period)
    if start < t[0] or count < 1:
        raise MeasurementError(f"no whole period of {period:g} s after {start:g} s")
    swings = []
    for index in range(count):
        keep = (t >= start + index * period) & (t <= start + (index + 1) * period)
        if np.count_nonzero(keep) < 3:
            raise MeasurementError("too few points in a period to read its swing")
        swings.append(float(np.ptp(v[keep])))
    return min(swings)


def wrap(value, span):
    """A time folded into (-span/2, span/2]."""
    span = _positive(span, "span")
    folded = value - span * math.floor(value / span + 0.5)
    return span / 2 if folded <= -span / 2 else folded


def late_skew(late_delay, pulse_delay, divider_delay, half):
    """Time by which ref_late follows the divided edge of a ring on the pulse.

    The delays are from one reference edge to ref_late and to the pulse
    centre, and from a port crossing to the divided edge. Injection holds the
    crossing nearest the pulse, so the skew is folded to half a crossing
    spacing either way.
    """
    return wrap(late_delay - pulse_delay - divider_delay, half)


def code_step(codes, values):
    """Straight-line slope and value at code 0 of values against codes."""
    codes = np.asarray(codes, dtype=float)
    values = np.asarray(values, dtype=float)
    if codes.ndim != 1 or codes.shape != values.shape or codes.size < 2:
        raise MeasurementError("codes and values must be equal 1-D arrays of two or more")
    if not (np.all(np.isfinite(codes)) and np.all(np.isfinite(values))):
        raise MeasurementError("codes or values hold NaN or infinite values")
    if np.ptp(codes) == 0:
        raise MeasurementError("codes do not vary")
    slope, zero = np.polyfit(codes, values, 1)
    return float(slope), float(zero)


def residual_offset(offset, shifts):
    """Port 2 offset left at the best skew code, from measured shifts.

    shifts maps each skew code to the port 2 pulse shift that it gives.
    Returns (code, offset minus its shift).
    """
    if not shifts:
        raise MeasurementError("no skew shifts")
    values = {code: float(shift) for code, shift in shifts.items()}
    if not math.isfinite(offset) or not all(math.isfinite(v) for v in values.values()):
        raise MeasurementError("an offset or a shift is NaN or infinite")
    code = min(values, key=lambda c: abs(offset - values[c]))
    return code, offset - values[code]


# ------------------------------------------------------------------------------
# Worst of two modes
# ------------------------------------------------------------------------------

def least_margin(values, low=None, high=None):
    """The value with the least margin to a limit, from a dict by name.

    Returns (name, value). A value outside the limits has a negative margin.
    """
    if not values:
        raise MeasurementError("no values")
    if low is None and high is None:
        raise MeasurementError("no limit")

    def margin(value):
        if not math.isfinite(value):
            raise MeasurementError("a value is NaN or infinite")
        margins = []
        if low is not None:
            margins.append(value - low)
        if high is not None:
            margins.append(high - value)
        return min(margins)

    name = min(values, key=lambda key: margin(values[key]))
    return name, values[name]


def farthest(values):
    """The value farthest from zero, from a dict by name, as (name, value)."""
    if not values:
        raise MeasurementError("no values")
    if not all(math.isfinite(value) for value in values.values()):
        raise MeasurementError("a value is NaN or infinite")
    name = max(values, key=lambda key: abs(values[key]))
    return name, values[name]


def largest_bandwidth(found):
    """Largest of the bandwidths found at several drift sizes.

    found maps each size to a bandwidth, to -inf where the filter did not
    follow the drift at the low end of the search, or to +inf where it still
    followed at the high end.
    """
    if not found:
        raise MeasurementError("no bandwidths")
    if any(math.isnan(value) for value in found.values()):
        raise MeasurementError("a bandwidth is NaN")
    size = max(found, key=lambda key: found[key])
    if found[size] == math.inf:
        raise MeasurementError(f"at {size:g} code of drift the filter still follows at the top "
                               "of the search")
    if found[size] == -math.inf:
        raise MeasurementError("the filter follows no drift size at the bottom of the search")
    return found[size]
