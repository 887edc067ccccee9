#!/usr/bin/env python3
# ==============================================================================
# tspc_counter_post.py  Figures of the tspc_div and freq_counter bench
# ==============================================================================

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from qclk import divider_path  # noqa: E402
from qclk.measure import MeasurementError  # noqa: E402

# file, clock GHz, ratio of div_clk, whether the count is held
RUNS = [("clock_3p0_high.txt", 3.0, 12, True), ("clock_3p6_high.txt", 3.6, 12, False),
        ("clock_2p25_low.txt", 2.25, 9, True), ("clock_2p7_low.txt", 2.7, 9, False)]
COUNT_WINDOW = 8e-9
START = 5e-9                # the first divided period can be short
COUNT_READ = 13e-9
BITS = [f"v(q{index})" for index in range(8)]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not vdd > 0:
        raise MeasurementError("SIGNOFF_VDD is not set")

    misses = 0
    worst = 0
    for name, ghz, ratio, held in RUNS:
        data = divider_path.read_table(folder / name, ["v(half)", "v(div_clk)", *BITS])
        t = data["time"]
        clock = data["v(half)"] - vdd / 2
        ok = divider_path.divides(t, clock, data["v(div_clk)"], ratio, level_out=vdd / 2, start=START)
        misses += int(not ok)
        value = divider_path.counter_value(t, [data[bit] for bit in BITS], COUNT_READ, vdd)
        tag = f"{ghz:g}".replace(".", "p")
        print(f"tspc_{tag}_ghz_divides = {int(ok)}")
        print(f"count_{tag}_ghz = {value}")
        if held:
            worst = max(worst, abs(divider_path.counter_error(value, COUNT_WINDOW, ghz * 1e9)))
    print(f"tspc_misses = {misses}")
    print(f"counter_error = {worst}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"tspc_counter_post: {error}", file=sys.stderr)
        sys.exit(1)
