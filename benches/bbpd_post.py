#!/usr/bin/env python3
# ==============================================================================
# bbpd_post.py  Figures of the bbpd bench from its log
# ==============================================================================

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from qclk import flop  # noqa: E402
from qclk.measure import MeasurementError  # noqa: E402


def main():
    log = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    if not log.is_file():
        raise MeasurementError(f"{log} is missing")
    points, senses, vdd = flop.read_log(log.read_text())

    unresolved = 0
    order_errors = 0
    thresholds = []
    for history in (0, 1):
        _, _, missing, wrong, threshold = flop.sweep(points, history, vdd)
        unresolved += missing
        order_errors += wrong
        if threshold is None:
            order_errors += 1
        else:
            thresholds.append(threshold)
            print(f"threshold_{history}_ps = {threshold * 1e12:.2f}")

    print(f"unresolved = {unresolved}")
    print(f"order_errors = {order_errors}")
    if len(thresholds) == 2:
        print(f"hysteresis_ps = {abs(thresholds[0] - thresholds[1]) * 1e12:.2f}")
    print(f"sense_errors = {flop.sense_errors(senses, vdd)}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"bbpd_post: {error}", file=sys.stderr)
        sys.exit(1)
