#!/usr/bin/env python3
# ==============================================================================
# injection.py  Injection strength, bandwidth and lock range of the ring
# ==============================================================================

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from qclk import injection  # noqa: E402


def skew_shifts(corner, width, folder):
    """Port 2 pulse shift against port 1 for every skew code."""
    shifts = {}
    for skew in range(-16, 16):
        run = injection.pulse_run(corner, width, skew, folder)
        shifts[skew] = float(run["shapes"]["g2"]["centre"][0] - run["shapes"]["g1"]["centre"][0])
    return shifts


def main():
    parser = argparse.ArgumentParser(description="Injection strength of the QVCO")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--mode", default="high", choices=["high", "low"])
    parser.add_argument("--sense", type=int, default=1, choices=[1, -1])
    parser.add_argument("--widths", type=int, nargs="+", default=[0, 1, 2, 3])
    parser.add_argument("--ports", type=int, nargs="+", default=[2, 1])
    parser.add_argument("--skew", default="auto", help="skew code, or auto from the free run")
    parser.add_argument("--folder", default="runs/injection")
    args = parser.parse_args()
    folder = Path(args.folder) / f"{args.corner}_{args.mode}_{args.sense:+d}"

    # free-running ring and port 2 offset
    free = injection.free_run(args.corner, args.mode, folder, sense=args.sense)
    print(f"{args.corner} {args.mode} sense {args.sense:+d}: free-running "
          f"{free['frequency'] / 1e9:.4f} GHz, port 2 crosses "
          f"{free['port2_offset'] * 1e12:+.1f} ps from port 1")

    # skew code
    if args.skew == "auto":
        shifts = skew_shifts(args.corner, 2, folder)
        skew = injection.nearest_code(free["port2_offset"], shifts)
        print(f"skew code {skew:+d} moves the port 2 pulse by {shifts[skew] * 1e12:+.1f} ps")
    else:
        skew = int(args.skew)

    # strength per width code and port count
    print(" w  ports  width     beta    bandwidth   lock range   lock offset")
    for width in args.widths:
        pulse = injection.pulse_run(args.corner, width, 0, folder)
        delay = float(pulse["shapes"]["g1"]["centre"][0] - pulse["ref_in"][0])
        for ports in args.ports:
            result = injection.strength(args.corner, args.mode, width, skew, ports, folder,
                                        free, delay, sense=args.sense)
            if result["bandwidth"] is None:
                print(f" {width}  {ports:5d}  {result['width'] * 1e12:5.1f} ps  {result['beta']:6.3f}"
                      "  no pull: the error grows or overshoots")
                continue
            print(f" {width}  {ports:5d}  {result['width'] * 1e12:5.1f} ps  {result['beta']:6.3f}"
                  f"  {result['bandwidth'] / 1e6:7.2f} MHz  {result['lock_range'] / 1e6:7.2f} MHz"
                  f"  {result['offset'] * 1e12:+8.2f} ps")


if __name__ == "__main__":
    main()
