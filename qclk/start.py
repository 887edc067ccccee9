# ==============================================================================
# start.py  Reference placement for a warm-started loop run
# ==============================================================================

from dataclasses import dataclass

import numpy as np

from qclk import injection, lock, measure
from qclk.measure import MeasurementError

SETTLE_GUARD = 10e-9
PULSE_GUARD  = 100e-12
EDGE_MARGIN  = 1e-9
MIN_CROSSINGS = 16


# ------------------------------------------------------------------------------
# Free-running figures
# ------------------------------------------------------------------------------

@dataclass
class FreeRun:
    enable: float
    first_ref: float
    pulse_delay: float
    late_delay: float
    crossings: np.ndarray
    divided: np.ndarray
    control: np.ndarray
    release: float
    references: np.ndarray


def _first_after(edges, time, name):
    later = edges[edges >= time]
    if later.size == 0:
        raise MeasurementError(f"no {name} edge after {time:g} s")
    return float(later[0])


def free_run(t, ref, inj_en, g1, ref_late, port_p, port_n, div_clk, clk_ctl, por_n, vdd,
             guard=SETTLE_GUARD):
    """Timing of a probe run cut off just after its first injected pulse.

    The ring crossings and divided edges are those before that pulse, so they
    belong to the free-running ring, and those before guard are left out
    while the ring settles. Delays are taken from the first injected
    reference edge, whenever the probe enabled injection. A run that stops
    before por_n rises has a release of NaN.
    """
    t, _ = lock._checked(t, ref, "reference")
    for name, wave in (("inj_en", inj_en), ("g1", g1), ("ref_late", ref_late), ("port p", port_p),
                       ("port n", port_n), ("div_clk", div_clk), ("clk_ctl", clk_ctl), ("por_n", por_n)):
        lock._checked(t, wave, name)

    enable = lock.enable_time(t, inj_en, vdd)
    references = lock.rising_edges(t, ref, vdd, "reference")
    first_ref = _first_after(references, enable, "reference")
    shapes = injection.pulse_shapes(t, g1, [first_ref], min(1e-9, t[-1] - first_ref))
    pulse_delay = float(shapes["centre"][0] - first_ref)
    late_delay = _first_after(lock.rising_edges(t, ref_late, vdd, "ref_late"), first_ref,
                              "ref_late") - first_ref
    if not 0 < late_delay < 2e-9:
        raise MeasurementError(f"ref_late follows the reference by {late_delay:g} s")

    stop = first_ref + pulse_delay - PULSE_GUARD
    crossings = injection.zero_crossings(t, port_p, port_n)
    crossings = crossings[(crossings > guard) & (crossings < stop)]
    divided = lock.rising_edges(t, div_clk, vdd, "div_clk")
    divided = divided[(divided > guard) & (divided < stop)]
    release = lock.rising_edges(t, por_n, vdd, "por_n")
    release = release if release.size else np.array([np.nan])
    control = lock.rising_edges(t, clk_ctl, vdd, "clk_ctl")
    return FreeRun(enable, first_ref, pulse_delay, late_delay, crossings, divided, control,
                   float(release[0]), references)


# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

def crossing_indices(crossings):
    """Index of each crossing in the ring's count, from its spacing to the last.

    The half period drifts a little while the ring settles, so each step is
    counted against the median spacing and must lie within a quarter of it.
    """
    crossings = np.sort(np.asarray(crossings, dtype=float))
    if crossings.size < MIN_CROSSINGS:
        raise MeasurementError(f"only {crossings.size} ring crossings, {MIN_CROSSINGS} needed")
    steps = np.diff(crossings)
    half = float(np.median(steps))
    counts = np.round(steps / half)
    if half <= 0 or np.any(counts < 1) or np.any(np.abs(steps - counts * half) > 0.25 * half):
        raise MeasurementError("ring crossings are not evenly spaced")
    return crossings, np.concatenate(([0], np.cumsum(counts).astype(int))), half


@dataclass
class Placement:
    shift: float
    error: float
    half: float
    crossing: float
    first_ref: float
    fast: bool
    balance: float = 0.0


def enable_edges(run):
    """clk_ctl rising edges after the por_n release up to the one that enabled injection."""
    count = int(np.sum((run.control > run.release) & (run.control <= run.enable)))
    if count < 1:
        raise MeasurementError("injection rose before the first clk_ctl edge after the release")
    return count


def place_on_crossing(run, error, ratio, period):
    """Shift of the reference that puts the first pulse error before a ring crossing.

    For runs whose pins are sources, so that no logic timing bounds the shift.
    The crossing is the one nearest the pulse centre moved by error, taken
    from a line through the last 2 ns of free-running crossings, and a
    positive error means that the ring crosses after the pulse centre.
    """
    crossings, index, half = crossing_indices(run.crossings)
    recent = crossings >= crossings[-1] - 2e-9
    slope, offset = np.polyfit(index[recent], crossings[recent], 1)
    aim = run.first_ref + run.pulse_delay + error
    nearest = np.round((aim - offset) / slope)
    if nearest - index[-1] > 8:
        raise MeasurementError("the probe stops too long before its own pulse")
    crossing = float(offset + nearest * slope)
    shift = crossing - aim
    return Placement(float(shift), float(error), float(slope), crossing,
                     float(run.first_ref + shift), bool(2 * slope * ratio < period))


def place(run, error, ratio, period, lowest=-np.inf, edges=3, from_balance=False, states=0):
    """Shift of the reference that starts the ring error away from its lock point.

    The lock point is a crossing that feeds the divider, found from the last
    divided edge with the divider path taken as ref_late less the pulse
    delay, so that the locked divided edge meets ref_late. Where the divider
    path differs from that by less than half a crossing, the bbpd decisions
    are mixed only with the crossing that far off the pulse centre (balance).
    The error is placed from the crossing, where injection alone holds the
    ring, or with from_balance from that point. The error takes
    the sign against the ring's drift: a fast ring starts late (positive),
    a slow one early.

    The logic enables injection on the clk_ctl edge numbered edges after
    por_n rises (enable_edges of a probe with the logic), and the first
    injected edge is the next rising reference edge. The shift
    moves both with the reference. The earliest crossing is taken for which
    the first of those clk_ctl edges falls at least EDGE_MARGIN after the
    release and the one before it at least EDGE_MARGIN ahead of it, with the
    shift no lower than lowest.

    With states other than 0 the lock point is the crossing that many ring
    cycles (two crossings each) after the one that feeds the divided edge,
    so the divider starts that many states off and the divided edge leads
    ref_late by as many ring periods.
    """
    if error <= 0:
        raise MeasurementError("the start error must be positive")
    if not np.isfinite(run.release):
        raise MeasurementError("por_n never rises")
    crossings, index, half = crossing_indices(run.crossings)
    if run.divided.size == 0:
        raise MeasurementError("no divided edge before the first pulse")
    control = np.sort(run.control)
    if control.size < 2:
        raise MeasurementError("fewer than two clk_ctl edges")
    control_period = float(np.median(np.diff(control)))

    # clk_ctl edge to the next rising reference edge
    references = np.sort(run.references)
    following = np.searchsorted(references, control, side="right")
    keep = following < references.size
    if not np.any(keep):
        raise MeasurementError("no clk_ctl edge has a reference edge after it")
    lags = references[following[keep]] - control[keep]
    lag = float(np.median(lags))
    if np.ptp(lags) > 10e-12:
        raise MeasurementError("clk_ctl edges do not keep one place against the reference")

    path = run.late_delay - run.pulse_delay
    nearest = np.argmin(np.abs(crossings - (run.divided[-1] - path)))
    feed = index[nearest]
    balance = path - (run.divided[-1] - crossings[nearest])
    if abs(balance) > 0.6 * half:
        raise MeasurementError("no crossing of the free-running ring feeds the last divided edge")
    fast = 2 * half * ratio < period
    signed = error if fast else -error

    # Crossings beyond the pre-run's own pulse follow the last two divided
    # periods, so that a lock point up to two periods later can be chosen.
    recent = index >= index[-1] - 4 * ratio
    slope, offset = np.polyfit(index[recent], crossings[recent], 1)
    ahead = index[-1] + np.arange(1, 4 * ratio + 1)
    crossings = np.concatenate((crossings, offset + slope * ahead))
    index = np.concatenate((index, ahead))

    for crossing in crossings[(index - feed - 2 * states) % (2 * ratio) == 0]:
        first_ref = crossing - signed - (balance if from_balance else 0.0) - run.pulse_delay
        release_edge = first_ref - lag - (edges - 1) * control_period
        if release_edge < run.release + EDGE_MARGIN:
            continue
        if release_edge - control_period > run.release - EDGE_MARGIN:
            continue
        shifts = release_edge - (control[0] + control_period * np.arange(64))
        shifts = shifts[shifts >= lowest]
        if shifts.size == 0:
            continue
        shift = float(shifts[np.argmin(np.abs(shifts))])
        return Placement(shift, float(signed), half, float(crossing), float(first_ref), bool(fast),
                         float(balance))
    raise MeasurementError("no crossing of the free-running ring can take the first injection")
