# ==============================================================================
# injection.py  Pulse timing, injection strength and their bench decks
# ==============================================================================

import math
import os
from pathlib import Path

import numpy as np

from qclk import measure, qvco, spice
from qclk.measure import MeasurementError

FREF_HZ = 250e6
RATIO = {"high": 24, "low": 18}
REF_EDGE = 166e-12              # 0 to 100 % of a 100 ps (20 to 80 %) edge
REF_SOURCE_OHM = 50
MINIMUM_CYCLES = 4

# ref_clk drives pulse_gen and the real ref_delay at its middle trim, whose
# output sees a bbpd clock pin and wire.
REFERENCE_LOAD = ("XLd ref_clk 0 cparasitic c=5f\n"
                  "Xrd ref_clk w0 w1 0 0 0 vdl vdl ref_late vdl 0 ref_delay\n"
                  "XLl ref_late 0 cparasitic c=5f\n")


# ------------------------------------------------------------------------------
# Pulses at the switch gates
# ------------------------------------------------------------------------------

def pulse_shapes(t, v, starts, window):
    """Rest level, peak, width and centre of one gate pulse after each start.

    The rest level is the value at the start and the width is taken at half of
    the pulse's own height above it. A window that holds no single clean
    positive pulse raises MeasurementError.
    """
    t, v = measure._waveform(t, v)
    starts = np.asarray(starts, dtype=float)
    if starts.size == 0:
        raise MeasurementError("no start times")
    if window <= 0:
        raise MeasurementError("window must be positive")
    rows = []
    for start in starts:
        if start < t[0] or start + window > t[-1]:
            raise MeasurementError(f"window at {start:g} s lies outside the waveform")
        keep = (t >= start) & (t <= start + window)
        tw, vw = t[keep], v[keep]
        rest = float(np.interp(start, t, v))
        peak = float(vw.max())
        height = peak - rest
        if height <= 0.05:
            raise MeasurementError(f"no pulse after {start:g} s ({height:.3f} V)")
        rise = measure.crossings(tw, vw, rest + height / 2, "rise")
        fall = measure.crossings(tw, vw, rest + height / 2, "fall")
        if rise.size != 1 or fall.size != 1 or fall[0] <= rise[0]:
            raise MeasurementError(f"no single positive pulse after {start:g} s")
        rows.append((rest, peak, fall[0] - rise[0], 0.5 * (rise[0] + fall[0])))
    rest, peak, width, centre = (np.array(column) for column in zip(*rows))
    return dict(rest=rest, peak=peak, width=width, centre=centre)


# ------------------------------------------------------------------------------
# Control clock
# ------------------------------------------------------------------------------

def divide_ratio(reference_edges, output_edges):
    """Reference edges per output period, from the median output period."""
    reference = np.sort(np.asarray(reference_edges, dtype=float))
    output = np.sort(np.asarray(output_edges, dtype=float))
    if reference.size < 3 or output.size < 3:
        raise MeasurementError("at least three edges of each clock are needed")
    ratio = np.median(np.diff(output)) / np.median(np.diff(reference))
    return float(ratio)


def edge_delay(reference_edges, output_edges):
    """Time from the latest reference edge to each output edge."""
    reference = np.sort(np.asarray(reference_edges, dtype=float))
    output = np.asarray(output_edges, dtype=float)
    if reference.size == 0 or output.size == 0:
        raise MeasurementError("no edges")
    index = np.searchsorted(reference, output) - 1
    if np.any(index < 0):
        raise MeasurementError("an output edge comes before every reference edge")
    return output - reference[index]


# ------------------------------------------------------------------------------
# Phase error and injection strength
# ------------------------------------------------------------------------------

def zero_crossings(t, vp, vn):
    """Differential zero crossings of a port, both directions."""
    t, vp = measure._waveform(t, vp)
    _, vn = measure._waveform(t, vn)
    return measure.crossings(t, vp - vn, 0.0, "both")


def phase_errors(crossings, centres, guard, lead_in):
    """Time from each pulse centre to the ring's nearest zero crossing.

    The ring's crossings between the previous pulse (or lead_in before the
    first) and the present one, each kept guard away from a pulse, are fitted
    with a line and projected onto the centre. A positive error means that the
    ring crosses after the pulse centre.
    """
    crossings = np.sort(np.asarray(crossings, dtype=float))
    centres = np.asarray(centres, dtype=float)
    if centres.size < 2 or np.any(np.diff(centres) <= 0):
        raise MeasurementError("pulse centres must be at least two and increasing")
    if not (np.all(np.isfinite(crossings)) and np.all(np.isfinite(centres))):
        raise MeasurementError("crossings or centres hold NaN or infinite values")
    errors = []
    previous = centres[0] - lead_in
    for centre in centres:
        chosen = crossings[(crossings > previous + guard) & (crossings < centre - guard)]
        if chosen.size < 4:
            raise MeasurementError(f"only {chosen.size} ring crossings before the pulse at {centre:g} s")
        half = np.median(np.diff(chosen))
        if half <= 0 or np.any(np.abs(np.diff(chosen) - half) > 0.25 * half):
            raise MeasurementError(f"ring crossings before {centre:g} s are not evenly spaced")
        index = np.round((chosen - chosen[0]) / half)
        slope, offset = np.polyfit(index, chosen, 1)
        nearest = np.round((centre - offset) / slope)
        errors.append(offset + nearest * slope - centre)
        previous = centre
    return np.array(errors)


def fit_beta(errors):
    """Fraction of the phase error removed per reference cycle.

    The errors are fitted as e[n+1] - e_end = (1 - beta)(e[n] - e_end), so a
    constant residual from a frequency offset is allowed for. Returns
    (beta, e_end).
    """
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < MINIMUM_CYCLES:
        raise MeasurementError(f"at least {MINIMUM_CYCLES} phase errors are needed")
    if not np.all(np.isfinite(errors)):
        raise MeasurementError("phase errors hold NaN or infinite values")
    span = np.ptp(errors)
    if span == 0:
        raise MeasurementError("phase errors do not change, so no strength can be fitted")
    slope, offset = np.polyfit(errors[:-1], errors[1:], 1)
    beta = 1.0 - slope
    residual = errors[1:] - (slope * errors[:-1] + offset)
    if np.max(np.abs(residual)) > 0.2 * span:
        raise MeasurementError("phase errors do not follow a geometric decay")
    end = offset / beta if beta != 0 else float("nan")
    return float(beta), float(end)


def bandwidth(beta, fref=FREF_HZ):
    """Injection bandwidth in Hz, -ln(1 - beta) fref / 2 pi."""
    if not 0 < beta < 1:
        raise MeasurementError(f"beta {beta:g} lies outside 0 to 1")
    return -math.log(1.0 - beta) * fref / (2 * math.pi)


def lock_range(beta, fref=FREF_HZ):
    """Half-width of the lock range in Hz, beta fref / 4 pi."""
    if not 0 < beta < 1:
        raise MeasurementError(f"beta {beta:g} lies outside 0 to 1")
    return beta * fref / (4 * math.pi)


def best_code(strengths):
    """Code of the largest beta in a {code: beta} map."""
    if not strengths:
        raise MeasurementError("no strengths to choose from")
    values = {code: float(beta) for code, beta in strengths.items()}
    if not all(math.isfinite(beta) for beta in values.values()):
        raise MeasurementError("a strength is NaN or infinite")
    return max(values, key=values.get)


def nearest_code(target, shifts):
    """Code whose shift in a {code: shift} map lies nearest the target."""
    if not shifts:
        raise MeasurementError("no shifts to choose from")
    values = {code: float(shift) for code, shift in shifts.items()}
    if not math.isfinite(float(target)) or not all(math.isfinite(v) for v in values.values()):
        raise MeasurementError("a shift or the target is NaN or infinite")
    return min(values, key=lambda code: abs(values[code] - target))


# ------------------------------------------------------------------------------
# Bench decks
# ------------------------------------------------------------------------------

def _own_cells(cells):
    """Cells that the QVCO deck leaves out, unless the run's netlist holds all."""
    if os.environ.get("SIGNOFF_NETLIST"):
        return ""
    return spice.cell_netlist(cells)


def logic_source(net, level, change_at=None, edge=50e-12):
    """A logic level from an ideal source through a kit inverter.

    With change_at the net starts at the other level and reaches level there.
    """
    drive = f"n_{net}"
    low, high = "0", "{vdd}"
    final = low if level else high
    if change_at is None:
        source = f"V_{net} {drive} 0 {final}"
    else:
        first = high if level else low
        source = (f"V_{net} {drive} 0 pwl(0 {first} {change_at:.6g} {first}"
                  f" {change_at + edge:.6g} {final})")
    return f"{source}\nXI_{net} {net} {drive} vdl 0 sg13g2_inv_1\n"


def _bits(value, count):
    return [(value >> bit) & 1 for bit in range(count)]


def code_sources(width, skew):
    """Width and skew codes, each from an ideal source through a kit inverter."""
    if not 0 <= width <= 3:
        raise MeasurementError(f"width code {width} lies outside 0 to 3")
    if not -16 <= skew <= 15:
        raise MeasurementError(f"skew code {skew} lies outside -16 to 15")
    lines = []
    for bit, level in enumerate(_bits(width, 2)):
        lines.append(logic_source(f"w{bit}", level))
    for bit, level in enumerate(_bits(skew & 31, 5)):
        lines.append(logic_source(f"s{bit}", level))
    return "".join(lines)


def reference_source(first_edge, period):
    """The reference through 50 ohm with real edges, first rising at first_edge.

    first_edge is the 50 % point of the first rising edge. Source times are
    rounded to 1 ps, because breakpoints that fall between the time steps of a
    2 ps grid have stopped runs with a time step too small.
    """
    delay = round((first_edge - REF_EDGE / 2) * 1e12) * 1e-12
    if delay < 0:
        raise MeasurementError("first reference edge is too early for its ramp")
    high = round((period / 2 - REF_EDGE) * 1e12) * 1e-12
    return (f"Vref ref_src 0 pulse(0 {{vdd}} {delay:.6g} {REF_EDGE:.4g} {REF_EDGE:.4g}"
            f" {high:.6g} {period:.6g})\n"
            f"Rref ref_src ref_in {REF_SOURCE_OHM}\n")


def pulse_deck(corner, width, skew, stop=14e-9, enable_at=None, vdd=None, temp=None,
               title="pulse_gen bench"):
    """ref_buffer and pulse_gen driving two switches across tank-like loads.

    Each port is an ideal parallel tank (6 GHz, Q near 11) kept swinging by a
    current source, so that the switch sees a port at 0.5 V with 0.8 V of
    differential peak swing.
    """
    deck = [f"{title}\n",
            "* " + "=" * 78 + "\n",
            f"* pulse_gen bench, {corner}, width {width}, skew {skew}\n",
            "* " + "=" * 78 + "\n\n",
            spice.corner_header(corner, vdd=vdd, temp=temp),
            ".include sg13g2_stdcell.spice\n",
            spice.cell_netlist(["ref_buffer", "pulse_gen", "inj_switch", "ref_delay"]),
            "\n.option method=trap\n\n",
            "Vr vdr 0 {vdd}\nVl vdl 0 {vdd}\nVs vds 0 {vdd}\n",
            reference_source(1e-9, 1 / FREF_HZ),
            "Xrb ref_in ref_clk clk_ctl vdr 0 ref_buffer\n",
            REFERENCE_LOAD,
            code_sources(width, skew)]
    for enable in ("en1", "en2"):
        if enable_at is None:
            deck.append(logic_source(enable, 1))
        else:
            deck.append(logic_source(enable, 1, change_at=enable_at))
    deck.append("Xpg ref_clk en1 en2 w0 w1 s0 s1 s2 s3 s4 g1 g2 vds 0 pulse_gen\n"
                "Vcm cm 0 0.5\n")
    for port in (1, 2):
        deck.append(f"Xsw{port} p{port} n{port} g{port} vds 0 inj_switch\n"
                    f"L{port}p p{port} cm 0.5n\nL{port}n n{port} cm 0.5n\n"
                    f"C{port} p{port} n{port} 0.7p\nR{port} p{port} n{port} 415\n"
                    f"I{port} p{port} n{port} sin(0 1.93m 6g 0 0 0)\n")
    deck.append(f"\n.control\ntran 1p {stop:.4g} 0 2p\n"
                "write pulse.raw v(ref_in) v(ref_clk) v(clk_ctl) v(g1) v(g2)"
                " v(p1) v(n1) i(vr) i(vs)\n.endc\n.end\n")
    return "".join(deck)


def kick(mode, sense, amplitude=2e-3, decay=2e9):
    """Decaying current burst into each port that starts one rotation sense.

    sense = 1 gives the port phases of the QVCO's start-up pattern (port 3
    lagging port 1) and sense = -1 the reverse rotation.
    """
    if sense not in (1, -1):
        raise MeasurementError(f"sense must be 1 or -1, not {sense}")
    frequency = qvco.NOMINAL_HZ[mode]
    lines = []
    for port, phase in enumerate(qvco.MODE_PHASES[mode], start=1):
        lines.append(f"Ik{port} p{port}n p{port}p sin(0 {amplitude:.4g} {frequency:.6g} 0"
                     f" {decay:.4g} {90 + sense * phase:.2f})\n")
    return "".join(lines)


def injection_deck(corner, mode, width, skew, ports, reference_period, first_edge,
                   enable_at, stop, sense=1, coarse=32, fine=32, steps_per_cycle=80,
                   title="injection bench"):
    """The QVCO with ref_buffer, pulse_gen and one or two driven switches.

    With ports = 1 the port 2 pulse drives a spare switch across a quiet node,
    so that pulse_gen keeps its load and the ring's own port 2 switch stays at
    rest.
    """
    if ports not in (1, 2):
        raise MeasurementError(f"ports must be 1 or 2, not {ports}")
    pulse2 = "g2" if ports == 2 else "g2_spare"
    extra = [_own_cells(["ref_buffer", "pulse_gen", "ref_delay"]),
             "* reference path\n",
             "Vr vdr 0 {vdd}\nVs vds 0 {vdd}\n",
             reference_source(first_edge, reference_period),
             "Xrb ref_in ref_clk clk_ctl vdr 0 ref_buffer\n",
             REFERENCE_LOAD,
             code_sources(width, skew),
             logic_source("en1", 1, change_at=enable_at),
             logic_source("en2", 1, change_at=enable_at),
             f"Xpg ref_clk en1 en2 w0 w1 s0 s1 s2 s3 s4 g1 {pulse2} vds 0 pulse_gen\n",
             kick(mode, sense)]
    if ports == 1:
        extra.append("Vspare spare 0 0.5\nXsws spare spare g2_spare vds 0 inj_switch\n")
    raw = "injection.raw"
    deck = qvco.bench_deck(corner, mode, coarse, fine, stop=stop,
                           steps_per_cycle=steps_per_cycle, kick=None,
                           extra="".join(extra), raw=raw,
                           title=title)
    saved = f"write {raw} "
    if saved not in deck:
        raise MeasurementError("QVCO deck has no write line to extend")
    return deck.replace(saved, saved + "v(g1) v(g2) v(ref_clk) i(vr) i(vs) ", 1)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def pulse_run(corner, width, skew, folder, stop=14e-9, vdd=None, temp=None, name=None):
    """Gate pulses of one code pair, from the second and third reference edges.

    Returns the shapes of g1 and g2, the ref_in and ref_clk edges they follow
    and the reference power. The first edge follows a long rest and is left out.
    """
    name = name or f"pulse_{corner}_w{width}_s{skew & 31}"
    spice.run(pulse_deck(corner, width, skew, stop=stop, vdd=vdd, temp=temp), folder, name)
    waves = spice.read_raw(Path(folder) / "pulse.raw")
    t = waves["time"]
    if t[-1] < 0.99 * stop:
        raise spice.SimulationError(f"run {name} stopped at {t[-1]:.3g} s")
    vdd = spice.corner_vdd(corner) if vdd is None else vdd
    ref = measure.crossings(t, waves["v(ref_clk)"], vdd / 2, "rise")
    ref_in = measure.crossings(t, waves["v(ref_in)"], vdd / 2, "rise")
    if ref.size < 3 or ref_in.size < 3:
        raise MeasurementError("fewer than three reference edges in the pulse run")
    starts = ref[1:3]
    shapes = {gate: pulse_shapes(t, waves[f"v({gate})"], starts, 0.6e-9) for gate in ("g1", "g2")}
    return dict(shapes=shapes, ref_clk=starts, ref_in=ref_in[1:3], waves=waves, vdd=vdd)


def rise_time(t, v, low, high):
    """Mean 20 to 80 % time of the rising edges of a waveform."""
    lower = low + 0.2 * (high - low)
    upper = low + 0.8 * (high - low)
    starts = measure.crossings(t, v, lower, "rise")
    ends = measure.crossings(t, v, upper, "rise")
    if starts.size == 0:
        raise MeasurementError("no rising edge")
    after = np.searchsorted(ends, starts)
    keep = after < ends.size
    if not np.any(keep):
        raise MeasurementError("no rising edge reaches 80 %")
    spans = ends[after[keep]] - starts[keep]
    if np.any(spans <= 0):
        raise MeasurementError("edges out of order")
    return float(np.mean(spans))


def free_run(corner, mode, folder, sense=1, warmup=8e-9, window=4e-9, coarse=32, fine=32):
    """Free-running port 1 crossings, frequency and port 2 offset, injection off.

    The port 2 offset is the time from each port 1 crossing to the nearest
    port 2 crossing, the shift that the skew code must give the port 2 pulse.
    """
    stop = warmup + window
    period = RATIO[mode] / qvco.NOMINAL_HZ[mode]
    deck = injection_deck(corner, mode, 0, 0, 2, period, 2e-9, 2 * stop, stop, sense=sense,
                          coarse=coarse, fine=fine, title="injection bench, free run")
    spice.run(deck, folder, f"free_{corner}_{mode}_{sense:+d}")
    waves = spice.read_raw(Path(folder) / "injection.raw")
    t = waves["time"]
    if t[-1] < 0.99 * stop:
        raise spice.SimulationError(f"free run stopped at {t[-1]:.3g} s")
    crossings = zero_crossings(t, waves["v(p1p)"], waves["v(p1n)"])
    crossings = crossings[crossings > warmup]
    second = zero_crossings(t, waves["v(p2p)"], waves["v(p2n)"])
    second = second[second > warmup - 0.5e-9]
    if crossings.size < 8 or second.size < 8:
        raise MeasurementError("fewer than 8 port crossings after the warm-up")
    index = np.arange(crossings.size)
    half, offset = np.polyfit(index, crossings, 1)
    port2 = float(np.median(measure.nearest_edges(second, crossings) - crossings))
    return dict(frequency=1.0 / (2 * half), half=half, offset=offset, stop=stop,
                port2_offset=port2)


def error_run(corner, mode, width, skew, ports, folder, free, delay, sense=1,
              error_degrees=12.0, cycles=6, coarse=32, fine=32, name=None):
    """Phase errors of one injection run started error_degrees off.

    free is the result of free_run at the same corner, mode and sense, and
    delay the time from a ref_in edge to its port 1 pulse centre (pulse_run).
    The reference runs at exactly 1/N of the free-running frequency.
    """
    frequency = free["frequency"]
    period = RATIO[mode] / frequency
    target = free["stop"] - free["half"] * 2
    count = math.floor((target - free["offset"]) / free["half"])
    crossing = free["offset"] + count * free["half"]
    centre = crossing - error_degrees / 360.0 / frequency
    first_edge = centre - delay
    enable_at = first_edge - period / 4
    stop = first_edge + (cycles + 0.5) * period
    deck = injection_deck(corner, mode, width, skew, ports, period, first_edge - 2 * period,
                          enable_at, stop, sense=sense, coarse=coarse, fine=fine)
    name = name or (f"beta_{corner}_{mode}_{sense:+d}_w{width}_s{skew & 31}_p{ports}"
                    f"_e{error_degrees:+.0f}")
    spice.run(deck, folder, name)
    waves = spice.read_raw(Path(folder) / "injection.raw")
    t = waves["time"]
    if t[-1] < 0.99 * stop:
        raise spice.SimulationError(f"run {name} stopped at {t[-1]:.3g} s")
    vdd = spice.corner_vdd(corner)
    edges = measure.crossings(t, waves["v(ref_clk)"], vdd / 2, "rise")
    edges = edges[(edges > enable_at) & (edges < stop - 0.6e-9)]
    shapes = pulse_shapes(t, waves["v(g1)"], edges, 0.6e-9)
    crossings = zero_crossings(t, waves["v(p1p)"], waves["v(p1n)"])
    errors = phase_errors(crossings, shapes["centre"], guard=0.25e-9, lead_in=3e-9)
    return dict(errors=errors, frequency=frequency, width=float(np.mean(shapes["width"])))


def strength(corner, mode, width, skew, ports, folder, free, delay, sense=1,
             error_degrees=12.0, cycles=6, coarse=32, fine=32):
    """Injection strength from two runs started on either side of the pulse.

    The difference of their errors decays by (1 - beta) a cycle, while a slow
    drift of the free-running frequency and the lock offset cancel in it. The
    mean of the two is kept as the lock offset seen at the last cycle. When
    beta falls outside 0 to 1 the injection does not pull the ring, and the
    bandwidth and lock range are None.
    """
    runs = [error_run(corner, mode, width, skew, ports, folder, free, delay, sense=sense,
                      error_degrees=sign * error_degrees, cycles=cycles, coarse=coarse,
                      fine=fine) for sign in (1, -1)]
    early, late = runs[0]["errors"], runs[1]["errors"]
    if early.size != late.size:
        raise MeasurementError("the two runs hold different numbers of cycles")
    beta, _ = fit_beta(early - late)
    frequency = runs[0]["frequency"]
    pulls = 0 < beta < 1
    return dict(beta=beta, bandwidth=bandwidth(beta) if pulls else None,
                lock_range=lock_range(beta) if pulls else None,
                offset=float(0.5 * (early[-1] + late[-1])),
                degrees=(early * frequency * 360.0, late * frequency * 360.0),
                width=runs[0]["width"])
