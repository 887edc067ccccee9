#!/usr/bin/env python3
# ==============================================================================
# loop.py  Closed-loop lock bench
# ==============================================================================

import argparse
import dataclasses
import importlib.util
import math
import os
import resource
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from functools import cache
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from qclk import blocks, cosim, fit, injection, lock, model, netlist, qvco, spice, start   # noqa: E402
from qclk.measure import MeasurementError, lead_degrees                            # noqa: E402
from qclk.spice import SimulationError                                             # noqa: E402

RAW = "loop.raw"

# The blocks bench, whose timing run of the reference path gives the skew shifts
_spec = importlib.util.spec_from_file_location("blocks_bench", ROOT / "benches" / "blocks.py")
BLOCKS = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(BLOCKS)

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
# The kicked ring holds its frequency within 0.01 % from 6 ns on (check probe
# at tt), so the preset sweep measures from 6 to 8 ns.
PRESET_STOP     = 8e-9
PRESET_SETTLE   = 6e-9
PRESET_WORKERS  = 2
WORKERS         = [PRESET_WORKERS]        # simulations at once, set by --workers
# The climb run reads only the change of the ring's frequency against its own
# start, so it runs at half the steps a cycle. At ff this moved the ring by
# -0.6 %, but its climb by at most 8 of 100 to 225 ppm.
CLIMB_STEPS     = 20
FIRST_EDGE      = 2e-9
EARLIEST_EDGE   = 0.2e-9
OUTPUT_LOAD     = "50f"
LOGIC_WIRE      = "10f"
MOS_STEP_COST   = 32e-6                   # measured on this deck with the logic at tt

# whole run
START_ERROR     = 30e-12
SETTLE_PERIODS  = 9
PROBE_STOP      = 70e-9
CPU_LIMIT       = 45 * 60

# Check run. Injection starts at reference edge CHECK_EDGE, 7 ns into the
# run, with the ring on its crossing, and the reference moves STEP_SIZE later
# and back at the injected edges STEP_EDGES. The step is the least start
# error that the settling run must show. The probe reads the free-running
# ring from 4 ns, where its frequency lies within 0.01 % of its value at 14 ns
# (tt, committed ring).
CHECK_FIRST     = 3e-9
CHECK_EDGE      = 1
CHECK_GUARD     = 4e-9
CHECK_PERIODS   = 10
STEP_SIZE       = 20e-12
STEP_EDGES      = (2, 6)
LEAST_PLACED    = 10e-12
POWER_PERIODS   = 4
START_BETA      = 0.35

# Behavioural settling run. The start error is aimed at 26 ps from the
# crossing that injection holds, against the ring's drift, and moved while the
# measured error lies outside 20 to 36 ps. Past about 40 ps a pulse lands
# nearer the other crossing of the cycle. The ring needs a finer step than
# the transistors, since it integrates its phase.
SETTLE_ERROR    = 26e-12
SETTLE_BAND     = (20e-12, 36e-12)
SETTLE_TRIES    = 3
BEHAVIOURAL_STEP = 0.5e-12

# Operating point strategies, tried in turn. Source stepping alone finds the
# operating point of most decks, and gmin stepping those where it fails.
OP_OPTIONS      = [".option method=trap gminsteps=0", ".option method=trap"]

# KLU serves the QVCO bench's deck of the preset sweep and the climb run. In
# the whole qclk deck it found no operating point at ff, where the default
# solver finds one by source stepping, so the qclk decks keep the default.
SOLVER          = ".option klu"

# The timer of the power-on reset starts 0.45 V below its trip point, so por_n
# releases near 14 ns. From 0.5 V up the operating point can settle with
# por_n already high at tt, and holding por_n low as well stops source
# stepping at tt.
POR_NODE        = "xqclk.xbias.timer"
POR_START_V     = 0.4

# The check run has no logic, so its timer starts settled at the rail, where
# it stands long before the logic enables injection. Started at POR_START_V
# it reached the rail 20 to 30 ns in at ff, inside the check periods, and the
# bias core's PMOS gate line rose by 10 mV as the timer's source device left
# saturation. Every bias current then sagged for tens of ns, and the ring ran
# faster between pulses than in the climb run, whose timer starts settled.
POR_SETTLED     = "{vdd}"

# Register presets besides the codes: pulse width (the logic's own reset
# value), high-mode skew of the port 2 pulse for sense 0 (port 2 crosses about
# 25 ps before port 1, by the width of the skew code) and the ref_delay trim.
# The check run sets the skew from the port offset that its probe measures
# and the shifts of the codes.
PRESET_WIDTH    = BLOCKS.register_preset("PRESET_WIDTH")
PRESET_TRIM     = 8
SKEW_CODE       = {3: -4, 5: -12}

# Mean step of the skew code up to the code the check run takes, 2.4 ps at ff
# and 4.2 ps at ss, widened to the spread of single steps. The check run
# measures only the codes that these steps can put nearest the port 2 offset,
# and one more on each side.
SKEW_STEPS      = (2.2e-12, 4.7e-12)

SERIAL = {"csb": "vdd", "sclk": "0", "sdi": "0"}


# ------------------------------------------------------------------------------
# Pins and vectors
# ------------------------------------------------------------------------------

def top_pins():
    """Pins of the qclk subcircuit in order, its vss tied to ground."""
    cells = netlist.parse((ROOT / "circuits/qclk.sp").read_text())
    if "qclk" not in cells:
        raise SimulationError("circuits/qclk.sp defines no qclk subcircuit")
    return ["0" if pin == "vss" else pin for pin in cells["qclk"][0]]


QCLK_PINS = top_pins()
LOGIC_IN  = cosim.vector_nets("from_spice")
LOGIC_OUT = cosim.vector_nets("to_spice")
UNUSED    = {name for name in LOGIC_OUT if name not in QCLK_PINS}
ENABLES   = [name for name in QCLK_PINS if re.fullmatch(r"inj_en\d?", name)]
SKEW_BITS = len([name for name in QCLK_PINS if re.fullmatch(r"s\d", name)])

FINE    = [f"v(f{k})" for k in range(6)]
COARSE  = [f"v(c{k})" for k in range(6)]
VECTORS = ["v(ref_in)", "v(clk_i)", "v(clk_q)", f"v({ENABLES[0]})", "i(vdd)"] + FINE + COARSE
PROBE_VECTORS = ["v(ref_in)", f"v({ENABLES[0]})", "v(xqclk.g1)", "v(xqclk.ref_late)",
                 "v(xqclk.p1p)", "v(xqclk.p1n)", "v(div_clk)", "v(clk_ctl)", "v(por_n)",
                 f"v({POR_NODE})"]
CHECK_VECTORS = ["v(div_clk)", "v(xqclk.p1p)", "v(xqclk.p1n)"]
EXTRA_VECTORS = ["v(div_clk)", "v(xqclk.ref_late)", "v(bbpd_q)", "v(sense_q)", "v(clk_ctl)",
                 "v(por_n)", "v(xqclk.g1)", "v(xqclk.g2)", "v(xqclk.p1p)", "v(xqclk.p1n)",
                 "v(xqclk.p3p)", "v(xqclk.p3n)", "v(clk_ib)", "v(clk_qb)"]


# ------------------------------------------------------------------------------
# Supply senses
# ------------------------------------------------------------------------------

# Budget line of each instance that draws on vdd, by its path under xqclk. The
# bias line holds the reference currents that bias sources into the blocks.
POWER_LINES = [
    ("qvco_core",    r"xqvco\.xcore"),
    ("banks",        r"xqvco\.xb[cf]\d"),
    ("inj_switch",   r"xqvco\.xsw\d"),
    ("tank_buffer",  r"xtb\d"),
    ("cml_div2",     r"xdiv2|xdivl\d|xhalf"),
    ("tspc_counter", r"xtspc|xcount"),
    ("cml2cmos",     r"xout\w+"),
    ("ref_bbpd",     r"xref|xpulse|xlate|xpd|xsense\w*"),
    ("bias",         r"xbias"),
    ("drivers",      r"drivers"),
]


def sensed_subckt(text, parents=PARENTS):
    """A parent's netlist with each instance's vdd pin behind its own 0 V source.

    Returns the text and the names of the instances so sensed. Instances of
    the parents themselves keep vdd, since their own instances are sensed.
    The sources sit on the supply side alone, so no signal passes them.
    """
    lines = re.sub(r"\n\+", " ", text).splitlines()
    result, names = [], []
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".ends" and names:
            result.append("")
            result += [f"vsense_{name:<8} vdd vdd_{name:<8} 0" for name in names]
        if words and words[0][0] in "xX":
            body = re.sub(r"\s[;$].*$", "", line).split()
            nodes = [word for word in body[1:] if "=" not in word]
            if "vdd" in nodes[:-1] and nodes[-1] not in parents:
                name = body[0].lower()
                names.append(name)
                line = " ".join(f"vdd_{name}" if index and word == "vdd" else word
                                for index, word in enumerate(body))
        result.append(line)
    return "\n".join(result) + "\n", names


@cache
def sensed_parents():
    """Text of the parents with sensed supplies, and each sense's path under xqclk."""
    texts, paths = [], []
    for parent in PARENTS:
        text, names = sensed_subckt((ROOT / "circuits" / f"{parent}.sp").read_text())
        texts.append(text)
        if parent == "qvco":
            paths += [f"xqvco.{name}" for name in names]
        elif parent == "qclk":
            paths += names
        else:
            raise SimulationError(f"no place for the supply senses of {parent}")
    return "".join(texts), paths


def sense_vector(path):
    head, _, name = path.rpartition(".")
    return f"i(v.xqclk.{head + '.' if head else ''}vsense_{name})"


def supply_vectors():
    """Current vectors of the senses, with the level drivers' own sense."""
    return [sense_vector(path) for path in sensed_parents()[1]] + ["i(vsense_drivers)"]


def sense_paths():
    return sensed_parents()[1] + ["drivers"]


def power_limit():
    """The specification's power limit in mW, from the locked limits."""
    with open(ROOT / "signoff" / "qclk.limits.toml", "rb") as handle:
        rows = tomllib.load(handle).get("spec", [])
    found = [row["max"] for row in rows if row.get("name") == "power" and "max" in row]
    if len(found) != 1:
        raise SimulationError("the limits hold no single power row")
    return float(found[0])


def power_table(t, waves, vdd, window, total_mw):
    """Power of each budget line over window, their sum, the rest and the margin, in mW."""
    currents = {path: waves[vector] for path, vector in zip(sense_paths(), supply_vectors())}
    lines = lock.power_lines(t, currents, POWER_LINES, vdd, window)
    figures = {f"power_{name}_mw": value for name, value in lines.items()}
    total = sum(lines.values())
    figures["power_lines_mw"] = total
    figures["power_unsensed_mw"] = total_mw - total
    figures["power_unsensed_pct"] = 100 * abs(total_mw - total) / total_mw
    figures["power_margin_mw"] = power_limit() - total_mw
    return figures


POWER_NAMES = tuple(f"power_{name}_mw" for name, _ in POWER_LINES) + (
    "power_lines_mw", "power_unsensed_mw", "power_unsensed_pct", "power_margin_mw")


def block_power(raw, vdd, window, total_mw):
    """The power table of a run, or none with its reason on stderr.

    A table that cannot be made leaves its lines unprinted, and the run's
    other figures stand.
    """
    try:
        waves = lock.vectors(raw, supply_vectors())
        figures = power_table(raw["time"], waves, vdd, window, total_mw)
    except (MeasurementError, SimulationError) as error:
        print(f"loop: power lines not printed: {error}", file=sys.stderr)
        return {}
    if figures["power_unsensed_pct"] >= 1:
        print(f"loop: the power lines leave {figures['power_unsensed_mw']:.3f} mW of the total "
              f"unsensed", file=sys.stderr)
    return figures


def skew_preset():
    if SKEW_BITS not in SKEW_CODE:
        raise SimulationError(f"no skew preset for a {SKEW_BITS}-bit skew code")
    return SKEW_CODE[SKEW_BITS] & ((1 << SKEW_BITS) - 1)


def logic_presets():
    return {"PRESET_WIDTH": PRESET_WIDTH, "PRESET_SKEW_HIGH": skew_preset(),
            "PRESET_TRIM": PRESET_TRIM}


@dataclass
class Deck:
    build: object
    vdd: float
    mode_high: bool
    first_ref: float = None
    aim: float = None


# ------------------------------------------------------------------------------
# Logic build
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


# ------------------------------------------------------------------------------
# Transistor decks
# ------------------------------------------------------------------------------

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
    return "\n".join(lines) + "\n" + pin_drivers(levels)


def pin_drivers(levels):
    """A kit inverter on every driven pin, on its own sensed supply, with the pin's route."""
    driven = list(levels)
    lines = ["vsense_drivers vdd vdd_drivers 0"]
    lines += [f"xinv_{name:<9} {name:<9} n_{name:<9} vdd_drivers 0 sg13g2_inv_1" for name in driven]
    lines += ["", "* routes from the logic to the analog top"]
    lines += [f"xwire_{name:<9} {name:<9} 0 cparasitic c={LOGIC_WIRE}" for name in driven]
    lines += ["", "* Source stepping finds no operating point unless the pins start at their",
              "* reset levels."]
    lines += [f".ic v({name})={{{'vdd' if level else '0'}}}" for name, level in levels.items()]
    return "\n".join(lines) + "\n"


def pin_sources(levels, enable=None):
    """Sources on the logic pins' drivers at their reset levels, injection rising at enable.

    The ring sees the same pin levels and drivers as under the logic. Each
    source carries the complement, which the pin's inverter restores. With
    enable None injection stays off.
    """
    lines = []
    for name, level in levels.items():
        if name in ENABLES and enable is not None:
            lines.append(f"vpin_{name:<9} n_{name:<9} 0 pwl(0 {{vdd}} {enable:.6g} {{vdd}} "
                         f"{enable + 20e-12:.6g} 0)")
        else:
            lines.append(f"vpin_{name:<9} n_{name:<9} 0 {{{'0' if level else 'vdd'}}}")
    return "\n".join(lines) + "\n\n" + pin_drivers(levels)


def skew_code(port2_offset, shifts):
    """Skew code word whose measured port 2 pulse shift lies nearest the port 2 offset.

    shifts maps each skew code to the port 2 pulse shift that pulse_gen gives.
    A nearest code at the end of the measured codes, short of the end of the
    code range, fails, since an unmeasured code could lie nearer.
    """
    code, _ = blocks.residual_offset(port2_offset, shifts)
    if window_edge(code, shifts):
        raise MeasurementError(f"skew code {code} is the nearest, but it ends the measured codes "
                               f"{min(shifts)} to {max(shifts)}")
    return code & ((1 << SKEW_BITS) - 1)


def window_edge(code, shifts):
    """Whether code ends the measured codes short of the end of the code range."""
    limit = 1 << (SKEW_BITS - 1)
    return (code == min(shifts) > -limit) or (code == max(shifts) < limit - 1)


def skew_window(port2_offset):
    """Skew codes whose shift can lie nearest the port 2 offset at any corner."""
    if not math.isfinite(port2_offset):
        raise MeasurementError(f"the port 2 offset is {port2_offset}")
    limit = 1 << (SKEW_BITS - 1)
    low, high = sorted(port2_offset / step for step in SKEW_STEPS)
    first = min(max(math.floor(low) - 1, -limit), limit - 1)
    last = min(max(math.ceil(high) + 1, -limit), limit - 1)
    return range(first, last + 1)


def skew_shifts(folder, corner, port2_offset):
    """Port 2 pulse shift of the skew codes around the offset, at the corner.

    The step of the skew code spreads about 1.7:1 over the corners, so the
    shifts come from the blocks bench's timing run of the reference path.
    """
    def measured(codes):
        rows = [dict(width=PRESET_WIDTH, skew=0, trim=PRESET_TRIM, label="warm")]
        rows += [dict(width=PRESET_WIDTH, skew=code, trim=PRESET_TRIM, label="skew")
                 for code in codes]
        return BLOCKS.timing_run(corner, Path(folder), PRESET_WIDTH, rows, "skew")["shifts"]

    shifts = measured(skew_window(port2_offset))
    code, _ = blocks.residual_offset(port2_offset, shifts)
    if not window_edge(code, shifts):
        return shifts

    # a step outside SKEW_STEPS, so every code on the side of the offset
    limit = 1 << (SKEW_BITS - 1)
    print(f"loop: skew code {code} ends the measured codes, so every code on its side is "
          f"measured", file=sys.stderr)
    return measured(range(-limit, 1) if port2_offset < 0 else range(0, limit))


def reset_levels(coarse, fine, skew=None):
    """Pin levels that the logic holds in reset with PRESET_RUNNING set."""
    levels = {"mode_high": 1, "osc_en": 1, "bias_en": 1, "iq_swap": 0,
              "div_flip": 0, "cnt_gate": 0, "cnt_clr": 1}
    levels.update({name: 0 for name in ENABLES})
    fields = {"c": (coarse, 6), "f": (fine, 6), "w": (PRESET_WIDTH, 2),
              "s": (skew_preset() if skew is None else skew, SKEW_BITS), "t": (PRESET_TRIM, 4)}
    for prefix, (value, width) in fields.items():
        for bit in range(width):
            levels[f"{prefix}{bit}"] = (value >> bit) & 1
    missing = [name for name in LOGIC_OUT if name not in UNUSED and name not in levels]
    if missing:
        raise SimulationError(f"no reset level for the pins {', '.join(missing)}")
    return {name: levels[name] for name in LOGIC_OUT if name not in UNUSED}


def reference_edges(rises, period):
    """The reference through 50 ohm with real edges, rising at each of rises (50 %).

    Times are rounded to 1 ps, as in injection.reference_source.
    """
    ramp = injection.REF_EDGE
    points = [(0.0, "0")]
    for rise in rises:
        for time, level in ((rise - ramp / 2, "0"), (rise + ramp / 2, "{vdd}"),
                            (rise + period / 2 - ramp / 2, "{vdd}"),
                            (rise + period / 2 + ramp / 2, "0")):
            points.append((round(time * 1e12) * 1e-12, level))
    times = [time for time, _ in points]
    if points[1][0] <= 0 or np.any(np.diff(times) <= 0):
        raise MeasurementError("reference edges overlap or start before the run")
    body = " ".join(f"{time:.6g} {level}" for time, level in points)
    words = body.split()
    pairs = [" ".join(words[k:k + 8]) for k in range(0, len(words), 8)]
    lines = [f"Vref ref_src 0 pwl({pairs[0]}"] + [f"+ {pair}" for pair in pairs[1:]]
    lines[-1] += ")"
    return "\n".join(lines) + f"\nRref ref_src ref_in {injection.REF_SOURCE_OHM}\n"


def ruled(title):
    rule = "* " + "-" * 78
    return f"\n{rule}\n* {title}\n{rule}\n\n"


def loop_text(header, cells, pins, reference, stop, raw, vectors, title, option=OP_OPTIONS[0],
              timer=POR_START_V):
    """The transistor loop deck. pins holds the logic, or sources in its place.

    timer is the start level of the power-on timer, a voltage or an expression.
    """
    kick = re.sub(r"\b(p\d[pn])\b", r"xqclk.\1", injection.kick("high", 1))
    parts = [f"{title}\n",
             "* " + "=" * 78 + "\n",
             "* loop.sp  Closed loop on transistors, generated by benches/loop.py\n",
             "* " + "=" * 78 + "\n\n",
             header,
             ".include sg13g2_stdcell.spice\n",
             cells,
             ruled("Parents, each block's supply through its own sense"),
             sensed_parents()[0],
             f"\n{option}\n",
             ruled("Supply and reference"),
             "vdd vdd 0 {vdd}\n",
             reference,
             ruled("Clock multiplier"),
             "xqclk " + " ".join(QCLK_PINS) + " qclk\n\n",
             "".join(f"xload_{name:<6} {name:<6} 0 cparasitic c={OUTPUT_LOAD}\n"
                     for name in ("clk_i", "clk_q", "clk_ib", "clk_qb")),
             ruled("Warm start"),
             "* A decaying burst in the high-mode pattern starts the ring in the sense\n"
             "* where I leads Q. Port voltages by .ic would seed both senses.\n",
             kick,
             f".ic v({POR_NODE})={timer}\n",
             ruled("Logic"),
             pins,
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


def probe_run(raw, vdd, guard=start.SETTLE_GUARD):
    """Free-running figures of a probe run that stops after its first injected pulse."""
    waves = lock.vectors(raw, PROBE_VECTORS)
    return start.free_run(raw["time"], waves["v(ref_in)"], waves[f"v({ENABLES[0]})"],
                          waves["v(xqclk.g1)"], waves["v(xqclk.ref_late)"],
                          waves["v(xqclk.p1p)"], waves["v(xqclk.p1n)"], waves["v(div_clk)"],
                          waves["v(clk_ctl)"], waves["v(por_n)"], vdd, guard)


def cpu_minutes():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (used.ru_utime + used.ru_stime) / 60


_STAGE = [0.0]


def stage(name):
    """Print the CPU minutes of the simulations since the last stage."""
    now = cpu_minutes()
    print(f"loop: {name}, {now - _STAGE[0]:.1f} CPU minutes", file=sys.stderr)
    _STAGE[0] = now


# ------------------------------------------------------------------------------
# Preset codes
# ------------------------------------------------------------------------------

def with_solver(deck):
    """A deck with the loop's solver option ahead of its control block."""
    if deck.count("\n.control\n") != 1:
        raise SimulationError("the deck holds no single control block")
    return deck.replace("\n.control\n", f"\n{SOLVER}\n.control\n")


def ring_point(corner, coarse, fine, folder):
    """Free-running frequency at one code pair from a short kicked run of the QVCO bench's deck."""
    name = f"high_c{coarse:02d}_f{fine:02d}"
    deck = qvco.loaded_deck(corner, "high", coarse, fine, stop=PRESET_STOP, raw=f"{name}.raw",
                            steps_per_cycle=STEPS_PER_CYCLE,
                            title=f"QVCO high coarse {coarse} fine {fine}")
    spice.run(with_solver(deck), folder, name)
    waves = spice.read_raw(Path(folder) / f"{name}.raw")
    if waves["time"][-1] < 0.99 * PRESET_STOP:
        raise SimulationError(f"run {name} stopped at {waves['time'][-1]:.3g} s")
    _, swing = qvco.port_levels(waves, PRESET_SETTLE)
    if swing < 0.1:
        raise MeasurementError(f"run {name} has only {swing:.3f} V of swing")
    return qvco.port_frequency(waves, PRESET_SETTLE)


def search_codes(measure_many, target):
    """Coarse and fine codes whose frequency lies nearest the target.

    measure_many takes a list of (coarse, fine) pairs and returns their
    frequencies, and 1/f^2 is taken as linear in each code. The two ends of
    the code range give the coarse code, as in the QVCO bench's search, and
    the ends of its fine range then give the fine code, with one correction
    from the local slope. A target outside that fine range moves the coarse
    code by the range's own slope. Returns (coarse, fine, frequency).
    """
    def measured(pairs):
        values = [float(value) for value in measure_many(pairs)]
        if len(values) != len(pairs) or not all(math.isfinite(v) and v > 0 for v in values):
            raise qvco.CodeError(f"the ring runs gave {values} for {pairs}")
        return values

    if not math.isfinite(target) or target <= 0:
        raise qvco.CodeError(f"target {target!r} is not a positive frequency")
    last = qvco.CODE_MAX
    x_target = 1.0 / target ** 2
    top, bottom = measured([(0, 0), (last, last)])
    if not top > bottom:
        raise qvco.CodeError(f"frequency does not fall with code ({top:.6g} Hz at 0, "
                             f"{bottom:.6g} Hz at {last})")
    if not bottom <= target <= top:
        raise qvco.CodeError(f"target {target:.6g} Hz lies outside {bottom:.6g} to {top:.6g} Hz")

    # coarse code at mid fine, from the code ends
    x_top, x_bottom = 1.0 / top ** 2, 1.0 / bottom ** 2
    per_coarse = (x_bottom - x_top) / (last * (1 + qvco.FINE_PER_COARSE))
    middle = (last + 1) // 2
    coarse = int(round((x_target - x_top) / per_coarse - middle * qvco.FINE_PER_COARSE))
    coarse = min(max(coarse, 0), last)

    # fine range of the coarse code, moved while the target lies outside it
    tried = set()
    while True:
        tried.add(coarse)
        high, low = measured([(coarse, 0), (coarse, last)])
        if not high > low:
            raise qvco.CodeError(f"fine code does not lower the frequency at coarse {coarse}")
        x_high, x_low = 1.0 / high ** 2, 1.0 / low ** 2
        if low <= target <= high:
            break
        # by the range's slope once, then a code at a time, so no move overshoots twice
        per_coarse = (x_low - x_high) / (last * qvco.FINE_PER_COARSE)
        move = int(round((x_target - (x_high + x_low) / 2) / per_coarse)) if len(tried) == 1 else 0
        move = move or (1 if target < low else -1)
        following = min(max(coarse + move, 0), last)
        if following in tried:
            raise qvco.CodeError(f"target {target:.6g} Hz falls between bands near coarse {coarse}")
        coarse = following

    fine = min(max(int(round(last * (x_target - x_high) / (x_low - x_high))), 0), last)
    (frequency,) = measured([(coarse, fine)])

    # one correction from the local slope
    move = int(round((x_target - 1.0 / frequency ** 2) / ((x_low - x_high) / last)))
    if move:
        candidate = min(max(fine + move, 0), last)
        (second,) = measured([(coarse, candidate)])
        if abs(second - target) < abs(frequency - target):
            fine, frequency = candidate, second
    return coarse, fine, frequency


def preset_sweep(corner, folder):
    """Preset codes from the QVCO bench, with every point it measured.

    Returns (coarse, fine, frequency, points), points mapping (coarse, fine)
    to the measured frequency in Hz.
    """
    folder = Path(folder)
    points = {}

    def measure_many(pairs):
        jobs = [(c, f, folder / f"high_{corner}_c{c:02d}_f{f:02d}") for c, f in pairs]
        with ThreadPoolExecutor(max_workers=WORKERS[0]) as pool:
            values = list(pool.map(lambda job: ring_point(corner, *job), jobs))
        points.update(dict(zip(pairs, values)))
        return values

    coarse, fine, frequency = search_codes(measure_many, TARGET_HZ)
    print(f"loop: preset coarse {coarse}, fine {fine}, {frequency / 1e9:.5f} GHz in the QVCO bench",
          file=sys.stderr)
    stage(f"preset sweep of {len(points)} points")
    return coarse, fine, frequency, points


# ------------------------------------------------------------------------------
# Whole run
# ------------------------------------------------------------------------------

def transistor_deck(folder, corner, states=0):
    """The loop with every analog block as transistors and the logic in d_cosim.

    A short QVCO sweep gives the preset codes. A probe run of the same deck,
    cut off just after the first pulse that the logic enables, gives the
    ring's free-running crossings, and the reference is shifted so that its
    first injected edge meets the ring START_ERROR away from its lock point,
    with the divider states away from the state that lock needs.
    """
    folder = Path(folder)
    header = spice.corner_header(corner)
    vdd = header_vdd(header)
    cells = spice.cell_netlist(LEAVES)

    coarse, fine, _, _ = preset_sweep(corner, folder / "preset")
    compile_logic(folder, coarse, fine, True, dict(logic_presets(), PRESET_RUNNING=1))

    # run size, the lock run taken as long as the probe before its own injection
    devices = mos_count(cells)
    stop_guess = PROBE_STOP + (SETTLE_PERIODS + lock.PERIODS + 1) * REF_PERIOD
    cpu = devices * (PROBE_STOP + stop_guess) / MAX_STEP * MOS_STEP_COST
    print(f"loop: {devices} MOS, about {cpu / 60:.0f} min of CPU for both runs", file=sys.stderr)
    if cpu > CPU_LIMIT:
        raise SimulationError(f"the loop would take about {cpu / 60:.0f} min, over {CPU_LIMIT / 60:.0f}")

    # probe with the logic, so that injection starts where the lock run starts it
    levels = reset_levels(coarse, fine)
    reference = injection.reference_source(FIRST_EDGE, REF_PERIOD)
    run_deck(lambda option: loop_text(header, cells, logic_section(levels), reference, PROBE_STOP,
                                      "probe.raw", PROBE_VECTORS, f"qclk loop probe, {corner}",
                                      option),
             folder, "probe")
    run = probe_run(spice.read_raw(folder / "probe.raw"), vdd)
    edges = start.enable_edges(run)
    placement = start.place(run, START_ERROR, RATIO, REF_PERIOD, EARLIEST_EDGE - FIRST_EDGE, edges,
                            states=states)
    if states:
        print(f"loop: the divider starts {states:+d} states off, so the divided edge leads ref_late "
              f"by {states * 2 * placement.half * 1e12:+.1f} ps at lock", file=sys.stderr)
    print(f"loop: free-running ring {1 / (2 * placement.half) / 1e9:.5f} GHz, injection on the "
          f"clk_ctl edge {edges} after por_n, pulse {run.pulse_delay * 1e12:.1f} ps and ref_late "
          f"{run.late_delay * 1e12:.1f} ps after ref_in, bbpd balance "
          f"{placement.balance * 1e12:+.1f} ps, reference moved {placement.shift * 1e12:.1f} ps "
          f"for a start error of {placement.error * 1e12:+.0f} ps at "
          f"{placement.first_ref * 1e9:.3f} ns", file=sys.stderr)

    # lock run
    first_edge = FIRST_EDGE + placement.shift
    stop = placement.first_ref + (SETTLE_PERIODS + lock.PERIODS + 1) * REF_PERIOD
    reference = injection.reference_source(first_edge, REF_PERIOD)
    return Deck(lambda option: loop_text(header, cells, logic_section(levels), reference, stop, RAW,
                                         VECTORS + EXTRA_VECTORS + supply_vectors(),
                                         f"qclk loop, {corner}", option),
                vdd, True, placement.first_ref, placement.error)


def measure_lock(folder, deck):
    """Lock figures of a run with the logic, and the waves for the plot."""
    raw = spice.read_raw(Path(folder) / RAW)
    waves = lock.vectors(raw, VECTORS)
    t = raw["time"]
    vdd = deck.vdd
    ref, clk_i, clk_q = waves["v(ref_in)"], waves["v(clk_i)"], waves["v(clk_q)"]
    fine_bits = [waves[name] for name in FINE]
    coarse_bits = [waves[name] for name in COARSE]

    enable = lock.enable_time(t, waves[f"v({ENABLES[0]})"], vdd)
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
        "coarse": int(lock.code_at(t, coarse_bits, vdd, [last])[0]),
        "fine": int(lock.code_at(t, fine_bits, vdd, [last])[0]),
    }
    if "i(vdd)" in waves:
        # ngspice gives the current into the source's positive terminal
        figures["power_mw"] = lock.power_mw(t, ref, -waves["i(vdd)"], vdd, enable)
        figures.update(block_power(raw, vdd, lock.power_window(t, ref, vdd, enable),
                                   figures["power_mw"]))
    if "v(bbpd_q)" in raw:
        # decision held from the last ref_late, read at each reference edge
        figures["bbpd_ones"] = lock.decision_share(t, raw["v(bbpd_q)"], ref, vdd,
                                                   *lock.power_window(t, ref, vdd, enable))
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


def measure(folder, deck):
    return measure_lock(folder, deck)


def whole_run(folder, corner, plot_path=None, states=0):
    """The whole transistor run: preset sweep, probe and lock run with the logic."""
    (folder / RAW).unlink(missing_ok=True)
    deck = transistor_deck(folder, corner, states)
    stage("probe")
    run_deck(deck.build, folder, "loop")
    stage("lock run")
    figures, failure, waves = measure_lock(folder, deck)
    print_figures(figures, ("locked", "power_mw", "settle_ns", "phase_error_ps", "coarse", "fine",
                            "bbpd_ones") + POWER_NAMES)
    print(f"loop: start error aimed at {deck.aim * 1e12:+.0f} ps", file=sys.stderr)
    if plot_path:
        plot(plot_path, *waves)
    if failure:
        print(f"loop: {failure}", file=sys.stderr)
        return 1

    # A run whose start error fell short did not test what it was meant to.
    if not lock.start_error_ok(figures["phase_error_ps"]):
        print(f"loop: the start error of {figures['phase_error_ps']:.1f} ps is under the "
              f"{lock.MIN_START * 1e12:.0f} ps asked", file=sys.stderr)
        return 1
    return 0


# ------------------------------------------------------------------------------
# Check run on transistors
# ------------------------------------------------------------------------------

@dataclass
class Check:
    locked: int
    power_mw: float
    free_hz: float
    pulse_delay: float
    late_delay: float
    divider_path: float          # None where the divided edges wander
    track: np.ndarray
    counts: np.ndarray
    steps: list
    lead_deg: float
    power_lines: dict
    shifts: dict = None          # port 2 pulse shift of each skew code measured
    climb: np.ndarray = None     # the ring's own frequency change in each check period, Hz
    climb_failure: str = None


def check_rises(first_ref, shift):
    """Reference rises of the check run, with the steps of STEP_EDGES."""
    count = CHECK_EDGE + CHECK_PERIODS + 2
    rises = CHECK_FIRST + shift + REF_PERIOD * np.arange(count)
    moved = np.zeros(count)
    first = CHECK_EDGE
    for number, edge in enumerate(STEP_EDGES):
        moved[first + edge:] += STEP_SIZE if number % 2 == 0 else -STEP_SIZE
    if abs(rises[first] - first_ref) > 20e-12:
        raise MeasurementError("the check run's first injected edge is not the placed one")
    return rises + moved


def check_run(folder, corner, coarse, fine):
    """Ten reference periods on transistors, started in lock, with a step of each sign.

    Pins are sources at the preset levels. A probe run stops after the first
    injected pulse and gives the free-running ring, the pulse and ref_late
    delays and the divider path. The check run shifts the reference so that
    the first pulse meets the crossing at the static offset of the
    free-running drift, then moves the reference by STEP_SIZE later and back.
    """
    folder = Path(folder)
    header = spice.corner_header(corner)
    vdd = header_vdd(header)
    cells = spice.cell_netlist(LEAVES)
    levels = reset_levels(coarse, fine)

    # probe
    # The probe runs on until ref_late, which follows the reference by up to
    # 2 ns, has risen.
    first_probe = CHECK_FIRST + CHECK_EDGE * REF_PERIOD
    probe_stop = first_probe + 2e-9
    reference = injection.reference_source(CHECK_FIRST, REF_PERIOD)
    pins = pin_sources(levels, first_probe - 1e-9)
    run_deck(lambda option: loop_text(header, cells, pins, reference, probe_stop, "probe.raw",
                                      PROBE_VECTORS + ["v(xqclk.p2p)", "v(xqclk.p2n)",
                                                       "v(xqclk.half)"],
                                      f"qclk check probe, {corner}", option, POR_SETTLED),
             folder, "probe")
    raw = spice.read_raw(folder / "probe.raw")
    run = probe_run(raw, vdd, CHECK_GUARD)
    free_hz = fit.free_frequency(run.crossings)

    # Only the settling run needs the divider path, so the check run goes on
    # without it.
    try:
        path = fit.divider_path(run.crossings, run.divided)
    except MeasurementError as error:
        path = None
        swing = lock.vectors(raw, ["v(xqclk.half)"])["v(xqclk.half)"]
        late = raw["time"] > CHECK_GUARD
        print(f"loop: check probe, no divider path ({error}); half, the converter output that "
              f"clocks tspc_div, spans {swing[late].min():.2f} to {swing[late].max():.2f} V",
              file=sys.stderr)
    waves = lock.vectors(raw, ["v(xqclk.p2p)", "v(xqclk.p2n)"])
    second = injection.zero_crossings(raw["time"], waves["v(xqclk.p2p)"], waves["v(xqclk.p2n)"])
    port2 = fit.port_offset(run.crossings, second)
    shifts = skew_shifts(folder / "skew", corner, port2)
    skew = skew_code(port2, shifts)
    levels = reset_levels(coarse, fine, skew)
    signed = skew - (skew >> (SKEW_BITS - 1) << SKEW_BITS)
    print(f"loop: port 2 crosses {port2 * 1e12:+.1f} ps from port 1, skew code {signed:+d} "
          f"moves its pulse {shifts[signed] * 1e12:+.1f} ps", file=sys.stderr)

    # start at the static offset that the drift asks of a pull of START_BETA
    drift = (free_hz * REF_PERIOD - RATIO) / free_hz
    offset = -drift * (1 - START_BETA) / START_BETA
    placement = start.place_on_crossing(run, offset, RATIO, REF_PERIOD)
    rises = check_rises(placement.first_ref, placement.shift)
    stop = rises[CHECK_EDGE + CHECK_PERIODS] + 0.25e-9
    reference = reference_edges(rises[rises < stop + REF_PERIOD], REF_PERIOD)
    pins = pin_sources(levels, placement.first_ref - 1e-9)
    stage("check probe and skew run")
    with ThreadPoolExecutor(max_workers=1) as pool:
        ring = pool.submit(climb_run, folder / "climb", corner, coarse, fine, stop) \
            if WORKERS[0] > 1 else None
        run_deck(lambda option: loop_text(header, cells, pins, reference, stop, RAW,
                                          VECTORS + CHECK_VECTORS + supply_vectors(),
                                          f"qclk check, {corner}", option,
                                          POR_SETTLED),
                 folder, "check")
        ring = ring or pool.submit(climb_run, folder / "climb", corner, coarse, fine, stop)
        try:
            crossings, failure = ring.result(), None
        except (SimulationError, MeasurementError) as error:
            failure = error

    stage("check and climb runs")

    # A failed climb run leaves the check run's own figures standing.
    check = measure_check(folder, vdd, placement.first_ref, free_hz, run, path)
    check.shifts = shifts
    middles = placement.first_ref + (np.arange(CHECK_PERIODS) + 0.5) * REF_PERIOD
    try:
        if failure:
            raise failure
        check.climb = blocks.climb(crossings, (run.crossings[0], run.crossings[-1]), middles)
        print(f"loop: the free-running ring climbs {check.climb[-1] / free_hz * 1e6:+.0f} ppm "
              f"from the probe to the last check period", file=sys.stderr)
    except (SimulationError, MeasurementError) as error:
        check.climb_failure = str(error)
    return check


def climb_run(folder, corner, coarse, fine, stop):
    """Port 1 crossings of the free-running ring over the check run, from the QVCO bench's deck.

    At fixed codes the ring's frequency climbs for tens of ns after start, as
    its bank nodes settle. The logic starts injection microseconds after the
    ring, long after the climb, but the check run starts it at 7 ns, so the
    model is given the climb that this run measures, to meet the same ring.
    """
    deck = qvco.loaded_deck(corner, "high", coarse, fine, stop=stop, raw="climb.raw",
                            steps_per_cycle=CLIMB_STEPS, title=f"QVCO climb, {corner}")
    spice.run(with_solver(deck), folder, "climb")
    waves = spice.read_raw(Path(folder) / "climb.raw")
    if waves["time"][-1] < 0.99 * stop:
        raise SimulationError(f"the climb run stopped at {waves['time'][-1]:.3g} s")
    return injection.zero_crossings(waves["time"], waves["v(p1p)"], waves["v(p1n)"])


def measure_check(folder, vdd, first_ref, free_hz, run, path):
    """Edge track, counts, corrections, lead and power of the check run.

    The edge track, and so the corrections and the model comparison, follow
    the rising differential crossings of port 1, which are the ring's own.
    The count and the lead are those of the outputs clk_i and clk_q.
    """
    raw = spice.read_raw(Path(folder) / RAW)
    waves = lock.vectors(raw, VECTORS + CHECK_VECTORS)
    t = raw["time"]
    enable = lock.enable_time(t, waves[f"v({ENABLES[0]})"], vdd)
    port = waves["v(xqclk.p1p)"] - waves["v(xqclk.p1n)"] + vdd / 2
    after, track, _ = lock.step_track(t, waves["v(ref_in)"], port, vdd, enable)
    if after.size < CHECK_PERIODS + 1 or abs(after[0] - first_ref) > 0.5e-9:
        raise MeasurementError("the check run does not hold its injected reference edges")
    after, track = after[:CHECK_PERIODS + 1], track[:CHECK_PERIODS + 1]
    i_edges = lock.rising_edges(t, waves["v(clk_i)"], vdd, "clk_i")
    q_edges = lock.rising_edges(t, waves["v(clk_q)"], vdd, "clk_q")
    counts = lock.cycle_counts(i_edges, after, lock.ring_period(i_edges, after[0], after[-1]))
    steps = lock.step_checks(track, STEP_EDGES, LEAST_PLACED)
    inside = (i_edges >= after[0]) & (i_edges <= after[-1])
    try:
        lead = lead_degrees(i_edges[inside], q_edges[(q_edges >= after[0]) & (q_edges <= after[-1])])
    except MeasurementError as error:
        print(f"loop: check run, no lead of I on Q ({error})", file=sys.stderr)
        lead = float("nan")
    power = lock.power_mw(t, waves["v(ref_in)"], -waves["i(vdd)"], vdd, enable, POWER_PERIODS)
    lines = block_power(raw, vdd, lock.power_window(t, waves["v(ref_in)"], vdd, enable,
                                                    POWER_PERIODS), power)

    counts_ok = bool(np.all(counts == RATIO))
    lead_ok = bool(abs(lead - lock.LEAD_DEGREES) <= lock.LEAD_TOLERANCE)
    steps_ok = all(check.right_sign for check in steps)
    for check in steps:
        if check.failure():
            print(f"loop: check run, {check.failure()}", file=sys.stderr)
    if not counts_ok:
        print(f"loop: check run, edge counts {counts.tolist()} against {RATIO}", file=sys.stderr)
    if not lead_ok:
        print(f"loop: check run, I leads Q by {lead:.1f} deg", file=sys.stderr)
    print(f"loop: check run, port 1 edge track {np.round(track * 1e12, 1).tolist()} ps, steps at "
          f"{list(STEP_EDGES)}, I leads Q by {lead:.1f} deg", file=sys.stderr)
    return Check(int(counts_ok and lead_ok and steps_ok), power, free_hz, run.pulse_delay,
                 run.late_delay, path, track, counts, steps, lead, lines)


# ------------------------------------------------------------------------------
# Injection strength at the check width
# ------------------------------------------------------------------------------

RING_CELLS = ["transformer", "qvco_core", "bank_coarse", "bank_fine", "inj_switch", "tank_buffer"]
PATH_CELLS = ["ref_buffer", "pulse_gen", "ref_delay", "bbpd"]


def free_ring(folder, corner, coarse, fine):
    """Frequency, crossing line and port 2 offset of the blocks bench's ring at the codes."""
    stop = BLOCKS.WARM_UP + BLOCKS.TUNING_WINDOW
    deck = (BLOCKS.header("loop bench, free-running ring, high mode", corner)
            + BLOCKS.netlist(RING_CELLS, parents=["qvco"])
            + "Vl vdl 0 {vdd}\n"
            + BLOCKS.level_drivers()
            + BLOCKS.ring_lines("high", [(0.0, coarse)], [(0.0, fine)])
            + BLOCKS.ring_control("high", "tuning.raw", stop,
                                  [f"v(p{port}{side})" for port in (1, 2) for side in "pn"]))
    spice.run(deck, folder, "tuning")
    waves = spice.read_raw(Path(folder) / "tuning.raw")
    if waves["time"][-1] < 0.99 * stop:
        raise SimulationError(f"the free-running ring stopped at {waves['time'][-1]:.3g} s")
    first = BLOCKS.port_crossings(waves, 1, BLOCKS.WARM_UP, stop)
    second = BLOCKS.port_crossings(waves, 2, BLOCKS.WARM_UP - 0.2e-9, stop)
    return blocks.ring_frequency(first), blocks.crossing_line(first), blocks.port2_offset(first, second)


def injection_run(folder, corner, coarse, fine, shifts, width, delay):
    """beta of one and of two ports at one width code, as the blocks bench measures it.

    The deck and the fit are those of the blocks bench's injection run, with
    its pulses at the given width alone, so the run is a quarter as long. The
    skew code is the one of shifts (port 2 pulse shift by code) that puts the
    port 2 pulse nearest port 2's crossing in this ring, and delay is the
    time from a reference edge to its port 1 pulse centre. Returns (beta of
    one port, beta of two ports, port 2 offset, frequency).
    """
    folder = Path(folder)
    frequency, (half, crossing), offset = free_ring(folder, corner, coarse, fine)
    skew, _ = blocks.residual_offset(offset, shifts)
    configs = BLOCKS.injection_configs([width])
    count = BLOCKS.skew_bits()
    period = RATIO / frequency
    aim = BLOCKS.WARM_UP + 1.5e-9
    first = crossing + half * round((aim - crossing) / half) - delay
    swing = BLOCKS.EDGE_SWING / frequency
    edges = [first + index * period + (swing if index % 2 == 0 else -swing)
             for index in range(-1, len(configs))]
    pulses = edges[1:]
    closing = pulses[-1] + period - 0.3e-9
    stop = closing + 0.05e-9
    enable = first - period / 2
    changes = [enable] + [edge + period / 2 for edge in pulses[:-1]]
    deck = (BLOCKS.header("loop bench, injection strength, high mode", corner)
            + BLOCKS.netlist(RING_CELLS + PATH_CELLS, parents=["qvco"])
            + BLOCKS.reference_path(BLOCKS.reference_pwl(edges, period), count)
            + BLOCKS.ring_lines("high", [(0.0, coarse)], [(0.0, fine)])
            + BLOCKS.logic_schedule("en1", [(0.0, 0), (enable, 1)])
            + BLOCKS.logic_schedule("en2", [(0.0, 0)] + [(time, int(config["ports"] == 2))
                                                         for time, config in zip(changes, configs)])
            + BLOCKS.code_schedule("w", [(0.0, width)], 2)
            + BLOCKS.code_schedule("s", [(0.0, skew)], count, signed=True)
            + BLOCKS.code_schedule("t", [(0.0, PRESET_TRIM)], 4)
            + BLOCKS.ring_control("high", "injection.raw", stop,
                                  ["v(p1p)", "v(p1n)", "v(ref_clk)", "v(g1)"]))
    spice.run(deck, folder, "injection")
    waves = spice.read_raw(folder / "injection.raw")
    t = waves["time"]
    if t[-1] < 0.99 * stop:
        raise SimulationError(f"the injection run stopped at {t[-1]:.3g} s")
    vdd = spice.corner_vdd(corner)
    ref_clk = blocks.first_edges_after(lock.rising_edges(t, waves["v(ref_clk)"], vdd, "ref_clk"),
                                       np.array(pulses) - 0.1e-9, 1.0e-9)
    centres = blocks.pulse_centres(t, waves["v(g1)"], ref_clk, BLOCKS.PULSE_WINDOW)
    crossings = BLOCKS.port_crossings(waves, 1, BLOCKS.WARM_UP)
    free = blocks.ring_frequency(crossings[(crossings > BLOCKS.WARM_UP + 0.3e-9)
                                           & (crossings < centres[0] - 0.2e-9)])
    errors, shifts = blocks.pulse_corrections(crossings, np.append(centres, closing), 0.5 / free)
    betas = {}
    for ports in (1, 2):
        pick = [index for index, config in enumerate(configs) if config["ports"] == ports]
        betas[ports], _ = blocks.fit_injection(errors[pick], shifts[pick])
    return betas[1], betas[2], offset, frequency


def blocks_params(corner, points, one, two, offset, shifts, width):
    """Model parameters as the blocks bench makes them, from this run's measurements.

    The tuning plane is the preset sweep's, and beta, measured at the check
    width alone, stands for every width code. The skew line is fitted
    through the measured port 2 shifts. Lock and the drift filter are not
    modelled here, so the late skew is left at zero.
    """
    codes = sorted(shifts)
    step, zero = blocks.code_step(codes, [shifts[code] for code in codes])
    tuning = [[band, code, frequency] for (band, code), frequency in sorted(points.items())]
    return dataclasses.replace(model.Params.default(True), corner=corner,
                               source=f"loop bench, {corner}, this run at width {width}",
                               tuning=tuning, beta_one=[one] * model.WIDTH_CODES,
                               beta_two=[two] * model.WIDTH_CODES, port2_offset=offset,
                               skew_zero=zero, skew_step=step, late_skew=[0.0] * model.WIDTH_CODES)


# ------------------------------------------------------------------------------
# Behavioural settling run
# ------------------------------------------------------------------------------

BEHAVIOURAL_IN = {"clk_ctl": "ctl_d", "por_n": "por_d", "bbpd_q": "bbpd_d", "div_clk": "div_d",
                  "csb": "high_d"}


def behavioural_logic():
    """The d_cosim instance of the behavioural deck, in the wrapper's vector order."""
    inputs = [BEHAVIOURAL_IN.get(name, "low_d") for name in LOGIC_IN]
    outputs = [f"{name}_d" for name in LOGIC_OUT]
    text = (f"alogic [{' '.join(inputs)}]\n+ [{' '.join(outputs)}] logic\n"
            '.model logic d_cosim simulation="ivlng" sim_args=["qclk_cosim.vvp"] delay=10p\n')
    if "inj_en1" in LOGIC_OUT and "inj_en2" in LOGIC_OUT:
        return text
    if "inj_en" not in LOGIC_OUT:
        raise SimulationError("the logic drives no injection enable")

    # a wrapper with one enable drives both ports
    return (text + "aenable1 inj_en_d inj_en1_d enable\naenable2 inj_en_d inj_en2_d enable\n"
            ".model enable d_buffer(rise_delay=1p fall_delay=1p)\n")


def behavioural_text(values, stop):
    """The behavioural deck with its parameters replaced by values."""
    text = (ROOT / "benches/behavioural/loop.sp").read_text()
    for name, value in values.items():
        text, count = re.subn(r"^(\.param %s\s*=\s*).*$" % name, lambda m: f"{m.group(1)}{value:.9g}",
                              text, flags=re.M)
        if count != 1:
            raise SimulationError(f"the behavioural deck has no single parameter {name}")
    text, count = re.subn(r"^tran .*$", f"tran {BEHAVIOURAL_STEP:.4g} {stop:.6g} 0 "
                          f"{BEHAVIOURAL_STEP:.4g} uic", text, flags=re.M)
    if count != 1:
        raise SimulationError("the behavioural deck has no single tran line")
    return text


def behavioural_defaults():
    """Numeric parameters of the behavioural deck as it stands."""
    text = (ROOT / "benches/behavioural/loop.sp").read_text()
    scale = {"g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    values = {}
    for name, number, unit in re.findall(r"^\.param (\w+)\s*=\s*([-+0-9.eE]+)(meg|[gkmunpf])?\s*$",
                                         text, re.M):
        values[name] = float(number) * scale.get(unit.lower(), 1.0)
    return values


def behavioural_vdd():
    values = behavioural_defaults()
    if "vdd" not in values:
        raise SimulationError("the behavioural deck sets no vdd")
    return values["vdd"]


def behavioural_probe(raw, vdd):
    t = raw["time"]
    names = ["v(ref_in)", "v(inj_en)", "v(g1)", "v(ref_late)", "v(p1p)", "v(div_clk)",
             "v(clk_ctl)", "v(por_n)"]
    waves = lock.vectors(raw, names)
    return start.free_run(t, waves["v(ref_in)"], waves["v(inj_en)"], waves["v(g1)"],
                          waves["v(ref_late)"], waves["v(p1p)"], np.zeros_like(t),
                          waves["v(div_clk)"], waves["v(clk_ctl)"], waves["v(por_n)"], vdd)


def settling_run(folder, values, coarse, fine):
    """The loop on the behavioural ring and dividers fitted at the corner.

    A probe with injection off gives the ring's crossings and the logic's
    enable. The reference is then placed for a start error of SETTLE_ERROR
    against the ring's drift, and moved again while the measured error falls
    under the least asked.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vdd = behavioural_vdd()
    values = dict(behavioural_defaults(), **values)
    compile_logic(folder, coarse, fine, True, dict(logic_presets(), PRESET_RUNNING=1))
    (folder / "logic.inc").write_text(behavioural_logic())
    values = dict(values, finepreset=fine, coarsepreset=coarse)

    # The trapezoidal rule turns the ring's phase by 2 atan(w h / 2) a step
    # instead of w h, so it runs slow by about (w h)^2 / 12 (30 ppm at
    # 6 GHz), and fring is raised by as much ahead of the probe.
    aim = values["fring"]
    values["fring"] = math.tan(math.pi * aim * BEHAVIOURAL_STEP) / (math.pi * BEHAVIOURAL_STEP)
    probe = dict(values, injection=0, tref=FIRST_EDGE)
    spice.run(behavioural_text(probe, 80e-9), folder, "probe")
    run = behavioural_probe(spice.read_raw(folder / RAW), vdd)
    print(f"loop: behavioural ring {fit.free_frequency(run.crossings) / 1e9:.5f} GHz for "
          f"{aim / 1e9:.5f} GHz", file=sys.stderr)
    edges = start.enable_edges(run)

    aim = SETTLE_ERROR
    for attempt in range(SETTLE_TRIES):
        placement = start.place(run, aim, RATIO, REF_PERIOD, EARLIEST_EDGE - FIRST_EDGE, edges)
        if attempt == 0:
            print(f"loop: behavioural bbpd balances with the crossing "
                  f"{placement.balance * 1e12:+.1f} ps off the pulse centre", file=sys.stderr)
        stop = placement.first_ref + (SETTLE_PERIODS + 2 * lock.PERIODS + 1) * REF_PERIOD
        deck = dict(values, injection=1, tref=FIRST_EDGE + placement.shift)
        spice.run(behavioural_text(deck, stop), folder, "settle")
        figures, failure = measure_settling(folder, vdd)
        error = figures.get("phase_error_ps")
        print(f"loop: settling run {attempt + 1}, aimed {placement.error * 1e12:+.1f} ps, start "
              f"error {error if error is None else round(error, 1)} ps", file=sys.stderr)
        if failure or SETTLE_BAND[0] <= abs(error) * 1e-12 <= SETTLE_BAND[1]:
            return figures, failure
        aim = max(aim + SETTLE_ERROR - np.sign(placement.error) * error * 1e-12, 5e-12)
    if not lock.start_error_ok(error):
        failure = MeasurementError(f"the start error stayed under {lock.MIN_START * 1e12:.0f} ps")
    return figures, failure


def measure_settling(folder, vdd):
    raw = spice.read_raw(Path(folder) / RAW)
    names = ["v(ref_in)", "v(clk_i)", "v(clk_q)", "v(inj_en)"] + FINE + COARSE
    waves = lock.vectors(raw, names)
    t = raw["time"]
    ref, clk_i = waves["v(ref_in)"], waves["v(clk_i)"]
    fine_bits = [waves[name] for name in FINE]
    enable = lock.enable_time(t, waves["v(inj_en)"], vdd)
    parts = lock.lock_parts(t, ref, clk_i, waves["v(clk_q)"], fine_bits, vdd, enable)
    last = lock.rising_edges(t, ref, vdd, "reference")[-1]
    figures = {"locked": parts.locked,
               "fine": int(lock.code_at(t, fine_bits, vdd, [last])[0])}
    for failure in parts.failures():
        print(f"loop: behavioural run not locked, {failure}", file=sys.stderr)
    try:
        figures["settle_ns"] = lock.settle_ns(t, ref, clk_i, vdd, enable)
        figures["phase_error_ps"] = lock.phase_error_ps(t, ref, clk_i, vdd, enable)
    except MeasurementError as error:
        return figures, error
    return figures, None


# ------------------------------------------------------------------------------
# Two-run form
# ------------------------------------------------------------------------------

def two_runs(folder, corner):
    """Preset sweep, check run on transistors, model fit and behavioural settling run."""
    coarse, fine, qvco_hz, points = preset_sweep(corner, folder / "preset")
    check = check_run(folder / "check", corner, coarse, fine)
    print(f"loop: free-running ring {check.free_hz / 1e9:.5f} GHz in the loop against "
          f"{qvco_hz / 1e9:.5f} GHz in the QVCO bench at coarse {coarse}, fine {fine} "
          f"({(check.free_hz / qvco_hz - 1) * 1e6:+.0f} ppm)", file=sys.stderr)
    results = {"check_locked": check.locked, "power_mw": check.power_mw, **check.power_lines,
               "check_lead_deg": check.lead_deg,
               "free_loop_ghz": check.free_hz / 1e9, "free_qvco_ghz": qvco_hz / 1e9,
               "free_offset_ppm": (check.free_hz / qvco_hz - 1) * 1e6}

    # The model, with parameters measured as the blocks bench measures them,
    # is held to both steps. The beta fitted to the first step is printed
    # alone. A comparison that cannot be made leaves its row unprinted, which
    # fails the row, and the other figures stand. Only a failed simulation, or
    # a lock that no run decides, fails the bench.
    detuning = check.free_hz - RATIO / REF_PERIOD
    moves = check.track[1:] - check.track[1]
    steps = [(edge - 1, STEP_SIZE if number % 2 == 0 else -STEP_SIZE)
             for number, edge in enumerate(STEP_EDGES)]
    first, second = STEP_EDGES[0] - 1, STEP_EDGES[1] - 1
    try:
        if check.climb_failure:
            raise MeasurementError(f"no climb of the ring for the model ({check.climb_failure})")
        one, two, offset, _ = injection_run(folder / "strength", corner, coarse, fine, check.shifts,
                                            PRESET_WIDTH, check.pulse_delay)
        stage("injection run")
        results["beta_blocks"] = two
        params = blocks_params(corner, points, one, two, offset, check.shifts, PRESET_WIDTH)
        error_pct, response = fit.model_error_pct(moves, steps, (first, moves.size), params,
                                                  detuning, PRESET_WIDTH, climb=check.climb)
        print(f"loop: model on the blocks parameters at width {PRESET_WIDTH} (beta {one:.3f} one "
              f"port, {two:.3f} two, port 2 offset {offset * 1e12:+.1f} ps); edge moves "
              f"{np.round(moves * 1e12, 1).tolist()} ps on transistors, "
              f"{np.round(response * 1e12, 1).tolist()} ps in the model", file=sys.stderr)
        results["model_error_pct"] = error_pct
    except (MeasurementError, model.ModelError) as error:
        print(f"loop: model_error_pct not printed: {error}", file=sys.stderr)
    try:
        beta = fit.fit_beta(moves, steps, (first, second), points, corner, detuning, PRESET_WIDTH,
                            climb=check.climb)
        fitted, response = fit.model_error_pct(moves, steps, (second, moves.size),
                                               fit.model_params(points, beta, corner), detuning,
                                               PRESET_WIDTH, climb=check.climb)
        print(f"loop: beta {beta:.3f} fitted to the first step leaves {fitted:.2f} % on the "
              f"second, model moves {np.round(response * 1e12, 1).tolist()} ps", file=sys.stderr)
        results["beta_fit"] = beta
    except (MeasurementError, model.ModelError) as error:
        print(f"loop: beta_fit not printed: {error}", file=sys.stderr)
    # The behavioural ring takes its beta from the first step, the response to
    # a 20 ps error.
    try:
        ring_beta = fit.fit_ring_beta(moves, steps, (first, second), check.free_hz)
    except MeasurementError as error:
        return unsettled(results, check, f"behavioural ring: {error}, so no settling run")
    ring = fit.ring_moves(ring_beta, steps, moves.size, check.free_hz)
    print(f"loop: behavioural ring beta {ring_beta:.3f} from the first step, moves "
          f"{np.round(ring * 1e12, 1).tolist()} ps", file=sys.stderr)
    results["beta"] = ring_beta

    # behavioural settling run
    if check.divider_path is None:
        return unsettled(results, check, "no divider path from the check probe, so no settling run")
    plane = fit.model_params(points, ring_beta, corner)
    values = {"fring": check.free_hz, "finegain": fit.fine_gain(points, coarse, fine),
              "coarsegain": plane.coarse_gain(coarse, fine),
              "beta": ring_beta, "tpulse": check.pulse_delay, "tlate": check.late_delay,
              "tdiv": check.divider_path + 2 / check.free_hz}
    print("loop: behavioural ring " + ", ".join(f"{name} {value:.6g}" for name, value in values.items()),
          file=sys.stderr)
    settled, failure = settling_run(folder / "settle", values, coarse, fine)
    stage("settling run")
    results["settle_locked"] = settled.get("locked", 0)
    for name, label in (("settle_ns", "settle_ns"), ("phase_error_ps", "settle_start_error_ps"),
                        ("fine", "settle_fine")):
        if name in settled:
            results[label] = settled[name]
    results["locked"] = int(check.locked and not failure and settled.get("locked", 0) == 1)
    if failure and check.locked and settled.get("locked", 0) == 1:
        return results, f"settling run: {failure}"
    if failure:
        print(f"loop: settling run, {failure}", file=sys.stderr)
    return results, None


def unsettled(results, check, reason):
    """Results without a settling run: not locked if the check run failed, else undecided."""
    results["settle_locked"] = 0
    if check.locked:
        return results, reason
    results["locked"] = 0
    print(f"loop: {reason}; the check run already fails the lock", file=sys.stderr)
    return results, None


# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

def print_figures(figures, names):
    for name in names:
        if name in figures:
            value = figures[name]
            print(f"{name} = {value}" if isinstance(value, (int, np.integer))
                  else f"{name} = {value:.4f}")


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
    mode = parser.add_mutually_exclusive_group()
    mode.add_argument("--whole", action="store_true",
                      help="run the whole loop on transistors with the logic")
    mode.add_argument("--behavioural", action="store_true",
                      help="run the behavioural loop alone, with the parameters of its deck")
    parser.add_argument("--folder", help="run folder for hand runs (signoff sets SIGNOFF_DIR)")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--plot", help="write the lock transient of a whole run to this PNG")
    parser.add_argument("--divider-offset", type=int, default=0, metavar="STATES",
                        help="start the whole run this many divider states off its lock point")
    parser.add_argument("--workers", type=int, default=PRESET_WORKERS,
                        help=f"simulations at once (default {PRESET_WORKERS})")
    args = parser.parse_args()
    if args.divider_offset and not args.whole:
        parser.error("--divider-offset needs --whole")
    if args.workers < 1:
        parser.error("--workers must be 1 or more")
    WORKERS[0] = args.workers

    folder = os.environ.get("SIGNOFF_DIR") or args.folder
    if not folder:
        print("loop: no run folder, set SIGNOFF_DIR or give --folder", file=sys.stderr)
        return 2
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    try:
        return run_bench(args, folder)
    finally:
        used = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"loop: {(used.ru_utime + used.ru_stime) / 60:.1f} CPU minutes in simulations",
              file=sys.stderr)


def run_bench(args, folder):
    try:
        if args.whole:
            return whole_run(folder, args.corner, args.plot, args.divider_offset)
        if args.behavioural:
            figures, failure = settling_run(folder, {}, 29, 29)
            print_figures(figures, ("locked", "settle_ns", "phase_error_ps", "fine"))
        else:
            figures, failure = two_runs(folder, args.corner)
            print_figures(figures, ("locked", "power_mw", "model_error_pct", "check_locked",
                                    "check_lead_deg", "beta", "beta_fit", "beta_blocks",
                                    "free_loop_ghz", "free_qvco_ghz", "free_offset_ppm",
                                    "settle_locked", "settle_ns", "settle_start_error_ps",
                                    "settle_fine") + POWER_NAMES)
    except (SimulationError, MeasurementError) as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1
    if failure:
        print(f"loop: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
