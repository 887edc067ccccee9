# ==============================================================================
# sense_swap.py  Figures of the sense flop through an order reversal
# ==============================================================================

import re

import numpy as np

from qclk import measure
from qclk.flop import level
from qclk.measure import MeasurementError

RUN = re.compile(r"^bbpd_swap\s+(high|low)\s+(ahead|behind)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$")
SUPPLY = re.compile(r"^bbpd_supply\s+(\S+)\s*$")
RUNS = [("high", "ahead"), ("high", "behind"), ("low", "ahead"), ("low", "behind")]
OTHER = {"ahead": "behind", "behind": "ahead"}


# ------------------------------------------------------------------------------
# Log lines
# ------------------------------------------------------------------------------

def _number(text, line):
    try:
        value = float(text)
    except ValueError:
        raise MeasurementError(f"line is not numbers: {line}") from None
    if not np.isfinite(value):
        raise MeasurementError(f"line is not numbers: {line}")
    return value


def read_log(text):
    """Swap runs and supply echoed by benches/bbpd_swap.sp.

    Returns (runs, vdd), runs as a dict from (mode, first order) to a dict of
    change time, period and the hold, slide and watch counts in cycles. Every
    run of RUNS must be there exactly once. A garbled run line or a missing
    supply raises MeasurementError.
    """
    runs, vdd = {}, None
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.startswith("bbpd_swap"):
            match = RUN.match(stripped)
            if not match:
                raise MeasurementError(f"garbled line: {stripped}")
            mode, order = match.group(1), match.group(2)
            change, period, hold, slide, watch = (_number(field, stripped) for field in match.groups()[2:])
            if (mode, order) in runs:
                raise MeasurementError(f"run {mode} {order} appears twice")
            if not (period > 0 and change > 0 and watch >= 1 and slide >= 1):
                raise MeasurementError(f"run line out of range: {stripped}")
            runs[(mode, order)] = {"change": change, "period": period, "hold": int(hold),
                                   "slide": int(slide), "watch": int(watch)}
        elif stripped.startswith("bbpd_supply"):
            match = SUPPLY.match(stripped)
            if not match:
                raise MeasurementError(f"garbled line: {stripped}")
            vdd = _number(match.group(1), stripped)
    if vdd is None or not vdd > 0:
        raise MeasurementError("no supply line")
    missing = [f"{mode} {order}" for mode, order in RUNS if (mode, order) not in runs]
    if missing:
        raise MeasurementError(f"no run {', '.join(missing)}")
    return runs, vdd


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def q_lead(t, clock_i, clock_q, at, vdd):
    """Lead of clk_q over clk_i in cycles at the last clk_i rise before at.

    Positive when the nearest rising edge of clk_q comes first.
    """
    rises_i = measure.crossings(t, clock_i, vdd / 2, "rise", stop=at)
    rises_q = measure.crossings(t, clock_q, vdd / 2, "rise")
    if rises_i.size < 2 or rises_q.size < 2:
        raise MeasurementError("too few clock edges to read the order")
    edge = rises_i[-1]
    period = rises_i[-1] - rises_i[-2]
    nearest = rises_q[np.argmin(np.abs(rises_q - edge))]
    return (edge - nearest) / period


def swap(t, clock_i, clock_q, q, order, run, vdd):
    """One run: (held, cycles), cycles None where q did not reach the new level.

    held says whether q stood at the level of the first order (1 for Q ahead)
    at the change. cycles counts the clk_i rises from the change up to the
    point where q last enters the level of the reversed order and stays there
    to the end of the run. The clocks must show the named order before the
    change and the reversed one at the end, or MeasurementError is raised.
    """
    t, q = np.asarray(t, dtype=float), np.asarray(q, dtype=float)
    change, period = run["change"], run["period"]
    end = change + (run["slide"] + run["watch"]) * period
    if t.size < 3 or t[0] > change - 2 * period or t[-1] < end - 0.5 * period:
        raise MeasurementError(f"waveform does not cover the run ({order} first)")

    sign = 1 if order == "ahead" else -1
    before = q_lead(t, clock_i, clock_q, change, vdd)
    after = q_lead(t, clock_i, clock_q, t[-1], vdd)
    if not (0.1 < sign * before < 0.4 and 0.1 < -sign * after < 0.4):
        raise MeasurementError(f"clk_q leads by {before:.2f} then {after:.2f} cycles, not {order} then {OTHER[order]}")

    old = 1 if order == "ahead" else 0
    new = 1 - old
    held = level(float(np.interp(change, t, q)), vdd) == old

    levels = np.array([level(value, vdd) for value in q], dtype=object)
    if levels[-1] != new:
        return held, None
    off = np.nonzero((levels != new) & (t >= change))[0]
    enter = change if off.size == 0 else t[off[-1] + 1]
    rises = measure.crossings(t, clock_i, vdd / 2, "rise", start=change, stop=max(enter, change + 1e-15))
    return held, int(rises.size)
