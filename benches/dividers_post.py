#!/usr/bin/env python3
# ==============================================================================
# dividers_post.py  Figures of the divider bench from its run files
# ==============================================================================

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from qclk import divider_path, measure  # noqa: E402
from qclk.measure import MeasurementError  # noqa: E402

# every run of benches/dividers.sp, by input GHz and mode
RUNS = [(3.5, True), (4.5, False), (5.4, False), (6.0, True), (7.2, True), (7.5, True)]
RANGE_GHZ = (3.5, 7.5)
TSPC_RATIO = {True: 24, False: 18}          # input periods a div_clk period
TSPC_START = 5e-9                           # the first divided period can be short
COUNT_WINDOW = 8e-9                         # gate high from 3 to 11 ns
COUNT_GHZ = (4.5, 6.0)                      # the counter is held to the mode frequencies
COUNT_READ = 13e-9
BITS = [f"v(q{index})" for index in range(8)]
COLUMNS = ["din", "dout", "v(half)", "v(div_clk)", *BITS, "i(vdiv)"]


def file_name(ghz, high):
    whole, tenth = f"{ghz:.1f}".split(".")
    return f"run_{whole}p{tenth}_{'high' if high else 'low'}.txt"


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not vdd > 0:
        raise MeasurementError("SIGNOFF_VDD is not set")

    rows = []
    tspc_misses = 0
    counter_worst = 0
    power = None
    for ghz, high in RUNS:
        data = divider_path.read_table(folder / file_name(ghz, high), COLUMNS)
        t = data["time"]
        frequency = ghz * 1e9
        ok = divider_path.divides(t, data["din"], data["dout"], 2,
                                  minimum_swing=divider_path.MINIMUM_SWING)
        rows.append((ghz, ok))
        print(f"div2_{'%.1f' % ghz}_ghz_divides = {int(ok)}".replace(".", "p", 1))

        # the longer runs also carry tspc_div and the counter
        if t[-1] < 12e-9:
            continue
        ratio = TSPC_RATIO[high]
        tspc_ok = divider_path.divides(t, data["din"], data["v(div_clk)"], ratio,
                                       level_out=vdd / 2, start=TSPC_START)
        tspc_misses += int(not tspc_ok)
        value = divider_path.counter_value(t, [data[bit] for bit in BITS], COUNT_READ, vdd)
        if ghz in COUNT_GHZ:
            error = divider_path.counter_error(value, COUNT_WINDOW, frequency / 2)
            counter_worst = max(counter_worst, abs(error))
        tag = f"{ghz:.1f}".replace(".", "p")
        print(f"tspc_{tag}_ghz_divides = {int(tspc_ok)}")
        print(f"count_{tag}_ghz = {value}")
        if ghz == 6.0:
            power = 1e3 * measure.mean_power(t, -data["i(vdiv)"], vdd, start=4e-9)

    inside = [ok for ghz, ok in rows if RANGE_GHZ[0] <= ghz <= RANGE_GHZ[1]]
    print(f"div2_misses = {inside.count(False)}")
    reach = divider_path.span([(ghz, ok) for ghz, ok in rows], 6.0)
    if reach is not None:
        print(f"div2_low_ghz = {reach[0]:.1f}")
        print(f"div2_high_ghz = {reach[1]:.1f}")
    print(f"tspc_misses = {tspc_misses}")
    print(f"counter_error = {counter_worst}")
    print(f"div2_power_mw = {power:.3f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"dividers_post: {error}", file=sys.stderr)
        sys.exit(1)
