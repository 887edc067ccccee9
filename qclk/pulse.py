# ==============================================================================
# pulse.py  Gate pulse, skew and reference figures of the pulse bench
# ==============================================================================

import numpy as np

from qclk import injection, measure
from qclk.measure import MeasurementError

# ------------------------------------------------------------------------------
# Code sequence of benches/pulse_gen.sp
# ------------------------------------------------------------------------------

# Reference edge k carries the codes below. Edges 0 and 1 settle.
WIDTH_EDGES = {0: 2, 1: 3, 2: 4, 3: 5}
SKEW_CODES = np.arange(-16, 16)
SKEW_FIRST_EDGE = 6
PORT2_ALONE_EDGE = 38
PORT1_ALONE_EDGE = 39
EDGES = 40

WINDOW = 1.2e-9                 # from a ref_clk edge, holds the latest pulse at ss
QUIET_V = 0.1                   # largest excursion of a disabled gate


# ------------------------------------------------------------------------------
# Pieces
# ------------------------------------------------------------------------------

def quiet(t, v, start, window=WINDOW, limit=QUIET_V):
    """True when v stays within limit of its value at start over the window."""
    t, v = measure._waveform(t, v)
    if start < t[0] or start + window > t[-1]:
        raise MeasurementError(f"window at {start:g} s lies outside the waveform")
    keep = (t >= start) & (t <= start + window)
    rest = float(np.interp(start, t, v))
    return bool(np.max(np.abs(v[keep] - rest)) <= limit)


def skew_figures(codes, skews):
    """Range, step and monotonicity of the port 2 skew over its codes.

    skews[i] is the port 2 pulse centre less the port 1 centre at codes[i].
    The codes must be consecutive and increasing. The range is the smaller
    reach of the two ends, so a one-sided range counts as its short side.
    """
    codes = np.asarray(codes)
    skews = np.asarray(skews, dtype=float)
    if codes.ndim != 1 or codes.shape != skews.shape or codes.size < 3:
        raise MeasurementError("codes and skews must be equal 1-D arrays of three or more")
    if not np.all(np.diff(codes) == 1):
        raise MeasurementError("skew codes must be consecutive and increasing")
    if not np.all(np.isfinite(skews)):
        raise MeasurementError("skews hold NaN or infinite values")
    if not codes[0] < 0 < codes[-1]:
        raise MeasurementError("skew codes must span zero")
    steps = np.diff(skews)
    return dict(low=float(skews[0]), high=float(skews[-1]),
                zero=float(skews[codes == 0][0]),
                range=float(min(-skews[0], skews[-1])),
                step_max=float(steps.max()), step_min=float(steps.min()),
                monotonic=bool(np.all(steps > 0)))


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def bench_figures(waves, vdd):
    """Every figure of one pulse bench run, from its raw vectors."""
    for name in ("time", "v(ref_in)", "v(ref_clk)", "v(clk_ctl)", "v(g1)", "v(g2)", "i(vvdr)"):
        if name not in waves:
            raise MeasurementError(f"vector {name} is missing")
    t = waves["time"]
    edges = measure.crossings(t, waves["v(ref_clk)"], vdd / 2, "rise")
    inputs = measure.crossings(t, waves["v(ref_in)"], vdd / 2, "rise")
    if edges.size < EDGES or inputs.size < EDGES:
        raise MeasurementError(f"{edges.size} ref_clk edges, {EDGES} needed")
    if edges[EDGES - 1] + WINDOW > t[-1]:
        raise MeasurementError("the run ends before the last pulse")

    figures = {}
    for width, edge in WIDTH_EDGES.items():
        for gate in ("g1", "g2"):
            shape = injection.pulse_shapes(t, waves[f"v({gate})"], [edges[edge]], WINDOW)
            figures[f"width_{gate}_w{width}_ps"] = shape["width"][0] * 1e12
            figures[f"peak_{gate}_w{width}_v"] = shape["peak"][0]
    widths = [value for name, value in figures.items() if name.startswith("width_")]
    figures["width_min_ps"] = min(widths)
    figures["width_max_ps"] = max(widths)

    starts = edges[SKEW_FIRST_EDGE:SKEW_FIRST_EDGE + SKEW_CODES.size]
    first = injection.pulse_shapes(t, waves["v(g1)"], starts, WINDOW)["centre"]
    second = injection.pulse_shapes(t, waves["v(g2)"], starts, WINDOW)["centre"]
    skew = skew_figures(SKEW_CODES, (second - first) * 1e12)
    figures.update(skew_low_ps=skew["low"], skew_high_ps=skew["high"],
                   skew_zero_ps=skew["zero"], skew_range_ps=skew["range"],
                   skew_step_ps=skew["step_max"], skew_step_min_ps=skew["step_min"],
                   skew_monotonic=int(skew["monotonic"]))

    alone2, alone1 = edges[PORT2_ALONE_EDGE], edges[PORT1_ALONE_EDGE]
    enables = (quiet(t, waves["v(g1)"], alone2) and not quiet(t, waves["v(g2)"], alone2)
               and quiet(t, waves["v(g2)"], alone1) and not quiet(t, waves["v(g1)"], alone1))
    figures["enables"] = int(enables)

    falls = measure.crossings(t, waves["v(ref_in)"], vdd / 2, "fall", edges[1], None)
    control = measure.crossings(t, waves["v(clk_ctl)"], vdd / 2, "rise", edges[1], None)
    figures["control_division"] = injection.divide_ratio(inputs[2:EDGES], control)
    figures["control_delay_ps"] = float(np.mean(injection.edge_delay(falls, control))) * 1e12

    delays = injection.edge_delay(inputs, edges)
    figures["buffer_delay_ps"] = float(np.mean(delays[2:EDGES])) * 1e12
    settled = t > edges[1]
    figures["ref_clk_rise_ps"] = injection.rise_time(t[settled], waves["v(ref_clk)"][settled],
                                                     0.0, vdd) * 1e12
    period = float(np.median(np.diff(edges)))
    figures["buffer_power_mw"] = measure.mean_power(t, -waves["i(vvdr)"], vdd, edges[2],
                                                    edges[2] + 32 * period) * 1e3
    return figures
