#!/usr/bin/env python3
# ==============================================================================
# quad.py  Quadrature figures from the quad deck's runs
# ==============================================================================

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from qclk import measure, quad, spice            # noqa: E402
from qclk.measure import MeasurementError        # noqa: E402
from qclk.spice import SimulationError           # noqa: E402

# Both windows run from 17.5 ns to the end of the 25 ns run, 45 ring cycles in
# the high mode and 34 in the low mode. Some samples and the ff corner still
# drift there (up to 0.012 deg a ns, low mode at ff), so each window is kept
# near the middle of the 15 to 30 ns window that it replaced. Windows from
# 15 ns moved those figures by up to 1.8 times the spread of 7.5 ns readings.
SETTLE = {"high": 17.5e-9, "low": 17.5e-9}
PREFIX = {"high": "", "low": "low_"}
PAIRS  = ["i_q", "q_ib", "ib_qb", "qb_i"]


def mode_figures(waves, mode, vdd):
    """Figures of one mode's run, each as (name, value)."""
    t = waves["time"]
    start = SETTLE[mode]
    edges = [quad.clock_edges(t, waves[f"v({name})"], vdd, start) for name in quad.OUTPUTS]
    error, leads = quad.quadrature_error(edges)
    swing = min(quad.worst_swing(t, waves[f"v({name})"], found)
                for name, found in zip(quad.OUTPUTS, edges)) / vdd
    frequency = measure.differential_frequency(t, waves["v(p1p)"], waves["v(p1n)"], start)

    # Ports 1 and 3 alone, so that the ring's share of the error can be told
    # from the buffers' and converters'
    ports = [measure.crossings(t, waves[f"v(p{port}p)"] - waves[f"v(p{port}n)"], 0.0, "rise", start)
             for port in (1, 3)]
    port_error = abs(measure.lead_degrees(*ports) - 90.0)
    converters = measure.mean_power(t, -waves["i(vconv)"], vdd, start) / 4
    buffers = measure.mean_power(t, -waves["i(vbuffer)"], vdd, start) / 4
    prefix = PREFIX[mode]
    figures = [(f"{prefix}error_deg", error)]
    figures += [(f"{mode}_lead_{pair}_deg", lead) for pair, lead in zip(PAIRS, leads)]
    figures += [(f"{mode}_freq_ghz", frequency / 1e9),
                (f"{mode}_swing_frac", swing),
                (f"{mode}_port_error_deg", port_error),
                (f"{mode}_converter_mw", converters * 1e3),
                (f"{mode}_buffer_mw", buffers * 1e3)]
    return figures


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", sys.argv[1] if len(sys.argv) > 1 else "."))
    vdd = spice.corner_vdd()
    try:
        figures = []
        for mode in ("high", "low"):
            waves = spice.read_raw(folder / f"quad_{mode}.raw")
            missing = [name for name in ["time", "v(p1p)", "v(p1n)", "v(p3p)", "v(p3n)", "i(vconv)", "i(vbuffer)"]
                       + [f"v({output})" for output in quad.OUTPUTS] if name not in waves]
            if missing:
                raise MeasurementError(f"quad_{mode}.raw lacks {', '.join(missing)}")
            figures += mode_figures(waves, mode, vdd)
    except (MeasurementError, SimulationError, KeyError) as error:
        print(f"quad: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
