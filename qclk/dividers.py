# ==============================================================================
# dividers.py  Divider and counter benches with their waveform figures
# ==============================================================================

import math
import re
from pathlib import Path

import numpy as np

from qclk import measure, spice
from qclk.measure import MeasurementError

RANGE_GHZ = (3.5, 7.5)          # cml_div2 input range at every corner
MINIMUM_SWING = 0.1             # V, differential peak that still drives cml2cmos
TANK_AMPLITUDE = (0.3, 0.5)     # V peak each side from the tank buffer
TANK_COMMON_MODE = 0.8
TANK_SOURCE_OHM = 500
TANK_WIRE_F = 12e-15            # two cml2cmos inputs and wire on each buffer output
HALF_LOAD_F = 8e-15             # one cml2cmos input and wire on each cml_div2 output
DIV_CLK_LOAD_F = 15e-15         # bbpd d, logic input and wire
RATIO = {1: 12, 0: 9}
TSPC_INPUT_HZ = {1: 3.0e9, 0: 2.25e9}


# ------------------------------------------------------------------------------
# Waveform figures
# ------------------------------------------------------------------------------

def phasor(t, v, frequency, start=None, stop=None):
    """Complex amplitude of the component of v at frequency.

    The window is cut to a whole number of cycles and the mean is removed, so
    v = A cos(wt + phi) gives A exp(j phi). At least two cycles are needed.
    """
    t, v = measure._waveform(t, v)
    if not frequency > 0:
        raise MeasurementError("frequency must be positive")
    t, v = measure._window(t, v, start, stop)
    cycles = math.floor((t[-1] - t[0]) * frequency + 1e-9)
    if cycles < 2:
        raise MeasurementError(f"window holds {cycles} whole cycles, 2 needed")
    end = t[0] + cycles / frequency
    grid = np.linspace(t[0], end, 64 * cycles, endpoint=False)
    values = np.interp(grid, t, v)
    values = values - values.mean()
    return 2.0 * np.mean(values * np.exp(-2j * np.pi * frequency * grid))


def effective_capacitance(t, v, i, frequency, start=None, stop=None):
    """Capacitance at frequency of a node driven with v, i flowing into it.

    Taken from the fundamental of both waveforms, C = Im(I / V) / (2 pi f),
    so a large-signal drive gives the charge-weighted value over the swing.
    """
    voltage = phasor(t, v, frequency, start, stop)
    current = phasor(t, i, frequency, start, stop)
    if abs(voltage) < 1e-6:
        raise MeasurementError("node voltage has no component at the drive frequency")
    return float((current / voltage).imag / (2 * np.pi * frequency))


def duty_cycle(t, v, level, start=None, stop=None):
    """Mean fraction of the period that v spends above level.

    Needs at least two whole periods between rising crossings.
    """
    rises = measure.crossings(t, v, level, "rise", start, stop)
    falls = measure.crossings(t, v, level, "fall", start, stop)
    if rises.size < 3:
        raise MeasurementError(f"only {rises.size} rising edges, 3 needed")
    highs = []
    for first, second in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > first) & (falls < second)]
        if inside.size != 1:
            raise MeasurementError("a period does not hold exactly one falling edge")
        highs.append((inside[0] - first) / (second - first))
    return float(np.mean(highs))


def edge_delay(input_edges, output_edges):
    """Time from the latest input edge before each output edge."""
    inputs = np.sort(np.asarray(input_edges, dtype=float))
    outputs = np.asarray(output_edges, dtype=float)
    if inputs.size == 0 or outputs.size == 0:
        raise MeasurementError("no edges")
    index = np.searchsorted(inputs, outputs, side="left") - 1
    if np.any(index < 0):
        raise MeasurementError("an output edge comes before the first input edge")
    return outputs - inputs[index]


def offset_modulo(first_edges, second_edges, period):
    """Mean delay of the second edge set after the first, modulo period.

    Each second edge after the first of the first set is referred to the
    latest first edge before it. The mean is circular, so offsets spread around
    0 and period do not average to half a period.
    """
    if not period > 0:
        raise MeasurementError("period must be positive")
    first = np.sort(np.asarray(first_edges, dtype=float))
    second = np.asarray(second_edges, dtype=float)
    if first.size == 0:
        raise MeasurementError("no edges")
    second = second[second > first[0]]
    delays = edge_delay(first, second)
    angle = 2 * np.pi * (delays % period) / period
    mean = np.angle(np.mean(np.exp(1j * angle)))
    return float((mean % (2 * np.pi)) * period / (2 * np.pi))


def division_counts(input_edges, output_edges):
    """Input edges in each output period, as integers."""
    counts = measure.edges_per_interval(input_edges, output_edges)
    if counts.size == 0:
        raise MeasurementError("no whole output period")
    return counts


def runt_pulses(t, v, vdd, start=None, stop=None, low=0.2, high=0.8, minimum_width=0.0):
    """Pulses that leave the low band without a full, wide enough high level.

    A pulse starts when v rises through low * vdd and ends when it falls back.
    It is a runt when its peak stays under high * vdd, or when it spends less
    than minimum_width above vdd / 2. Returns (runts, full pulses).
    """
    t, v = measure._waveform(t, v)
    t, v = measure._window(t, v, start, stop)
    if not vdd > 0:
        raise MeasurementError("vdd must be positive")
    up = measure.crossings(t, v, low * vdd, "rise")
    down = measure.crossings(t, v, low * vdd, "fall")
    half_up = measure.crossings(t, v, vdd / 2, "rise")
    half_down = measure.crossings(t, v, vdd / 2, "fall")
    runts = 0
    full = 0
    for begin in up:
        after = down[down > begin]
        if after.size == 0:
            break
        end = after[0]
        keep = (t >= begin) & (t <= end)
        peak = v[keep].max() if np.any(keep) else low * vdd
        rise = half_up[(half_up >= begin) & (half_up <= end)]
        fall = half_down[(half_down >= begin) & (half_down <= end)]
        width = (fall[-1] - rise[0]) if (rise.size and fall.size) else 0.0
        if peak < high * vdd or width < minimum_width:
            runts += 1
        else:
            full += 1
    return runts, full


def decode_count(t, bits, when, vdd):
    """Binary value of bit waveforms (bit 0 first) sampled at one time.

    A bit between 20 and 80 % of vdd raises MeasurementError.
    """
    if len(bits) == 0:
        raise MeasurementError("no bits")
    value = 0
    for index, bit in enumerate(bits):
        tb, vb = measure._waveform(t, bit)
        if when < tb[0] or when > tb[-1]:
            raise MeasurementError(f"time {when:g} lies outside the waveform")
        level = float(np.interp(when, tb, vb))
        if level > 0.8 * vdd:
            value |= 1 << index
        elif level >= 0.2 * vdd:
            raise MeasurementError(f"bit {index} sits at {level:.3f} V")
    return value


# ------------------------------------------------------------------------------
# Deck pieces
# ------------------------------------------------------------------------------

def _deck(title, corner, cells, body, control):
    return (f"{title}\n"
            + spice.corner_header(corner)
            + spice.cell_netlist(cells)
            + body
            + "\n.control\n" + control + "\n.endc\n.end\n")


def _vdd(corner):
    return spice.corner_vdd(corner)


def tank_source(frequency, amplitude, flip=0, common_mode=TANK_COMMON_MODE):
    """Differential tank buffer output through its source resistance, and the
    flip level for a cml_div2 on it."""
    return f"""
Vsp    tsp    0    sin({common_mode} {amplitude} {frequency} 0 0 0)
Vsn    tsn    0    sin({common_mode} {-amplitude} {frequency} 0 0 0)
Rsp    tsp    mp   {TANK_SOURCE_OHM}
Rsn    tsn    mn   {TANK_SOURCE_OHM}
XWP    mp     0    cparasitic  c={TANK_WIRE_F}
XWN    mn     0    cparasitic  c={TANK_WIRE_F}
Vmp    mp     inp  0
Vmn    mn     inn  0
Vflip  flip   0    {{{flip}*vdd}}
"""


def cmos_source(frequency):
    """Square wave from a 50 ohm source through two kit inverters."""
    period = 1.0 / frequency
    edge = 0.15 * period
    return f"""
Vclk   csrc   0    pulse(0 {{vdd}} {period / 2} {edge} {edge} {0.35 * period} {period})
Rclk   csrc   c1   50
XIC1   c2     c1   vdd  0  sg13g2_inv_2
XIC2   in     c2   vdd  0  sg13g2_inv_4
"""


def logic_step(name, node, times_levels):
    """Logic level through two kit inverters, levels 0 or 1 at given times."""
    points = []
    for time, level in times_levels:
        points.append(f"{time} {{{level}*vdd}}")
    return f"""
V{name}  {node}_s  0  pwl({' '.join(points)})
X{name}1 {node}_b  {node}_s  vdd  0  sg13g2_inv_1
X{name}2 {node}    {node}_b  vdd  0  sg13g2_inv_1
"""


def _supply(ramp):
    if ramp:
        return "Vdd    vdd    0    pwl(0 0 0.3n {vdd})\n"
    return "Vdd    vdd    0    {vdd}\n"


def _raw(folder, name):
    return spice.read_raw(Path(folder) / f"{name}.raw")


def device_count(cell):
    """Transistors in a circuit file of the project."""
    text = (spice.ROOT / "circuits" / f"{cell}.sp").read_text()
    return sum(1 for line in text.splitlines() if line[:1] in ("X", "x") and "sg13_lv_" in line)


# ------------------------------------------------------------------------------
# cml_div2 and cml_div2_load
# ------------------------------------------------------------------------------

def cml_div2_run(corner, frequency, amplitude, folder, flip=0, cycles=24, name=None,
                 temp=None, vdd=None):
    """Divide-by-2 transient with the tank buffer source and cml2cmos loads.

    Returns the input and output crossings, the output frequency ratio, the
    differential output swing (peak) and the supply power, all taken over the
    second half of the run.
    """
    name = name or f"div2_{corner}_{frequency / 1e9:g}_{amplitude:g}_{flip}"
    period = 1.0 / frequency
    body = (".option method=trap\n" + _supply(False) +
            "Iib    vdd    ib   50u\n" + tank_source(frequency, amplitude, flip) +
            "X1     inp inn flip outp outn ib vdd 0  cml_div2\n"
            f"XLP    outp   0    cparasitic  c={HALF_LOAD_F}\n"
            f"XLN    outn   0    cparasitic  c={HALF_LOAD_F}\n")
    step = period / 100
    control = (f"tran {step} {cycles * period} 0 {step}\n"
               f"write {name}.raw v(inp) v(inn) v(outp) v(outn) i(vdd)")
    text = (f"cml_div2 at {frequency / 1e9:g} GHz\n" + spice.corner_header(corner, vdd=vdd, temp=temp) +
            spice.cell_netlist(["cml_div2"]) + body + "\n.control\n" + control + "\n.endc\n.end\n")
    spice.run(text, folder, name)
    data = _raw(folder, name)
    t = data["time"]
    start = cycles * period / 2
    vin = data["v(inp)"] - data["v(inn)"]
    vout = data["v(outp)"] - data["v(outn)"]
    inputs = measure.crossings(t, vin, 0.0, "rise", start=start)
    outputs = measure.crossings(t, vout, 0.0, "both", start=start)
    keep = t >= start
    swing = 0.5 * (vout[keep].max() - vout[keep].min())
    rises = measure.crossings(t, vout, 0.0, "rise", start=start)
    ratio = (inputs.size - 1) / (rises.size - 1) * (rises[-1] - rises[0]) / (inputs[-1] - inputs[0]) \
        if rises.size >= 3 and inputs.size >= 3 else 0.0
    supply = vdd if vdd is not None else _vdd(corner)
    power = measure.mean_power(t, -data["i(vdd)"], supply, start=start)
    return dict(inputs=inputs, outputs=outputs, ratio=ratio, swing=swing, power=power,
                period=period)


def cml_div2_works(run):
    """Exact division by 2 with enough swing for cml2cmos."""
    return abs(run["ratio"] - 2.0) < 0.002 and run["swing"] >= MINIMUM_SWING


def working_span(rows, inside=RANGE_GHZ):
    """Lowest and highest grid frequency of the unbroken run of working points
    that holds every point inside the given range, or NaN when one fails."""
    rows = sorted(rows)
    index = [i for i, (ghz, ok) in enumerate(rows) if inside[0] <= ghz <= inside[1]]
    if not index:
        raise MeasurementError("no grid point inside the required range")
    if not all(rows[i][1] for i in index):
        return float("nan"), float("nan")
    low, high = index[0], index[-1]
    while low > 0 and rows[low - 1][1]:
        low -= 1
    while high < len(rows) - 1 and rows[high + 1][1]:
        high += 1
    return rows[low][0], rows[high][0]


def cml_div2_range(corner, folder, grid_ghz, amplitude, flip=0, temp=None, vdd=None):
    """Working points of a frequency grid and the unbroken span around RANGE_GHZ."""
    rows = []
    for ghz in grid_ghz:
        run = cml_div2_run(corner, ghz * 1e9, amplitude, folder, flip, temp=temp, vdd=vdd,
                           name=f"div2_{corner}_{temp}_{ghz:g}_{amplitude:g}_{flip}")
        rows.append((ghz, cml_div2_works(run), run["swing"], run["power"]))
    low, high = working_span([(ghz, ok) for ghz, ok, _, _ in rows])
    return dict(rows=rows, covers=not math.isnan(low), low=low, high=high)


def flip_shift(corner, frequency, folder, amplitude=TANK_AMPLITUDE[0]):
    """Shift of the divided edges when flip goes from 0 to 1, modulo the input
    period, and the input-to-output delay modulo the input period for each."""
    runs = [cml_div2_run(corner, frequency, amplitude, folder, flip, cycles=30,
                         name=f"flip_{corner}_{frequency / 1e9:g}_{flip}") for flip in (0, 1)]
    period = runs[0]["period"]
    shift = offset_modulo(runs[0]["outputs"], runs[1]["outputs"], period)
    delays = [offset_modulo(run["inputs"], run["outputs"], period) for run in runs]
    return dict(shift=shift, period=period, delay0=delays[0], delay1=delays[1])


def input_capacitance(corner, frequency, amplitude, folder, cell="cml_div2", flip=0):
    """Large-signal capacitance of each input, from the fundamental of the
    tank source current, and the supply power of the cell."""
    period = 1.0 / frequency
    cycles = 20
    name = f"cin_{cell}_{corner}_{frequency / 1e9:g}_{amplitude:g}_{flip}"
    if cell == "cml_div2":
        device = ("X1     inp inn flip outp outn ib vdd 0  cml_div2\n"
                  f"XLP    outp   0    cparasitic  c={HALF_LOAD_F}\n"
                  f"XLN    outn   0    cparasitic  c={HALF_LOAD_F}\n")
    elif cell == "cml_div2_load":
        device = "X1     inp inn ib vdd 0  cml_div2_load\n"
    else:
        raise MeasurementError(f"no input capacitance bench for {cell}")
    body = (".option method=trap\n" + _supply(False) + "Iib    vdd    ib   50u\n" +
            tank_source(frequency, amplitude, flip) + device)
    step = period / 100
    control = (f"tran {step} {cycles * period} 0 {step}\n"
               f"write {name}.raw v(inp) v(inn) i(vmp) i(vmn) i(vdd)")
    spice.run(_deck(f"{cell} input capacitance", corner, [cell], body, control), folder, name)
    data = _raw(folder, name)
    t = data["time"]
    start = 8 * period
    positive = effective_capacitance(t, data["v(inp)"], data["i(vmp)"], frequency, start=start)
    negative = effective_capacitance(t, data["v(inn)"], data["i(vmn)"], frequency, start=start)
    power = measure.mean_power(t, -data["i(vdd)"], _vdd(corner), start=start)
    return dict(positive=positive, negative=negative, power=power)


def input_capacitance_ac(corner, frequency, folder, cell="cml_div2", flip=0):
    """Small-signal capacitance of inp at the operating point with no drive."""
    name = f"cac_{cell}_{corner}_{flip}"
    if cell == "cml_div2":
        device = f"X1     inp inn flip outp outn ib vdd 0  cml_div2\nVflip  flip   0    {{{flip}*vdd}}\n"
    else:
        device = "X1     inp inn ib vdd 0  cml_div2_load\n"
    body = (_supply(False) + "Iib    vdd    ib   50u\n"
            f"Vsp    inp    0    dc {TANK_COMMON_MODE} ac 1\n"
            f"Vsn    inn    0    dc {TANK_COMMON_MODE}\n" + device)
    control = f"ac lin 1 {frequency} {frequency}\nprint imag(i(vsp)) real(i(vsp))"
    log = spice.run(_deck(f"{cell} small-signal input", corner, [cell], body, control), folder, name)
    found = re.search(r"^imag\(i\(vsp\)\)\s*=\s*(\S+)", log, re.M)
    if not found:
        raise MeasurementError("ac current of the source is missing from the log")
    # the source current flows into its positive node, so the cell draws its negative
    return float(-float(found.group(1)) / (2 * np.pi * frequency))


# ------------------------------------------------------------------------------
# tspc_div
# ------------------------------------------------------------------------------

TSPC_STATE_NODES = ("a1", "b1", "a2", "b2", "a3", "b3")


def tspc_div_run(corner, frequency, mode, folder, cycles=None, state=None, name=None,
                 temp=None, vdd=None):
    """tspc_div driven by a kit inverter chain, div_clk loaded with 15 fF.

    state, when given, maps flop outputs (a1, b1, ...) to 0 or 1 and starts
    the run from them with the supply already up. Otherwise the supply ramps
    up from zero and the flops start wherever the ramp leaves them.
    """
    ratio = RATIO[mode]
    cycles = cycles or 8 * ratio
    period = 1.0 / frequency
    name = name or f"tspc_{corner}_{mode}_{frequency / 1e9:g}"
    lines = [".option method=trap", _supply(state is None).rstrip(),
             f"Vmode  mode_high 0 {{{mode}*vdd}}", cmos_source(frequency),
             "X1     in mode_high div_clk vdd 0  tspc_div",
             f"XL     div_clk 0  cparasitic  c={DIV_CLK_LOAD_F}",
             "XLC    lc  in  vdd  0  sg13g2_inv_1"]
    if state is not None:
        supply = vdd if vdd is not None else _vdd(corner)
        ics = []
        for node, level in state.items():
            if node not in TSPC_STATE_NODES:
                raise MeasurementError(f"unknown state node {node}")
            ics.append(f"v(x1.{node})={int(level) * supply:g}")
        lines.append(".ic " + " ".join(ics))
    step = period / 50
    nodes = "v(in) v(div_clk) v(x1.ck) v(x1.r1) i(vdd)"
    control = f"tran {step} {cycles * period} 0 {step} uic\nwrite {name}.raw {nodes}"
    header = spice.corner_header(corner, vdd=vdd, temp=temp)
    text = (f"tspc_div divide by {ratio}\n" + header + ".include sg13g2_stdcell.spice\n" +
            spice.cell_netlist(["tspc_div"]) + "\n".join(lines) +
            "\n.control\n" + control + "\n.endc\n.end\n")
    spice.run(text, folder, name)
    data = _raw(folder, name)
    supply = vdd if vdd is not None else _vdd(corner)
    data["supply"] = supply
    data["period"] = period
    data["ratio"] = ratio
    return data


def tspc_div_figures(data, settle_periods=2):
    """Division, delay, duty, power and retimer slack after the first
    settle_periods output periods."""
    t = data["time"]
    supply = data["supply"]
    ratio = data["ratio"]
    period = data["period"]
    start = settle_periods * ratio * period
    inputs = measure.crossings(t, data["v(in)"], supply / 2, "rise")
    outputs = measure.crossings(t, data["v(div_clk)"], supply / 2, "rise", start=start)
    if outputs.size < 3:
        raise MeasurementError(f"div_clk has {outputs.size} rising edges after settling")
    counts = division_counts(inputs, outputs)
    delays = edge_delay(inputs, outputs)
    clock = measure.crossings(t, data["v(x1.ck)"], supply / 2, "rise")
    retimed = measure.crossings(t, data["v(x1.r1)"], supply / 2, "both", start=start)
    slack = []
    for edge in retimed:
        later = clock[clock > edge]
        if later.size:
            slack.append(later[0] - edge)
    if not slack:
        raise MeasurementError("no retimer edge is followed by a clock edge")
    return dict(counts=counts, correct=bool(np.all(counts == ratio)),
                delay=float(np.mean(delays)), delay_spread=float(np.ptp(delays)),
                duty=duty_cycle(t, data["v(div_clk)"], supply / 2, start=start),
                power=measure.mean_power(t, -data["i(vdd)"], supply, start=start),
                retime_slack=float(min(slack)))


def tspc_first_correct(data):
    """Output periods before the division is exact from then on."""
    t = data["time"]
    supply = data["supply"]
    inputs = measure.crossings(t, data["v(in)"], supply / 2, "rise")
    outputs = measure.crossings(t, data["v(div_clk)"], supply / 2, "rise")
    if outputs.size < 4:
        raise MeasurementError(f"div_clk has only {outputs.size} rising edges")
    counts = division_counts(inputs, outputs)
    wrong = np.nonzero(counts != data["ratio"])[0]
    if wrong.size and wrong[-1] >= counts.size - 2:
        raise MeasurementError("division is still wrong at the end of the run")
    return int(wrong[-1] + 1) if wrong.size else 0


def tspc_start_states():
    """Start states of the flops, one legal and the illegal a = b = 1 of each cell."""
    return [
        dict(a1=0, b1=0, a2=0, b2=0, a3=0, b3=0),
        dict(a1=1, b1=1, a2=0, b2=0, a3=0, b3=0),
        dict(a1=0, b1=0, a2=1, b2=1, a3=0, b3=0),
        dict(a1=0, b1=0, a2=0, b2=0, a3=1, b3=1),
        dict(a1=1, b1=1, a2=1, b2=1, a3=1, b3=1),
        dict(a1=1, b1=0, a2=0, b2=1, a3=1, b3=0),
    ]


# ------------------------------------------------------------------------------
# freq_counter
# ------------------------------------------------------------------------------

def counter_run(corner, frequency, gate_on, gate_off, stop, folder, name=None, clear_at=None,
                temp=None, vdd=None):
    """freq_counter driven by a kit inverter chain, gate and clr from kit
    inverters. clr is high until 2 ns and again from clear_at for 5 ns."""
    period = 1.0 / frequency
    name = name or f"count_{corner}_{frequency / 1e9:g}"
    edge = 100e-12
    gate = [(0, 0), (gate_on, 0), (gate_on + edge, 1), (gate_off, 1), (gate_off + edge, 0)]
    clear = [(0, 1), (2e-9, 1), (2e-9 + edge, 0)]
    if clear_at is not None:
        clear += [(clear_at, 0), (clear_at + edge, 1), (clear_at + 5e-9, 1),
                  (clear_at + 5e-9 + edge, 0)]
    body = (".option method=trap\n" + _supply(True) + cmos_source(frequency) +
            logic_step("gate", "gate", gate) + logic_step("clr", "clr", clear) +
            "X1     in gate clr q0 q1 q2 q3 q4 q5 q6 q7 vdd 0  freq_counter\n" +
            "".join(f"XQ{k}    q{k}     0    cparasitic  c=3f\n" for k in range(8)) +
            "XLT    lt  in  vdd  0  sg13g2_inv_1\n")
    step = period / 40
    nodes = "v(in) v(gate) v(clr) v(x1.gck) i(vdd) " + " ".join(f"v(q{k})" for k in range(8))
    control = f"tran {step} {stop} 0 {step} uic\nwrite {name}.raw {nodes}"
    header = spice.corner_header(corner, vdd=vdd, temp=temp)
    text = (f"freq_counter at {frequency / 1e9:g} GHz\n" + header +
            ".include sg13g2_stdcell.spice\n" + spice.cell_netlist(["freq_counter"]) + body +
            "\n.control\n" + control + "\n.endc\n.end\n")
    spice.run(text, folder, name)
    data = _raw(folder, name)
    data["supply"] = vdd if vdd is not None else _vdd(corner)
    return data


def counter_figures(data, read_times, window=None):
    """Counts read at given times, gated clock pulses and runts.

    window limits the pulse search, by default from 2.5 ns to the end.
    """
    t = data["time"]
    supply = data["supply"]
    bits = [data[f"v(q{k})"] for k in range(8)]
    counts = [decode_count(t, bits, when, supply) for when in read_times]
    start, stop = window if window else (2.5e-9, t[-1])
    runts, full = runt_pulses(t, data["v(x1.gck)"], supply, start, stop)
    return dict(counts=counts, pulses=full, runts=runts)


def gate_sweep(corner, frequency, folder, fractions, cycles=12):
    """Gate edges moved across one input period.

    For each fraction both gate edges sit at that fraction of an input period
    after an input edge. Returns rows of (fraction, pulses, runts, count),
    where count is read 4 ns after the gate falls.
    """
    period = 1.0 / frequency
    rows = []
    for index, fraction in enumerate(fractions):
        on = 3e-9 + period * (round(3e-9 / period) - 3e-9 / period + fraction)
        off = on + cycles * period
        data = counter_run(corner, frequency, on, off, off + 6e-9, folder,
                           name=f"gate_{corner}_{frequency / 1e9:g}_{index}")
        figures = counter_figures(data, [off + 4e-9])
        rows.append((fraction, figures["pulses"], figures["runts"], figures["counts"][0]))
    return rows


def counter_hold(corner, value, duration, folder, temp=None, vdd=None, name=None):
    """Counter set to value with the input clock stopped low and gate low.

    The bits and the nodes of every stage are set to the state that counting
    would leave, then the run holds for duration. Returns the count read at
    the start and at the end.
    """
    if not 0 <= value < 256:
        raise MeasurementError("value must fit in 8 bits")
    bits = [(value >> k) & 1 for k in range(8)]
    level = {}
    level["o0"] = 1 - bits[0]
    level["q0"] = bits[0]
    level["c1"] = 1 - bits[0]
    level["x0"] = bits[0]
    level["y0"] = 1
    for k in range(1, 8):
        level[f"q{k}"] = bits[k]
        level[f"s{k}"] = bits[k]
        level[f"sb{k}"] = 1 - bits[k]
        if bits[k - 1]:
            level[f"m{k}"] = bits[k]
        else:
            level[f"m{k}"] = 1 - bits[k]
        level[f"mb{k}"] = 1 - level[f"m{k}"]
        level[f"mf{k}"] = level[f"m{k}"]
    supply = vdd if vdd is not None else _vdd(corner)
    ics = " ".join(f"v({node if node.startswith('q') else 'x1.' + node})={state * supply:g}"
                   for node, state in level.items())
    name = name or f"hold_{corner}_{value}"
    body = (".option method=trap\n" + _supply(False) +
            "Vin    in     0    0\nVgate  gate   0    0\nVclr   clr    0    0\n"
            "X1     in gate clr q0 q1 q2 q3 q4 q5 q6 q7 vdd 0  freq_counter\n" +
            "".join(f"XQ{k}    q{k}     0    cparasitic  c=3f\n" for k in range(8)) +
            f".ic {ics}\n")
    nodes = " ".join(f"v(q{k})" for k in range(8))
    control = f"tran 1n {duration} 0 5n\nwrite {name}.raw {nodes}"
    header = spice.corner_header(corner, vdd=vdd, temp=temp)
    text = ("freq_counter hold\n" + header + spice.cell_netlist(["freq_counter"]) + body +
            "\n.control\n" + control + "\n.endc\n.end\n")
    spice.run(text, folder, name)
    data = _raw(folder, name)
    t = data["time"]
    bits_waves = [data[f"v(q{k})"] for k in range(8)]
    return dict(start=decode_count(t, bits_waves, 2e-9, supply),
                end=decode_count(t, bits_waves, t[-1], supply))
