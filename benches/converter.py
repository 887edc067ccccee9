#!/usr/bin/env python3
# ==============================================================================
# converter.py  Converter figures from the converter deck's runs
# ==============================================================================

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from qclk import measure, quad, spice            # noqa: E402
from qclk.measure import MeasurementError        # noqa: E402
from qclk.spice import SimulationError           # noqa: E402

# The window starts after the first injection step has decayed and holds
# four later ones.
START = 5e-9

# Amplitude dip of the dip run, as set in the deck, and the cycles after it
# that still count
DIP_AT     = 8e-9
DIP_CYCLES = 4
DIP_AFTER  = 8
VECTORS = ["time", "v(pp)", "v(pn)", "v(clk)", "v(clkb)", "i(vconv)"]
STEADY  = VECTORS + ["v(bp)", "v(bn)"]


def cycle_swing(t, v, marks):
    """Smallest peak-to-peak swing over the cycles between marks."""
    swings = []
    for begin, end in zip(marks[:-1], marks[1:]):
        cycle = v[(t >= begin) & (t < end)]
        if cycle.size == 0:
            raise MeasurementError("a cycle holds no sample")
        swings.append(cycle.max() - cycle.min())
    return float(min(swings))


def cycle_mean(t, v, marks):
    """Mean of v over the whole cycles from the first to the last mark."""
    t, v = measure._waveform(t, v)
    marks = np.sort(np.asarray(marks, dtype=float))
    if marks.size < 2:
        raise MeasurementError("a mean needs at least one whole cycle")
    t, v = measure._window(t, v, marks[0], marks[-1])
    return float(np.trapezoid(v, t) / (t[-1] - t[0]))


def wrong_edges(edges, port_edges):
    """Dropped or extra output edges against the port's cycles.

    The count difference catches a lost cycle, and a period far from the
    port's catches a dropped edge made up by an extra one elsewhere.
    """
    period = np.median(np.diff(port_edges))
    periods = np.diff(edges)
    odd = int(np.sum(np.abs(periods - period) > quad.PERIOD_SPREAD * period))
    return abs(edges.size - port_edges.size) + odd


def dip_shift(port_edges, edges, begin, cycles):
    """Largest phase move in degrees of edges behind port_edges after begin.

    The lag of each port cycle is read against the median lag of the cycles
    before begin, over the given number of cycles from begin. A dropped or
    extra edge in that span counts as half a cycle.
    """
    port_edges = np.sort(np.asarray(port_edges, dtype=float))
    edges = np.sort(np.asarray(edges, dtype=float))
    before = port_edges[port_edges < begin]
    during = port_edges[port_edges >= begin][:cycles]
    if before.size < 4 or during.size < cycles:
        raise MeasurementError("too few port cycles around the dip")
    if np.sum(edges < begin) < 4:
        raise MeasurementError("too few output edges ahead of the dip")
    period = np.median(np.diff(port_edges))
    span = (edges >= during[0]) & (edges < during[-1] + period)
    if wrong_edges(edges[span], during) > 0:
        return 180.0
    used = np.concatenate([before, during])
    following = np.searchsorted(edges, used)
    if following[-1] >= edges.size:
        raise MeasurementError("no output edge after the last port cycle of the dip")
    lags = (edges[following] - used) / period * 360.0
    base = np.degrees(np.angle(np.mean(np.exp(1j * np.radians(lags[:before.size])))))
    moves = [quad.wrap_degrees(lag - base) for lag in lags[before.size:]]
    return float(max(abs(move) for move in moves))


def mode_figures(steady, stepped, dipped, mode, vdd):
    """Swing, phase and power of the steady run, lost edges of the stepped one."""
    t = steady["time"]
    port_rise = measure.crossings(t, steady["v(pp)"] - steady["v(pn)"], 0.0, "rise", START)
    port_fall = measure.crossings(t, steady["v(pp)"] - steady["v(pn)"], 0.0, "fall", START)
    if port_rise.size < 8:
        raise MeasurementError(f"only {port_rise.size} port cycles in the window")
    # The converters are AC coupled, so they switch where the buffer's output
    # crosses its own mean. The buffer's offset moves the zero crossings of a
    # rise and a fall apart, which would read as a spread of the converters
    # even with ideal ones. Their phase is therefore read against the
    # crossings about the mean, and the zero crossings give the pair figure
    # of the whole port for comparison.
    buffer = steady["v(bp)"] - steady["v(bn)"]
    centred = buffer - cycle_mean(t, buffer, port_rise)
    buffer_edges = {"clk": measure.crossings(t, centred, 0.0, "rise", START),
                    "clkb": measure.crossings(t, centred, 0.0, "fall", START)}
    zero_edges = {"clk": measure.crossings(t, buffer, 0.0, "rise", START),
                  "clkb": measure.crossings(t, buffer, 0.0, "fall", START)}
    swing = min(cycle_swing(t, steady[f"v({name})"], port_rise) for name in ("clk", "clkb"))
    figures = [(f"{mode}_swing_frac", swing / vdd)]

    # Each converter's lag behind its buffer crossing, and the lag of the whole
    # path behind the port. The pair figures compare the two converters of the
    # port, which should match, so they sit near zero where no wrap can split
    # the samples.
    lags, zeros, paths = {}, {}, {}
    for name, reference in (("clk", port_rise), ("clkb", port_fall)):
        edges = measure.crossings(t, steady[f"v({name})"], 0.5 * vdd, "rise", START)
        if wrong_edges(edges, port_rise) == 0:
            lags[name] = quad.lag_degrees(buffer_edges[name], edges)
            zeros[name] = quad.lag_degrees(zero_edges[name], edges)
            paths[name] = quad.lag_degrees(reference, edges)
            figures.append((f"{mode}_{name}_lag_deg", lags[name]))
    if len(lags) == 2:
        figures.append((f"{mode}_pair_deg", quad.wrap_degrees(lags["clk"] - lags["clkb"])))
        figures.append((f"{mode}_pair_zero_deg", quad.wrap_degrees(zeros["clk"] - zeros["clkb"])))
        figures.append((f"{mode}_path_pair_deg", quad.wrap_degrees(paths["clk"] - paths["clkb"])))
    figures.append((f"{mode}_power_mw", measure.mean_power(t, -steady["i(vconv)"], vdd, START) / 2 * 1e3))

    t = stepped["time"]
    port_rise = measure.crossings(t, stepped["v(pp)"] - stepped["v(pn)"], 0.0, "rise", START)
    lost = max(wrong_edges(measure.crossings(t, stepped[f"v({name})"], 0.5 * vdd, "rise", START), port_rise)
               for name in ("clk", "clkb"))
    figures.append((f"{mode}_step_wrong_edges", lost))

    t = dipped["time"]
    port = dipped["v(pp)"] - dipped["v(pn)"]
    references = {"clk": measure.crossings(t, port, 0.0, "rise", START),
                  "clkb": measure.crossings(t, port, 0.0, "fall", START)}
    period = np.median(np.diff(references["clk"]))
    begin = DIP_AT - 0.25 * period
    cycles = DIP_CYCLES + DIP_AFTER
    shift = max(dip_shift(references[name], measure.crossings(t, dipped[f"v({name})"], 0.5 * vdd, "rise", START),
                          begin, cycles)
                for name in ("clk", "clkb"))
    figures.append((f"{mode}_dip_shift_deg", shift))
    return figures


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", sys.argv[1] if len(sys.argv) > 1 else "."))
    vdd = spice.corner_vdd()
    try:
        figures = []
        for mode in ("high", "low"):
            runs = []
            for name, needed in ((f"converter_{mode}.raw", STEADY), (f"converter_{mode}_step.raw", VECTORS),
                                 (f"converter_{mode}_dip.raw", VECTORS)):
                waves = spice.read_raw(folder / name)
                missing = [vector for vector in needed if vector not in waves]
                if missing:
                    raise MeasurementError(f"{name} lacks {', '.join(missing)}")
                runs.append(waves)
            figures += mode_figures(*runs, mode, vdd)
    except (MeasurementError, SimulationError) as error:
        print(f"converter: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
