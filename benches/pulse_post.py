#!/usr/bin/env python3
# ==============================================================================
# pulse_post.py  Figures of the pulse bench from its raw file
# ==============================================================================

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from qclk import pulse, spice  # noqa: E402
from qclk.measure import MeasurementError  # noqa: E402


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = os.environ.get("SIGNOFF_VDD")
    if vdd is None:
        print("pulse_post: SIGNOFF_VDD is not set", file=sys.stderr)
        return 1
    try:
        waves = spice.read_raw(folder / "pulse.raw")
        figures = pulse.bench_figures(waves, float(vdd))
    except (MeasurementError, spice.SimulationError) as error:
        print(f"pulse_post: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
