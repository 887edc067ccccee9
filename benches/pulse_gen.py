#!/usr/bin/env python3
# ==============================================================================
# pulse_gen.py  Gate pulse width and delay per code, ref_buffer figures
# ==============================================================================

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from qclk import injection  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corners", nargs="*", default=["tt"])
    parser.add_argument("--folder", default="runs/pulse_gen")
    args = parser.parse_args()

    for corner in args.corners:
        folder = Path(args.folder) / corner

        # reference path
        run = injection.pulse_run(corner, 0, 0, folder, stop=60e-9, name=f"reference_{corner}")
        figures = injection.reference_figures(run)
        print(f"{corner}  ref_buffer")
        print(f"  ref_in to ref_clk        {figures['buffer_delay'] * 1e12:8.1f} ps")
        print(f"  ref_clk 20-80 % rise     {figures['ref_clk_rise'] * 1e12:8.1f} ps")
        print(f"  clk_ctl division         {figures['ratio']:8.2f}")
        print(f"  ref_in fall to clk_ctl   {figures['control_delay'] * 1e12:8.1f} ps")
        print(f"  ref_buffer power         {figures['power'] * 1e3:8.3f} mW")

        # width codes
        print(f"{corner}  width code, s = 0")
        print("  w   width g1   peak g1   ref_in to centre   ref_clk to centre")
        for width in range(4):
            run = injection.pulse_run(corner, width, 0, folder)
            g1 = run["shapes"]["g1"]
            print(f"  {width}  {g1['width'][0] * 1e12:7.1f} ps  {g1['peak'][0]:6.3f} V"
                  f"  {(g1['centre'][0] - run['ref_in'][0]) * 1e12:11.1f} ps"
                  f"  {(g1['centre'][0] - run['ref_clk'][0]) * 1e12:13.1f} ps")

        # skew codes
        print(f"{corner}  skew code, w = 2")
        print("   s   port 2 after port 1   width g2")
        for skew in range(-4, 4):
            run = injection.pulse_run(corner, 2, skew, folder)
            g1, g2 = run["shapes"]["g1"], run["shapes"]["g2"]
            print(f"  {skew:+d}  {(g2['centre'][0] - g1['centre'][0]) * 1e12:14.1f} ps"
                  f"  {g2['width'][0] * 1e12:9.1f} ps")


if __name__ == "__main__":
    main()
