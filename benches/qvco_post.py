#!/usr/bin/env python3
# ==============================================================================
# qvco_post.py  Figures of the QVCO bench from its run files
# ==============================================================================

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from qclk import measure, qvco, spice  # noqa: E402
from qclk.measure import MeasurementError  # noqa: E402

# ------------------------------------------------------------------------------
# Runs of benches/qvco.sp
# ------------------------------------------------------------------------------

# start run, mode, the band end it gives, and that end at tt in GHz
STARTS = [
    ("start_high_unwanted_c0.raw",  "high", "high_fmax_ghz", 6.881),
    ("start_high_switched_c63.raw", "high", "high_fmin_ghz", 5.371),
    ("start_low_unwanted_c63.raw",  "low",  "low_fmin_ghz",  4.154),
    ("start_low_switched_c0.raw",   "low",  "low_fmax_ghz",  4.848),
]
STRESS_RUNS = ["start_high_unwanted_c0.raw", "start_low_switched_c0.raw"]
CARRIES = [1, 3, 7, 15, 31]
FINE_STEP = 4e-9                  # fine code steps from 63 to 0 in the first carry run
WINDOW = 1.8e-9                   # frequency window before each fine step and run end
PORT2_DEG = {"high": 111.8, "low": 54.6}   # port 2 against port 1, lossless ring
PATTERN_DEG = 30                  # largest departure from the mode's port phases
UNWANTED_RATIO = {"high": 3 / 4, "low": 4 / 3}
MINIMUM_SWING = 0.1
PORTS = range(1, 5)


def differential(waves, port):
    return waves[f"v(p{port}p)"] - waves[f"v(p{port}n)"]


def read(folder, name):
    waves = spice.read_raw(folder / name)
    for port in PORTS if name.startswith("start") else [1]:
        for side in "pn":
            if f"v(p{port}{side})" not in waves:
                if f"p{port}{side}" not in waves:
                    raise MeasurementError(f"{name} holds no v(p{port}{side})")
                waves[f"v(p{port}{side})"] = waves[f"p{port}{side}"]
    return waves


# ------------------------------------------------------------------------------
# Start runs: band ends and the unwanted mode
# ------------------------------------------------------------------------------

def running_mode(waves, start):
    """The mode whose port pattern the ring shows, or None for neither.

    Port 2 lies about 112 degrees from port 1 in the high mode and about 55
    in the low mode, in either rotation, whatever the frequency, and port 3
    lies 90 degrees from port 1 in both.
    """
    t = waves["time"]
    first = measure.crossings(t, differential(waves, 1), 0.0, "rise", start, t[-1])
    second = measure.crossings(t, differential(waves, 2), 0.0, "rise", start, t[-1])
    if port_quadrature(waves, start) > PATTERN_DEG:
        return None
    phase = abs(measure.lead_degrees(first, second))
    for mode, expected in PORT2_DEG.items():
        if abs(phase - expected) <= PATTERN_DEG:
            return mode
    return None


def port_quadrature(waves, start):
    """Largest distance of port 3 from 90 degrees off port 1, in either rotation."""
    t = waves["time"]
    first = measure.crossings(t, differential(waves, 1), 0.0, "rise", start, t[-1])
    third = measure.crossings(t, differential(waves, 3), 0.0, "rise", start, t[-1])
    return abs(abs(measure.lead_degrees(first, third)) - 90.0)


def other_mode(frequency, expected_ghz):
    """True for a run nearer the other mode's frequency than its own band end.

    The modes sit 4:3 apart, so a ring in the other mode reads 0.75 (high)
    or 1.33 (low) of the expected end. The split lies at the geometric mean,
    about 15 % from either, where the corners move a band end by 4 % at most.
    """
    ratio = frequency / (1e9 * expected_ghz)
    return abs(math.log(ratio)) > 0.5 * math.log(4 / 3)


def start_figures(waves, mode, name="run"):
    """Frequency, worst unwanted level over the ports, and port quadrature error.

    A ring left in the unwanted mode gives the level of that mode against
    the wanted one, which is then positive.
    """
    t = waves["time"]
    start = t[-1] - WINDOW
    _, swing = qvco.port_levels(waves, start, port=1)
    if swing < MINIMUM_SWING:
        raise MeasurementError(f"{name}: the ring did not oscillate, port 1 swings "
                               f"{swing:.3f} V")
    frequency = qvco.fitted_frequency(t, differential(waves, 1), start, t[-1])
    quadrature = port_quadrature(waves, start)
    running = running_mode(waves, start)
    if running is None:
        # no mode can be told from the ring's pattern, so none is taken as wanted
        return frequency, 0.0, quadrature
    if running != mode:
        level = -qvco.unwanted_db(t, differential(waves, 1), frequency,
                                  frequency / UNWANTED_RATIO[mode])
        return frequency, max(level, 0.0), quadrature
    worst = -math.inf
    for port in PORTS:
        _, swing = qvco.port_levels(waves, t[0], port=port)
        if swing < MINIMUM_SWING:
            raise MeasurementError(f"{name}: port {port} swings only {swing:.3f} V")
        level = qvco.unwanted_db(t, differential(waves, port), frequency,
                                 frequency * UNWANTED_RATIO[mode])
        worst = max(worst, level)
    return frequency, worst, quadrature


def analog_frequency(frequency, step):
    """Frequency of the ring itself from one read on trapezoidal steps.

    The trapezoidal rule maps a ring at F to 2 pi F = (2/h) tan(pi f h), the
    bilinear warp, so a ring read at 25 steps a cycle runs 0.53 % slow and at
    40 steps 0.21 % slow.
    """
    angle = math.pi * frequency * step
    if not 0 < angle < math.pi / 10:
        raise MeasurementError(f"{1 / (frequency * step):.1f} steps a cycle are too few "
                               f"to read a band end")
    return math.tan(angle) / (math.pi * step)


def start_run(folder, name, mode):
    """Start figures of a run, with its frequency taken back through the warp."""
    waves = read(folder, name)
    frequency, level, quadrature = start_figures(waves, mode, name)
    t = waves["time"]
    step = float(np.median(np.diff(t[t >= t[-1] - WINDOW])))
    return analog_frequency(frequency, step), level, quadrature


# ------------------------------------------------------------------------------
# Carries: overlap of adjacent coarse bands
# ------------------------------------------------------------------------------

def carry_figures(first, second):
    """Overlap share, fine step in ppm, fine range in coarse steps and band top.

    first is the run of band c (fine 63, then fine 0 from FINE_STEP on),
    second the run of band c + 1 at fine 0.
    """
    t = first["time"]
    band_last = qvco.fitted_frequency(t, differential(first, 1), FINE_STEP - WINDOW, FINE_STEP)
    band_first = qvco.fitted_frequency(t, differential(first, 1), t[-1] - WINDOW, t[-1])
    t = second["time"]
    next_first = qvco.fitted_frequency(t, differential(second, 1), t[-1] - WINDOW, t[-1])
    share = qvco.overlap_share(band_first, band_last, next_first)
    fine_ppm = 1e6 * (band_first - band_last) / band_first / 63
    per_coarse = (band_first - band_last) / (band_first - next_first)
    return share, fine_ppm, per_coarse, band_first


def carry_overlaps(folder, mode):
    rows = []
    for lower in CARRIES:
        figures = carry_figures(read(folder, f"carry_{mode}_c{lower}.raw"),
                                read(folder, f"carry_{mode}_c{lower + 1}.raw"))
        rows.append((lower, *figures))
    return rows


# ------------------------------------------------------------------------------
# Device stress
# ------------------------------------------------------------------------------

def deck_text(folder):
    """The run's deck with the files it includes from its own folder."""
    for deck in sorted(folder.glob("*.sp")):
        text = deck.read_text(errors="replace")
        if "xqvco" not in text.lower():
            continue
        parts = [text]
        for line in text.splitlines():
            fields = line.split()
            if len(fields) == 2 and fields[0].lower() == ".include":
                included = folder / fields[1]
                if included.is_file():
                    parts.append(included.read_text(errors="replace"))
        return "\n".join(parts)
    raise MeasurementError(f"no deck with the qvco instance in {folder}")


def stress(folder):
    devices = qvco.deck_devices(deck_text(folder), skip=["sg13g2_inv_1"])
    worst = (0.0, "")
    for name in STRESS_RUNS:
        waves = spice.read_raw(folder / name)
        value, device, _ = qvco.device_stress(waves, devices)
        worst = max(worst, (value, f"{device} in {name}"))
    return worst, len(devices)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", sys.argv[1] if len(sys.argv) > 1 else "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))

    # A band end read in the other mode sits 25 % low (high) or 33 % high
    # (low) and could pass its row, so it is left out with the reason. A run
    # that cannot be read leaves out the start figures as well.
    worst_unwanted = -math.inf
    worst_quadrature = 0.0
    failed = []
    for name, mode, figure, expected in STARTS:
        try:
            frequency, level, quadrature = start_run(folder, name, mode)
        except MeasurementError as error:
            print(f"qvco_post: {figure} not printed: {error}", file=sys.stderr)
            failed.append(name)
            continue
        print(f"{name}: {frequency / 1e9:.5f} GHz, unwanted mode {level:.1f} dB, "
              f"port 3 {quadrature:.1f} deg from quadrature")
        if other_mode(frequency, expected):
            print(f"qvco_post: {figure} not printed: {name} runs at {frequency / 1e9:.5f} GHz "
                  f"against about {expected} GHz, in the other mode", file=sys.stderr)
        else:
            print(f"{figure} = {frequency / 1e9:.5f}")
        worst_unwanted = max(worst_unwanted, level)
        worst_quadrature = max(worst_quadrature, quadrature)
    if failed:
        print(f"qvco_post: unwanted_db and port_quadrature_deg not printed: "
              f"{', '.join(failed)} unread", file=sys.stderr)
    else:
        print(f"unwanted_db = {worst_unwanted:.2f}")
        print(f"port_quadrature_deg = {worst_quadrature:.2f}")

    # A ring that does not settle in one mode at a carry gives uneven
    # crossings. That fails band_overlap alone, so the reason is printed and
    # the other figures are still read.
    smallest = math.inf
    unread = []
    for mode in ("high", "low"):
        try:
            rows = carry_overlaps(folder, mode)
        except MeasurementError as error:
            unread.append(f"{mode} mode carries: {error}")
            continue
        for lower, share, fine_ppm, per_coarse, top in rows:
            print(f"{mode} carry {lower} to {lower + 1}: band top {top / 1e9:.5f} GHz, "
                  f"overlap {100 * share:.1f} % of the fine range, fine step {fine_ppm:.1f} ppm, "
                  f"fine range {per_coarse:.2f} coarse steps")
            smallest = min(smallest, share)
    if unread:
        print(f"qvco_post: overlap_pct not printed: {'; '.join(unread)}", file=sys.stderr)
    else:
        print(f"overlap_pct = {100 * smallest:.2f}")

    (value, device), count = stress(folder)
    print(f"largest voltage on {device} of {count} thin-oxide devices")
    print(f"stress_v = {value:.4f}")

    if vdd > 0:
        waves = spice.read_raw(folder / STARTS[0][0])
        if "i(vring)" not in waves:
            raise MeasurementError("the ring supply current is missing")
        power = -vdd * float(waves["i(vring)"].mean())
        print(f"ring_power_mw = {1e3 * power:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, spice.SimulationError) as error:
        print(f"qvco_post: {error}", file=sys.stderr)
        sys.exit(1)
