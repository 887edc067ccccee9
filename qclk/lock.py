# ==============================================================================
# lock.py  Lock, settling, phase error and power of a loop run
# ==============================================================================

import re
from dataclasses import dataclass

import numpy as np

from qclk import measure
from qclk.measure import MeasurementError

PERIODS        = 20
TOLERANCE      = 3e-12
LEAD_DEGREES   = 90.0
LEAD_TOLERANCE = 20.0
CODE_STEPS     = 2
EDGES_HIGH     = 24
EDGES_LOW      = 18
MIN_START      = 20e-12


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def vectors(raw, names):
    """The named vectors of a raw file, each checked against its time axis."""
    missing = [name for name in ["time"] + list(names) if name.lower() not in raw]
    if missing:
        raise MeasurementError(f"vectors missing from the run: {', '.join(missing)}")
    t = np.asarray(raw["time"], dtype=float)
    result = {}
    for name in names:
        value = np.asarray(raw[name.lower()], dtype=float)
        if value.shape != t.shape:
            raise MeasurementError(f"vector {name} does not match the time axis")
        result[name] = value
    return result


def _checked(t, v, name):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.shape != t.shape:
        raise MeasurementError(f"{name}: time and value must be 1-D arrays of equal length")
    if t.size < 3:
        raise MeasurementError(f"{name}: waveform has fewer than three points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasurementError(f"{name}: waveform holds NaN or infinite values")
    if np.any(np.diff(t) < 0):
        raise MeasurementError(f"{name}: time is not monotonic")
    return t, v


def _enable_inside(t, enable):
    if not np.isfinite(enable) or enable < t[0] or enable >= t[-1]:
        raise MeasurementError(f"injection enable at {enable:g} s lies outside the run")


# ------------------------------------------------------------------------------
# Edges and codes
# ------------------------------------------------------------------------------

def rising_edges(t, v, vdd, name="clock"):
    t, v = _checked(t, v, name)
    return measure.crossings(t, v, vdd / 2, "rise")


def enable_time(t, inj_en, vdd):
    """Time at which injection is first enabled."""
    edges = rising_edges(t, inj_en, vdd, "inj_en")
    if edges.size == 0:
        if np.asarray(inj_en)[0] >= vdd / 2:
            return float(np.asarray(t)[0])
        raise MeasurementError("injection is never enabled")
    return float(edges[0])


def code_at(t, bits, vdd, times):
    """Binary code of bits (bit 0 first) at each of times."""
    if len(bits) == 0:
        raise MeasurementError("a code needs at least one bit")
    times = np.asarray(times, dtype=float)
    code = np.zeros(times.shape, dtype=int)
    for weight, bit in enumerate(bits):
        t_bit, v_bit = _checked(t, bit, f"code bit {weight}")
        if times.size and (times.min() < t_bit[0] or times.max() > t_bit[-1]):
            raise MeasurementError("code sampled outside the run")
        code += (np.interp(times, t_bit, v_bit) >= vdd / 2).astype(int) << weight
    return code


def ring_period(clk_edges, start, stop):
    inside = clk_edges[(clk_edges >= start) & (clk_edges <= stop)]
    if inside.size < 3:
        raise MeasurementError("too few clock edges to find the ring period")
    return float(np.median(np.diff(inside)))


def offsets(clk_edges, ref_edges, period, centre=None):
    """Offset of the clock edge nearest each reference edge.

    With centre given, each offset is wrapped into centre ± period/2, so an
    edge sitting near half a period from the reference is not split between
    the edge before and the edge after.
    """
    if clk_edges.size == 0:
        raise MeasurementError("clock has no rising edge")
    raw = measure.nearest_edges(clk_edges, ref_edges) - ref_edges
    if centre is None:
        angle = np.angle(np.mean(np.exp(2j * np.pi * raw / period)))
        centre = angle * period / (2 * np.pi)
    return centre + (raw - centre + period / 2) % period - period / 2


def _window_edges(ref_edges, enable, periods):
    after = ref_edges[ref_edges >= enable]
    if after.size < periods + 1:
        raise MeasurementError(f"{max(after.size - 1, 0)} reference periods after injection "
                               f"enable, {periods} needed")
    return after, after[-(periods + 1):]


def cycle_counts(edges, marks, period):
    """Edges in each interval between marks, the marks moved half a period off the edges.

    A clock edge that sits within a reference step of a mark falls on
    either side of it as the reference steps, and gives a count of N + 1
    and then N - 1 with no cycle gained or lost. Every mark is therefore
    moved by one amount, to half a period from the mean place of the edges
    against their nearest marks.
    """
    edges = np.sort(np.asarray(edges, dtype=float))
    marks = np.asarray(marks, dtype=float)
    if not np.isfinite(period) or period <= 0:
        raise MeasurementError(f"ring period {period!r} is not a positive time")
    if marks.size < 2 or not np.all(np.isfinite(marks)) or np.any(np.diff(marks) <= 0):
        raise MeasurementError("marks must be two or more increasing times")
    inside = edges[(edges >= marks[0]) & (edges <= marks[-1])]
    if inside.size == 0:
        raise MeasurementError("no clock edge between the marks")
    angle = 2 * np.pi * (inside - measure.nearest_edges(marks, inside)) / period
    place = np.angle(np.mean(np.exp(1j * angle))) * period / (2 * np.pi)
    shift = (place + period) % period - period / 2
    return measure.edges_per_interval(edges, marks + shift)


# ------------------------------------------------------------------------------
# Lock
# ------------------------------------------------------------------------------

@dataclass
class LockParts:
    edge_counts: np.ndarray
    expected_edges: int
    wander_ps: float
    lead_deg: float
    code_span: int

    @property
    def counts_ok(self):
        return bool(np.all(self.edge_counts == self.expected_edges))

    @property
    def wander_ok(self):
        return self.wander_ps <= TOLERANCE * 1e12

    @property
    def lead_ok(self):
        return abs(self.lead_deg - LEAD_DEGREES) <= LEAD_TOLERANCE

    @property
    def code_ok(self):
        return self.code_span <= CODE_STEPS

    @property
    def locked(self):
        return int(self.counts_ok and self.wander_ok and self.lead_ok and self.code_ok)

    def failures(self):
        names = []
        if not self.counts_ok:
            names.append(f"edge count {sorted(set(self.edge_counts.tolist()))} "
                         f"against {self.expected_edges}")
        if not self.wander_ok:
            names.append(f"edge wander {self.wander_ps:.2f} ps")
        if not self.lead_ok:
            names.append(f"I leads Q by {self.lead_deg:.1f} deg")
        if not self.code_ok:
            names.append(f"fine code moved {self.code_span} steps")
        return names


def lock_parts(t, ref, clk_i, clk_q, fine_bits, vdd, enable, mode_high=True, periods=PERIODS):
    """Each part of the lock decision over the last periods of the run."""
    t, _ = _checked(t, ref, "reference")
    _enable_inside(t, enable)
    ref_edges = rising_edges(t, ref, vdd, "reference")
    i_edges = rising_edges(t, clk_i, vdd, "clk_i")
    q_edges = rising_edges(t, clk_q, vdd, "clk_q")
    after, window = _window_edges(ref_edges, enable, periods)

    period = ring_period(i_edges, window[0], window[-1])
    counts = cycle_counts(i_edges, window, period)

    settled = offsets(i_edges, window[:-1], period)
    wander = float(np.max(np.abs(settled - settled.mean())) * 1e12)

    inside = (window[0], window[-1])
    lead = measure.lead_degrees(i_edges[(i_edges >= inside[0]) & (i_edges <= inside[1])],
                                q_edges[(q_edges >= inside[0]) & (q_edges <= inside[1])])

    codes = code_at(t, fine_bits, vdd, after)
    span = int(codes.max() - codes.min())

    return LockParts(counts, EDGES_HIGH if mode_high else EDGES_LOW, wander, lead, span)


def decision_share(t, q, sample, vdd, start, stop):
    """Share of the rising edges of sample between start and stop at which q is high."""
    t, q = _checked(t, q, "decision")
    edges = rising_edges(t, sample, vdd, "sample clock")
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size == 0:
        raise MeasurementError(f"no sample edge from {start:g} to {stop:g} s")
    return float(np.mean(np.interp(edges, t, q) >= vdd / 2))


# ------------------------------------------------------------------------------
# Settling and start error
# ------------------------------------------------------------------------------

def edge_track(t, ref, clk_i, vdd, enable, periods=PERIODS):
    """Reference edges after enable and the clk_i offset at each of them.

    Offsets are wrapped into ± half a ring period around their final mean,
    which is returned with the ring period.
    """
    t, _ = _checked(t, ref, "reference")
    _enable_inside(t, enable)
    ref_edges = rising_edges(t, ref, vdd, "reference")
    i_edges = rising_edges(t, clk_i, vdd, "clk_i")
    after, window = _window_edges(ref_edges, enable, periods)
    period = ring_period(i_edges, window[0], window[-1])
    final = offsets(i_edges, window[:-1], period).mean()
    track = offsets(i_edges, after, period, centre=final)
    return after, track, final, period


def settle_ns(t, ref, clk_i, vdd, enable, periods=PERIODS):
    """Time from injection enable until the clk_i edge stays within tolerance.

    The edge is taken at each reference rising edge after enable, and the
    time is that of the first reference edge from which every later offset
    stays within TOLERANCE of the final mean.
    """
    after, track, final, _ = edge_track(t, ref, clk_i, vdd, enable, periods)
    outside = np.nonzero(np.abs(track - final) > TOLERANCE)[0]
    if outside.size == 0:
        return float((after[0] - enable) * 1e9)
    last = outside[-1]
    if last == after.size - 1:
        raise MeasurementError("the clk_i edge has not settled by the end of the run")
    return float((after[last + 1] - enable) * 1e9)


def phase_error_ps(t, ref, clk_i, vdd, enable, periods=PERIODS):
    """Offset of the clk_i edge at the first injection against its settled value.

    Positive means that the edge started late. The offset is wrapped into
    ± half a ring period, because a differential short can pull the ring to
    either crossing and the settled edge need not be the one first seen.
    """
    _, track, final, _ = edge_track(t, ref, clk_i, vdd, enable, periods)
    return float((track[0] - final) * 1e12)


def start_error_ok(error_ps):
    """Whether a start error in ps, of either sign, reaches the least one asked."""
    value = float(error_ps)
    if not np.isfinite(value):
        raise MeasurementError(f"start error {error_ps!r} is not a number")
    return abs(value) >= MIN_START * 1e12


# ------------------------------------------------------------------------------
# Power
# ------------------------------------------------------------------------------

def power_window(t, ref, vdd, enable, periods=PERIODS):
    """First and last reference edge of the last periods after enable."""
    t, _ = _checked(t, ref, "reference")
    _enable_inside(t, enable)
    _, window = _window_edges(rising_edges(t, ref, vdd, "reference"), enable, periods)
    return float(window[0]), float(window[-1])


def power_mw(t, ref, supply_current, vdd, enable, periods=PERIODS):
    """Mean supply power over the last periods, in mW.

    supply_current flows out of the positive terminal of the supply.
    """
    _checked(t, supply_current, "supply current")
    start, stop = power_window(t, ref, vdd, enable, periods)
    return measure.mean_power(t, supply_current, vdd, start, stop) * 1e3


def power_lines(t, currents, lines, vdd, window):
    """Mean power of each budget line over window (start, stop), in mW.

    currents maps the path of each supply sense to the current that it
    passes into its block. lines holds (name, pattern) pairs, and every path
    must match exactly one pattern whole, and every pattern a path.
    """
    totals = {name: 0.0 for name, _ in lines}
    matched = set()
    for path, current in currents.items():
        names = [name for name, pattern in lines if re.fullmatch(pattern, path)]
        if len(names) != 1:
            raise MeasurementError(f"the supply sense {path} falls in {len(names)} budget lines")
        _checked(t, current, f"supply sense {path}")
        totals[names[0]] += measure.mean_power(t, current, vdd, *window) * 1e3
        matched.add(names[0])
    missing = [name for name in totals if name not in matched]
    if missing:
        raise MeasurementError(f"no supply sense for the budget lines {', '.join(missing)}")
    return totals


# ------------------------------------------------------------------------------
# Reference steps
# ------------------------------------------------------------------------------

def step_track(t, ref, clk_i, vdd, enable):
    """Reference edges after enable and the clk_i offset at each.

    Offsets are wrapped into ± half a ring period around their circular mean,
    so a run whose reference moves in steps keeps one edge per period.
    """
    t, _ = _checked(t, ref, "reference")
    _enable_inside(t, enable)
    ref_edges = rising_edges(t, ref, vdd, "reference")
    i_edges = rising_edges(t, clk_i, vdd, "clk_i")
    after = ref_edges[ref_edges >= enable]
    if after.size < 3:
        raise MeasurementError(f"{after.size} reference edges after injection enable, 3 needed")
    period = ring_period(i_edges, after[0], after[-1])
    return after, offsets(i_edges, after, period), period


@dataclass
class StepCheck:
    index: int
    placed: float
    correction: float
    least: float

    @property
    def placed_ok(self):
        return abs(self.placed) >= self.least

    @property
    def right_sign(self):
        return self.placed_ok and np.sign(self.correction) == -np.sign(self.placed)

    def failure(self):
        if not self.placed_ok:
            return (f"the step at edge {self.index} placed {self.placed * 1e12:+.1f} ps, "
                    f"under {self.least * 1e12:.1f} ps")
        if not self.right_sign:
            return (f"the step at edge {self.index} placed {self.placed * 1e12:+.1f} ps and the "
                    f"next period moved the edge {self.correction * 1e12:+.1f} ps")
        return None


def step_checks(track, steps, least):
    """Error placed by each reference step and the correction of the next period.

    steps holds the index in track of the first edge after each step. The
    placed error is the move of the edge at that index against the edge
    before it, and the correction is the move over the following period. A
    correction of the right sign has the opposite sign of the error.
    """
    track = np.asarray(track, dtype=float)
    if track.ndim != 1 or not np.all(np.isfinite(track)):
        raise MeasurementError("the edge track must be a finite 1-D array")
    checks = []
    for index in steps:
        index = int(index)
        if index < 1 or index + 1 >= track.size:
            raise MeasurementError(f"step at edge {index} lies outside a track of {track.size}")
        checks.append(StepCheck(index, float(track[index] - track[index - 1]),
                                float(track[index + 1] - track[index]), float(least)))
    if not checks:
        raise MeasurementError("no reference step to check")
    return checks
