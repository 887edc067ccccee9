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


def _ratio(carrier_hz, ref_hz, periods):
    """Whole carrier cycles a reference period, for a record that resolves the sidebands."""
    if not (math.isfinite(carrier_hz) and math.isfinite(ref_hz) and 0 < 2 * ref_hz < carrier_hz):
        raise MeasurementError("carrier and reference frequencies are not usable")
    ratio = carrier_hz / ref_hz
    if abs(ratio - round(ratio)) > 1e-6:
        raise MeasurementError(f"carrier is {ratio:.6f} times the reference, not a whole multiple")
    if periods < 8:
        raise MeasurementError(f"{periods} reference periods leave the sidebands inside the "
                               "carrier's main lobe, 8 needed")
    return ratio


def _orders(orders, ratio):
    if int(orders) != orders or not 1 <= orders < ratio:
        raise MeasurementError(f"sideband orders 1 to {orders} do not fit below a carrier of "
                               f"{ratio:g} reference periods")
    return int(orders)


def reference_spurs(t, v, carrier_hz, ref_hz, start, periods, orders=1):
    """Reference sidebands f0 + k fref of a locked clock against its carrier, in dBc.

    The record holds exactly periods reference periods from start and is
    weighted by a Blackman-Harris window, whose main lobe spans four bins, so
    the sidebands lie periods bins apart and need periods >= 8 to stand clear
    of the carrier. Returns {k: dBc} for k = -orders to orders without 0.
    """
    ratio = _ratio(carrier_hz, ref_hz, periods)
    orders = _orders(orders, ratio)
    start, stop = record(t, v, start, 1 / ref_hz, periods)
    t, v = measure._waveform(t, v)
    grid = _grid(start, stop, periods * ratio)
    return _sidebands(grid, np.interp(grid, t, v), carrier_hz, ref_hz, orders)


def reference_spur(t, v, carrier_hz, ref_hz, start, periods):
    """First pair of reference sidebands, (lower, upper) in dBc."""
    spurs = reference_spurs(t, v, carrier_hz, ref_hz, start, periods)
    return spurs[-1], spurs[1]


def _grid(start, stop, cycles):
    count = int(round(cycles * POINTS_PER_CYCLE))
    return start + (stop - start) * np.arange(count) / count


def _sidebands(grid, samples, carrier_hz, ref_hz, orders):
    count = grid.size
    samples = samples - samples.mean()
    window = blackman_harris(count)
    carrier = tone(grid, samples, window, carrier_hz)
    if carrier <= 0:
        raise MeasurementError("no carrier in the record")
    spurs = {}
    for order in range(-orders, orders + 1):
        if order:
            level = tone(grid, samples, window, carrier_hz + order * ref_hz)
            spurs[order] = 20 * math.log10(max(level, 1e-30) / carrier)
    return spurs


def limited_reference_spurs(t, v, carrier_hz, ref_hz, start, periods, orders=1):
    """Reference sidebands of a differential voltage through an ideal limiter.

    The limiter gives the sign of v, with each edge at the linearly
    interpolated zero crossing. Each sample is the mean of that square wave
    over its grid cell, so that an edge is not moved onto the grid. The
    record and the result are those of reference_spurs.
    """
    ratio = _ratio(carrier_hz, ref_hz, periods)
    orders = _orders(orders, ratio)
    start, stop = record(t, v, start, 1 / ref_hz, periods)
    t, v = measure._waveform(t, v)
    edges = measure.crossings(t, v, 0.0, "both", start, stop)
    edges = edges[(edges > start) & (edges < stop)]
    if edges.size < periods * ratio:
        raise MeasurementError(f"{edges.size} zero crossings in the record, at least "
                               f"{int(periods * ratio)} needed")

    # integral of the square wave, exact between its edges
    level = 1.0 if np.interp(start, t, v) >= 0 else -1.0
    knots = np.concatenate(([start], edges, [stop]))
    signs = level * (-1.0) ** np.arange(knots.size - 1)
    area = np.concatenate(([0.0], np.cumsum(signs * np.diff(knots))))

    grid = _grid(start, stop, periods * ratio)
    cell = (stop - start) / grid.size
    samples = np.diff(np.interp(np.append(grid, stop), knots, area)) / cell
    return _sidebands(grid, samples, carrier_hz, ref_hz, orders)


def limited_reference_spur(t, v, carrier_hz, ref_hz, start, periods):
    """First pair of reference sidebands through an ideal limiter, (lower, upper) in dBc."""
    spurs = limited_reference_spurs(t, v, carrier_hz, ref_hz, start, periods)
    return spurs[-1], spurs[1]


def worst_spur(spurs):
    """Order and level of the largest sideband of a {k: dBc} map."""
    if not spurs:
        raise MeasurementError("no sidebands to choose from")
    for order, level in spurs.items():
        if int(order) != order or order == 0 or not math.isfinite(level):
            raise MeasurementError(f"sideband {order!r} at {level!r} dBc is not usable")
    order = max(spurs, key=lambda k: (spurs[k], -abs(k)))
    return int(order), float(spurs[order])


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


# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

def port_phases(t, first, third):
    """I, Q, Ib and Qb edges at the ports, for quadrature_profile.

    first and third are the differential voltages of ports 1 and 3. I and Ib
    are the rising and falling zero crossings of port 1, Q and Qb those of
    port 3, as the converters take them.
    """
    t, first = measure._waveform(t, first)
    _, third = measure._waveform(t, third)
    return [measure.crossings(t, first, 0.0, "rise"), measure.crossings(t, third, 0.0, "rise"),
            measure.crossings(t, first, 0.0, "fall"), measure.crossings(t, third, 0.0, "fall")]


def half_cycle_peaks(t, v):
    """Time and size of the largest |v| in each half cycle between zero crossings.

    Each peak is refined by a parabola through its sample and the two beside it.
    """
    t, v = measure._waveform(t, v)
    edges = measure.crossings(t, v, 0.0, "both")
    if edges.size < 3:
        raise MeasurementError("fewer than three zero crossings")
    magnitude = np.abs(v)
    bounds = np.searchsorted(t, edges)
    times, peaks = [], []
    for begin, end in zip(bounds[:-1], bounds[1:]):
        if end - begin < 3:
            raise MeasurementError(f"half cycle at {t[begin]:g} s holds fewer than three samples")
        index = begin + int(np.argmax(magnitude[begin:end]))
        index = min(max(index, begin + 1), end - 2)
        (t0, t1, t2), (y0, y1, y2) = t[index - 1:index + 2], magnitude[index - 1:index + 2]
        # parabola through three points, by divided differences
        slope01 = (y1 - y0) / (t1 - t0)
        curve = ((y2 - y1) / (t2 - t1) - slope01) / (t2 - t0)
        if curve < 0:
            apex = 0.5 * (t0 + t1) - slope01 / (2 * curve)
            apex = min(max(apex, t0), t2)
            times.append(apex)
            peaks.append(y0 + slope01 * (apex - t0) + curve * (apex - t0) * (apex - t1))
        else:
            times.append(t1)
            peaks.append(y1)
    return np.array(times), np.array(peaks)


def amplitude_dips(t, v, pulses, before=1.0e-9, guard=0.1e-9, after=2.0e-9):
    """Fractional dip of the swing of v after each pulse.

    The swing before a pulse is the mean half-cycle peak from before to guard
    ahead of it, and the dip is the share by which the smallest peak within
    after of the pulse falls below it. Returns one dip a pulse.
    """
    pulses = np.asarray(pulses, dtype=float)
    if pulses.ndim != 1 or pulses.size == 0 or not np.all(np.isfinite(pulses)):
        raise MeasurementError("pulse times must be a non-empty 1-D array of finite times")
    times, peaks = half_cycle_peaks(t, v)
    dips = []
    for pulse in pulses:
        if pulse - before < times[0] or pulse + after > times[-1]:
            raise MeasurementError(f"window about the pulse at {pulse:g} s lies outside the waveform")
        ahead = peaks[(times >= pulse - before) & (times < pulse - guard)]
        following = peaks[(times >= pulse) & (times <= pulse + after)]
        if ahead.size < 2 or following.size < 2:
            raise MeasurementError(f"too few half cycles about the pulse at {pulse:g} s")
        level = ahead.mean()
        if level <= 0:
            raise MeasurementError(f"no swing before the pulse at {pulse:g} s")
        dips.append(1.0 - following.min() / level)
    return np.array(dips)
