#!/usr/bin/env python3
# ==============================================================================
# dividers.py  Figures of the CML divider, its dummy, tspc_div and counter
# ==============================================================================

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from qclk import dividers, measure  # noqa: E402

RANGE_GRID_GHZ = (1.0, 1.5, 2.0, 2.5, 3.0, 3.5, 4.5, 6.0, 7.5, 8.5, 9.5, 11.0)
HOLD_VALUES = (181, 74)         # 10110101 and 01001010, every stage clock high in one of them
HOLD_SECONDS = 5e-6


# ------------------------------------------------------------------------------
# cml_div2 and cml_div2_load
# ------------------------------------------------------------------------------

def cml_div2(corner, folder):
    print(f"{corner}  cml_div2, tank source {dividers.TANK_SOURCE_OHM} ohm, cml2cmos loads")
    for amplitude in dividers.TANK_AMPLITUDE:
        result = dividers.cml_div2_range(corner, folder, RANGE_GRID_GHZ, amplitude)
        cells = "  ".join(f"{ghz:g}:{'ok' if ok else '--'}/{swing:.2f}"
                          for ghz, ok, swing, _ in result["rows"])
        print(f"  {amplitude:.1f} V peak  {cells}")
        if result["covers"]:
            print(f"  {amplitude:.1f} V peak  works without a gap from {result['low']:g} to"
                  f" {result['high']:g} GHz on the grid")
        else:
            print(f"  {amplitude:.1f} V peak  FAILS inside {dividers.RANGE_GHZ[0]:g} to"
                  f" {dividers.RANGE_GHZ[1]:g} GHz")
    run = dividers.cml_div2_run(corner, 6e9, dividers.TANK_AMPLITUDE[0], folder)
    print(f"  power at 6 GHz             {run['power'] * 1e3:8.3f} mW")
    print(f"  output swing at 6 GHz      {run['swing']:8.3f} V differential peak")
    for ghz in (4.5, 6.0):
        shift = dividers.flip_shift(corner, ghz * 1e9, folder)
        print(f"  flip at {ghz:g} GHz: divided edges move {shift['shift'] * 1e12:7.2f} ps"
              f" (half input period {shift['period'] * 1e12 / 2:.2f} ps),"
              f" input to output {shift['delay0'] * 1e12:.1f} / {shift['delay1'] * 1e12:.1f} ps"
              f" modulo the input period")

    print(f"{corner}  input capacitance, fundamental of the source current")
    print("  GHz  peak   cml_div2 f=0 p/n     cml_div2 f=1 p/n     cml_div2_load p/n    load/div")
    load_power = {}
    for ghz in (4.5, 6.0):
        for amplitude in dividers.TANK_AMPLITUDE:
            div0 = dividers.input_capacitance(corner, ghz * 1e9, amplitude, folder, "cml_div2", 0)
            div1 = dividers.input_capacitance(corner, ghz * 1e9, amplitude, folder, "cml_div2", 1)
            load = dividers.input_capacitance(corner, ghz * 1e9, amplitude, folder, "cml_div2_load")
            load_power[(ghz, amplitude)] = load["power"]
            ratio = (load["positive"] + load["negative"]) / (div0["positive"] + div0["negative"])
            print(f"  {ghz:3g}  {amplitude:.1f}  "
                  f"{div0['positive'] * 1e15:6.2f} {div0['negative'] * 1e15:6.2f} fF      "
                  f"{div1['positive'] * 1e15:6.2f} {div1['negative'] * 1e15:6.2f} fF      "
                  f"{load['positive'] * 1e15:6.2f} {load['negative'] * 1e15:6.2f} fF      "
                  f"{ratio:6.4f}")
    small_div = dividers.input_capacitance_ac(corner, 6e9, folder, "cml_div2")
    small_load = dividers.input_capacitance_ac(corner, 6e9, folder, "cml_div2_load")
    print(f"  small signal at 6 GHz, inp: cml_div2 {small_div * 1e15:.2f} fF,"
          f" cml_div2_load {small_load * 1e15:.2f} fF")
    print(f"  cml_div2_load power at 6 GHz, 0.3 V  {load_power[(6.0, 0.3)] * 1e3:8.3f} mW")


# ------------------------------------------------------------------------------
# tspc_div
# ------------------------------------------------------------------------------

def tspc_div(corner, folder):
    print(f"{corner}  tspc_div, kit inverter chain source, 15 fF on div_clk")
    print("  mode  input GHz  exact  delay ps  spread fs  duty    power mW  r1 to ck ps")
    for mode in (1, 0):
        for scale in (1.0, 1.2):
            frequency = dividers.TSPC_INPUT_HZ[mode] * scale
            data = dividers.tspc_div_run(corner, frequency, mode, folder)
            figures = dividers.tspc_div_figures(data)
            print(f"  {mode}     {frequency / 1e9:9.3f}  {'yes' if figures['correct'] else 'NO ':5s}"
                  f"  {figures['delay'] * 1e12:8.1f}  {figures['delay_spread'] * 1e15:9.1f}"
                  f"  {figures['duty']:6.4f}  {figures['power'] * 1e3:8.3f}"
                  f"  {figures['retime_slack'] * 1e12:11.1f}")
    print(f"{corner}  tspc_div start states, output periods before exact division")
    for mode in (1, 0):
        frequency = dividers.TSPC_INPUT_HZ[mode]
        settled = []
        for index, state in enumerate(dividers.tspc_start_states()):
            data = dividers.tspc_div_run(corner, frequency, mode, folder,
                                         cycles=6 * dividers.RATIO[mode], state=state,
                                         name=f"start_{corner}_{mode}_{index}")
            settled.append(dividers.tspc_first_correct(data))
        print(f"  mode {mode}: " + "  ".join(
            f"{''.join(str(v) for v in state.values())}:{count}"
            for state, count in zip(dividers.tspc_start_states(), settled)))


# ------------------------------------------------------------------------------
# freq_counter
# ------------------------------------------------------------------------------

def freq_counter(corner, folder, gate_points):
    print(f"{corner}  freq_counter, window of 300 input cycles, clr from 32 to 37 ns after it")
    print("  input GHz  gck pulses  runts  count +5 ns  count +30 ns  count +45 ns  power mW")
    for frequency in (3.0e9, 2.25e9):
        period = 1.0 / frequency
        on = 3e-9
        off = on + 300 * period + 0.37 * period
        data = dividers.counter_run(corner, frequency, on, off, off + 46e-9, folder,
                                    name=f"count_{corner}_{frequency / 1e9:g}", clear_at=off + 32e-9)
        figures = dividers.counter_figures(data, [off + 5e-9, off + 30e-9, off + 45e-9])
        power = measure.mean_power(data["time"], -data["i(vdd)"], data["supply"],
                                   start=on + 10e-9, stop=off - 5e-9)
        print(f"  {frequency / 1e9:9.3f}  {figures['pulses']:10d}  {figures['runts']:5d}"
              f"  {figures['counts'][0]:11d}  {figures['counts'][1]:12d}  {figures['counts'][2]:12d}"
              f"  {power * 1e3:8.3f}")
    idle = dividers.counter_run(corner, 3.0e9, 50e-9, 50.1e-9, 12e-9, folder,
                                name=f"idle_{corner}")
    power = measure.mean_power(idle["time"], -idle["i(vdd)"], idle["supply"],
                                        start=4e-9)
    print(f"  power with gate low at 3 GHz   {power * 1e3:8.3f} mW")

    fractions = np.arange(gate_points) / gate_points
    rows = dividers.gate_sweep(corner, 3.0e9, folder, fractions)
    runts = sum(row[2] for row in rows)
    wrong = sum(1 for row in rows if row[1] % 256 != row[3])
    counts = sorted({row[1] for row in rows})
    print(f"{corner}  gate edges at {gate_points} points of one input period: runts {runts},"
          f" counts off the pulse number {wrong}, pulses per 12-cycle window {counts}")

    for value in HOLD_VALUES:
        hold = dividers.counter_hold(corner, value, HOLD_SECONDS, folder, temp=125,
                                     name=f"hold_{corner}_{value}")
        print(f"{corner}  hold {value} at 125 C with the clock stopped: read {hold['start']}"
              f" at 2 ns and {hold['end']} after {HOLD_SECONDS * 1e6:g} us")


# ------------------------------------------------------------------------------
# Crossings of the specification's ranges
# ------------------------------------------------------------------------------

CROSSINGS = (("slow and cold", "ss", -40, None), ("fast, hot, low supply", "ff", 125, 1.14))


def crossings(folder):
    for label, corner, temp, vdd in CROSSINGS:
        where = Path(folder) / f"{corner}_{temp}"
        supply = f"{vdd:g} V" if vdd else "corner supply"
        print(f"{label} ({corner}, {temp} C, {supply})")
        result = dividers.cml_div2_range(corner, where, RANGE_GRID_GHZ, dividers.TANK_AMPLITUDE[0],
                                         temp=temp, vdd=vdd)
        cells = "  ".join(f"{ghz:g}:{'ok' if ok else '--'}/{swing:.2f}"
                          for ghz, ok, swing, _ in result["rows"])
        print(f"  cml_div2 at 0.3 V peak   {cells}")
        if result["covers"]:
            print(f"  cml_div2 works without a gap from {result['low']:g} to {result['high']:g} GHz")
        else:
            print(f"  cml_div2 FAILS inside {dividers.RANGE_GHZ[0]:g} to {dividers.RANGE_GHZ[1]:g} GHz")
        for mode in (1, 0):
            data = dividers.tspc_div_run(corner, dividers.TSPC_INPUT_HZ[mode], mode, where,
                                         name=f"cross_tspc_{mode}", temp=temp, vdd=vdd)
            figures = dividers.tspc_div_figures(data)
            print(f"  tspc_div mode {mode}          exact {'yes' if figures['correct'] else 'NO'},"
                  f" delay {figures['delay'] * 1e12:.1f} ps, duty {figures['duty']:.4f}")
        period = 1 / 3.0e9
        off = 3e-9 + 300 * period + 0.37 * period
        data = dividers.counter_run(corner, 3.0e9, 3e-9, off, off + 20e-9, where,
                                    name="cross_count", clear_at=off + 8e-9, temp=temp, vdd=vdd)
        figures = dividers.counter_figures(data, [off + 5e-9, off + 19e-9])
        print(f"  freq_counter at 3 GHz    pulses {figures['pulses']}, runts {figures['runts']},"
              f" count {figures['counts'][0]}, after clr {figures['counts'][1]}")


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Divider and counter figures")
    parser.add_argument("corners", nargs="*", default=["tt"])
    parser.add_argument("--part", choices=["cml_div2", "tspc_div", "freq_counter", "crossings",
                                           "all"], default="all")
    parser.add_argument("--gate-points", type=int, default=24)
    parser.add_argument("--folder", default="runs/dividers")
    args = parser.parse_args()

    for cell in ("cml_div2", "cml_div2_load", "tspc_div", "freq_counter"):
        print(f"{cell:14s} {dividers.device_count(cell):4d} transistors")
    if args.part == "crossings":
        crossings(Path(args.folder) / "crossings")
        return
    for corner in args.corners:
        folder = Path(args.folder) / corner
        if args.part in ("cml_div2", "all"):
            cml_div2(corner, folder)
        if args.part in ("tspc_div", "all"):
            tspc_div(corner, folder)
        if args.part in ("freq_counter", "all"):
            freq_counter(corner, folder, args.gate_points)


if __name__ == "__main__":
    main()
