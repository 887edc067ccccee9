#!/usr/bin/env python3
# ==============================================================================
# bbpd_swap_post.py  Figures of the bbpd_swap bench from its waveforms
# ==============================================================================

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from qclk import sense_swap  # noqa: E402
from qclk.divider_path import read_table  # noqa: E402
from qclk.measure import MeasurementError  # noqa: E402

COLUMNS = ["v(i_pin)", "v(q_pin)", "v(sq)"]


def main():
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(os.environ.get("SIGNOFF_DIR", "."))
    log = folder / "run.log"
    if not log.is_file():
        raise MeasurementError(f"{log} is missing")
    runs, vdd = sense_swap.read_log(log.read_text())

    errors = 0
    counts = []
    for mode, order in sense_swap.RUNS:
        run = runs[(mode, order)]
        data = read_table(folder / f"swap_{mode}_{order}.txt", COLUMNS)
        held, cycles = sense_swap.swap(data["time"], data["v(i_pin)"], data["v(q_pin)"], data["v(sq)"],
                                       order, run, vdd)
        name = f"swap_{mode}_{order}_to_{sense_swap.OTHER[order]}"
        print(f"{name}_held = {int(held)}")
        print(f"{name}_reached = {int(cycles is not None)}")
        if cycles is not None:
            print(f"{name}_cycles = {cycles}")
        if not held or cycles is None:
            errors += 1
        counts.append(cycles)

    print(f"sense_swap_errors = {errors}")
    # The largest count is unknown while a run has not switched.
    if all(count is not None for count in counts):
        print(f"sense_swap_cycles = {max(counts)}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"bbpd_swap_post: {error}", file=sys.stderr)
        sys.exit(1)
