#!/usr/bin/env python3
# ==============================================================================
# loop.py  Closed-loop lock bench
# ==============================================================================

import argparse
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from qclk import injection, lock, netlist, qvco, spice, start   # noqa: E402
from qclk.measure import MeasurementError                      # noqa: E402
from qclk.spice import SimulationError                         # noqa: E402

RAW     = "loop.raw"
FINE    = [f"v(f{k})" for k in range(6)]
COARSE  = [f"v(c{k})" for k in range(6)]
VECTORS = ["v(ref_in)", "v(clk_i)", "v(clk_q)", "v(inj_en)", "i(vdd)"] + FINE + COARSE

# ------------------------------------------------------------------------------
# Transistor run settings
# ------------------------------------------------------------------------------

LEAVES = ["bias", "ref_buffer", "pulse_gen", "inj_switch", "transformer", "qvco_core",
          "bank_coarse", "bank_fine", "tank_buffer", "cml_div2", "cml_div2_load",
          "tspc_div", "freq_counter", "ref_delay", "bbpd", "cml2cmos"]
PARENTS = ["qvco", "qclk"]

TARGET_HZ       = 6.0e9
RATIO           = 24
REF_PERIOD      = 4e-9

# At 40 steps a cycle the tt loop locked as at 50, with a start error of 22.5
# against 23.0 ps, equal settling and power, and a clk_i wander of 2.1 against
# 1.5 ps, in 88 % of the time.
# The preset sweep runs at the same step, because the trapezoidal rule slows
# the simulated ring by about 0.08 % (10 fine codes) more at 40 than at 50.
STEPS_PER_CYCLE = 40
MAX_STEP        = 1 / (TARGET_HZ * STEPS_PER_CYCLE)
START_ERROR     = 30e-12
SETTLE_PERIODS  = 9
FIRST_EDGE      = 2e-9
EARLIEST_EDGE   = 0.2e-9
PROBE_ENABLE    = 44.5e-9
START_STOP      = 47.5e-9
OUTPUT_LOAD     = "50f"
LOGIC_WIRE      = "10f"
MOS_STEP_COST   = 32e-6                   # measured on this deck with the logic at tt

# Operating point strategies, tried in turn. Source stepping alone finds the
# operating point of most decks, and gmin stepping those where it fails.
OP_OPTIONS      = [".option method=trap gminsteps=0", ".option method=trap"]
CPU_LIMIT       = 30 * 60

# The timer of the power-on reset starts 0.45 V below its trip point, so por_n
# releases near 14 ns. From 0.5 V up the operating point can settle with
# por_n already high at tt, and holding por_n low as well stops source
# stepping at tt.
POR_NODE        = "xqclk.xbias.timer"
POR_START_V     = 0.4

# Register presets besides the codes: pulse width, high-mode skew of the
# port 2 pulse for sense 0 and the ref_delay trim.
LOGIC_PRESETS = {
    "PRESET_WIDTH":     2,
    "PRESET_SKEW_HIGH": 0x04,
    "PRESET_TRIM":      8,
}

# Nets of qclk_cosim, most significant bit first
LOGIC_IN  = (["clk_ctl", "por_n", "bbpd_q", "sense_q", "div_clk"]
             + [f"cnt{k}" for k in range(7, -1, -1)] + ["csb", "sclk", "sdi"])
LOGIC_OUT = ([f"c{k}" for k in range(5, -1, -1)] + [f"f{k}" for k in range(5, -1, -1)]
             + ["mode_high", "osc_en", "bias_en", "inj_en", "w1", "w0", "s2", "s1", "s0",
                "t3", "t2", "t1", "t0", "iq_swap", "div_flip", "cnt_gate", "cnt_clr",
                "lock", "err1", "err0"])
SERIAL    = {"csb": "vdd", "sclk": "0", "sdi": "0"}
UNUSED    = {"lock", "err1", "err0"}

QCLK_PINS = (["ref_in", "clk_i", "clk_q", "clk_ib", "clk_qb", "clk_ctl", "por_n", "bbpd_q",
              "sense_q", "div_clk"] + [f"cnt{k}" for k in range(8)]
             + [f"c{k}" for k in range(6)] + [f"f{k}" for k in range(6)]
             + ["mode_high", "osc_en", "bias_en", "inj_en", "w0", "w1", "s0", "s1", "s2",
                "t0", "t1", "t2", "t3", "iq_swap", "div_flip", "cnt_gate", "cnt_clr", "vdd", "0"])

START_VECTORS = ["v(ref_in)", "v(inj_en)", "v(xqclk.g1)", "v(xqclk.ref_late)", "v(xqclk.p1p)",
                 "v(xqclk.p1n)", "v(div_clk)", "v(clk_ctl)", "v(por_n)", f"v({POR_NODE})"]
EXTRA_VECTORS = ["v(div_clk)", "v(xqclk.ref_late)", "v(bbpd_q)", "v(sense_q)", "v(clk_ctl)",
                 "v(por_n)", "v(xqclk.g1)", "v(xqclk.g2)", "v(xqclk.p1p)", "v(xqclk.p1n)",
                 "v(xqclk.p3p)", "v(xqclk.p3n)", "v(clk_ib)", "v(clk_qb)"]


@dataclass
class Deck:
    build: object
    vdd: float
    mode_high: bool
    first_ref: float = None
    aim: float = None


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def compile_logic(folder, coarse, fine, mode_high, extra=None):
    """Build the co-simulation object of the logic, with its presets, in folder."""
    if shutil.which("make") is None or shutil.which("iverilog") is None:
        raise SimulationError("make and iverilog are needed to build the logic")
    target = Path(folder) / "qclk_cosim.vvp"
    target.unlink(missing_ok=True)

    # The shortest settle wait keeps the free-running stretch before injection short.
    presets = (f"PRESET_COARSE={coarse} PRESET_FINE={fine} "
               f"PRESET_MODE_HIGH={int(mode_high)} PRESET_WAIT=1")
    for name, value in (extra or {}).items():
        presets += f" {name}={value}"
    result = subprocess.run(["make", "-s", "-C", str(ROOT), "rtl", f"RTL_BUILD={folder}",
                             f"RTL_PRESETS={presets}"],
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if result.returncode != 0 or not target.is_file():
        raise SimulationError(f"the logic did not build:\n{result.stdout}")


def behavioural_deck(folder, corner):
    """The loop on behavioural stand-ins, at its own nominal supply."""
    text = (ROOT / "benches/behavioural/loop.sp").read_text()
    match = re.search(r"^\.param vdd\s*=\s*([0-9.]+)\s*$", text, re.M)
    if not match:
        raise SimulationError("the behavioural deck sets no vdd")
    compile_logic(folder, coarse=32, fine=32, mode_high=True)
    return Deck(lambda option: text, float(match.group(1)), True)


def header_vdd(header):
    match = re.search(r"^\.param vdd\s*=\s*([-+0-9.eE]+)\s*$", header, re.M)
    if not match:
        raise SimulationError("the corner header sets no vdd")
    return float(match.group(1))


def logic_section(levels):
    """Bridges, the co-simulated logic and a kit inverter on every driven pin."""
    inputs = [SERIAL.get(name, name) for name in LOGIC_IN]
    digital_in = [f"d_{name}" for name in LOGIC_IN]
    digital_out = [f"d_{name}" for name in LOGIC_OUT]
    driven = [name for name in LOGIC_OUT if name not in UNUSED]
    held = [name for name in driven if levels[name]]
    bridged = [f"h_{name}" if name in held else f"d_{name}" for name in driven]
    lines = ["* The first node of each list is the most significant bit of its vector.",
             f"alogic_in [{' '.join(inputs)}]",
             f"+ [{' '.join(digital_in)}] to_digital",
             ".model to_digital adc_bridge(in_low={vdd/2-10m} in_high={vdd/2+10m}"
             " rise_delay=10p fall_delay=10p)",
             "",
             f"alogic [{' '.join(digital_in)}]",
             f"+ [{' '.join(digital_out)}] logic",
             '.model logic d_cosim simulation="ivlng" sim_args=["qclk_cosim.vvp"] delay=10p',
             "",
             "* d_cosim drives zeros until its first step, so the pins that reset high",
             "* are held high through the operating point and the first 100 ps.",
             "vhold hold 0 pwl(0 {vdd} 100p {vdd} 120p 0)",
             "ahold_in [hold] [d_hold] to_digital"]
    lines += [f"ahold_{name:<9} [d_{name} d_hold] h_{name} hold_high" for name in held]
    lines += [".model hold_high d_or(rise_delay=1p fall_delay=1p)",
              "",
              "* The bridge drives the complement, which one kit inverter a pin restores.",
              f"alogic_out [{' '.join(bridged)}]",
              f"+ [{' '.join(f'n_{name}' for name in driven)}] to_analog",
              ".model to_analog dac_bridge(out_low={vdd} out_high=0 out_undef={vdd/2}"
              " t_rise=20p t_fall=20p)"]
    lines += [f"xinv_{name:<9} {name:<9} n_{name:<9} vdd 0 sg13g2_inv_1" for name in driven]
    lines += ["", "* routes from the logic to the analog top"]
    lines += [f"xwire_{name:<9} {name:<9} 0 cparasitic c={LOGIC_WIRE}" for name in driven]
    lines += ["", "* Source stepping finds no operating point unless the pins start at their",
              "* reset levels."]
    lines += [f".ic v({name})={{{'vdd' if level else '0'}}}" for name, level in levels.items()]
    return "\n".join(lines) + "\n"


def probe_section(levels):
    """Sources on the logic pins at their reset levels, and one late injection.

    The probe run has no logic, so that it can stop right after its own first
    pulse. The ring sees the same pin levels as under the logic.
    """
    lines = []
    for name, level in levels.items():
        if name == "inj_en":
            lines.append(f"vpin_{name:<9} {name:<9} 0 pwl(0 0 {PROBE_ENABLE:.6g} 0 "
                         f"{PROBE_ENABLE + 20e-12:.6g} {{vdd}})")
        else:
            lines.append(f"vpin_{name:<9} {name:<9} 0 {{{'vdd' if level else '0'}}}")
    return "\n".join(lines) + "\n"


def reset_levels(coarse, fine):
    """Pin levels that the logic holds in reset with PRESET_RUNNING set."""
    levels = {"mode_high": 1, "osc_en": 1, "bias_en": 1, "inj_en": 0, "iq_swap": 0,
              "div_flip": 0, "cnt_gate": 0, "cnt_clr": 1}
    fields = {"c": (coarse, 6), "f": (fine, 6), "w": (LOGIC_PRESETS["PRESET_WIDTH"], 2),
              "s": (LOGIC_PRESETS["PRESET_SKEW_HIGH"] & 7, 3), "t": (LOGIC_PRESETS["PRESET_TRIM"], 4)}
    for prefix, (value, width) in fields.items():
        for bit in range(width):
            levels[f"{prefix}{bit}"] = (value >> bit) & 1
    return levels


def ruled(title):
    rule = "* " + "-" * 78
    return f"\n{rule}\n* {title}\n{rule}\n\n"


def loop_text(header, cells, levels, first_edge, stop, raw, vectors, title, probe=False,
              option=OP_OPTIONS[0]):
    """The transistor loop deck, from its first reference edge to stop.

    With probe set, sources at the reset levels stand in for the logic.
    """
    kick = re.sub(r"\b(p\d[pn])\b", r"xqclk.\1", injection.kick("high", 1))
    parts = [f"{title}\n",
             "* " + "=" * 78 + "\n",
             "* loop.sp  Closed loop on transistors, generated by benches/loop.py\n",
             "* " + "=" * 78 + "\n\n",
             header,
             ".include sg13g2_stdcell.spice\n",
             cells,
             "".join(f".include {ROOT / 'circuits' / name}.sp\n" for name in PARENTS),
             f"\n{option}\n",
             ruled("Supply and reference"),
             "vdd vdd 0 {vdd}\n",
             injection.reference_source(first_edge, REF_PERIOD),
             ruled("Clock multiplier"),
             "xqclk " + " ".join(QCLK_PINS) + " qclk\n\n",
             "".join(f"xload_{name:<6} {name:<6} 0 cparasitic c={OUTPUT_LOAD}\n"
                     for name in ("clk_i", "clk_q", "clk_ib", "clk_qb")),
             ruled("Warm start"),
             "* A decaying burst in the high-mode pattern starts the ring in the sense\n"
             "* where I leads Q. Port voltages by .ic would seed both senses.\n",
             kick,
             f".ic v({POR_NODE})={POR_START_V}\n",
             ruled("Logic"),
             probe_section(levels) if probe else logic_section(levels),
             ruled("Run"),
             f".control\ntran 1p {stop:.6g} 0 {MAX_STEP:.4g}\n",
             f"write {raw} {' '.join(vectors)}\n.endc\n.end\n"]
    return "".join(parts)


def run_deck(build, folder, name):
    """Run the deck that build(option) gives, with each operating point strategy in turn.

    Only a failed operating point moves on to the next strategy. Returns the
    option line that served.
    """
    for option in OP_OPTIONS:
        try:
            spice.run(build(option), folder, name)
            return option
        except SimulationError:
            log = Path(folder) / f"{name}.log"
            if not log.is_file() or "operating point could not be simulated" not in log.read_text():
                raise
            print(f"loop: no operating point with '{option}'", file=sys.stderr)
    raise SimulationError(f"no operating point for {name} with any strategy")


def mos_count(cells):
    """MOS devices of the deck, the kit inverters of the logic pins included."""
    text = cells + "".join((ROOT / "circuits" / f"{name}.sp").read_text() + "\n" for name in PARENTS)
    text = re.sub(r"\s\$.*$", "", text, flags=re.M)
    devices = netlist.flatten("qclk", netlist.parse(text))
    return len(devices) + 2 * len([name for name in LOGIC_OUT if name not in UNUSED])


def transistor_deck(folder, corner):
    """The loop with every analog block as transistors.

    A short QVCO sweep gives the preset codes. A first run of the same deck,
    cut off just after the first injected pulse, gives the ring's free-running
    crossings, and the reference is shifted so that its first injected edge
    meets the ring START_ERROR away from the crossing that feeds the divider.
    """
    parent = ROOT / "circuits/qclk.sp"
    if not parent.is_file():
        raise SimulationError("the transistor loop needs circuits/qclk.sp, which does not exist yet")
    folder = Path(folder)
    header = spice.corner_header(corner)
    vdd = header_vdd(header)
    cells = spice.cell_netlist(LEAVES)

    # preset codes
    coarse, fine, frequency = qvco.preset_codes(corner, "high", TARGET_HZ, folder / "preset",
                                                processes=2, steps_per_cycle=STEPS_PER_CYCLE)
    print(f"loop: preset coarse {coarse}, fine {fine}, {frequency / 1e9:.5f} GHz in the QVCO bench",
          file=sys.stderr)
    compile_logic(folder, coarse, fine, True, dict(LOGIC_PRESETS, PRESET_RUNNING=1))

    # run size, the lock run taken as long as the probe before its own injection
    devices = mos_count(cells)
    stop_guess = PROBE_ENABLE + (SETTLE_PERIODS + lock.PERIODS + 1) * REF_PERIOD
    cpu = devices * (START_STOP + stop_guess) / MAX_STEP * MOS_STEP_COST
    print(f"loop: {devices} MOS, about {cpu / 60:.0f} min of CPU for both runs", file=sys.stderr)
    if cpu > CPU_LIMIT:
        raise SimulationError(f"the loop would take about {cpu / 60:.0f} min, over {CPU_LIMIT / 60:.0f}")

    # free-running probe
    levels = reset_levels(coarse, fine)
    option = run_deck(lambda option: loop_text(header, cells, levels, FIRST_EDGE, START_STOP,
                                               "start.raw", START_VECTORS,
                                               f"qclk loop probe, {corner}", True, option),
                      folder, "start")
    raw = spice.read_raw(folder / "start.raw")
    waves = lock.vectors(raw, START_VECTORS)
    run = start.free_run(raw["time"], waves["v(ref_in)"], waves["v(inj_en)"], waves["v(xqclk.g1)"],
                         waves["v(xqclk.ref_late)"], waves["v(xqclk.p1p)"], waves["v(xqclk.p1n)"],
                         waves["v(div_clk)"], waves["v(clk_ctl)"], waves["v(por_n)"], vdd)
    placement = start.place(run, START_ERROR, RATIO, REF_PERIOD, EARLIEST_EDGE - FIRST_EDGE)
    print(f"loop: free-running ring {1 / (2 * placement.half) / 1e9:.5f} GHz, pulse "
          f"{run.pulse_delay * 1e12:.1f} ps and ref_late {run.late_delay * 1e12:.1f} ps after "
          f"ref_in, reference moved {placement.shift * 1e12:.1f} ps for a start error of "
          f"{placement.error * 1e12:+.0f} ps at {placement.first_ref * 1e9:.3f} ns",
          file=sys.stderr)

    # lock run
    first_edge = FIRST_EDGE + placement.shift
    stop = placement.first_ref + (SETTLE_PERIODS + lock.PERIODS + 1) * REF_PERIOD
    return Deck(lambda option: loop_text(header, cells, levels, first_edge, stop, RAW,
                                         VECTORS + EXTRA_VECTORS, f"qclk loop, {corner}",
                                         False, option),
                vdd, True, placement.first_ref, placement.error)


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

def measure(folder, deck):
    raw = spice.read_raw(Path(folder) / RAW)
    waves = lock.vectors(raw, VECTORS)
    t = raw["time"]
    vdd = deck.vdd
    ref, clk_i, clk_q = waves["v(ref_in)"], waves["v(clk_i)"], waves["v(clk_q)"]
    fine_bits = [waves[name] for name in FINE]
    coarse_bits = [waves[name] for name in COARSE]

    enable = lock.enable_time(t, waves["v(inj_en)"], vdd)
    if deck.first_ref is not None:
        first = lock.rising_edges(t, ref, vdd, "reference")
        first = first[first >= enable]
        if first.size == 0 or abs(first[0] - deck.first_ref) > REF_PERIOD / 2:
            print(f"loop: injection did not start on the reference edge planned at "
                  f"{deck.first_ref * 1e9:.3f} ns", file=sys.stderr)
    parts = lock.lock_parts(t, ref, clk_i, clk_q, fine_bits, vdd, enable, deck.mode_high)
    last = lock.rising_edges(t, ref, vdd, "reference")[-1]

    figures = {
        "locked": parts.locked,
        # ngspice gives the current into the source's positive terminal
        "power_mw": lock.power_mw(t, ref, -waves["i(vdd)"], vdd, enable),
        "coarse": int(lock.code_at(t, coarse_bits, vdd, [last])[0]),
        "fine": int(lock.code_at(t, fine_bits, vdd, [last])[0]),
    }
    for failure in parts.failures():
        print(f"loop: not locked, {failure}", file=sys.stderr)

    # An edge that never settles leaves settle_ns and phase_error_ps undefined,
    # so the figures measured so far are printed before the failure is raised.
    try:
        figures["settle_ns"] = lock.settle_ns(t, ref, clk_i, vdd, enable)
        figures["phase_error_ps"] = lock.phase_error_ps(t, ref, clk_i, vdd, enable)
    except MeasurementError as error:
        return figures, error, (t, ref, clk_i, fine_bits, vdd, enable)
    return figures, None, (t, ref, clk_i, fine_bits, vdd, enable)


def plot(path, t, ref, clk_i, fine_bits, vdd, enable):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    after, track, final, _ = lock.edge_track(t, ref, clk_i, vdd, enable)
    edges = lock.rising_edges(t, ref, vdd, "reference")
    codes = lock.code_at(t, fine_bits, vdd, edges)

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(5.0, 3.6), dpi=120)
    upper.plot(after * 1e9, track * 1e12, ".-", markersize=3)
    upper.axhspan((final - lock.TOLERANCE) * 1e12, (final + lock.TOLERANCE) * 1e12, alpha=0.15)
    upper.set_ylabel("clk_i offset (ps)")
    lower.step(edges * 1e9, codes, where="post")
    lower.set_ylabel("fine code")
    lower.set_xlabel("time (ns)")
    for axis in (upper, lower):
        axis.axvline(enable * 1e9, color="grey", linestyle=":")
        axis.grid(alpha=0.3)
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="closed-loop lock bench")
    parser.add_argument("--behavioural", action="store_true", help="run the behavioural loop")
    parser.add_argument("--folder", help="run folder for hand runs (signoff sets SIGNOFF_DIR)")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--plot", help="write the lock transient to this PNG")
    args = parser.parse_args()

    folder = os.environ.get("SIGNOFF_DIR") or args.folder
    if not folder:
        print("loop: no run folder, set SIGNOFF_DIR or give --folder", file=sys.stderr)
        return 2
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    try:
        (folder / RAW).unlink(missing_ok=True)
        build = behavioural_deck if args.behavioural else transistor_deck
        deck = build(folder, args.corner)
        run_deck(deck.build, folder, "loop")
        figures, failure, waves = measure(folder, deck)
    except (SimulationError, MeasurementError) as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1

    for name in ("locked", "power_mw", "settle_ns", "phase_error_ps", "coarse", "fine"):
        if name in figures:
            value = figures[name]
            print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.3f}")

    if deck.aim is not None:
        print(f"loop: start error aimed at {deck.aim * 1e12:+.0f} ps", file=sys.stderr)
    if args.plot:
        plot(args.plot, *waves)
    if failure:
        print(f"loop: {failure}", file=sys.stderr)
        return 1

    # A run whose start error fell short did not test what it was meant to.
    if not lock.start_error_ok(figures["phase_error_ps"]):
        print(f"loop: the start error of {figures['phase_error_ps']:.1f} ps is under the "
              f"{lock.MIN_START * 1e12:.0f} ps asked", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
