# ==============================================================================
# divider_path.py  Division, counter and range figures of the divider bench
# ==============================================================================

import math
import re
from pathlib import Path

import numpy as np

from qclk import measure
from qclk.measure import MeasurementError

MINIMUM_SWING = 0.1             # V differential peak at the cml_div2 output
SETTLE = 2.5e-9                 # s of each run left out of the division check


# ------------------------------------------------------------------------------
# Tables written by wrdata
# ------------------------------------------------------------------------------

def read_table(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict from each asked name (and 'time') to its column. A missing
    file, a missing column or a line that is not numbers raises
    MeasurementError.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path.name} is missing")
    lines = path.read_text().splitlines()
    if len(lines) < 4:
        raise MeasurementError(f"{path.name} holds no waveform")
    header = lines[0].split()
    missing = [name for name in ["time", *names] if name not in header]
    if missing:
        raise MeasurementError(f"{path.name} has no column {', '.join(missing)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise MeasurementError(f"{path.name} line {number} has {len(fields)} fields")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasurementError(f"{path.name} line {number} is not numbers") from None
    data = np.array(rows)
    return {name: data[:, header.index(name)] for name in ["time", *names]}


# ------------------------------------------------------------------------------
# Division
# ------------------------------------------------------------------------------

def input_edges_per_period(t, vin, vout, level_in=0.0, level_out=0.0, start=None):
    """Rising input crossings in each whole period of the output.

    Both signals are cut at their own level on rising edges after start.
    """
    inputs = measure.crossings(t, vin, level_in, "rise", start=start)
    outputs = measure.crossings(t, vout, level_out, "rise", start=start)
    if outputs.size < 3:
        raise MeasurementError(f"only {outputs.size} rising output edges, 3 needed")
    return measure.edges_per_interval(inputs, outputs)


def divides(t, vin, vout, ratio, level_out=0.0, start=SETTLE, minimum_swing=None):
    """True when every whole output period holds exactly ratio input periods,
    and, with minimum_swing, the output's peak swing about its mean reaches it.

    An output that never toggles is a miss, not an error.
    """
    try:
        counts = input_edges_per_period(t, vin, vout, 0.0, level_out, start)
    except MeasurementError:
        return False
    if not np.all(counts == ratio):
        return False
    if minimum_swing is not None:
        keep = np.asarray(t) >= start
        swing = 0.5 * (np.max(vout[keep]) - np.min(vout[keep]))
        if swing < minimum_swing:
            return False
    return True


def span(rows, around):
    """Lowest and highest frequency of the unbroken run of working grid points
    that holds the point around, or None when that point fails."""
    rows = sorted(rows)
    points = [ghz for ghz, _ in rows]
    if around not in points:
        raise MeasurementError(f"{around} GHz is not on the grid")
    index = points.index(around)
    if not rows[index][1]:
        return None
    low = high = index
    while low > 0 and rows[low - 1][1]:
        low -= 1
    while high < len(rows) - 1 and rows[high + 1][1]:
        high += 1
    return rows[low][0], rows[high][0]


# ------------------------------------------------------------------------------
# Counter
# ------------------------------------------------------------------------------

def counter_value(t, bits, when, vdd):
    """Value of the bit waveforms (bit 0 first) sampled at one time.

    A bit between 20 and 80 % of vdd raises MeasurementError.
    """
    if len(bits) == 0:
        raise MeasurementError("no bits")
    t = np.asarray(t, dtype=float)
    if not t[0] <= when <= t[-1]:
        raise MeasurementError(f"time {when:g} lies outside the waveform")
    value = 0
    for index, bit in enumerate(bits):
        level = float(np.interp(when, t, bit))
        if level > 0.8 * vdd:
            value |= 1 << index
        elif level >= 0.2 * vdd:
            raise MeasurementError(f"bit {index} sits at {level:.3f} V")
    return value


def counter_error(value, window, frequency):
    """Counted value less the cycles of frequency in window, modulo 256 and
    taken into -128..127."""
    expected = window * frequency
    return ((value - round(expected) + 128) % 256) - 128


# ------------------------------------------------------------------------------
# Run names
# ------------------------------------------------------------------------------

def run_point(name):
    """Input frequency in GHz and mode of a run file name like run_6p0_high.txt."""
    match = re.fullmatch(r"run_(\d+)p(\d+)_(high|low)\.txt", Path(name).name)
    if not match:
        raise MeasurementError(f"{name} is not a run file name")
    ghz = float(f"{match.group(1)}.{match.group(2)}")
    if not math.isfinite(ghz) or ghz <= 0:
        raise MeasurementError(f"{name} has no frequency")
    return ghz, match.group(3) == "high"
