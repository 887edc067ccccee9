# ==============================================================================
# qvco.py  QVCO bench decks, port measurements and preset codes
# ==============================================================================

import math
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from qclk import measure, spice
from qclk.measure import MeasurementError

LEAVES = ["transformer", "qvco_core", "bank_coarse", "bank_fine", "inj_switch"]
PORTS = ["p1p", "p1n", "p2p", "p2n", "p3p", "p3n", "p4p", "p4n"]
NOMINAL_HZ = {"high": 6.0e9, "low": 4.5e9}
CODE_MAX = 63
REST_V = 0.6

# Port phases in degrees against port 1, for the rotation in which port 3 lags.
# They come from the lossless ring at k = 0.135 and Cc/C = 0.33, and serve only
# as start-up patterns.
MODE_PHASES = {
    "high": (0.0, -111.8, -90.0, 158.2),
    "low":  (0.0, 54.6, -90.0, -35.4),
}

# Estimated tank_buffer input, used until circuits/tank_buffer.sp exists
BUFFER_INPUT_F = 15e-15

# Design ratio of the fine range to one coarse step, a first guess only
FINE_PER_COARSE = 1.4 / CODE_MAX


class CodeError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Bench deck
# ------------------------------------------------------------------------------

def has_tank_buffer():
    return (spice.ROOT / "circuits" / "tank_buffer.sp").is_file()


def _bits(value, count=6):
    if not 0 <= value <= CODE_MAX:
        raise CodeError(f"code {value} lies outside 0 to {CODE_MAX}")
    return [(value >> bit) & 1 for bit in range(count)]


def _logic_source(net, level, flip_at=None, edge=50e-12):
    """An ideal source driving a kit inverter, whose output is the net.

    With flip_at the net holds the other level until then, and level after.
    """
    drive = f"n_{net}"
    if flip_at is None:
        value = "0" if level else "{vdd}"
        source = f"V_{net} {drive} 0 {value}"
    else:
        before = "vdd" if level else "0"
        after = "0" if level else "vdd"
        source = (f"V_{net} {drive} 0 pwl(0 {{{before}}} {flip_at:.4g} {{{before}}}"
                  f" {flip_at + edge:.4g} {{{after}}})")
    return f"{source}\nXI_{net} {net} {drive} vdl 0 sg13g2_inv_1\n"


def _kick_ic(pattern, amplitude):
    phases = MODE_PHASES[pattern]
    lines = []
    for port, phase in enumerate(phases, start=1):
        half = 0.5 * amplitude * math.cos(math.radians(phase))
        lines.append(f"v(p{port}p)={REST_V + half:.5f} v(p{port}n)={REST_V - half:.5f}")
    return ".ic " + " ".join(lines) + "\n"


def _kick_burst(pattern, amplitude, frequency, decay=2e9):
    """Decaying current burst into each port in the pattern's phases.

    A kick by .ic is a real pattern, so it seeds both rotation senses equally
    and the ring takes 15 ns or more to settle on one. The burst seeds one sense.
    """
    lines = []
    for port, phase in enumerate(MODE_PHASES[pattern], start=1):
        lines.append(f"Ik{port} p{port}n p{port}p sin(0 {amplitude:.4g} {frequency:.6g} 0 {decay:.4g} {90 + phase:.2f})\n")
    return "".join(lines)


def bench_deck(corner="tt", mode="high", coarse=32, fine=32, stop=15e-9,
               steps_per_cycle=50, kick="wanted", kick_style="burst", kick_size=2e-3,
               flip_at=None, extra="", raw="qvco.raw", save="ports", title="QVCO bench"):
    """Deck of the QVCO with its port loads, codes from kit inverters and a kick.

    kick is 'wanted', 'unwanted' (the phases of the other mode) or None.
    kick_style 'burst' gives a decaying current of kick_size amperes in each
    port, 'ic' port voltages of kick_size volts. With flip_at, mode_high starts
    at the other mode and changes to the asked one at that time. save is
    'ports' (port voltages and the qvco supply current) or 'all'.
    """
    if mode not in NOMINAL_HZ:
        raise CodeError(f"unknown mode {mode!r}")
    other = "low" if mode == "high" else "high"
    step = 1.0 / (max(NOMINAL_HZ.values()) * steps_per_cycle)
    high = 1 if mode == "high" else 0

    deck = [f"{title}\n",
            "* " + "=" * 78 + "\n",
            f"* {raw.rsplit('.', 1)[0]}.sp  QVCO bench, {corner}, {mode} mode\n",
            "* " + "=" * 78 + "\n\n",
            spice.corner_header(corner),
            ".include sg13g2_stdcell.spice\n",
            spice.cell_netlist(LEAVES + (["tank_buffer"] if has_tank_buffer() else [])),
            f".include {spice.ROOT / 'circuits' / 'qvco.sp'}\n\n",
            ".option method=trap\n\n"]

    # supplies and reference current
    deck.append("Vq vdq 0 {vdd}\nVl vdl 0 {vdd}\nVb vdb 0 {vdd}\n"
                "Iib vdb ib dc 50u\n\n")

    # qvco
    deck.append("Xqvco " + " ".join(PORTS) + " g1 g2 "
                + " ".join(f"c{i}" for i in range(6)) + " "
                + " ".join(f"f{i}" for i in range(6))
                + " mode_high osc_en ib vdq 0 qvco\n\n")

    # codes, mode and enable
    for bit, level in enumerate(_bits(coarse)):
        deck.append(_logic_source(f"c{bit}", level))
    for bit, level in enumerate(_bits(fine)):
        deck.append(_logic_source(f"f{bit}", level))
    if flip_at is None:
        deck.append(_logic_source("mode_high", high))
    else:
        deck.append(_logic_source("mode_high", high, flip_at=flip_at))
    deck.append(_logic_source("osc_en", 1) + "\n")

    # port loads, with estimated loads on the buffer outputs
    for port in range(1, 5):
        p, n = f"p{port}p", f"p{port}n"
        if has_tank_buffer():
            deck.append(f"Xtb{port} {p} {n} tb{port}p tb{port}n ibt{port} vdb 0 tank_buffer\n"
                        f"Iibt{port} vdb ibt{port} dc 50u\n"
                        f"XLt{port}p tb{port}p 0 cparasitic c=20f\n"
                        f"XLt{port}n tb{port}n 0 cparasitic c=20f\n")
        else:
            deck.append(f"XLb{port}p {p} 0 cparasitic c={BUFFER_INPUT_F:.3g}\n"
                        f"XLb{port}n {n} 0 cparasitic c={BUFFER_INPUT_F:.3g}\n")
    deck.append(extra + "\n")

    if kick is not None:
        if kick not in ("wanted", "unwanted"):
            raise CodeError(f"unknown kick {kick!r}")
        start_mode = mode if flip_at is None else other
        pattern = start_mode if kick == "wanted" else ("low" if start_mode == "high" else "high")
        if kick_style == "burst":
            deck.append(_kick_burst(pattern, kick_size, NOMINAL_HZ[pattern]))
        elif kick_style == "ic":
            deck.append(_kick_ic(pattern, kick_size))
        else:
            raise CodeError(f"unknown kick style {kick_style!r}")

    if save == "ports":
        saved = " ".join(f"v({node})" for node in PORTS) + " i(vq)"
    elif save == "all":
        saved = "all"
    else:
        raise CodeError(f"unknown save {save!r}")
    deck.append(f"\n.control\ntran {step:.4g} {stop:.4g} 0 {step:.4g}\n"
                f"write {raw} {saved}\n.endc\n.end\n")
    return "".join(deck)


# ------------------------------------------------------------------------------
# Loaded ring deck
# ------------------------------------------------------------------------------

BENCH = spice.ROOT / "benches" / "qvco.sp"
LOADED_CELLS = ["transformer", "qvco_core", "bank_coarse", "bank_fine", "inj_switch",
                "tank_buffer", "cml2cmos", "cml_div2", "cml_div2_load", "bias", "pulse_gen"]
BURST_A = 2e-3


def loaded_deck(corner="tt", mode="high", coarse=32, fine=32, stop=11e-9,
                steps_per_cycle=40, raw="qvco.raw", title="QVCO loaded ring"):
    """Deck of the ring loaded exactly as in benches/qvco.sp, at one code pair.

    The netlist is that of the QVCO bench, so that codes found here hold in
    the loop. The ring starts in the wanted mode from the bench's burst.
    """
    if mode not in NOMINAL_HZ:
        raise CodeError(f"unknown mode {mode!r}")
    high = 1 if mode == "high" else 0
    values = {"coarse": _code(coarse), "fine_first": _code(fine), "fine_last": _code(fine),
              "tfine": 1, "mode_first": high, "mode_last": high, "tswitch": 1,
              "khigh": BURST_A * high, "klow": BURST_A * (1 - high)}
    text = BENCH.read_text()
    if text.count(".control") != 1:
        raise CodeError(f"{BENCH.name} does not hold exactly one control block")
    netlist = text.split(".control", 1)[0].splitlines()[1:]
    body = "\n".join(line for line in netlist
                     if not line.startswith((".lib ", ".include ", ".param vdd")))
    for name, value in values.items():
        body, count = re.subn(rf"^\.param {name} +=.*$", f".param {name} = {value:g}", body,
                              flags=re.M)
        if count != 1:
            raise CodeError(f"{BENCH.name} has {count} lines for parameter {name}")
    step = 1.0 / (NOMINAL_HZ[mode] * steps_per_cycle)
    saved = " ".join(f"v({node})" for node in PORTS) + " i(vring)"
    return "".join([f"{title}\n", spice.corner_header(corner),
                    ".include sg13g2_stdcell.spice\n", spice.cell_netlist(LOADED_CELLS),
                    f".include {spice.ROOT / 'circuits' / 'qvco.sp'}\n", body, "\n",
                    f".control\nsave {saved}\ntran {step:.4g} {stop:.4g} 0 {step:.4g}\n",
                    f"write {raw}\n.endc\n.end\n"])


def _code(value):
    _bits(value)
    return value


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def _trace(waves, name):
    if name not in waves and name.startswith("v(") and name[2:-1] in waves:
        name = name[2:-1]
    if name not in waves:
        raise MeasurementError(f"vector {name} is missing")
    return np.asarray(waves[name], dtype=float)


def port_frequency(waves, start, stop=None, port=1):
    """Frequency of a port from its differential zero crossings after start."""
    t = _trace(waves, "time")
    return measure.differential_frequency(t, _trace(waves, f"v(p{port}p)"),
                                          _trace(waves, f"v(p{port}n)"), start, stop)


def port_levels(waves, start, port=1):
    """Common mode and differential peak swing of a port after start."""
    t = _trace(waves, "time")
    p = _trace(waves, f"v(p{port}p)")
    n = _trace(waves, f"v(p{port}n)")
    t, p = measure._window(*measure._waveform(t, p), start, None)
    n = n[-p.size:]
    if not (np.all(np.isfinite(p)) and np.all(np.isfinite(n))):
        raise MeasurementError("port voltage holds NaN or infinite values")
    difference = p - n
    return float(np.mean(0.5 * (p + n))), float(0.5 * (difference.max() - difference.min()))


def _blackman_harris(count):
    x = 2 * np.pi * np.arange(count) / (count - 1)
    return 0.35875 - 0.48829 * np.cos(x) + 0.14128 * np.cos(2 * x) - 0.01168 * np.cos(3 * x)


def tone_amplitude(t, v, frequency):
    """Amplitude of one tone in a uniformly resampled, windowed record.

    The Blackman-Harris window keeps the leakage of a tone 20 bins away
    below -90 dB, so that a dead mode reads far under the -40 dB limit.
    """
    t, v = measure._waveform(t, v)
    if frequency <= 0:
        raise MeasurementError("frequency must be positive")
    span = t[-1] - t[0]
    if span * frequency < 16:
        raise MeasurementError("record holds fewer than 16 cycles of the tone")
    count = max(int(span * frequency * 64), 256)
    grid = np.linspace(t[0], t[-1], count)
    samples = np.interp(grid, t, v)
    samples = samples - samples.mean()
    window = _blackman_harris(count)
    phasor = np.exp(-2j * np.pi * frequency * grid)
    return float(2 * abs(np.sum(samples * window * phasor)) / np.sum(window))


def unwanted_db(t, v, wanted_hz, unwanted_hz, search=0.06, points=61):
    """Level of the unwanted mode against the wanted one, in dB.

    The unwanted tone is taken as the largest within search (a fraction) of
    its nominal frequency, so that a mode pulled by the wanted one is found.
    """
    wanted = tone_amplitude(t, v, wanted_hz)
    if wanted <= 0:
        raise MeasurementError("no wanted tone")
    if abs(unwanted_hz - wanted_hz) < 2 * search * wanted_hz:
        raise MeasurementError("unwanted search band reaches the wanted tone")
    grid = unwanted_hz * np.linspace(1 - search, 1 + search, points)
    unwanted = max(tone_amplitude(t, v, f) for f in grid)
    return 20 * math.log10(max(unwanted, 1e-30) / wanted)


def fitted_frequency(t, v, start=None, stop=None, minimum_cycles=5):
    """Frequency from a straight-line fit to every zero crossing in a window.

    Rising and falling crossings both count, each half a cycle after the
    last, so that a short record still gives a few ppm.
    """
    edges = measure.crossings(t, v, 0.0, "both", start, stop)
    if edges.size < 2 * minimum_cycles + 1:
        raise MeasurementError(f"only {edges.size} crossings, {2 * minimum_cycles + 1} needed")
    index = np.arange(edges.size)
    half_period = np.polyfit(index, edges, 1)[0]
    if not half_period > 0:
        raise MeasurementError("crossings do not advance")
    spread = np.diff(edges)
    if spread.max() > 1.5 * spread.min() and spread.max() - spread.min() > 0.2 * half_period:
        raise MeasurementError("crossings are not evenly spaced")
    return 0.5 / half_period


def overlap_share(upper_first, upper_last, lower_first):
    """Overlap of two adjacent coarse bands as a share of the upper band's fine range.

    upper_first and upper_last are the upper band at the first and last fine
    code, lower_first the next coarse band at the first fine code. The bands
    fall with the code, so a positive share means they overlap.
    """
    values = [float(value) for value in (upper_first, upper_last, lower_first)]
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise MeasurementError(f"band frequencies {values} are not positive numbers")
    upper_first, upper_last, lower_first = values
    fine_range = upper_first - upper_last
    if not fine_range > 0:
        raise MeasurementError("the fine code does not lower the frequency")
    if not lower_first < upper_first:
        raise MeasurementError("the next coarse code does not lower the frequency")
    return (lower_first - upper_last) / fine_range


# ------------------------------------------------------------------------------
# Short runs
# ------------------------------------------------------------------------------

def run_point(corner, mode, coarse, fine, folder, stop=15e-9, settle=8e-9, name=None,
              steps_per_cycle=50):
    """Free-running frequency at one code pair from a short kicked run."""
    name = name or f"{mode}_c{coarse:02d}_f{fine:02d}"
    deck = loaded_deck(corner, mode, coarse, fine, stop=stop, raw=f"{name}.raw",
                       steps_per_cycle=steps_per_cycle,
                       title=f"QVCO {mode} coarse {coarse} fine {fine}")
    spice.run(deck, folder, name)
    waves = spice.read_raw(Path(folder) / f"{name}.raw")
    if waves["time"][-1] < 0.99 * stop:
        raise spice.SimulationError(f"run {name} stopped at {waves['time'][-1]:.3g} s")
    frequency = port_frequency(waves, settle)
    _, swing = port_levels(waves, settle)
    if swing < 0.1:
        raise MeasurementError(f"run {name} has only {swing:.3f} V of swing")
    return frequency


# ------------------------------------------------------------------------------
# Code choice
# ------------------------------------------------------------------------------

def _checked(frequency):
    value = float(frequency)
    if not math.isfinite(value) or value <= 0:
        raise CodeError(f"measured frequency {frequency!r} is not a positive number")
    return value


def choose_codes(measure_many, target_hz, fine_per_coarse=FINE_PER_COARSE):
    """Coarse and fine codes whose frequency lies nearest the target.

    measure_many takes a list of (coarse, fine) pairs and returns their
    frequencies. The bank capacitance, and so 1/f^2, is taken as linear in each
    code between the measured points. Returns (coarse, fine, frequency).
    """
    target = _checked(target_hz)
    x_target = 1.0 / target ** 2

    def measured(pairs):
        values = [_checked(f) for f in measure_many(pairs)]
        if len(values) != len(pairs):
            raise CodeError("measurement returned a wrong number of values")
        return values

    top, bottom = measured([(0, 0), (CODE_MAX, CODE_MAX)])
    if not top > bottom:
        raise CodeError(f"frequency does not fall with code ({top:.6g} Hz at 0, {bottom:.6g} Hz at 63)")
    if not bottom <= target <= top:
        raise CodeError(f"target {target:.6g} Hz lies outside {bottom:.6g} to {top:.6g} Hz")

    # coarse code at mid fine
    x_top, x_bottom = 1.0 / top ** 2, 1.0 / bottom ** 2
    per_coarse = (x_bottom - x_top) / (CODE_MAX * (1 + fine_per_coarse))
    middle = (CODE_MAX + 1) // 2
    coarse = int(round((x_target - x_top) / per_coarse - middle * fine_per_coarse))
    coarse = min(max(coarse, 0), CODE_MAX)
    tried = {}
    for _ in range(3):
        (frequency,) = measured([(coarse, middle)])
        tried[coarse] = frequency
        move = int(round((x_target - 1.0 / frequency ** 2) / per_coarse))
        following = min(max(coarse + move, 0), CODE_MAX)
        if following == coarse or following in tried:
            break
        coarse = following

    # fine code within the band, moving the band if the target falls outside it
    for _ in range(3):
        high, low = measured([(coarse, 0), (coarse, CODE_MAX)])
        if not high > low:
            raise CodeError(f"fine code does not lower the frequency at coarse {coarse}")
        if target > high and coarse > 0:
            coarse -= 1
            continue
        if target < low and coarse < CODE_MAX:
            coarse += 1
            continue
        break
    if not low <= target <= high:
        raise CodeError(f"target {target:.6g} Hz falls between bands near coarse {coarse}")
    x_high, x_low = 1.0 / high ** 2, 1.0 / low ** 2
    fine = int(round(CODE_MAX * (x_target - x_high) / (x_low - x_high)))
    fine = min(max(fine, 0), CODE_MAX)
    (frequency,) = measured([(coarse, fine)])

    # one correction from the measured local slope
    slope = (x_low - x_high) / CODE_MAX
    move = int(round((x_target - 1.0 / frequency ** 2) / slope))
    if move:
        candidate = min(max(fine + move, 0), CODE_MAX)
        (second,) = measured([(coarse, candidate)])
        if abs(second - target) < abs(frequency - target):
            fine, frequency = candidate, second
    return coarse, fine, frequency


def preset_codes(corner, mode, target_hz, folder, processes=1, steps_per_cycle=50):
    """Codes nearest target_hz at a corner, from short runs of the QVCO bench.

    The ring's simulated frequency depends on the time step (about 10 fine
    codes between 40 and 50 steps a cycle at tt), so steps_per_cycle must be
    that of the run the codes are for. Returns (coarse, fine, measured
    frequency in Hz). Raises CodeError when no code covers the target and
    SimulationError or MeasurementError when a run fails.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    def measure_many(pairs):
        jobs = [(corner, mode, c, f, folder / f"{mode}_{corner}_c{c:02d}_f{f:02d}") for c, f in pairs]
        with ThreadPoolExecutor(max_workers=max(1, processes)) as pool:
            return list(pool.map(lambda job: run_point(*job, steps_per_cycle=steps_per_cycle),
                                 jobs))

    return choose_codes(measure_many, target_hz)


# ------------------------------------------------------------------------------
# Device stress
# ------------------------------------------------------------------------------

THIN_OXIDE = ("sg13_lv_nmos", "sg13_lv_pmos")
OTHER_KIT = ("sg13_hv_nmos", "sg13_hv_pmos", "cap_cmim", "cap_rfcmim", "rhigh", "rppd",
             "rsil", "cparasitic")


def _logical_lines(text):
    """Netlist lines with comments dropped and continuations joined."""
    lines = []
    for raw_line in text.splitlines():
        line = raw_line.split(";", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def _subcircuits(text):
    """Subcircuit name to (ports, body lines) from a netlist, continuations joined."""
    lines = _logical_lines(text)
    table = {}
    current = None
    for line in lines:
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise MeasurementError(f"subcircuit {current[0]} has no .ends")
            ports = [f.lower() for f in fields[2:] if "=" not in f]
            current = (fields[1].lower(), ports, [])
        elif keyword == ".ends":
            if current is None:
                raise MeasurementError(".ends without .subckt")
            table[current[0]] = (current[1], current[2])
            current = None
        elif current is not None:
            current[2].append(fields)
    if current is not None:
        raise MeasurementError(f"subcircuit {current[0]} has no .ends")
    return table


def thin_oxide_devices(text, cell, instance, nets):
    """Every thin-oxide MOS under one instance of cell, with ngspice node names.

    nets are the top-level nets on the instance's ports, in port order.
    Returns a list of (device path, [drain, gate, source, bulk]).
    """
    table = _subcircuits(text)
    devices = []

    def expand(name, path, mapping):
        if name not in table:
            raise MeasurementError(f"subcircuit {name} is not in the netlist")
        ports, body = table[name]
        for fields in body:
            if not fields[0].lower().startswith("x"):
                continue
            nodes = [f.lower() for f in fields[1:] if "=" not in f]
            model = nodes.pop()
            local = f"{path}.{fields[0].lower()}"

            def node(net):
                if net in mapping:
                    return mapping[net]
                return net if net == "0" else f"{path}.{net}"

            if model in THIN_OXIDE:
                if len(nodes) != 4:
                    raise MeasurementError(f"{local} does not have four terminals")
                devices.append((local, [node(net) for net in nodes]))
            elif model in table:
                child_ports = table[model][0]
                if len(child_ports) != len(nodes):
                    raise MeasurementError(f"{local} has {len(nodes)} nodes for {len(child_ports)} ports")
                expand(model, local, dict(zip(child_ports, [node(net) for net in nodes])))
            elif model not in OTHER_KIT:
                raise MeasurementError(f"{local} is an instance of unknown {model}")

    ports = table[cell.lower()][0] if cell.lower() in table else None
    if ports is None:
        raise MeasurementError(f"subcircuit {cell} is not in the netlist")
    if len(ports) != len(nets):
        raise MeasurementError(f"{len(nets)} nets given for {len(ports)} ports of {cell}")
    expand(cell.lower(), instance.lower(), dict(zip(ports, [n.lower() for n in nets])))
    return devices


def deck_devices(text, skip=()):
    """Every thin-oxide MOS under the top-level instances of a deck.

    Instances of subcircuits that the deck defines are expanded, except those
    named in skip (the bench's own drivers). Returns the list that
    device_stress takes.
    """
    table = _subcircuits(text)
    skip = {name.lower() for name in skip}
    devices = []
    depth = 0
    control = False
    for line in _logical_lines(text):
        keyword = line.split()[0].lower()
        if keyword == ".subckt":
            depth += 1
        elif keyword == ".ends":
            depth -= 1
        elif keyword in (".control", ".endc"):
            control = keyword == ".control"
        if depth or control or keyword.startswith("."):
            continue
        fields = [f.lower() for f in line.split() if "=" not in f]
        if not fields[0].startswith("x"):
            continue
        model = fields[-1]
        if model in table and model not in skip:
            devices += thin_oxide_devices(text, model, fields[0], fields[1:-1])
    if not devices:
        raise MeasurementError("the deck holds no thin-oxide device")
    return devices


def sampled_peak(values):
    """Largest value of a sampled waveform, with the peak between samples.

    A parabola through the largest sample and its neighbours places the
    peak, because at 25 samples a cycle the largest sample of a sine can sit
    0.8 % of its amplitude below the crest.
    """
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasurementError("a sampled peak needs a finite, non-empty record")
    index = int(np.argmax(values))
    peak = float(values[index])
    if 0 < index < values.size - 1:
        before, after = values[index - 1], values[index + 1]
        curvature = 2 * peak - before - after
        if curvature > 0:
            peak += (after - before) ** 2 / (8 * curvature)
    return peak


def device_stress(waves, devices, start=None):
    """Largest voltage between any two terminals of each device after start.

    Returns (worst value, worst device path, dict of every device's value).
    A node missing from the waveforms raises, so that no device is skipped.
    """
    t = _trace(waves, "time")
    keep = np.ones(t.size, dtype=bool) if start is None else t >= start
    if not np.any(keep):
        raise MeasurementError("no samples after the start time")
    values = {}
    for path, terminals in devices:
        traces = []
        for net in terminals:
            if net == "0":
                traces.append(np.zeros(int(keep.sum())))
            else:
                traces.append(_trace(waves, f"v({net})")[keep])
        stack = np.vstack(traces)
        if not np.all(np.isfinite(stack)):
            raise MeasurementError(f"terminal voltages of {path} hold NaN or infinite values")
        values[path] = sampled_peak(stack.max(axis=0) - stack.min(axis=0))
    if not values:
        raise MeasurementError("no devices to check")
    worst = max(values, key=values.get)
    return values[worst], worst, values
