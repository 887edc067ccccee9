# ==============================================================================
# flop.py  Decision figures of the phase detector flop
# ==============================================================================

import re

import numpy as np

from qclk.measure import MeasurementError

POINT = re.compile(r"^bbpd_point\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$")
SENSE = re.compile(r"^bbpd_sense\s+(\S+)\s+(\S+)\s+(\S+)\s*$")
SUPPLY = re.compile(r"^bbpd_supply\s+(\S+)\s*$")


# ------------------------------------------------------------------------------
# Log lines
# ------------------------------------------------------------------------------

def _numbers(match, line):
    try:
        return [float(field) for field in match.groups()]
    except ValueError:
        raise MeasurementError(f"line is not numbers: {line.strip()}") from None


def read_log(text):
    """Decision points, sense runs and supply echoed by benches/bbpd.sp.

    Returns (points, senses, vdd): points as (history, delta, skew, q) and
    senses as (lead, qmin, qmax). A line that starts like one of them but does
    not parse raises MeasurementError, as does a log without a supply line.
    """
    points, senses, vdd = [], [], None
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.startswith("bbpd_point"):
            match = POINT.match(stripped)
            if not match:
                raise MeasurementError(f"garbled line: {stripped}")
            history, delta, skew, q = _numbers(match, stripped)
            points.append((int(history), delta, skew, q))
        elif stripped.startswith("bbpd_sense"):
            match = SENSE.match(stripped)
            if not match:
                raise MeasurementError(f"garbled line: {stripped}")
            lead, qmin, qmax = _numbers(match, stripped)
            senses.append((int(lead), qmin, qmax))
        elif stripped.startswith("bbpd_supply"):
            match = SUPPLY.match(stripped)
            if not match:
                raise MeasurementError(f"garbled line: {stripped}")
            vdd = _numbers(match, stripped)[0]
    if vdd is None or not vdd > 0:
        raise MeasurementError("no supply line")
    return points, senses, vdd


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def level(q, vdd):
    """1 or 0 for a resolved output, None between 20 and 80 % of vdd."""
    if q > 0.8 * vdd:
        return 1
    if q < 0.2 * vdd:
        return 0
    return None


def sweep(points, history, vdd):
    """Decisions of one history in order of rising skew at the pins.

    Returns (skews, decisions, unresolved, order_errors, threshold). A
    decision must be 1 while d comes first and 0 once clk comes first:
    order_errors counts the points off the best such step, and threshold is
    the skew halfway across that step (None without a step inside the sweep).
    """
    rows = sorted((skew, q) for h, _, skew, q in points if h == history)
    if len(rows) < 3:
        raise MeasurementError(f"history {history} has {len(rows)} points, 3 needed")
    skews = np.array([skew for skew, _ in rows])
    decisions = [level(q, vdd) for _, q in rows]
    unresolved = sum(1 for value in decisions if value is None)
    best, where = None, None
    for cut in range(len(rows) + 1):
        wrong = sum(1 for index, value in enumerate(decisions)
                    if value is not None and value != (1 if index < cut else 0))
        if best is None or wrong < best:
            best, where = wrong, cut
    threshold = None
    if 0 < where < len(rows):
        threshold = 0.5 * (skews[where - 1] + skews[where])
    return skews, decisions, unresolved, best, threshold


def sense_errors(senses, vdd):
    """Sense runs whose output left the level of its order (1 for lead)."""
    if len(senses) != 2 or {lead for lead, _, _ in senses} != {0, 1}:
        raise MeasurementError("both sense runs are needed")
    errors = 0
    for lead, qmin, qmax in senses:
        if lead and qmin < 0.8 * vdd:
            errors += 1
        if not lead and qmax > 0.2 * vdd:
            errors += 1
    return errors
