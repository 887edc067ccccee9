# ==============================================================================
# quad.py  Quadrature, swing and converter phase of the outputs
# ==============================================================================

import numpy as np

from qclk import measure
from qclk.measure import MeasurementError

OUTPUTS = ["clk_i", "clk_q", "clk_ib", "clk_qb"]

# An output counts as a clock whose phase can be read when every cycle of the
# window swings over at least this share of vdd around mid-rail. Whether it is
# a full CMOS swing is the converter bench's row, not this reading's.
MIN_SWING = 0.5

# A period further than this share from the median marks a dropped or extra
# edge, which would make any phase reading false.
PERIOD_SPREAD = 0.25


# ------------------------------------------------------------------------------
# Clock checks
# ------------------------------------------------------------------------------

def clock_edges(t, v, vdd, start, stop=None):
    """Rising mid-rail crossings of a clock in a window.

    Fails unless every cycle swings over MIN_SWING of vdd across mid-rail and
    the periods are even.
    """
    if vdd <= 0:
        raise MeasurementError("vdd must be positive")
    t, v = measure._waveform(t, v)
    t, v = measure._window(t, v, start, stop)
    edges = measure.crossings(t, v, 0.5 * vdd, "rise")
    if edges.size < 4:
        raise MeasurementError(f"only {edges.size} rising edges in the window")
    periods = np.diff(edges)
    median = np.median(periods)
    if np.any(np.abs(periods - median) > PERIOD_SPREAD * median):
        raise MeasurementError("uneven periods: an edge is missing or extra")
    for begin, end in zip(edges[:-1], edges[1:]):
        cycle = v[(t >= begin) & (t <= end)]
        if cycle.size == 0:
            raise MeasurementError("a cycle holds no sample")
        half = 0.5 * MIN_SWING * vdd
        if cycle.max() < 0.5 * vdd + half or cycle.min() > 0.5 * vdd - half:
            raise MeasurementError(f"cycle at {begin:.4g} s swings only {cycle.min():.3f} to "
                                   f"{cycle.max():.3f} V, too little for a phase reading")
    return edges


def worst_swing(t, v, edges):
    """Smallest peak-to-peak swing of the cycles between edges."""
    t, v = measure._waveform(t, v)
    swings = [np.ptp(v[(t >= begin) & (t <= end)]) for begin, end in zip(edges[:-1], edges[1:])]
    if not swings:
        raise MeasurementError("no whole cycle between the edges")
    return float(min(swings))


def swing(t, v, start, stop=None):
    """Lowest and highest level in a window."""
    t, v = measure._waveform(t, v)
    t, v = measure._window(t, v, start, stop)
    return float(v.min()), float(v.max())


# ------------------------------------------------------------------------------
# Quadrature
# ------------------------------------------------------------------------------

def adjacent_leads(edges):
    """Lead of each output on the next one in rotation, in degrees.

    edges is a list of rising-edge arrays in the order clk_i, clk_q, clk_ib,
    clk_qb. Each output should lead the next by 90 degrees.
    """
    if len(edges) != 4:
        raise MeasurementError(f"four outputs are needed, {len(edges)} given")
    return [measure.lead_degrees(edges[k], edges[(k + 1) % 4]) for k in range(4)]


def quadrature_error(edges):
    """Largest deviation of any adjacent pair from 90 degrees, and the leads."""
    leads = adjacent_leads(edges)
    return max(abs(lead - 90.0) for lead in leads), leads


# ------------------------------------------------------------------------------
# Converter phase
# ------------------------------------------------------------------------------

def lag_degrees(reference_edges, edges):
    """Mean lag of edges behind reference_edges, in [0, 360) degrees."""
    lead = measure.lead_degrees(reference_edges, edges)
    return lead % 360.0


def wrap_degrees(angle):
    """An angle in degrees brought into (-180, 180]."""
    wrapped = (angle + 180.0) % 360.0 - 180.0
    return 180.0 if wrapped == -180.0 else float(wrapped)
