# ==============================================================================
# spur.py  Reference spur and in-lock quadrature profile
# ==============================================================================

import math

import numpy as np

from qclk import measure
from qclk.measure import MeasurementError

# The record is resampled at 512 points a carrier cycle, because at 64 the
# 63rd and 65th harmonics of a square clock alias onto the sidebands and read
# 0.6 dB high for a -43 dBc spur.
MIN_PERIODS      = 4
POINTS_PER_CYCLE = 512
PAIRS            = ("i_q", "q_ib", "ib_qb", "qb_i")


# ------------------------------------------------------------------------------
# Spectrum
# ------------------------------------------------------------------------------

def blackman_harris(count):
    x = 2 * np.pi * np.arange(count) / count
    return 0.35875 - 0.48829 * np.cos(x) + 0.14128 * np.cos(2 * x) - 0.01168 * np.cos(3 * x)


def record(t, v, start, ref_period, periods):
    """A settled record of exactly periods reference periods from start.

    The record is resampled on a uniform grid, periodic in its length, so that
    the carrier and every reference sideband fall on bins.
    """
    t, v = measure._waveform(t, v)
    if not (math.isfinite(ref_period) and ref_period > 0):
        raise MeasurementError("reference period must be a positive number")
    if int(periods) != periods or periods < MIN_PERIODS:
        raise MeasurementError(f"record needs a whole number of at least {MIN_PERIODS} "
                               f"reference periods, not {periods}")
    stop = start + periods * ref_period
    if start < t[0] or stop > t[-1] * (1 + 1e-12):
        raise MeasurementError(f"record {start:g} to {stop:g} s lies outside the waveform")
    return start, stop


def tone(grid, samples, window, frequency):
    """Amplitude of one tone of a windowed uniform record."""
    phasor = np.exp(-2j * np.pi * frequency * (grid - grid[0]))
    return float(2 * abs(np.sum(samples * window * phasor)) / np.sum(window))


def reference_spur(t, v, carrier_hz, ref_hz, start, periods):
    """Reference sidebands of a locked clock against its carrier, in dBc.

    The record holds exactly periods reference periods from start and is
    weighted by a Blackman-Harris window, whose main lobe spans four bins, so
    the sidebands lie periods bins from the carrier and need periods >= 8 to
    stand clear of it. Returns (lower, upper) in dBc.
    """
    if not (math.isfinite(carrier_hz) and math.isfinite(ref_hz) and 0 < 2 * ref_hz < carrier_hz):
        raise MeasurementError("carrier and reference frequencies are not usable")
    ratio = carrier_hz / ref_hz
    if abs(ratio - round(ratio)) > 1e-6:
        raise MeasurementError(f"carrier is {ratio:.6f} times the reference, not a whole multiple")
    if periods < 8:
        raise MeasurementError(f"{periods} reference periods leave the sidebands inside the "
                               "carrier's main lobe, 8 needed")
    start, stop = record(t, v, start, 1 / ref_hz, periods)
    t, v = measure._waveform(t, v)

    count = int(round(periods * ratio * POINTS_PER_CYCLE))
    grid = start + (stop - start) * np.arange(count) / count
    samples = np.interp(grid, t, v)
    samples = samples - samples.mean()
    window = blackman_harris(count)
    carrier = tone(grid, samples, window, carrier_hz)
    if carrier <= 0:
        raise MeasurementError("no carrier in the record")
    lower = tone(grid, samples, window, carrier_hz - ref_hz)
    upper = tone(grid, samples, window, carrier_hz + ref_hz)
    return (20 * math.log10(max(lower, 1e-30) / carrier),
            20 * math.log10(max(upper, 1e-30) / carrier))


# ------------------------------------------------------------------------------
# Quadrature profile
# ------------------------------------------------------------------------------

def _edges(values, name):
    edges = np.asarray(values, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise MeasurementError(f"{name} edges must be a 1-D array of finite times")
    if np.any(np.diff(edges) <= 0):
        raise MeasurementError(f"{name} edges are not increasing")
    return edges


def quadrature_profile(ref_edges, phases, ratio):
    """Lag of each adjacent pair of four phases, cycle by cycle of the reference.

    phases holds the rising edges of I, Q, Ib and Qb in that order. Each
    reference period between consecutive ref_edges must hold exactly ratio I
    edges. For the k-th I edge of a period, the pair I-Q is the time to the
    next Q edge, Q-Ib from that Q edge to the next Ib edge, and so on, with
    Qb-I ending on the following I edge. Each time is taken in degrees of the
    period divided by ratio. Returns an array [period, cycle, pair] in degrees.
    """
    if len(phases) != 4:
        raise MeasurementError("four phases (I, Q, Ib, Qb) are needed")
    if int(ratio) != ratio or ratio < 2:
        raise MeasurementError(f"ratio {ratio} is not a whole number of cycles")
    ratio = int(ratio)
    ref = _edges(ref_edges, "reference")
    if ref.size < 2:
        raise MeasurementError("at least one whole reference period is needed")
    names = ("I", "Q", "Ib", "Qb")
    phases = [_edges(values, name) for values, name in zip(phases, names)]

    lags = np.empty((ref.size - 1, ratio, 4))
    for index, (begin, end) in enumerate(zip(ref[:-1], ref[1:])):
        cycle = (end - begin) / ratio
        inside = phases[0][(phases[0] >= begin) & (phases[0] < end)]
        if inside.size != ratio:
            raise MeasurementError(f"reference period at {begin:g} s holds {inside.size} "
                                   f"I edges, not {ratio}")
        for k, edge in enumerate(inside):
            here = edge
            for pair in range(4):
                following = phases[(pair + 1) % 4]
                position = np.searchsorted(following, here, side="right")
                if position >= following.size:
                    raise MeasurementError(f"{names[(pair + 1) % 4]} has no edge after "
                                           f"{here:g} s")
                there = following[position]
                lags[index, k, pair] = 360.0 * (there - here) / cycle
                here = there
    return lags


def quadrature_error(lags):
    """Worst deviation from 90 degrees of the period-averaged profile.

    Returns (worst in degrees, signed, its cycle, its pair name, the averaged
    profile [cycle, pair]).
    """
    lags = np.asarray(lags, dtype=float)
    if lags.ndim != 3 or lags.shape[0] < 1 or lags.shape[2] != 4:
        raise MeasurementError("profile must be [period, cycle, pair] with four pairs")
    if not np.all(np.isfinite(lags)):
        raise MeasurementError("profile holds NaN or infinite values")
    profile = lags.mean(axis=0) - 90.0
    cycle, pair = np.unravel_index(np.argmax(np.abs(profile)), profile.shape)
    return float(profile[cycle, pair]), int(cycle), PAIRS[pair], profile


def port_lag(ref_edges, first, second, ratio):
    """Lag of port two on port one, each cycle of the reference, in degrees.

    first and second are the rising differential zero crossings of the two
    ports. Returns an array [period, cycle].
    """
    ref = _edges(ref_edges, "reference")
    first = _edges(first, "first port")
    second = _edges(second, "second port")
    ratio = int(ratio)
    if ref.size < 2:
        raise MeasurementError("at least one whole reference period is needed")
    lags = np.empty((ref.size - 1, ratio))
    for index, (begin, end) in enumerate(zip(ref[:-1], ref[1:])):
        cycle = (end - begin) / ratio
        inside = first[(first >= begin) & (first < end)]
        if inside.size != ratio:
            raise MeasurementError(f"reference period at {begin:g} s holds {inside.size} "
                                   f"crossings of the first port, not {ratio}")
        position = np.searchsorted(second, inside, side="right")
        if np.any(position >= second.size):
            raise MeasurementError("second port has no crossing after the last of the first")
        lags[index] = 360.0 * (second[position] - inside) / cycle
    return lags
