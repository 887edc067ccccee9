#!/usr/bin/env python3
# ==============================================================================
# blocks.py  Block figures of one corner and the model they set
# ==============================================================================

import argparse
import dataclasses
import math
import os
import re
import subprocess
import sys
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from qclk import blocks, measure, model, qvco, spice   # noqa: E402
from qclk.measure import MeasurementError              # noqa: E402
from qclk.spice import SimulationError                 # noqa: E402

FREF_HZ = model.FREF_HZ
PERIOD = 1 / FREF_HZ
MODES = {"high": True, "low": False}

# Ring runs take 40 steps a cycle, as the transistor loop run does, because
# the ring's simulated frequency moves with the step.
STEPS_PER_CYCLE = 40

REF_EDGE = 166e-12          # 0 to 100 % of a 100 ps (20 to 80 %) edge
REF_SOURCE_OHM = 50
PORT_SOURCE_OHM = 25
CODE_EDGE = 50e-12
PULSE_WINDOW = 1.5e-9
TIMING_STEP = 20e-12
WARM_UP = 5e-9

# Tuning runs: code pairs as offsets from the middle, the first being that of
# the injection run, and the window read after the warm-up
TUNING_POINTS = ((0, 0), (0, 16), (8, 0))
TUNING_WINDOW = 1.5e-9

# Injection run: the reference edges alternate by this share of a ring cycle
# either side of their places, so that successive pulses meet the ring on
# either side of its lock point, close enough for the correction to be linear.
EDGE_SWING = 0.012
PULSES_PER_CONFIG = 2

# Drift sizes in fine codes (peak) at which the drift filter's bandwidth is read
DRIFT_CODES = (0.25, 0.5, 1.0)


class BenchError(RuntimeError):
    pass


ERRORS = (SimulationError, MeasurementError, BenchError, model.ModelError)


# ------------------------------------------------------------------------------
# Netlist pieces
# ------------------------------------------------------------------------------

def subckt_ports(cell):
    """Port names of a cell, from the run's netlist or the project's file."""
    if cell in ("qvco", "qclk"):
        text = (ROOT / "circuits" / f"{cell}.sp").read_text()
    else:
        text = spice.cell_netlist([cell])
    joined = re.sub(r"\n\+", " ", text)
    match = re.search(rf"^\s*\.subckt\s+{cell}\s+([^\n]*)$", joined, re.M | re.I)
    if not match:
        raise BenchError(f"subcircuit {cell} is not in the netlist")
    return [name.lower() for name in match.group(1).split() if "=" not in name]


def instance(name, cell, nets):
    """An instance line whose nets are looked up by port name."""
    ports = subckt_ports(cell)
    missing = [port for port in ports if port not in nets]
    if missing:
        raise BenchError(f"no net for port(s) {', '.join(missing)} of {cell}")
    return f"{name} " + " ".join(nets[port] for port in ports) + f" {cell}\n"


def skew_bits():
    """Number of skew bits that pulse_gen has (s0, s1, ...)."""
    ports = subckt_ports("pulse_gen")
    count = sum(1 for port in ports if re.fullmatch(r"s\d", port))
    if count == 0:
        raise BenchError("pulse_gen has no skew pins")
    return count


def logic_schedule(net, changes, supply="vdl"):
    """A logic net from a PWL source through a kit inverter.

    changes is a list of (time, level), the first at time 0. The source
    drives the inverter's input, so it carries the inverted level. A level
    that never changes comes from the shared driver of that level.
    """
    if len(changes) == 1:
        return f"R_{net} {net} level{changes[0][1]} 1\n"
    points = []
    level_before = None
    for time, level in changes:
        drive = "0" if level else "{vdd}"
        if level_before is None:
            points.append(f"0 {drive}")
        elif level != level_before:
            before = "0" if level_before else "{vdd}"
            points.append(f"{time:.6g} {before} {time + CODE_EDGE:.6g} {drive}")
        level_before = level
    return (f"V_{net} n_{net} 0 pwl({' '.join(points)})\n"
            f"XI_{net} {net} n_{net} {supply} 0 sg13g2_inv_1\n")


def level_drivers(supply="vdl"):
    """One kit inverter for each logic level, shared by the static code bits."""
    return ("V_level1 n_level1 0 0\n"
            f"XI_level1 level1 n_level1 {supply} 0 sg13g2_inv_1\n"
            "V_level0 n_level0 0 {vdd}\n"
            f"XI_level0 level0 n_level0 {supply} 0 sg13g2_inv_1\n")


def code_schedule(prefix, changes, count, signed=False):
    """Logic sources for the bits of a code that changes at given times."""
    lines = []
    for bit in range(count):
        steps = []
        for time, value in changes:
            word = value & ((1 << count) - 1) if signed else value
            steps.append((time, (word >> bit) & 1))
        lines.append(logic_schedule(f"{prefix}{bit}", steps))
    return "".join(lines)


def reference_pwl(edges, period=PERIOD):
    """The reference through 50 ohm, rising with its 50 % point at each edge.

    Each high phase lasts half a period. Times are rounded to 1 ps, because
    breakpoints between the steps of a ps grid have stopped runs.
    """
    points = ["0 0"]
    for edge in edges:
        rise = round((edge - REF_EDGE / 2) * 1e12) * 1e-12
        fall = round((edge + period / 2 - REF_EDGE / 2) * 1e12) * 1e-12
        points.append(f"{rise:.6g} 0 {rise + REF_EDGE:.6g} {{vdd}} "
                      f"{fall:.6g} {{vdd}} {fall + REF_EDGE:.6g} 0")
    return (f"Vref ref_src 0 pwl({' '.join(points)})\n"
            f"Rref ref_src ref_in {REF_SOURCE_OHM}\n")


def header(title, corner):
    return (f"{title}\n"
            "* " + "=" * 78 + "\n"
            f"* {title}, {corner}\n"
            "* " + "=" * 78 + "\n\n"
            + spice.corner_header(corner)
            + ".include sg13g2_stdcell.spice\n")


def netlist(cells, parents=()):
    text = spice.cell_netlist(cells)
    for parent in parents:
        text += f".include {ROOT / 'circuits' / (parent + '.sp')}\n"
    return text + "\n.option method=trap\n\n"


def reference_path(stimulus, skew_count):
    """ref_buffer, pulse_gen and ref_delay with the loads they see in qclk."""
    nets = dict(ref_clk="ref_clk", en1="en1", en2="en2", w0="w0", w1="w1",
                g1="g1", g2="g2", vdd="vds", vss="0")
    for bit in range(skew_count):
        nets[f"s{bit}"] = f"s{bit}"
    late = dict(ref_clk="ref_clk", w0="w0", w1="w1", t0="t0", t1="t1", t2="t2", t3="t3",
                mode_high="vds", ref_late="ref_late", vdd="vds", vss="0")
    detector = dict(d="level0", clk="ref_late", q="late_q", vdd="vds", vss="0")
    return ("Vr vdr 0 {vdd}\nVs vds 0 {vdd}\nVl vdl 0 {vdd}\n"
            + level_drivers()
            + stimulus
            + instance("Xrb", "ref_buffer", dict(ref_in="ref_in", ref_clk="ref_clk",
                                                 clk_ctl="clk_ctl", vdd="vdr", vss="0"))
            + "XWREF ref_clk 0 cparasitic c=15f\n"
            + instance("Xpg", "pulse_gen", nets)
            + instance("Xrd", "ref_delay", late)
            + "XWLATE ref_late 0 cparasitic c=8f\n"
            + instance("Xpd", "bbpd", detector))


# ------------------------------------------------------------------------------
# Timing run: pulse centres, ref_late and the skew steps
# ------------------------------------------------------------------------------

def timing_schedule(width, skew_count):
    """Code sets, one a reference period: widths, trim ends, five skew codes."""
    low, high = -(1 << (skew_count - 1)), (1 << (skew_count - 1)) - 1
    rows = [dict(width=width, skew=0, trim=8, label="warm")]
    rows += [dict(width=code, skew=0, trim=8, label="width") for code in range(4)]
    rows += [dict(width=width, skew=0, trim=trim, label="trim") for trim in (0, 15)]
    rows += [dict(width=width, skew=code, trim=8, label="skew")
             for code in sorted({low, low // 2, 0, high // 2, high})]
    return rows


def timing_deck(corner, rows, skew_count):
    first = 1.0e-9
    edges = [first + index * PERIOD for index in range(len(rows))]
    stop = edges[-1] + PERIOD / 2
    changes = [first - PERIOD / 2] + [edge + PERIOD / 2 for edge in edges[:-1]]
    changes[0] = 0.0
    lines = [header("blocks bench, reference path timing", corner),
             netlist(["ref_buffer", "pulse_gen", "inj_switch", "ref_delay", "bbpd"]),
             reference_path(reference_pwl(edges), skew_count),
             logic_schedule("en1", [(0.0, 1)]),
             logic_schedule("en2", [(0.0, 1)]),
             code_schedule("w", [(t, row["width"]) for t, row in zip(changes, rows)], 2),
             code_schedule("s", [(t, row["skew"]) for t, row in zip(changes, rows)],
                           skew_count, signed=True),
             code_schedule("t", [(t, row["trim"]) for t, row in zip(changes, rows)], 4)]

    # switches across quiet ports at the ring's rest level
    lines.append("Vcm cm 0 0.6\n")
    for port in (1, 2):
        lines.append(instance(f"Xsw{port}", "inj_switch",
                              dict(p=f"p{port}", n=f"n{port}", g=f"g{port}", vdd="vds", vss="0"))
                     + f"L{port}p p{port} cm 0.5n\nL{port}n n{port} cm 0.5n\n"
                     f"C{port} p{port} n{port} 0.7p\nR{port} p{port} n{port} 415\n")
    lines.append(f"\n.control\ntran 1p {stop:.6g} 0 {TIMING_STEP:.3g}\n"
                 "write timing.raw v(ref_in) v(ref_clk) v(g1) v(g2) v(ref_late)\n"
                 ".endc\n.end\n")
    return "".join(lines), edges


def timing_run(corner, folder, width, rows=None, name="timing"):
    """Pulse and ref_late delays, trim step and skew shifts, one row a period.

    rows defaults to timing_schedule; any other list must start with a warm
    period. The skew step comes from a line through the measured shifts.
    """
    count = skew_bits()
    rows = rows or timing_schedule(width, count)
    deck, edges = timing_deck(corner, rows, count)
    spice.run(deck, folder, name)
    waves = spice.read_raw(folder / "timing.raw")
    t = waves["time"]
    if t[-1] < edges[-1] + 0.99 * PERIOD / 2:
        raise SimulationError(f"timing run stopped at {t[-1]:.3g} s")
    vdd = spice.corner_vdd(corner)
    ref_in = blocks.first_edges_after(measure.crossings(t, waves["v(ref_in)"], vdd / 2, "rise"),
                                      np.array(edges) - 0.2e-9, 0.4e-9)
    ref_clk = blocks.first_edges_after(measure.crossings(t, waves["v(ref_clk)"], vdd / 2, "rise"),
                                       ref_in, 1.0e-9)
    g1 = blocks.pulse_centres(t, waves["v(g1)"], ref_clk, PULSE_WINDOW)
    g2 = blocks.pulse_centres(t, waves["v(g2)"], ref_clk, PULSE_WINDOW)
    late = blocks.first_edges_after(measure.crossings(t, waves["v(ref_late)"], vdd / 2, "rise"),
                                    ref_clk, PERIOD / 2 - 0.2e-9)
    pulse = g1 - ref_in
    after = late - ref_in
    result = dict(pulse={}, late={}, shifts={}, from_edge={})
    trims = {}
    for index, row in enumerate(rows):
        if row["label"] == "width":
            result["pulse"][row["width"]] = float(pulse[index])
            result["from_edge"][row["width"]] = float(g1[index] - edges[index])
            result["late"][row["width"]] = float(after[index])
        elif row["label"] == "trim":
            trims[row["trim"]] = float(after[index])
        elif row["label"] == "skew":
            result["shifts"][row["skew"]] = float(g2[index] - g1[index])
    if trims:
        result["trim_step"] = (trims[15] - trims[0]) / 15
        if result["trim_step"] <= 0:
            raise MeasurementError("the trim code does not delay ref_late")
    codes = sorted(result["shifts"])
    if len(codes) > 1:
        result["skew_step"], result["skew_zero"] = blocks.code_step(
            codes, [result["shifts"][code] for code in codes])
        if result["skew_step"] <= 0:
            raise MeasurementError("the skew code does not delay the port 2 pulse")
    return result


def skew_candidates(timing, offset, spread=1):
    """Skew codes around the one that the fitted step puts on offset."""
    count = skew_bits()
    low, high = -(1 << (count - 1)), (1 << (count - 1)) - 1
    centre = round((offset - timing["skew_zero"]) / timing["skew_step"])
    return [code for code in range(centre - spread, centre + spread + 1) if low <= code <= high]


# ------------------------------------------------------------------------------
# Ring runs
# ------------------------------------------------------------------------------

TIMER_NODE = "xbias.timer"

QVCO_NETS = dict(mode_high="mode_high", osc_en="osc_en", ib="ib0", vdd="vdq", vss="0",
                 g1="g1", g2="g2")
for _port in range(1, 5):
    QVCO_NETS[f"p{_port}p"] = f"p{_port}p"
    QVCO_NETS[f"p{_port}n"] = f"p{_port}n"
for _bit in range(6):
    QVCO_NETS[f"c{_bit}"] = f"c{_bit}"
    QVCO_NETS[f"f{_bit}"] = f"f{_bit}"


def bias_lines(levels=None):
    """The bias cell as in qclk, on a supply of its own, enabled from the start.

    Its power-on timer starts settled at the rail, where it stands long
    before the logic enables injection. Charged from below, it lifts the
    core's PMOS gate line as it reaches the rail, and every output sags for
    tens of ns. levels holds start voltages of the cell's nodes for a run
    without an operating point (uic).
    """
    nets = dict(en="bias_en", por_n="por_n", vdd="vdi", vss="0",
                **{f"ib{index}": f"ib{index}" for index in range(12)})
    lines = ["Vi vdi 0 {vdd}\n",
             instance("Xbias", "bias", nets),
             "XWPOR por_n 0 cparasitic c=10f\n",
             logic_schedule("bias_en", [(0.0, 1)])]
    if levels:
        lines += [f".ic v({node})={value:.6g}\n" for node, value in sorted(levels.items())]
    else:
        lines.append(f".ic v({TIMER_NODE})={{vdd}}\n")
    return "".join(lines)


def bias_levels(path):
    """Voltages of the bias cell's own nodes in an operating point raw file."""
    waves = spice.read_raw(path)
    levels = {}
    for name, values in waves.items():
        match = re.fullmatch(r"v\((xbias\.\w+)\)", name)
        if match:
            levels[match.group(1)] = float(values[0])
    if TIMER_NODE not in levels:
        raise SimulationError(f"{path} holds no level of {TIMER_NODE}")
    return levels


def ring_lines(mode, coarse_changes, fine_changes, kick_amplitude=2e-3):
    """The QVCO and its tank buffers on the bias cell, their loads in qclk, codes and a kick.

    The kick is a decaying current burst in the start-up pattern of the mode,
    so the ring starts in the rotation in which port 3 lags port 1.
    """
    nets = dict(QVCO_NETS, ib="ib0")
    lines = ["Vq vdq 0 {vdd}\nVb vdb 0 {vdd}\n",
             bias_lines(),
             instance("Xqvco", "qvco", nets),
             code_schedule("c", coarse_changes, 6),
             code_schedule("f", fine_changes, 6),
             logic_schedule("mode_high", [(0.0, int(MODES[mode]))]),
             logic_schedule("osc_en", [(0.0, 1)])]
    for port in range(1, 5):
        nets = dict(inp=f"p{port}p", inn=f"p{port}n", outp=f"b{port}p", outn=f"b{port}n",
                    ib=f"ib{port}", vdd="vdb", vss="0")
        # the converters and divider input of qclk, and 50 um of wire
        lines.append(instance(f"Xtb{port}", "tank_buffer", nets)
                     + f"XLb{port}p b{port}p 0 cparasitic c=37f\n"
                     f"XLb{port}n b{port}n 0 cparasitic c=37f\n")
    frequency = qvco.NOMINAL_HZ[mode]
    for port, phase in enumerate(qvco.MODE_PHASES[mode], start=1):
        lines.append(f"Ik{port} p{port}n p{port}p sin(0 {kick_amplitude:.4g} {frequency:.6g} 0"
                     f" 2e9 {90 + phase:.2f})\n")
    return "".join(lines)


def ring_control(mode, raw, stop, vectors, start="", before=""):
    step = 1 / (qvco.NOMINAL_HZ[mode] * STEPS_PER_CYCLE)
    return (f"\n.control\n{before}tran {step:.4g} {stop:.6g} 0 {step:.4g} {start}\n"
            f"write {raw} {' '.join(vectors)}\n.endc\n.end\n")


def port_crossings(waves, port, start=None, stop=None):
    t = waves["time"]
    p, n = waves[f"v(p{port}p)"], waves[f"v(p{port}n)"]
    found = measure.crossings(t, p - n, 0.0, "both")
    if start is not None:
        found = found[found > start]
    if stop is not None:
        found = found[found < stop]
    return found


def tuning_run(corner, mode, folder, middle=32):
    """Free-running frequency at a few code pairs, port 2 offset and port levels.

    Every code pair has its own run, because an open bank switch takes tens
    of ns to reach its bias after a code change and pulls the ring meanwhile.
    The first pair also gives the port 2 offset, port 1's levels and the
    bias cell's operating point.
    """
    points = []
    for index, (coarse, fine) in enumerate(TUNING_POINTS):
        coarse, fine = middle + coarse, middle + fine
        stop = WARM_UP + TUNING_WINDOW
        deck = (header(f"blocks bench, free-running ring, {mode} mode", corner)
                + netlist(["bias", "transformer", "qvco_core", "bank_coarse", "bank_fine",
                           "inj_switch", "tank_buffer"], parents=["qvco"])
                + "Vl vdl 0 {vdd}\n"
                + level_drivers()
                + ring_lines(mode, [(0.0, coarse)], [(0.0, fine)])
                + ring_control(mode, "tuning.raw", stop,
                               [f"v(p{p}{s})" for p in (1, 2) for s in "pn"],
                               before="op\nwrite bias_op.raw\n" if index == 0 else ""))
        spice.run(deck, folder, f"tuning_{mode}_{index}")
        waves = spice.read_raw(folder / "tuning.raw")
        if waves["time"][-1] < 0.99 * stop:
            raise SimulationError(f"tuning run stopped at {waves['time'][-1]:.3g} s")
        points.append([coarse, fine,
                       blocks.ring_frequency(port_crossings(waves, 1, WARM_UP, stop))])
        if index == 0:
            line = blocks.crossing_line(port_crossings(waves, 1, WARM_UP, stop))
            offset = blocks.port2_offset(port_crossings(waves, 1, WARM_UP, stop),
                                         port_crossings(waves, 2, WARM_UP - 0.2e-9, stop))
            t = waves["time"]
            keep = t > WARM_UP
            difference = waves["v(p1p)"][keep] - waves["v(p1n)"][keep]
            common = 0.5 * (waves["v(p1p)"][keep] + waves["v(p1n)"][keep])
            levels = bias_levels(folder / "bias_op.raw")
    return dict(points=points, port2_offset=offset, swing=0.5 * float(np.ptp(difference)),
                common=float(np.mean(common)), line=line, bias=levels)


def injection_configs(width_codes=range(4)):
    configs = []
    for width in width_codes:
        for ports in (2, 1):
            configs += [dict(width=width, ports=ports)] * PULSES_PER_CONFIG
    return configs


def injection_run(corner, mode, folder, coarse, fine, skew, frequency, line, delay,
                  widths=range(4), probe=False):
    """Ring with the real reference path, one pulse a period, codes per pulse.

    The reference runs at 1/N of the ring's free-running frequency at these
    codes (frequency, from the tuning run), so the ring stays near lock while
    the edges alternate either side of their places. The first pulse is put
    on the crossing that the tuning run's crossing line (half period, first
    crossing) foresees, delay being the time from a reference edge to its
    port 1 pulse centre. Returns each pulse's error and crossing shift with
    its configuration, the free-running frequency before the first pulse and
    the port 2 pulse shift. widths are the width codes that are injected.

    A probe run stops after the first pulse and returns its error alone. Up
    to that pulse its deck is the full run's, so the error shows how far the
    pulse lands from its aim.
    """
    configs = injection_configs(widths)[:1 if probe else None]
    count = skew_bits()
    period = model.RATIO[MODES[mode]] / frequency
    half, crossing = line
    aim = WARM_UP + 1.5e-9
    first = crossing + half * round((aim - crossing) / half) - delay
    swing = EDGE_SWING / frequency
    edges = [first + index * period + (swing if index % 2 == 0 else -swing)
             for index in range(-1, len(configs))]
    pulses = edges[1:]
    closing = pulses[-1] + period - 0.3e-9
    stop = pulses[0] + delay + 0.2e-9 if probe else closing + 0.05e-9
    enable = first - period / 2
    changes = [enable] + [edge + period / 2 for edge in pulses[:-1]]
    deck = (header(f"blocks bench, injection strength, {mode} mode", corner)
            + netlist(["bias", "transformer", "qvco_core", "bank_coarse", "bank_fine",
                       "inj_switch", "tank_buffer", "ref_buffer", "pulse_gen", "ref_delay", "bbpd"],
                      parents=["qvco"])
            + reference_path(reference_pwl(edges, period), count)
            + ring_lines(mode, [(0.0, coarse)], [(0.0, fine)])
            + logic_schedule("en1", [(0.0, 0), (enable, 1)])
            + logic_schedule("en2", [(0.0, 0)] + [(time, int(config["ports"] == 2))
                                                  for time, config in zip(changes, configs)])
            + code_schedule("w", [(0.0, configs[0]["width"])]
                            + [(time, config["width"]) for time, config in
                               zip(changes[1:], configs[1:])], 2)
            + code_schedule("s", [(0.0, skew)], count, signed=True)
            + code_schedule("t", [(0.0, 8)], 4)
            + ring_control(mode, "injection.raw", stop,
                           ["v(p1p)", "v(p1n)", "v(g1)", "v(g2)", "v(ref_clk)"]))
    spice.run(deck, folder, f"injection_{mode}{'_probe' * probe}")
    waves = spice.read_raw(folder / "injection.raw")
    t = waves["time"]
    if t[-1] < 0.99 * stop:
        raise SimulationError(f"injection run stopped at {t[-1]:.3g} s")
    vdd = spice.corner_vdd(corner)
    ref_clk = blocks.first_edges_after(measure.crossings(t, waves["v(ref_clk)"], vdd / 2, "rise"),
                                       np.array(pulses) - 0.1e-9, 1.0e-9)
    crossings = port_crossings(waves, 1, WARM_UP)
    if probe:
        centre = blocks.pulse_centres(t, waves["v(g1)"], ref_clk, t[-1] - ref_clk[0] - 1e-13)[0]
        return blocks.phase_at(crossings, centre)
    centres = blocks.pulse_centres(t, waves["v(g1)"], ref_clk, PULSE_WINDOW)
    free = blocks.ring_frequency(crossings[(crossings > WARM_UP + 0.3e-9)
                                           & (crossings < centres[0] - 0.2e-9)])
    errors, shifts = blocks.pulse_corrections(crossings, np.append(centres, closing),
                                              0.5 / free)
    both = [index for index, config in enumerate(configs) if config["ports"] == 2]
    second = blocks.pulse_centres(t, waves["v(g2)"], ref_clk[both], PULSE_WINDOW)
    skew_shift = float(np.median(second - centres[both]))
    return dict(configs=configs, errors=errors, shifts=shifts, free=free,
                skew_shift=skew_shift)


def strengths(run):
    """beta per injected width code, one and two ports, from the pulses of each.

    A configuration whose fit fails gets None, and its reason is listed.
    """
    table = {1: {}, 2: {}}
    failures = []
    for width in sorted({config["width"] for config in run["configs"]}):
        for ports in (1, 2):
            pick = [index for index, config in enumerate(run["configs"])
                    if config["width"] == width and config["ports"] == ports]
            try:
                beta, _ = blocks.fit_injection(run["errors"][pick], run["shifts"][pick])
            except MeasurementError as error:
                beta = None
                failures.append(f"width {width}, {ports} port(s): {error}")
            table[ports][width] = beta
    return table, failures


# ------------------------------------------------------------------------------
# Divider run: delay from a port crossing to the divided edge
# ------------------------------------------------------------------------------

def port_sources(port, frequency, swing, common, phase=0.0):
    """A ring port's waveform from sine sources through the port's source impedance."""
    lines = ""
    for side, sign in (("p", 1), ("n", -1)):
        lines += (f"Vs{port}{side} s{port}{side} 0 sin({common:.4g} {sign * swing / 2:.4g} "
                  f"{frequency:.8g} 0 0 {phase:.1f})\n"
                  f"Rs{port}{side} s{port}{side} p{port}{side} {PORT_SOURCE_OHM}\n")
    return lines


def divider_run(corner, mode, folder, frequency, swing, common, levels, stop=17e-9,
                settle=5e-9):
    """Buffers of ports 1 and 3 with the divider path and its dummy load, on the bias cell.

    The ports are driven by port 1's own waveform, port 3 a quarter cycle
    later. The run starts from levels of the bias cell's nodes and zero
    elsewhere (uic), because the divider's latches leave the operating point
    search without a solution and its pseudo-transient hung. The divided
    edges after settle are read. A run that stopped at 13.5 ns read the
    delay 1.1 ps earlier, because the divider is still settling.
    """
    mode_high = int(MODES[mode])
    buffer_nets = {port: dict(inp=f"p{port}p", inn=f"p{port}n", outp=f"b{port}p",
                              outn=f"b{port}n", ib=f"ib{port}", vdd="vdb", vss="0")
                   for port in (1, 3)}
    deck = (header(f"blocks bench, divider delay, {mode} mode", corner)
            + netlist(["bias", "tank_buffer", "cml_div2", "cml_div2_load", "cml2cmos", "tspc_div",
                       "freq_counter", "bbpd"])
            + "Vb vdb 0 {vdd}\nVd vdd_d 0 {vdd}\nVl vdl 0 {vdd}\n"
            + level_drivers()
            + bias_lines(levels)
            + port_sources(1, frequency, swing, common)
            + port_sources(3, frequency, swing, common, phase=-90.0)
            + instance("Xtb1", "tank_buffer", buffer_nets[1])
            + instance("Xtb3", "tank_buffer", buffer_nets[3])
            + instance("Xdivl3", "cml_div2_load", dict(inp="b3p", inn="b3n", ib="ib6",
                                                       vdd="vdd_d", vss="0"))
            # the converters of port 3 (live and idle inputs) and 50 um of wire
            + "XLb3p b3p 0 cparasitic c=25.7f\nXLb3n b3n 0 cparasitic c=25.7f\n"
            + instance("Xdiv", "cml_div2", dict(inp="b1p", inn="b1n", flip="0", outp="h1p",
                                                outn="h1n", ib="ib5", vdd="vdd_d", vss="0"))
            + instance("Xci", "cml2cmos", dict(inp="b1p", inn="b1n", swap="0", out="ci",
                                               vdd="vdd_d", vss="0"))
            + instance("Xcib", "cml2cmos", dict(inp="b1n", inn="b1p", swap="0", out="cib",
                                                vdd="vdd_d", vss="0"))
            + "XLci ci 0 cparasitic c=50f\nXLcib cib 0 cparasitic c=50f\n"
            + "XWB1P b1p 0 cparasitic c=8f\nXWB1N b1n 0 cparasitic c=8f\n"
            + instance("Xhalf", "cml2cmos", dict(inp="h1p", inn="h1n", swap="0", out="half",
                                                 vdd="vdd_d", vss="0"))
            + logic_schedule("mode_high", [(0.0, mode_high)])
            + instance("Xtspc", "tspc_div", dict(**{"in": "half"}, mode_high="mode_high",
                                                 div_clk="div_clk", vdd="vdd_d", vss="0"))
            + instance("Xcount", "freq_counter",
                       dict(**{"in": "half"}, gate="level0", clr="level1",
                            **{f"q{bit}": f"cnt{bit}" for bit in range(8)},
                            vdd="vdd_d", vss="0"))
            + "XWDIV div_clk 0 cparasitic c=23f\n"
            + instance("Xpd", "bbpd", dict(d="div_clk", clk="level0", q="pd_q", vdd="vdd_d",
                                           vss="0"))
            + ring_control(mode, "divider.raw", stop, ["v(div_clk)", "v(half)"], start="uic"))
    spice.run(deck, folder, f"divider_{mode}")
    waves = spice.read_raw(folder / "divider.raw")
    t = waves["time"]
    if t[-1] < 0.99 * stop:
        raise SimulationError(f"divider run stopped at {t[-1]:.3g} s")
    vdd = spice.corner_vdd(corner)
    edges = measure.crossings(t, waves["v(div_clk)"], vdd / 2, "rise", settle, None)
    ratio = model.RATIO[MODES[mode]]
    clock = blocks.smallest_swing(t, waves["v(half)"], 2 / frequency, settle) / vdd
    if edges.size < 2:
        raise MeasurementError(f"only {edges.size} divided edges after {settle:g} s, with the "
                               f"cml2cmos that clocks tspc_div swinging {clock:.2f} of vdd")
    divided = np.diff(edges) * frequency
    if np.any(np.abs(divided - ratio) > 0.25):
        raise MeasurementError(f"the divider divides by {divided.min():.2f} to {divided.max():.2f}, "
                               f"not {ratio}, with the cml2cmos that clocks tspc_div swinging "
                               f"{clock:.2f} of vdd")
    half = 0.5 / frequency
    crossings = half * np.arange(1, int(stop / half))
    return blocks.delay_modulo(edges, crossings, half)


# ------------------------------------------------------------------------------
# Logic settings and the lock time
# ------------------------------------------------------------------------------

def register_preset(name):
    """Reset value of a register preset in rtl/qclk_regs.sv."""
    text = (ROOT / "rtl" / "qclk_regs.sv").read_text()
    match = re.search(rf"parameter\s+logic\s*(?:\[[^\]]*\])?\s*{name}\s*=\s*\d+'([hdb])([0-9a-fA-F_]+)",
                      text)
    if not match:
        raise BenchError(f"{name} is not a parameter of rtl/qclk_regs.sv")
    base = {"h": 16, "d": 10, "b": 2}[match.group(1)]
    return int(match.group(2).replace("_", ""), base)


def logic_bench(arguments, folder, name):
    """A run of the logic bench in a folder of its own, its output kept in a log.

    Returns (exit status, output, log path), or None if the bench is missing.
    """
    script = ROOT / "benches" / "logic.py"
    if not script.is_file():
        return None
    result = subprocess.run([sys.executable, str(script), *arguments, "--folder", str(folder / name)],
                            cwd=ROOT, text=True, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    log = folder / f"{name}.log"
    log.write_text(result.stdout)
    return result.returncode, result.stdout, log


def lock_time(mode, params_path, folder):
    """Largest lock time of the logic bench's sweep around the model, or None if missing."""
    run = logic_bench(["--lock-time", "--mode", mode, "--params", str(params_path)], folder,
                      f"lock_{mode}")
    if run is None:
        print(f"blocks: lock_{mode}_us not printed: benches/logic.py does not exist",
              file=sys.stderr)
        return None
    for line in run[1].splitlines():
        if line.startswith("lock_case "):
            print(f"{mode} mode {line}")
    return lock_figure(mode, *run)


def lock_figure(mode, returncode, text, log):
    """The lock time that a logic bench run printed, or None for a lost lock.

    A run without lock gives its own length, which is printed as the lock
    time with a note that it is a lower bound.
    """
    if returncode != 0 and "no lock" in text:
        print(f"blocks: lock_{mode}_us not printed: the lock was not held"
              f" ({text.strip().splitlines()[-1]})", file=sys.stderr)
        return None
    if returncode != 0:
        raise SimulationError(f"logic bench for the {mode} mode failed, see {log}")
    values = spice.measures(text)
    if len(set(values) & {"lock_us", "no_lock_us"}) != 1:
        raise MeasurementError(f"logic bench printed neither lock_us nor no_lock_us alone "
                               f"for the {mode} mode, see {log}")
    if "no_lock_us" in values:
        print(f"blocks: lock_{mode}_us = {values['no_lock_us']:g} is a lower bound, the length "
              f"of a logic bench run that did not lock, see {log}", file=sys.stderr)
        return values["no_lock_us"]
    return values["lock_us"]


def lock_cases(mode, params_path, folder):
    """Misses of the logic bench's lock cases not in the pending list, or None if missing."""
    run = logic_bench(["--cases", "--mode", mode, "--params", str(params_path)], folder,
                      f"cases_{mode}")
    if run is None:
        print(f"blocks: lock_cases_unlisted_{mode} not printed: benches/logic.py does not exist",
              file=sys.stderr)
        return None
    lines, unlisted = case_figure(mode, *run)
    for line in lines:
        print(f"{mode} mode {line}")
    return unlisted


def case_figure(mode, returncode, text, log):
    """Case lines and the count of unlisted misses that a logic bench --cases run printed.

    The run must end on its count, which can be no larger than its misses. A
    run that failed stands only when its count shows misses, since those can
    be the reason.
    """
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    cases = [line for line in lines if re.match(r"case \S+: (pass|MISS)\b", line)]
    last = re.fullmatch(r"unlisted_misses = (\d+)", lines[-1]) if lines else None
    if not cases or not last:
        raise MeasurementError(f"logic bench printed no case lines ending on unlisted_misses "
                               f"for the {mode} mode, see {log}")
    unlisted = int(last.group(1))
    misses = sum(1 for line in cases if re.match(r"case \S+: MISS\b", line))
    if unlisted > misses:
        raise MeasurementError(f"logic bench counts {unlisted} unlisted misses of {misses} for the "
                               f"{mode} mode, see {log}")
    if returncode != 0 and unlisted == 0:
        raise SimulationError(f"logic bench cases for the {mode} mode failed, see {log}")
    return cases, unlisted


def drift_figures(mode, params, gain, width):
    """Drift filter bandwidths in kHz at each drift size, and the largest.

    A filter that fails to follow a drift at the low end of the search, or
    still follows it at the high end, has no bandwidth inside the search.
    That is a finding on the circuit's parameters, so its reason is printed.
    The largest is None when it lies above the search or no size has one,
    which fails the row.
    """
    found = {}
    for codes in DRIFT_CODES:
        try:
            found[codes] = model.drift_bandwidth(params, gain & 15, gain >> 4, width=width,
                                                 drift_codes=codes) / 1e3
        except model.ModelError as error:
            if re.search(r"\bdoes not track a drift\b", str(error)):
                found[codes] = -math.inf
            elif re.search(r"\bstill tracks a drift\b", str(error)):
                found[codes] = math.inf
            else:
                raise
            print(f"blocks: {mode} mode, {codes:g} code of drift: {error}", file=sys.stderr)
    try:
        largest = blocks.largest_bandwidth(found)
    except MeasurementError as error:
        print(f"blocks: drift_bw_{mode}_khz not printed: {error}", file=sys.stderr)
        largest = None
    return {codes: value for codes, value in found.items() if math.isfinite(value)}, largest


def run_source(corner):
    """Bench, corner, commit and time of this run, for the parameter files."""
    def git(*arguments):
        result = subprocess.run(["git", *arguments], cwd=ROOT, text=True,
                                stdout=subprocess.PIPE, stderr=subprocess.DEVNULL)
        return result.stdout.strip() if result.returncode == 0 else None

    commit = git("rev-parse", "--short=12", "HEAD") or "unknown"
    if commit != "unknown" and git("status", "--porcelain", "--untracked-files=no"):
        commit += " with uncommitted changes"
    stamp = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    return f"blocks bench, corner {corner}, commit {commit}, {stamp}"


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def fit_mode(corner, mode, folder, timing, tuning, skew, width, widths, figures, failures,
             source):
    """Injection and divider runs of one mode, and the parameters they give.

    Returns the parameters and whether the divider delay is in them. Without
    it they carry no late skew, which serves the bandwidths, since those are
    taken with the skew trimmed out, but not the lock time, so no parameter
    file is written. A divider that does not divide is a miss of the
    circuit: its skew and lock time are left unprinted, which fails their
    rows, and the reason is printed. A divider run that fails is added to
    failures. The injection runs at the width codes widths, and a code
    outside them gets a beta of 0 in the parameters, which the source notes.
    """
    high = MODES[mode]
    coarse, fine, frequency = tuning["points"][0]
    coarse, fine = int(coarse), int(fine)
    # The pulse lands about 3 ps earlier against the ring than the timing run
    # foresees, so the pulses of a pair would both meet the ring on the weak
    # side of its correction law. A probe run reads that miss, and the full
    # run's reference is moved by it.
    delay = timing["from_edge"][widths[0]]
    miss = injection_run(corner, mode, folder, coarse, fine, skew, frequency, tuning["line"],
                         delay, widths, probe=True) - EDGE_SWING / frequency
    figures[f"pulse_miss_{mode}_ps"] = miss * 1e12
    run = injection_run(corner, mode, folder, coarse, fine, skew, frequency, tuning["line"],
                        delay + miss, widths)
    table, beta_failures = strengths(run)
    figures[f"free_{mode}_ghz"] = frequency / 1e9
    figures[f"port2_offset_{mode}_ps"] = tuning["port2_offset"] * 1e12
    figures[f"port2_residual_{mode}_ps"] = (tuning["port2_offset"] - run["skew_shift"]) * 1e12
    figures[f"port2_skew_code_{mode}"] = skew
    for code in widths:
        for ports, name in ((1, "one"), (2, "two")):
            if table[ports][code] is not None:
                figures[f"beta_{name}_{mode}_w{code}"] = table[ports][code]
    late = None
    try:
        divider = divider_run(corner, mode, folder, run["free"], tuning["swing"], tuning["common"],
                              tuning["bias"])
        half = 0.5 / run["free"]
        late = [blocks.late_skew(timing["late"][code], timing["pulse"][code], divider, half)
                for code in range(4)]
        for code in range(4):
            figures[f"skew_{mode}_w{code}_ps"] = late[code] * 1e12
    except MeasurementError as error:
        print(f"blocks: skew_{mode}_w0_ps to _w3_ps and lock_{mode}_us not printed: {error}",
              file=sys.stderr)
    except ERRORS as error:
        failures.append(f"{mode} mode divider run: {error}")
    if beta_failures:
        raise MeasurementError(f"{mode} mode beta fit failed at " + "; ".join(beta_failures))
    if set(widths) != set(range(4)):
        source += (f", injection at width code{'s' * (len(widths) > 1)} "
                   f"{', '.join(map(str, widths))} alone, beta 0 at the others")
    params = model.Params(
        mode_high=high, corner=corner, source=source,
        tuning=tuning["points"],
        beta_one=[table[1].get(code, 0.0) for code in range(4)],
        beta_two=[table[2].get(code, 0.0) for code in range(4)],
        port2_offset=tuning["port2_offset"], skew_zero=timing["skew_zero"],
        skew_step=timing["skew_step"], late_skew=late or [0.0] * 4,
        trim_step=timing["trim_step"])
    if late is not None:
        params.save(folder / f"params_{mode}.json")

    figures[f"fine_gain_{mode}_mhz"] = abs(params.fine_gain(coarse, fine)) / 1e6
    figures[f"coarse_gain_{mode}_mhz"] = abs(params.coarse_gain(coarse, fine)) / 1e6
    figures[f"lock_range_{mode}_mhz"] = params.lock_range(width) / 1e6
    return params, late is not None


def main():
    parser = argparse.ArgumentParser(description="block figures and the model at one corner")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--folder", help="run folder for hand runs (signoff sets SIGNOFF_DIR)")
    parser.add_argument("--params-out", metavar="DIR",
                        help="write params_high.json and params_low.json of this run to DIR "
                             "(injects at every width code)")
    parser.add_argument("--all-widths", action="store_true",
                        help="inject at every width code, not at the preset alone")
    args = parser.parse_args()
    folder = os.environ.get("SIGNOFF_DIR") or args.folder
    if not folder:
        print("blocks: no run folder, set SIGNOFF_DIR or give --folder", file=sys.stderr)
        return 2
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    source = run_source(args.corner)

    figures = {}
    params = {}
    whole = set()
    failures = []
    try:
        width = register_preset("PRESET_WIDTH")
        gain = register_preset("PRESET_GAIN_SLOW")
        handoff = register_preset("PRESET_HANDOFF")
        # The preset code goes first, so that its pulses meet the ring where a
        # sign-off run's do, before the ring's start-up climb moves them.
        widths = [width]
        if args.all_widths or args.params_out:
            widths += [code for code in range(4) if code != width]
        timing = timing_run(args.corner, folder / "timing", width)
        figures["skew_step_ps"] = timing["skew_step"] * 1e12
        figures["trim_step_ps"] = timing["trim_step"] * 1e12
        tuning = {mode: tuning_run(args.corner, mode, folder / mode) for mode in MODES}

        # fine codes a coarse step, and the hand-off reset against the mode farther off
        for mode in MODES:
            figures[f"fine_per_coarse_{mode}"] = blocks.fine_per_coarse(tuning[mode]["points"])
        offsets = {mode: handoff - figures[f"fine_per_coarse_{mode}"] for mode in MODES}
        figures["handoff_offset_codes"] = blocks.farthest(offsets)[1]

        # port 2 shifts at the codes next to each mode's offset
        candidates = {mode: skew_candidates(timing, tuning[mode]["port2_offset"])
                      for mode in MODES}
        codes = sorted(set(sum(candidates.values(), [])))
        rows = [dict(width=width, skew=0, trim=8, label="warm")]
        rows += [dict(width=width, skew=code, trim=8, label="skew") for code in codes]
        shifts = timing_run(args.corner, folder / "skew", width, rows, "skew")["shifts"]
    except ERRORS as error:
        failures.append(str(error))

    # each mode on its own, so that one failed fit leaves the other's figures
    if not failures:
        for mode in MODES:
            try:
                nearby = {code: shifts[code] for code in candidates[mode]}
                skew, _ = blocks.residual_offset(tuning[mode]["port2_offset"], nearby)
                params[mode], complete = fit_mode(args.corner, mode, folder / mode, timing,
                                                  tuning[mode], skew, width, widths, figures,
                                                  failures, source)
                if complete:
                    whole.add(mode)
            except ERRORS as error:
                failures.append(str(error))

    # model figures of the modes that have parameters; the worse of the two
    # only when both have them
    try:
        bandwidths, drift = {}, {}
        for mode in params:
            bandwidths[mode] = model.injection_bandwidth(params[mode].beta(width), FREF_HZ) / 1e6
            figures[f"injection_bw_{mode}_mhz"] = bandwidths[mode]
            # The filter's figures are taken with the skew trimmed out; whether
            # the trim reaches it is shown by the skew figures.
            trimmed = dataclasses.replace(params[mode], late_skew=[0.0] * 4)
            sizes, largest = drift_figures(mode, trimmed, gain, width)
            for codes, value in sizes.items():
                figures[f"drift_bw_{mode}_{codes:g}_khz".replace(".", "p")] = value
            if largest is not None:
                drift[mode] = figures[f"drift_bw_{mode}_khz"] = largest
            figures[f"code_phase_error_{mode}_ps"] = model.code_phase_error_ps(
                trimmed, gain & 15, width=width, proportional=gain >> 4)
        if len(params) == len(MODES):
            figures["injection_bw_mhz"] = blocks.least_margin(bandwidths, low=10, high=25)[1]
        if len(drift) == len(MODES):
            figures["drift_bw_khz"] = blocks.least_margin(drift, high=200)[1]
    except ERRORS as error:
        failures.append(str(error))

    # parameter files of a whole fit, before the logic runs that use them
    if args.params_out:
        if whole == set(MODES) and not failures:
            target = Path(args.params_out)
            target.mkdir(parents=True, exist_ok=True)
            for mode in MODES:
                params[mode].save(target / f"params_{mode}.json")
        else:
            failures.append("no parameter files written: the fit of both modes is not whole")

    # lock-time sweep and lock cases of the logic around the model, on this
    # corner's own parameters
    for mode in sorted(whole, key=list(MODES).index):
        try:
            path = folder / mode / f"params_{mode}.json"
            value = lock_time(mode, path, folder)
            if value is not None:
                figures[f"lock_{mode}_us"] = value
            unlisted = lock_cases(mode, path, folder)
            if unlisted is not None:
                figures[f"lock_cases_unlisted_{mode}"] = unlisted
        except ERRORS as error:
            failures.append(str(error))

    for failure in failures:
        print(f"blocks: {failure}", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
