#!/usr/bin/env python3
# ==============================================================================
# spur.py  Reference spur and in-lock quadrature bench
# ==============================================================================

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from qclk import injection, measure, netlist, qvco, spice, spur   # noqa: E402
from qclk.measure import MeasurementError                        # noqa: E402
from qclk.spice import SimulationError                           # noqa: E402

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

LEAVES = ["bias", "ref_buffer", "pulse_gen", "inj_switch", "transformer", "qvco_core",
          "bank_coarse", "bank_fine", "tank_buffer", "cml_div2", "cml_div2_load",
          "tspc_div", "ref_delay", "bbpd", "cml2cmos"]
TOP    = "qclk_locked"

REF_HZ          = 250e6
REF_PERIOD      = 1 / REF_HZ
RATIO           = {"high": 24, "low": 18}
FIRST_EDGE      = 1e-9

# The loop runs at 40 steps a cycle of 6 GHz, and codes found at one step size
# hold only at that step, so every run here uses the same step in both modes.
# At 30 steps a cycle the spur read 0.42 dB lower at tt, so the step was not
# made coarser.
STEPS_PER_CYCLE = 40
MAX_STEP        = 1 / (6.0e9 * STEPS_PER_CYCLE)

OUTPUT_LOAD     = "50f"
LOGIC_WIRE      = "10f"

# The drift filter settles where the ring's static phase cancels the skew that
# the trim leaves, so it holds a frequency error of beta f0 tau fref. The run
# takes the largest beta of the injection budget and the 1 ps that ref_delay
# must reach after trim, which sets the ring that much fast.
BETA_MAX        = 0.45
SKEW_AFTER_TRIM = 1e-12

# Free run: the ring runs at the band search's fine code for 16 ns, where its
# frequency and drift are read, and then one step of TUNE_STEP codes away.
# The drift's rate is taken over a record's length, which overstates it,
# because the record comes later. After a step of the top fine bits the ring
# overshoots by up to 10 MHz and needs about 3 ns to settle (tt), so the second
# segment waits 4 ns.
TUNE_STEP       = 8
HELD_SEGMENT    = (8e-9, 24e-9)
STEP_SEGMENT    = (28e-9, 31e-9)

# Lock run. The first reference edge is placed so that its port 1 pulse meets
# a crossing of the free-running ring, so that the lock settles in a few
# periods rather than pulling in from any phase (18 periods at tt). Placed so,
# clk_i came within 0.1 ps of its lock point in 6 periods at tt, so 7 periods
# of warm-up serve, and the drift limit below fails a run that has not settled.
# The record only has to hold clk_i within 2 ps against the reference.
# The record is 8 periods, the fewest that put the sidebands clear of the
# carrier's window lobe, and the quadrature profile is averaged over all 8.
START_WINDOW    = (2.5e-9, 6e-9)
FIRST_PULSE     = 3.5e-9
WARMUP_PERIODS  = 7
RECORD_PERIODS  = 8
SETTLE_LIMIT    = 2e-12

# Settled start. As the ring's swing builds, its common mode falls by about
# 0.1 V, and the coarse banks' plates and divider taps (x, y, m) are kicked
# down by 30 to 70 mV. They recover through their 44 k and 67 k with time
# constants of 3.5 to 94 ns (tt), and the ring climbs by about 240 ppm while
# they do. The fine banks' zp and zn take the same kick and recover in about
# 20 ns. Each node is started away from its operating point by the kick it is
# about to take, read just after the kick (EARLY_WINDOW) in a short run from
# the operating point and once more in a second run from the corrected start
# (KICK_STOP, at half the steps a cycle, since the kick does not follow the
# step). The free run and the lock run start alike. At the rate read in the
# free run's first segment the ring should move less than DRIFT_LIMIT over a
# record's length. That rate is read 8 to 24 ns after start, ahead of the
# record, while nodes outside the banks still move (the low-mode cells'
# sources in qvco_core by about 20 mV over 40 ns at tt), so a ring over the
# limit is reported and its figures are still printed.
SLOW_NODES      = {"bank_coarse": r"[xym]\d", "bank_fine": r"z[pn]"}
KICK_STOP       = 6e-9
KICK_STEP       = 2 * MAX_STEP
EARLY_WINDOW    = (4e-9, 6e-9)
DRIFT_LIMIT     = 0.05e6

# Band search on the QVCO bench's deck. Its runs stop at 9 ns and read the
# frequency from 6 ns, shorter than the QVCO bench's own, and only the coarse
# band is searched, because the free run below fits the fine code again on
# this deck.
PRESET_STOP     = 9e-9
PRESET_SETTLE   = 6e-9

# Window after a ref_in edge that holds both gate pulses
PULSE_WINDOW    = 1.5e-9

# Gate load per um of gate width at minimum length, for the pulse run's
# stand-in for ref_delay
GATE_F_PER_UM   = 1.5e-15

# Outputs of the top into the logic, each loaded by its route, and the clocks
CLOCK_OUTPUTS   = ["clk_i", "clk_q", "clk_ib", "clk_qb"]
LOGIC_OUTPUTS   = ["clk_ctl", "por_n", "bbpd_q", "sense_q", "div_clk"]


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def _subckt_lines(text, name):
    """Logical lines of one subcircuit, with parameters kept."""
    lines = netlist._logical_lines(text)
    body, inside, ports = [], False, None
    for line in lines:
        # ngspice also ends a line at a '$' that follows a blank
        line = re.split(r"\s\$", line, maxsplit=1)[0].rstrip()
        words = line.split()
        head = words[0].lower()
        if head == ".subckt" and words[1].lower() == name:
            inside = True
            ports = [w.lower() for w in words[2:] if "=" not in w]
            continue
        if inside and head == ".ends":
            return ports, body
        if inside:
            body.append(line)
    raise SimulationError(f"subcircuit {name} not found")


def gate_width(text, cell, port, depth=0):
    """Total MOS gate width in um that a port of a cell drives, through its hierarchy."""
    if depth > 8:
        raise SimulationError(f"hierarchy of {cell} too deep")
    ports, body = _subckt_lines(text, cell)
    if port not in ports:
        raise SimulationError(f"{cell} has no port {port}")
    total = 0.0
    for line in body:
        words = line.split()
        if not words[0].lower().startswith("x"):
            continue
        nodes = [w.lower() for w in words[1:] if "=" not in w]
        model = nodes.pop()
        if model in netlist.TRANSISTORS:
            if nodes[1] == port:
                match = re.search(r"\bw\s*=\s*([0-9.]+)u", line, re.I)
                if not match:
                    raise SimulationError(f"{cell} {words[0]} has no width in um")
                total += float(match.group(1))
        elif port in nodes and re.search(rf"^\.subckt\s+{model}\b", text, re.I | re.M):
            child_ports, _ = _subckt_lines(text, model)
            for child_port, node in zip(child_ports, nodes):
                if node == port:
                    total += gate_width(text, model, child_port, depth + 1)
    return total


def top_netlist():
    """Cells, the top and its pins, as circuits/qclk.sp connects them, without freq_counter.

    In lock the logic holds cnt_gate low and cnt_clr high, so the counter
    stands cleared and only its two input flops toggle on half, at the divided
    ring's own rate. A capacitor of the gate width that it hangs on half stands
    in for it, and the pins that only it uses are left out.
    """
    cells = spice.cell_netlist(LEAVES) + (ROOT / "circuits/qvco.sp").read_text()
    text = (ROOT / "circuits/qclk.sp").read_text()
    ports, body = _subckt_lines(text, "qclk")
    counter_text = (ROOT / "circuits/freq_counter.sp").read_text()
    counter_ports, _ = _subckt_lines(counter_text, "freq_counter")

    lines, counted, used = [], [], set()
    for line in body:
        nodes = [w.lower() for w in line.split()[1:] if "=" not in w]
        if nodes and nodes[-1] == "freq_counter":
            counted.append(nodes[:-1])
        else:
            lines.append(line)
            used.update(nodes[:-1])
    if len(counted) != 1:
        raise SimulationError(f"qclk holds {len(counted)} freq_counter instances, not one")
    load = 0.0
    for port, node in zip(counter_ports, counted[0]):
        if node in used and node not in ("vdd", "vss"):
            load += gate_width(counter_text, "freq_counter", port)
    if load <= 0:
        raise SimulationError("freq_counter hangs no gate on a net of the top")
    half = next(node for port, node in zip(counter_ports, counted[0]) if port == "in")
    lines.append(f"XCOUNTLOAD {half} vss cparasitic c={load * GATE_F_PER_UM * 1e15:.1f}f"
                 f"   ; {load:.1f} um of freq_counter gates")

    pins = [pin for pin in ports if pin in used or pin in ("vdd", "vss")]
    missing = [name for name in LOGIC_OUTPUTS + CLOCK_OUTPUTS if name not in pins]
    if missing:
        raise SimulationError(f"qclk has no pin {', '.join(missing)}")
    top = f".subckt {TOP} {' '.join(pins)}\n" + "\n".join(lines) + f"\n.ends {TOP}\n"
    return cells, top, pins


# ------------------------------------------------------------------------------
# Settled start
# ------------------------------------------------------------------------------

def slow_nodes(text, top=TOP):
    """Hierarchical names of the bank nodes that settle over tens of ns.

    They are found through every instance path from top down to a cell of
    SLOW_NODES, and named as ngspice names them under the bench's xqclk.
    """
    cells = netlist.parse(text)
    if top not in cells:
        raise SimulationError(f"{top} is not defined")
    found = []

    def walk(cell, path, depth):
        if depth > 8:
            raise SimulationError(f"hierarchy of {top} too deep")
        for kind, name, _, model in cells[cell][1]:
            if kind != "x" or model not in cells:
                continue
            if model in SLOW_NODES:
                inside = {node for _, _, nodes, _ in cells[model][1] for node in nodes}
                ports = set(cells[model][0])
                found.extend(f"{path}.{name}.{node}" for node in sorted(inside - ports)
                             if re.fullmatch(SLOW_NODES[model], node))
            else:
                walk(model, f"{path}.{name}", depth + 1)

    walk(top, "xqclk", 0)
    if not found:
        raise SimulationError(f"{top} holds no node of {', '.join(SLOW_NODES)}")
    return found


def cycle_means(t, waves, nodes, crossings, start, stop):
    """Mean of each node over the whole port 1 cycles between start and stop."""
    edges = crossings[(crossings >= start) & (crossings <= stop)]
    if edges.size < 4:
        raise MeasurementError(f"{edges.size} port 1 cycles from {start:g} to {stop:g} s, 4 needed")
    grid = np.linspace(edges[0], edges[-1], 64 * (edges.size - 1) + 1)
    means = {}
    for node in nodes:
        name = f"v({node})"
        if name not in waves:
            raise MeasurementError(f"vector {name} is missing")
        values = np.interp(grid, t, waves[name])
        means[node] = float(np.trapezoid(values, grid) / (grid[-1] - grid[0]))
    return means


def settled_start(started, early, settled):
    """Start voltages that land each node on its settled value once the ring runs.

    The ring's common mode falls by about 0.1 V as it starts, and the banks'
    MIMs carry that step onto nodes that then relax over tens of ns. A run
    started at started read early just after the step, so each node started
    settled - early further on lands where it settles.
    """
    names = set(started)
    if set(early) != names or set(settled) != names:
        raise MeasurementError("start, early and settled values name different nodes")
    values = {}
    for node in sorted(names):
        value = started[node] + settled[node] - early[node]
        if not (math.isfinite(value) and abs(value) < 2.0):
            raise MeasurementError(f"start value {value} V of {node} is not usable")
        values[node] = value
    return values


# ------------------------------------------------------------------------------
# Deck parts
# ------------------------------------------------------------------------------

def bits(value, count):
    return [(value >> bit) & 1 for bit in range(count)]


def skew_bits(pins):
    return len([p for p in pins if re.fullmatch(r"s\d", p)])


def reset_width():
    """Pulse width code that the register block resets to."""
    text = (ROOT / "rtl/qclk_regs.sv").read_text()
    match = re.search(r"parameter\s+logic\s*\[1:0\]\s*PRESET_WIDTH\s*=\s*2'd([0-3])\b", text)
    if not match:
        raise SimulationError("rtl/qclk_regs.sv sets no PRESET_WIDTH")
    return int(match.group(1))


def pin_levels(pins, mode, coarse, fine, skew, width, enable=True):
    """Static levels of every logic pin of the spur top."""
    levels = {"mode_high": int(mode == "high"), "osc_en": 1, "bias_en": 1, "iq_swap": 0,
              "div_flip": 0, "cnt_gate": 0, "cnt_clr": 1, "inj_en": int(enable),
              "inj_en1": int(enable), "inj_en2": int(enable)}
    count = skew_bits(pins)
    if not -(1 << (count - 1)) <= skew < (1 << (count - 1)):
        raise SimulationError(f"skew code {skew} outside the {count}-bit range")
    fields = {"c": (coarse, 6), "f": (fine, 6), "w": (width, 2), "s": (skew & ((1 << count) - 1), count),
              "t": (8, 4)}
    for prefix, (value, size) in fields.items():
        for bit, level in enumerate(bits(value, size)):
            levels[f"{prefix}{bit}"] = level
    return levels


def logic_pins(pins, levels, changes=None):
    """Each logic pin from a source through a kit inverter and its wire.

    changes maps a pin to [(time, level), ...] after its start level.
    """
    lines = []
    for pin in pins:
        if pin not in levels:
            continue
        level = levels[pin]
        events = (changes or {}).get(pin, [])
        if not events:
            value = "0" if level else "{vdd}"
            lines.append(f"vpin_{pin:<9} n_{pin:<9} 0 {value}")
        else:
            points = [f"0 {'0' if level else '{vdd}'}"]
            for time, new in events:
                old = "0" if level else "{vdd}"
                points.append(f"{time:.6g} {old} {time + 50e-12:.6g} {'0' if new else '{vdd}'}")
                level = new
            lines.append(f"vpin_{pin:<9} n_{pin:<9} 0 pwl({' '.join(points)})")
        lines.append(f"xinv_{pin:<9} {pin:<9} n_{pin:<9} vdd 0 sg13g2_inv_1")
        lines.append(f"xwire_{pin:<9} {pin:<9} 0 cparasitic c={LOGIC_WIRE}")
    return "\n".join(lines) + "\n"


def ruled(title):
    rule = "* " + "-" * 78
    return f"\n{rule}\n* {title}\n{rule}\n\n"


@dataclass
class Bench:
    header: str
    cells: str
    top: str
    pins: list
    vdd: float
    width: int
    folder: Path
    slow: list = field(default_factory=list)


def lock_deck(deck, levels, mode, stop, raw, vectors, title, changes=None,
              first_edge=FIRST_EDGE, initial=None, step=MAX_STEP):
    """The qclk top at static codes, fed by the reference, with its outputs loaded.

    initial maps node names to start voltages (.ic).
    """
    outputs = set(LOGIC_OUTPUTS + CLOCK_OUTPUTS + ["ref_in", "vdd", "vss"])
    unknown = [p for p in deck.pins if p not in levels and p not in outputs]
    if unknown:
        raise SimulationError(f"qclk has pins with no level: {', '.join(unknown)}")
    nets = [("0" if p == "vss" else p) for p in deck.pins]
    kick = re.sub(r"\b(p\d[pn])\b", r"xqclk.\1", injection.kick(mode, 1))
    settled = "".join(f".ic v({node})={value:.6f}\n" for node, value in sorted((initial or {}).items()))
    return "".join([
        f"{title}\n",
        "* " + "=" * 78 + "\n",
        "* spur.sp  Ring, injection and outputs in lock, generated by benches/spur.py\n",
        "* " + "=" * 78 + "\n\n",
        deck.header,
        ".include sg13g2_stdcell.spice\n",
        deck.cells, "\n", deck.top, "\n",
        "* gmin stepping fails on the whole top and hands over to a slow transient\n"
        "* operating point, while source stepping alone finds it\n",
        ".option method=trap gminsteps=0\n",
        ruled("Supply and reference"),
        "vdd vdd 0 {vdd}\n",
        injection.reference_source(first_edge, REF_PERIOD),
        ruled("Clock multiplier"),
        "xqclk " + " ".join(nets) + f" {TOP}\n\n",
        "".join(f"xload_{name:<7} {name:<7} 0 cparasitic c={OUTPUT_LOAD}\n" for name in CLOCK_OUTPUTS),
        "".join(f"xroute_{name:<7} {name:<7} 0 cparasitic c={LOGIC_WIRE}\n" for name in LOGIC_OUTPUTS),
        ruled("Start"),
        "* A decaying burst in the mode's pattern starts the sense where I leads Q.\n",
        kick,
        ("\n* Slow nodes at their values in a settled free run\n" + settled) if settled else "",
        ruled("Logic pins"),
        logic_pins(deck.pins, levels, changes),
        ruled("Run"),
        f".control\ntran 1p {stop:.6g} 0 {step:.4g}\n",
        f"write {raw} {' '.join(vectors)}\n.endc\n.end\n"])


# ------------------------------------------------------------------------------
# Pulse timing
# ------------------------------------------------------------------------------

def pulse_deck(header, cells, pulse_pins, codes, width, ref_load):
    """ref_buffer and pulse_gen into two switches across ports at rest, one skew code a period."""
    count = len([p for p in pulse_pins if re.fullmatch(r"s\d", p)])
    changes = {}
    for bit in range(count):
        events = [(FIRST_EDGE + (index + 0.5) * REF_PERIOD, (code & ((1 << count) - 1)) >> bit & 1)
                  for index, code in enumerate(codes)]
        changes[f"s{bit}"] = events
    levels = {f"s{bit}": 0 for bit in range(count)}
    levels.update({"en1": 1, "en2": 1, "inj_en": 1, "w0": width & 1, "w1": width >> 1 & 1})
    nets = {"ref_clk": "ref_clk", "g1": "g1", "g2": "g2", "vdd": "vdd", "vss": "0"}
    missing = [p for p in pulse_pins if p not in nets and p not in levels]
    if missing:
        raise SimulationError(f"pulse_gen pins with no net: {', '.join(missing)}")
    used = [p for p in pulse_pins if p in levels]
    stop = FIRST_EDGE + (len(codes) + 0.5) * REF_PERIOD
    return "".join([
        "pulse timing\n",
        "* " + "=" * 78 + "\n",
        "* pulse.sp  Port 2 pulse shift per skew code, generated by benches/spur.py\n",
        "* " + "=" * 78 + "\n\n",
        header,
        ".include sg13g2_stdcell.spice\n",
        cells, "\n.option method=trap\n",
        ruled("Supply and reference"),
        "vdd vdd 0 {vdd}\nvport port 0 0.6\n",
        injection.reference_source(FIRST_EDGE, REF_PERIOD),
        "xref ref_in ref_clk clk_ctl vdd 0 ref_buffer\n",
        "xlctl clk_ctl 0 cparasitic c=10f\n",
        f"xlref ref_clk 0 cparasitic c={ref_load:.1f}f\n",
        ruled("Pulses"),
        "xpulse " + " ".join(nets.get(p, p) for p in pulse_pins) + " pulse_gen\n",
        "xsw1 port port g1 vdd 0 inj_switch\nxsw2 port port g2 vdd 0 inj_switch\n",
        ruled("Logic pins"),
        logic_pins(used, levels, changes),
        ruled("Run"),
        f".control\ntran 1p {stop:.6g} 0 2p\nwrite pulse.raw v(ref_in) v(g1) v(g2)\n.endc\n.end\n"])


def skew_for(header, cells_text, folder, offset, width, vdd):
    """Skew code whose port 2 pulse lands offset after the port 1 pulse.

    Returns the code and the time from a ref_in edge to its port 1 pulse centre.
    """
    pulse_pins, _ = _subckt_lines(cells_text, "pulse_gen")
    count = len([p for p in pulse_pins if re.fullmatch(r"s\d", p)])
    low, high = -(1 << (count - 1)), (1 << (count - 1)) - 1
    codes = sorted({low, low // 2, 0, high // 2, high})
    # ref_delay's pulse_gen copy loads ref_clk as much as pulse_gen does
    ref_load = gate_width(cells_text, "pulse_gen", "ref_clk") * GATE_F_PER_UM * 1e15
    deck = pulse_deck(header, cells_text, pulse_pins, [0, 0] + codes, width, ref_load)
    spice.run(deck, folder, "pulse")
    waves = spice.read_raw(Path(folder) / "pulse.raw")
    t = waves["time"]
    edges = measure.crossings(t, waves["v(ref_in)"], vdd / 2, "rise")
    if edges.size < len(codes) + 3:
        raise MeasurementError("pulse run holds too few reference edges")
    # the code set after edge k serves edge k + 1
    starts = edges[3:3 + len(codes)]
    g1 = injection.pulse_shapes(t, waves["v(g1)"], starts, PULSE_WINDOW)["centre"]
    g2 = injection.pulse_shapes(t, waves["v(g2)"], starts, PULSE_WINDOW)["centre"]
    shifts = g2 - g1
    if np.any(np.diff(shifts) * np.sign(shifts[-1] - shifts[0]) <= 0):
        raise MeasurementError("port 2 pulse shift is not monotonic in the skew code")
    order = np.argsort(shifts)
    code = float(np.interp(offset, shifts[order], np.array(codes, float)[order]))
    if not shifts.min() <= offset <= shifts.max():
        print(f"spur: port 2 offset {offset * 1e12:+.1f} ps lies outside the skew range "
              f"{shifts.min() * 1e12:+.1f} to {shifts.max() * 1e12:+.1f} ps", file=sys.stderr)
    chosen = int(min(max(round(code), low), high))
    print(f"spur: skew shifts {', '.join(f'{c:+d}: {s * 1e12:+.1f} ps' for c, s in zip(codes, shifts))}",
          file=sys.stderr)
    delay = float(np.mean(g1 - starts))
    return chosen, delay


# ------------------------------------------------------------------------------
# Codes at the corner
# ------------------------------------------------------------------------------

# Fine codes in one coarse step, from the design ratio of 1.4 steps a range
FINE_PER_COARSE = 45
MID_FINE        = 32
TUNE_TRIES      = 3


class OutsideBand(MeasurementError):
    def __init__(self, message, ideal):
        super().__init__(message)
        self.ideal = ideal


PORT_VECTORS = ["v(xqclk.p1p)", "v(xqclk.p1n)", "v(xqclk.p2p)", "v(xqclk.p2n)",
                "v(xqclk.p3p)", "v(xqclk.p3n)"]


def kick_run(deck, mode, coarse, fine, initial=None, name="kick"):
    """Slow bank nodes at the start and just after the ring starts, injection off."""
    levels = pin_levels(deck.pins, mode, coarse, fine, 0, 0, enable=False)
    vectors = ["v(xqclk.p1p)", "v(xqclk.p1n)"] + [f"v({node})" for node in deck.slow]
    text = lock_deck(deck, levels, mode, KICK_STOP, f"{name}.raw", vectors,
                     f"spur start-up, {mode}", initial=initial, step=KICK_STEP)
    spice.run(text, deck.folder, f"{name}_{mode}")
    waves = spice.read_raw(deck.folder / f"{name}.raw")
    t = waves["time"]
    if t[-1] < 0.999 * KICK_STOP:
        raise SimulationError(f"start-up run stopped at {t[-1]:.3g} s")
    start = {node: float(waves[f"v({node})"][0]) for node in deck.slow}
    crossings = measure.crossings(t, waves["v(xqclk.p1p)"] - waves["v(xqclk.p1n)"], 0.0, "rise")
    return start, cycle_means(t, waves, deck.slow, crossings, *EARLY_WINDOW)


def settle(deck, mode, coarse, fine):
    """Start values of the slow nodes, from two start-up runs at the same codes."""
    operating, early = kick_run(deck, mode, coarse, fine)
    initial = settled_start(operating, early, operating)
    _, early = kick_run(deck, mode, coarse, fine, initial, name="kick2")
    return operating, settled_start(initial, early, operating)


def tune_codes(fine):
    """The held fine code and the one a step away, inside the bank."""
    return fine, fine - TUNE_STEP if fine >= TUNE_STEP else fine + TUNE_STEP


def tune(deck, mode, coarse, fine, initial):
    """Fine code of the spur run, from the free-running ring of the same deck.

    The run starts from the settled start values initial. Returns the fine
    code, its expected frequency, the port 2 offset, the held code's drift over
    a record's length and the slow nodes just after start-up.
    """
    codes = tune_codes(fine)
    changes = {f"f{bit}": [(HELD_SEGMENT[1], bits(codes[1], 6)[bit])] for bit in range(6)}
    levels = pin_levels(deck.pins, mode, coarse, codes[0], 0, 0, enable=False)
    stop = STEP_SEGMENT[1]
    vectors = PORT_VECTORS + [f"v({node})" for node in deck.slow]
    text = lock_deck(deck, levels, mode, stop, "tune.raw", vectors, f"spur free run, {mode}",
                     changes, initial=initial)
    spice.run(text, deck.folder, f"tune_{mode}")
    waves = spice.read_raw(deck.folder / "tune.raw")
    t = waves["time"]
    if t[-1] < 0.999 * stop:
        raise SimulationError(f"free run stopped at {t[-1]:.3g} s")
    p1 = waves["v(xqclk.p1p)"] - waves["v(xqclk.p1n)"]
    held, drift = free_drift(t, p1, HELD_SEGMENT, RATIO[mode], RECORD_PERIODS * REF_PERIOD)
    stepped = measure.frequency(t, p1, 0.0, *STEP_SEGMENT, minimum_cycles=12)
    frequencies = [held, stepped]
    early = cycle_means(t, waves, deck.slow, measure.crossings(t, p1, 0.0, "rise"), *EARLY_WINDOW)

    # 1/f^2 is linear in the bank capacitance
    x = 1 / np.array(frequencies) ** 2
    slope = (x[1] - x[0]) / (codes[1] - codes[0])
    offset = x[0] - slope * codes[0]
    if slope <= 0:
        raise MeasurementError("fine code does not lower the frequency")
    print(f"spur: {mode} free run " + ", ".join(f"fine {c}: {f / 1e9:.6f} GHz"
                                                for c, f in zip(codes, frequencies))
          + f", fine {codes[0]} moving {drift / 1e6:+.3f} MHz a record's length from "
          f"{HELD_SEGMENT[0] * 1e9:.0f} to {HELD_SEGMENT[1] * 1e9:.0f} ns", file=sys.stderr)
    target = RATIO[mode] * REF_HZ + BETA_MAX * RATIO[mode] * REF_HZ * SKEW_AFTER_TRIM * REF_HZ
    ideal = (1 / target ** 2 - offset) / slope
    chosen = int(round(ideal))
    if not 0 <= chosen <= 63:
        raise OutsideBand(f"fine code {ideal:.1f} for {target / 1e9:.6f} GHz lies outside "
                          f"the bank at coarse {coarse}", ideal)
    expected = 1 / math.sqrt(offset + slope * chosen)

    # port 2 crossing against port 1, at the held code
    start, end = HELD_SEGMENT
    first = injection.zero_crossings(t, waves["v(xqclk.p1p)"], waves["v(xqclk.p1n)"])
    second = injection.zero_crossings(t, waves["v(xqclk.p2p)"], waves["v(xqclk.p2n)"])
    first = first[(first > start) & (first < end)]
    second = second[(second > start - 0.5e-9) & (second < end + 0.5e-9)]
    if first.size < 8 or second.size < 8:
        raise MeasurementError("too few port crossings in the free run")
    port2 = float(np.median(measure.nearest_edges(second, first) - first))

    # crossing grid of port 1 at start-up, for the first pulse
    grid = injection.zero_crossings(t, waves["v(xqclk.p1p)"], waves["v(xqclk.p1n)"])
    grid = grid[(grid > START_WINDOW[0]) & (grid < START_WINDOW[1])]
    if grid.size < 8:
        raise MeasurementError("too few port 1 crossings at start-up")
    half, origin = np.polyfit(np.round((grid - grid[0]) / np.median(np.diff(grid))), grid, 1)
    return dict(fine=chosen, codes=codes, expected=expected, target=target, port2=port2,
                half=float(half), origin=float(origin), early=early, held=held, drift=drift)


# ------------------------------------------------------------------------------
# Lock run
# ------------------------------------------------------------------------------

LOCK_VECTORS = ["v(ref_in)", "v(clk_i)", "v(clk_q)", "v(clk_ib)", "v(clk_qb)",
                "v(xqclk.p1p)", "v(xqclk.p1n)", "v(xqclk.p2p)", "v(xqclk.p2n)",
                "v(xqclk.p3p)", "v(xqclk.p3n)", "v(xqclk.p4p)", "v(xqclk.p4n)",
                "v(xqclk.g1)", "v(xqclk.g2)"]


def first_edge(free, delay):
    """First reference edge whose port 1 pulse meets a crossing near FIRST_PULSE."""
    count = round((FIRST_PULSE - free["origin"]) / free["half"])
    edge = free["origin"] + count * free["half"] - delay
    if edge < injection.REF_EDGE:
        raise MeasurementError(f"first reference edge at {edge:g} s comes before its ramp")
    return edge


def lock_run(deck, mode, coarse, fine, skew, start, initial):
    """The settled ring at its codes, with injection from the reference edge at start."""
    name = f"lock_{mode}"
    stop = start + (WARMUP_PERIODS + RECORD_PERIODS + 0.5) * REF_PERIOD
    levels = pin_levels(deck.pins, mode, coarse, fine, skew, deck.width)
    text = lock_deck(deck, levels, mode, stop, f"{name}.raw", LOCK_VECTORS, f"spur lock run, {mode}",
                     first_edge=start, initial=initial)
    spice.run(text, deck.folder, name)
    waves = spice.read_raw(deck.folder / f"{name}.raw")
    if waves["time"][-1] < 0.999 * stop:
        raise SimulationError(f"lock run stopped at {waves['time'][-1]:.3g} s")
    return measure_lock(waves["time"], waves, mode, deck.vdd, start)


def free_drift(t, first, span, cycles, length):
    """Mean frequency of a free-running port over span and its change over length.

    The frequency of each run of cycles whole cycles, one period of the
    divided clock, is fitted with a line, whose slope gives the change, so
    that the divider's load, which repeats with that period, drops out.
    Returns (mean, change) in Hz.
    """
    begin, end = span
    if not end > begin or int(cycles) != cycles or cycles < 2 or not length > 0:
        raise MeasurementError("the drift needs a span, whole cycles a block and a length")
    edges = measure.crossings(t, first, 0.0, "rise", begin, end)
    blocks = (edges.size - 1) // int(cycles)
    if blocks < 3:
        raise MeasurementError(f"{edges.size} crossings of the free run from {begin:g} to "
                               f"{end:g} s, three blocks of {cycles} needed")
    starts = edges[0:blocks * int(cycles):int(cycles)]
    stops = edges[int(cycles):blocks * int(cycles) + 1:int(cycles)]
    frequencies = cycles / (stops - starts)
    slope, _ = np.polyfit(0.5 * (starts + stops), frequencies, 1)
    mean = blocks * cycles / (stops[-1] - starts[0])
    return float(mean), float(slope * length)


def measure_lock(t, waves, mode, vdd, start):
    ratio = RATIO[mode]
    ref = measure.crossings(t, waves["v(ref_in)"], vdd / 2, "rise")
    ref = ref[ref > start + (WARMUP_PERIODS - 0.5) * REF_PERIOD]
    if ref.size < RECORD_PERIODS + 1:
        raise MeasurementError(f"{ref.size} reference edges in the record, "
                               f"{RECORD_PERIODS + 1} needed")
    ref = ref[:RECORD_PERIODS + 1]
    phases = [measure.crossings(t, waves[f"v({name})"], vdd / 2, "rise")
              for name in ("clk_i", "clk_q", "clk_ib", "clk_qb")]

    # settled lock: whole cycles and a steady edge against the reference
    lags = spur.quadrature_profile(ref, phases, ratio)
    cycle = REF_PERIOD / ratio
    offsets = [phases[0][phases[0] >= edge][0] - edge for edge in ref]
    drift = max(offsets) - min(offsets)
    worst, at_cycle, pair, profile = spur.quadrature_error(lags)

    figures = {"quad": abs(worst), "quad_signed": worst, "cycle": at_cycle, "pair": pair,
               "drift_ps": drift * 1e12, "profile": profile}
    ports = {k: waves[f"v(xqclk.p{k}p)"] - waves[f"v(xqclk.p{k}n)"] for k in range(1, 5)}
    p1 = measure.crossings(t, ports[1], 0.0, "rise")
    p3 = measure.crossings(t, ports[3], 0.0, "rise")
    figures["port_lag"] = spur.port_lag(ref, p1, p3, ratio).mean(axis=0)

    # the ring's share, at the ports
    worst, at_cycle, pair, _ = spur.quadrature_error(
        spur.quadrature_profile(ref, spur.port_phases(t, ports[1], ports[3]), ratio))
    figures["port_quad"], figures["port_cycle"], figures["port_pair"] = worst, at_cycle, pair
    centres = {gate: injection.pulse_shapes(t, waves[f"v(xqclk.{gate})"], ref[:-1],
                                            PULSE_WINDOW)["centre"] for gate in ("g1", "g2")}
    figures["dips"] = [100 * float(np.mean(spur.amplitude_dips(t, ports[k], centres[gate])))
                       for k, gate in ((1, "g1"), (2, "g2"), (3, "g1"), (4, "g1"))]
    # every sideband f0 + k fref from fref up to 2 f0 - fref
    orders = ratio - 1
    spurs = spur.limited_reference_spurs(t, ports[1], ratio * REF_HZ, REF_HZ, ref[0],
                                         RECORD_PERIODS, orders)
    figures["port_spurs"] = spurs
    figures["port_spur_order"], figures["port_spur"] = spur.worst_spur(spurs)

    if mode == "high":
        spurs = spur.reference_spurs(t, waves["v(clk_i)"], ratio * REF_HZ, REF_HZ, ref[0],
                                     RECORD_PERIODS, orders)
        figures["spurs"] = spurs
        figures["spur_order"], figures["spur"] = spur.worst_spur(spurs)
    figures["cycle_s"] = cycle
    return figures


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def corner_vdd(header):
    match = re.search(r"^\.param vdd\s*=\s*([-+0-9.eE]+)\s*$", header, re.M)
    if not match:
        raise SimulationError("the corner header sets no vdd")
    return float(match.group(1))


def band_search(measure_one, target):
    """Coarse band of target and a first fine code, from runs at mid fine.

    measure_one(coarse, fine) returns a frequency. The free run fits the fine
    code again on the spur deck, so only the band is searched here, and the
    fine code comes from the bank's design slope. Returns (coarse, fine,
    frequency at mid fine).
    """
    target = qvco._checked(target)
    top, bottom = (qvco._checked(measure_one(code, code)) for code in (0, 63))
    if not top > bottom:
        raise qvco.CodeError(f"frequency does not fall with code ({top:.6g} Hz at 0, "
                             f"{bottom:.6g} Hz at 63)")
    if not bottom <= target <= top:
        raise qvco.CodeError(f"target {target:.6g} Hz lies outside {bottom:.6g} to {top:.6g} Hz")

    # 1/f^2 per fine code, with a coarse step of FINE_PER_COARSE fine codes
    per_fine = (1 / bottom ** 2 - 1 / top ** 2) / (63 * (FINE_PER_COARSE + 1))
    x_target = 1 / target ** 2
    coarse = round(((x_target - 1 / top ** 2) / per_fine - MID_FINE) / FINE_PER_COARSE)
    coarse = min(max(coarse, 0), 63)
    tried = {}
    for _ in range(3):
        frequency = qvco._checked(measure_one(coarse, MID_FINE))
        tried[coarse] = frequency
        move = round((x_target - 1 / frequency ** 2) / per_fine / FINE_PER_COARSE)
        following = min(max(coarse + move, 0), 63)
        if following == coarse or following in tried:
            break
        coarse = following
    frequency = tried[coarse]
    fine = MID_FINE + round((x_target - 1 / frequency ** 2) / per_fine)
    return coarse, min(max(fine, 0), 63), frequency


def preset(corner, mode, target, folder):
    """Band of target from short runs of the QVCO bench's deck."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    def measure_one(coarse, fine):
        return qvco.run_point(corner, mode, coarse, fine,
                              folder / f"{mode}_{corner}_c{coarse:02d}_f{fine:02d}",
                              stop=PRESET_STOP, settle=PRESET_SETTLE,
                              steps_per_cycle=STEPS_PER_CYCLE)

    return band_search(measure_one, target)


def find_codes(deck, mode, corner):
    """Band, fine code and settled start values at which the lock run starts."""
    target = RATIO[mode] * REF_HZ
    coarse, fine, frequency = preset(corner, mode, target, deck.folder / f"preset_{mode}")
    print(f"spur: {mode} preset coarse {coarse} ({frequency / 1e9:.6f} GHz at fine {MID_FINE} in "
          f"the QVCO bench), first fine {fine}", file=sys.stderr)

    # The QVCO bench's ring is not loaded exactly as here, so its coarse code
    # may miss by a step. A fine code more than a step from the held one is
    # measured again from itself, so that the fit is not stretched.
    kicked = None
    for attempt in range(TUNE_TRIES):
        if kicked != coarse:
            operating, initial = settle(deck, mode, coarse, fine)
            kicked = coarse
        try:
            free = tune(deck, mode, coarse, fine, initial)
            near = abs(free["fine"] - free["codes"][0]) <= TUNE_STEP
            if not near and attempt < TUNE_TRIES - 1:
                fine = free["fine"]
                print(f"spur: fine {fine} lies more than {TUNE_STEP} codes from the held one, "
                      "measuring from it", file=sys.stderr)
                continue
            break
        except OutsideBand as error:
            if attempt == TUNE_TRIES - 1:
                raise
            move = math.floor(error.ideal / FINE_PER_COARSE) if error.ideal > 63 else \
                -math.ceil(-error.ideal / FINE_PER_COARSE)
            move = move or (1 if error.ideal > 63 else -1)
            coarse, fine = min(max(coarse + move, 0), 63), 32
            print(f"spur: {error}, trying coarse {coarse}", file=sys.stderr)

    moved = max(abs(free["early"][node] - operating[node]) for node in operating)
    print(f"spur: {mode} slow nodes within {moved * 1e3:.1f} mV of their settled values just "
          f"after the free run's start", file=sys.stderr)
    free["initial"], free["coarse"] = initial, coarse
    return free


def other_mode(mode):
    """Sideband order that lands on the other mode's resonance, 4:3 from the running one."""
    other = "low" if mode == "high" else "high"
    return RATIO[other] - RATIO[mode]


def _largest(spurs, count=6):
    """The largest sidebands of a {k: dBc} map, as text."""
    order = sorted(spurs, key=lambda k: -spurs[k])[:count]
    return ", ".join(f"k {k:+d} {spurs[k]:.2f} dBc" for k in order)


def run_mode(mode, corner, deck):
    target = RATIO[mode] * REF_HZ
    free = find_codes(deck, mode, corner)
    coarse = free["coarse"]
    skew, delay = skew_for(deck.header, deck.cells, deck.folder, free["port2"], deck.width,
                           deck.vdd)
    start = first_edge(free, delay)
    print(f"spur: {mode} fine {free['fine']} ({free['expected'] / 1e9:.6f} GHz free-running, aim "
          f"{free['target'] / 1e9:.6f} GHz), port 2 {free['port2'] * 1e12:+.1f} ps from port 1, "
          f"skew {skew:+d}, pulse {delay * 1e12:.1f} ps after ref_in, first edge at "
          f"{start * 1e9:.4f} ns", file=sys.stderr)

    figures = lock_run(deck, mode, coarse, free["fine"], skew, start, free["initial"])
    drift = free["drift"]
    figures["delta_f"], figures["drift"] = (free["expected"] - target) / 1e6, drift / 1e6
    figures["coarse"], figures["fine"], figures["skew"] = coarse, free["fine"], skew

    lags = ", ".join(f"{value:.1f}" for value in figures["port_lag"])
    print(f"spur: {mode} port 3 lag on port 1 by cycle: {lags}", file=sys.stderr)
    profile = figures["profile"]
    for index, name in enumerate(spur.PAIRS):
        print(f"spur: {mode} {name:<5} by cycle: "
              + ", ".join(f"{value:+.1f}" for value in profile[:, index]), file=sys.stderr)
    print(f"spur: {mode} worst {figures['quad_signed']:+.2f} deg at cycle {figures['cycle']} "
          f"pair {figures['pair']}, clk_i drift {figures['drift_ps']:.2f} ps over the record",
          file=sys.stderr)
    print(f"spur: {mode} ports worst {figures['port_quad']:+.2f} deg at cycle "
          f"{figures['port_cycle']} pair {figures['port_pair']}", file=sys.stderr)
    print(f"spur: {mode} port 1 through an ideal limiter, largest sidebands "
          + _largest(figures["port_spurs"]), file=sys.stderr)
    if "spurs" in figures:
        print("spur: clk_i largest sidebands " + _largest(figures["spurs"]), file=sys.stderr)
        print(f"spur: clk_i first pair {figures['spurs'][-1]:.2f} dBc below and "
              f"{figures['spurs'][1]:.2f} dBc above the carrier", file=sys.stderr)
    print(f"spur: {mode} free-running ring at fine {free['fine']} {figures['delta_f']:+.3f} MHz "
          f"from {target / 1e9:.3f} GHz, moving {figures['drift']:+.3f} MHz over a record's "
          f"length", file=sys.stderr)
    if figures["drift_ps"] > SETTLE_LIMIT * 1e12:
        raise MeasurementError(f"clk_i moves {figures['drift_ps']:.2f} ps against the reference "
                               "over the record, so the run has not settled")
    if abs(drift) > DRIFT_LIMIT:
        print(f"spur: {mode} the free-running ring moves {drift / 1e6:+.3f} MHz over a record's "
              f"length, more than {DRIFT_LIMIT / 1e6:.2f} MHz, so it has not settled",
              file=sys.stderr)
    return figures


def print_figures(results):
    """Figure lines of the run, one mode's figures a dictionary."""
    if "high" in results:
        print(f"ref_spur_dbc = {results['high']['spur']:.2f}")
        print(f"ref_spur_order = {results['high']['spur_order']:d}")
        print(f"ref_spur_first_dbc = {max(results['high']['spurs'][k] for k in (-1, 1)):.2f}")
        print(f"ref_spur_other_mode_dbc = {results['high']['spurs'][other_mode('high')]:.2f}")
    for mode, figures in results.items():
        print(f"quad_lock_{mode}_deg = {figures['quad']:.2f}")
    for mode, figures in results.items():
        for port, dip in enumerate(figures["dips"], start=1):
            print(f"dip_port{port}_{mode}_pct = {dip:.2f}")
        print(f"quad_ports_{mode}_deg = {abs(figures['port_quad']):.2f}")
        print(f"spur_port1_limited_{mode}_dbc = {figures['port_spur']:.2f}")
        print(f"spur_port1_limited_{mode}_order = {figures['port_spur_order']:d}")
        print(f"spur_port1_limited_{mode}_other_mode_dbc = "
              f"{figures['port_spurs'][other_mode(mode)]:.2f}")
        print(f"delta_f_{mode}_mhz = {figures['delta_f']:.3f}")
        print(f"drift_{mode}_mhz = {figures['drift']:.3f}")


def main():
    parser = argparse.ArgumentParser(description="reference spur and in-lock quadrature")
    parser.add_argument("--folder", help="run folder for hand runs (signoff sets SIGNOFF_DIR)")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--modes", nargs="+", default=["high", "low"], choices=["high", "low"])
    parser.add_argument("--width", type=int, choices=range(4),
                        help="pulse width code, by default the register's reset value")
    args = parser.parse_args()

    folder = os.environ.get("SIGNOFF_DIR") or args.folder
    if not folder:
        print("spur: no run folder, set SIGNOFF_DIR or give --folder", file=sys.stderr)
        return 2
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    try:
        width = reset_width() if args.width is None else args.width
        header = spice.corner_header(args.corner)
        cells, top, pins = top_netlist()
        deck = Bench(header=header, cells=cells, top=top, pins=pins, vdd=corner_vdd(header),
                     width=width, folder=folder, slow=slow_nodes(cells + top))
        results = {mode: run_mode(mode, args.corner, deck) for mode in args.modes}
    except (SimulationError, MeasurementError, qvco.CodeError) as error:
        print(f"spur: {error}", file=sys.stderr)
        return 1

    print_figures(results)
    return 0


if __name__ == "__main__":
    sys.exit(main())
