#!/usr/bin/env python3
# ==============================================================================
# ref_delay_post.py  Skew figures of the ref_delay bench
# ==============================================================================

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from qclk import divider_path, measure, skew  # noqa: E402
from qclk.measure import MeasurementError  # noqa: E402

MODES = {"high": 6.0e9, "low": 4.5e9}
COLUMNS = ["v(g1)", "v(ref_late)", "port", "v(div_clk)"]
WIDTH_EDGES = [1, 2, 3, 4]          # edges at widths 0 to 3, trim 8
TRIM_EDGES = (5, 6)                 # width 1 at trim 0 and at trim 15
PATH_START = 4e-9


def late_delays(data, vdd):
    """ref_late after each gate pulse centre, and the trim step."""
    t = data["time"]
    centres = skew.pulse_centres(t, data["v(g1)"], start=0.5e-9)
    if centres.size != 7:
        raise MeasurementError(f"{centres.size} gate pulses, 7 expected")
    late = measure.crossings(t, data["v(ref_late)"], vdd / 2, "rise")
    delays = skew.following(centres, late)
    step = (delays[TRIM_EDGES[1]] - delays[TRIM_EDGES[0]]) / (skew.TRIM_CODES - 1)
    return delays, step


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not vdd > 0:
        raise MeasurementError("SIGNOFF_VDD is not set")

    worst_before = 0.0
    worst_after = 0.0
    for mode, frequency in MODES.items():
        data = divider_path.read_table(folder / f"skew_{mode}.txt", COLUMNS)
        delays, step = late_delays(data, vdd)
        print(f"trim_step_{mode}_ps = {step * 1e12:.3f}")
        for width, edge in enumerate(WIDTH_EDGES):
            print(f"late_{mode}_w{width}_ps = {delays[edge] * 1e12:.2f}")

        path = skew.path_delay(data["time"], data["port"], data["v(div_clk)"], vdd, frequency, PATH_START)
        print(f"path_{mode}_ps = {path * 1e12:.2f}")
        for width, edge in enumerate(WIDTH_EDGES):
            before = skew.skew(delays[edge], path, frequency)
            remaining = skew.after_trim(before, step)
            print(f"skew_{mode}_w{width}_ps = {before * 1e12:.2f}")
            worst_before = max(worst_before, abs(before))
            worst_after = max(worst_after, remaining)
    print(f"skew_before_trim_ps = {worst_before * 1e12:.2f}")
    print(f"skew_after_trim_ps = {worst_after * 1e12:.2f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"ref_delay_post: {error}", file=sys.stderr)
        sys.exit(1)
