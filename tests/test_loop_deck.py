# ==============================================================================
# test_loop_deck.py  Pin order and start levels of the transistor loop deck
# ==============================================================================

import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def bench():
    spec = importlib.util.spec_from_file_location("loop_bench", ROOT / "benches/loop.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def concatenation(name):
    """Signal names of one vector assignment in qclk_cosim, first bit first."""
    text = (ROOT / "rtl/qclk_cosim.sv").read_text()
    match = re.search(r"assign\s+(?:\{([^}]*)\}\s*=\s*%s|%s\s*=\s*\{([^}]*)\})" % (name, name), text)
    if not match:
        raise AssertionError(f"no assignment of {name} in qclk_cosim")
    return [word.strip() for word in (match.group(1) or match.group(2)).split(",")]


def widths():
    """Declared width of each logic signal in qclk_cosim."""
    text = (ROOT / "rtl/qclk_cosim.sv").read_text()
    result = {}
    for size, names in re.findall(r"^\s*logic\s*(\[\d+:0\])?\s*(\w+);", text, re.M):
        result[names] = int(size[1:].split(":")[0]) + 1 if size else 1
    return result


def expand(signals, names):
    """Deck nets of the RTL signals, most significant bit first."""
    size = widths()
    nets = []
    for signal in signals:
        prefix = names.get(signal, signal)
        if size[signal] == 1:
            nets.append(prefix)
        else:
            nets += [f"{prefix}{bit}" for bit in range(size[signal] - 1, -1, -1)]
    return nets


def test_output_vector_order(bench):
    names = {"coarse": "c", "fine": "f", "width": "w", "skew2": "s", "trim": "t", "err": "err"}
    assert bench.LOGIC_OUT == expand(concatenation("to_spice"), names)


def test_input_vector_order(bench):
    names = {"bbpd": "bbpd_q", "sense": "sense_q", "count": "cnt"}
    assert bench.LOGIC_IN == expand(concatenation("from_spice"), names)


def test_top_pins_follow_the_subcircuit(bench):
    text = (ROOT / "circuits/qclk.sp").read_text()
    match = re.search(r"^\.subckt qclk ((?:.*\n\+.*)*.*)$", text, re.M)
    ports = match.group(1).replace("\n+", " ").split()
    assert bench.QCLK_PINS[:-1] == ports[:-1] and ports[-1] == "vss" and bench.QCLK_PINS[-1] == "0"


def test_reset_levels_carry_the_codes(bench):
    levels = bench.reset_levels(29, 45)
    assert sum(levels[f"c{bit}"] << bit for bit in range(6)) == 29
    assert sum(levels[f"f{bit}"] << bit for bit in range(6)) == 45
    assert levels["osc_en"] == 1 and levels["bias_en"] == 1
    assert bench.ENABLES and all(levels[name] == 0 for name in bench.ENABLES)
    driven = [name for name in bench.LOGIC_OUT if name not in bench.UNUSED]
    assert sorted(levels) == sorted(driven)


def test_every_driven_pin_is_a_top_pin(bench):
    driven = [name for name in bench.LOGIC_OUT if name not in bench.UNUSED]
    assert set(driven) <= set(bench.QCLK_PINS)
    assert not bench.UNUSED or all(name.startswith("spare") for name in bench.UNUSED)


def test_pins_that_reset_high_are_held(bench):
    levels = bench.reset_levels(29, 45)
    text = bench.logic_section(levels)
    held = set(re.findall(r"^ahold_(\w+)\s", text, re.M)) - {"in"}
    assert held == {name for name, level in levels.items() if level}
    assert "h_c0" in text and "h_c1" not in text


def test_pin_sources_enable_injection_once(bench):
    # Each source carries the complement, which the pin's inverter restores.
    text = bench.pin_sources(bench.reset_levels(29, 45), 13e-9)
    for name in bench.ENABLES:
        assert re.search(rf"^vpin_{name}\s+n_{name}\s+0 pwl\(0 \{{vdd\}} 1\.3e-08 \{{vdd\}} "
                         rf"1\.302e-08 0\)$", text, re.M)
        assert re.search(rf"^xinv_{name}\s+{name}\s+n_{name}\s+vdd_drivers 0 sg13g2_inv_1$",
                         text, re.M)
    assert re.search(r"^vpin_osc_en\s+n_osc_en\s+0 \{0\}$", text, re.M)
    assert re.search(r"^vpin_c1\s+n_c1\s+0 \{vdd\}$", text, re.M)
    assert re.search(r"^vsense_drivers vdd vdd_drivers 0$", text, re.M)
    assert "alogic" not in text


def test_pin_sources_without_enable_keep_injection_off(bench):
    text = bench.pin_sources(bench.reset_levels(29, 45))
    for name in bench.ENABLES:
        assert re.search(rf"^vpin_{name}\s+n_{name}\s+0 \{{vdd\}}$", text, re.M)


def test_logic_pins_share_the_sensed_driver_supply(bench):
    text = bench.logic_section(bench.reset_levels(29, 45))
    inverters = re.findall(r"^xinv_\w+\s+\w+\s+n_\w+\s+(\S+) 0 sg13g2_inv_1$", text, re.M)
    assert len(inverters) == len(bench.reset_levels(29, 45))
    assert set(inverters) == {"vdd_drivers"}
    assert text.count("vsense_drivers vdd vdd_drivers 0") == 1


# ------------------------------------------------------------------------------
# Supply senses
# ------------------------------------------------------------------------------

PARENT = """.subckt top a b vdd vss
XA   a  b  vdd vss  leaf        ; a comment
XB   a  n1 vss leaf2 w=1u
XC   a
+    b vdd vss  leaf
XP   a b vdd vss  qvco
.ends top
"""


def test_sensed_subckt_moves_each_supply_pin_behind_a_source(bench):
    text, names = bench.sensed_subckt(PARENT)
    assert names == ["xa", "xc"]
    assert re.search(r"^XA a b vdd_xa vss leaf$", text, re.M)
    assert re.search(r"^XB\s+a\s+n1\s+vss leaf2 w=1u$", text, re.M)
    assert re.search(r"^XC\s+a\s+b vdd_xc vss leaf$", text, re.M)
    assert re.search(r"^XP\s+a b vdd vss\s+qvco$", text, re.M)
    sources = re.findall(r"^vsense_(\w+)\s+vdd vdd_(\w+)\s+0$", text, re.M)
    assert sources == [("xa", "xa"), ("xc", "xc")]
    assert text.index("vsense_xc") < text.index(".ends top")


def test_every_supply_sense_has_one_budget_line(bench):
    paths = bench.sense_paths()
    assert "xqvco.xcore" in paths and "xbias" in paths and "drivers" in paths
    assert not any(path.startswith("xqvco ") or path == "xqvco" for path in paths)
    for path in paths:
        lines = [name for name, pattern in bench.POWER_LINES if re.fullmatch(pattern, path)]
        assert len(lines) == 1, path
    assert bench.sense_vector("xqvco.xbf2") == "i(v.xqclk.xqvco.vsense_xbf2)"
    assert bench.sense_vector("xtb1") == "i(v.xqclk.vsense_xtb1)"


def test_power_table_adds_the_lines(bench):
    t = np.linspace(0.0, 10e-9, 101)
    paths = bench.sense_paths()
    waves = {bench.sense_vector(path) if path != "drivers" else "i(vsense_drivers)":
             np.full_like(t, 1e-3 * (index + 1)) for index, path in enumerate(paths)}
    total = sum(1.2 * 1e-3 * (index + 1) * 1e3 for index in range(len(paths)))
    figures = bench.power_table(t, waves, 1.2, (2e-9, 8e-9), total + 0.5)
    assert figures["power_lines_mw"] == pytest.approx(total)
    assert figures["power_unsensed_mw"] == pytest.approx(0.5)
    assert figures["power_unsensed_pct"] == pytest.approx(50 / (total + 0.5))
    assert figures["power_margin_mw"] == pytest.approx(bench.power_limit() - total - 0.5)
    bias = paths.index("xbias")
    assert figures["power_bias_mw"] == pytest.approx(1.2 * (bias + 1))


@pytest.mark.parametrize("offset, step, code", [(-32.1e-12, 3.3e-12, -10), (-32.1e-12, 4.1e-12, -8),
                                                (24.6e-12, 3.3e-12, 8), (0.0, 3.3e-12, 0),
                                                (-1.0e-9, 2.6e-12, -16), (1.0e-9, 2.6e-12, 15)])
def test_skew_code_centres_port_2_on_its_crossing(bench, offset, step, code):
    limit = 1 << (bench.SKEW_BITS - 1)
    shifts = {c: c * step - 0.4e-12 for c in range(-limit, limit)}
    word = bench.skew_code(offset, shifts)
    signed = word - (1 << bench.SKEW_BITS) if word >> (bench.SKEW_BITS - 1) else word
    assert signed == code


def test_skew_code_needs_shifts(bench):
    with pytest.raises(bench.MeasurementError):
        bench.skew_code(-32e-12, {})


@pytest.mark.parametrize("offset, step", [(-32.1e-12, 2.4e-12), (-32.1e-12, 4.2e-12),
                                          (24.6e-12, 2.4e-12), (24.6e-12, 4.2e-12)])
def test_skew_window_holds_the_nearest_code_inside(bench, offset, step):
    limit = 1 << (bench.SKEW_BITS - 1)
    every = {c: c * step for c in range(-limit, limit)}
    window = list(bench.skew_window(offset))
    assert len(window) < limit
    word = bench.skew_code(offset, {c: every[c] for c in window})
    assert word == bench.skew_code(offset, every)
    assert min(window) < round(offset / step) < max(window)


def test_skew_window_keeps_the_code_range(bench):
    limit = 1 << (bench.SKEW_BITS - 1)
    assert list(bench.skew_window(-1.0e-9)) == [-limit]
    assert list(bench.skew_window(1.0e-9)) == [limit - 1]
    with pytest.raises(bench.MeasurementError):
        bench.skew_window(float("nan"))


@pytest.mark.parametrize("codes, offset", [(range(-12, -5), -45e-12), (range(-16, -9), -20e-12)])
def test_nearest_code_at_the_end_of_the_window_fails(bench, codes, offset):
    shifts = {c: c * 3.3e-12 for c in codes}
    with pytest.raises(bench.MeasurementError):
        bench.skew_code(offset, shifts)


def reference_rises(text):
    """50 % times of the rising ramps of a reference PWL."""
    body = " ".join(line.lstrip("+ ") for line in text.splitlines() if not line.startswith("Rref"))
    words = re.search(r"pwl\((.*)\)", body).group(1).split()
    times = np.array([float(word) for word in words[0::2]])
    levels = words[1::2]
    return np.array([(times[k] + times[k + 1]) / 2 for k in range(len(levels) - 1)
                     if levels[k] == "0" and levels[k + 1] == "{vdd}"])


def test_reference_steps_move_the_edges(bench):
    rises = bench.check_rises(bench.CHECK_FIRST + bench.CHECK_EDGE * bench.REF_PERIOD + 5e-12, 5e-12)
    text = bench.reference_edges(rises, bench.REF_PERIOD)
    found = reference_rises(text)
    assert np.allclose(found, rises, atol=0.6e-12)
    steps = np.diff(found) - bench.REF_PERIOD
    first = bench.CHECK_EDGE + bench.STEP_EDGES[0]
    second = bench.CHECK_EDGE + bench.STEP_EDGES[1]
    assert steps[first - 1] == pytest.approx(bench.STEP_SIZE, abs=1e-12)
    assert steps[second - 1] == pytest.approx(-bench.STEP_SIZE, abs=1e-12)
    others = np.delete(steps, [first - 1, second - 1])
    assert np.allclose(others, 0.0, atol=1e-12)


def test_overlapping_reference_edges_fail(bench):
    with pytest.raises(Exception, match="overlap"):
        bench.reference_edges([2e-9, 2.05e-9], bench.REF_PERIOD)


def test_behavioural_logic_follows_the_wrapper(bench):
    text = bench.behavioural_logic()
    inputs, outputs = re.findall(r"\[([^\]]*)\]", text)[:2]
    assert inputs.split()[:5] == ["ctl_d", "por_d", "bbpd_d", "low_d", "div_d"]
    assert inputs.split()[bench.LOGIC_IN.index("csb")] == "high_d"
    assert outputs.split() == [f"{name}_d" for name in bench.LOGIC_OUT]
    assert "inj_en1_d" in outputs and "inj_en2_d" in outputs


def test_behavioural_logic_with_one_enable_drives_both_ports(bench, monkeypatch):
    single = [name for name in bench.LOGIC_OUT if name != "inj_en2"]
    single = ["inj_en" if name == "inj_en1" else name for name in single]
    monkeypatch.setattr(bench, "LOGIC_OUT", single)
    text = bench.behavioural_logic()
    assert re.search(r"^aenable1 inj_en_d inj_en1_d enable$", text, re.M)
    assert re.search(r"^aenable2 inj_en_d inj_en2_d enable$", text, re.M)


def test_behavioural_parameters_are_replaced(bench):
    text = bench.behavioural_text({"fring": 6.0031e9, "beta": 0.355}, 120e-9)
    fring = re.search(r"^\.param fring\s+= (\S+)$", text, re.M).group(1)
    assert float(fring) == pytest.approx(6.0031e9, rel=1e-9)
    assert re.search(r"^\.param beta\s+= 0\.355$", text, re.M)
    assert re.search(r"^tran 5e-13 1\.2e-07 0 5e-13 uic$", text, re.M)
    with pytest.raises(Exception, match="nothing"):
        bench.behavioural_text({"nothing": 1.0}, 120e-9)


def test_behavioural_defaults_read_the_deck(bench):
    values = bench.behavioural_defaults()
    assert values["vdd"] == pytest.approx(1.2)
    assert values["tpulse"] == pytest.approx(331e-12)
    assert values["finegain"] == pytest.approx(-0.5e6)


@pytest.mark.parametrize("step, calls", [(3.3e-12, 1), (8.0e-12, 2)])
def test_skew_shifts_widen_when_the_nearest_code_ends_the_window(bench, monkeypatch, step, calls):
    runs = []

    def timing_run(corner, folder, width, rows, name):
        codes = [row["skew"] for row in rows if row["label"] == "skew"]
        runs.append(codes)
        return {"shifts": {code: code * step for code in codes}}

    monkeypatch.setattr(bench.BLOCKS, "timing_run", timing_run)
    shifts = bench.skew_shifts(Path("unused"), "tt", -32e-12)
    limit = 1 << (bench.SKEW_BITS - 1)
    assert len(runs) == calls
    assert runs[0] == list(bench.skew_window(-32e-12))
    if calls == 2:
        assert runs[1] == list(range(-limit, 1))
    word = bench.skew_code(-32e-12, shifts)
    signed = word - (1 << bench.SKEW_BITS) if word >> (bench.SKEW_BITS - 1) else word
    assert signed == round(-32e-12 / step)


class Stop(Exception):
    pass


def timer_start(text):
    found = re.findall(r"^\.ic v\(xqclk\.xbias\.timer\)=(\S+)$", text, re.M)
    assert len(found) == 1
    return found[0]


def test_whole_run_deck_starts_the_timer_low(bench):
    text = bench.loop_text(".param vdd=1.2\n", "", "", "", 10e-9, "loop.raw", ["v(ref_in)"], "title")
    assert float(timer_start(text)) == pytest.approx(bench.POR_START_V)


def test_check_decks_start_the_timer_at_the_rail(bench, monkeypatch):
    decks = []

    def run_deck(build, folder, name):
        decks.append(build(bench.OP_OPTIONS[0]))
        raise Stop

    monkeypatch.setattr(bench.spice, "corner_header", lambda corner: ".param vdd=1.26\n")
    monkeypatch.setattr(bench.spice, "cell_netlist", lambda leaves: "")
    monkeypatch.setattr(bench, "run_deck", run_deck)
    with pytest.raises(Stop):
        bench.check_run(Path("unused"), "ff", 41, 15)
    assert timer_start(decks[0]) == "{vdd}"
    assert "qclk check probe, ff" in decks[0]


# ------------------------------------------------------------------------------
# Model on the blocks parameters
# ------------------------------------------------------------------------------

POINTS = {(30, 0): 6.30e9, (30, 63): 5.90e9, (31, 32): 6.05e9, (29, 32): 6.12e9}
SHIFTS = {code: code * 3.3e-12 + 0.4e-12 for code in range(-10, -4)}


def test_blocks_params_carry_the_measured_figures(bench):
    params = bench.blocks_params("ss", POINTS, 0.16, 0.31, -24.7e-12, SHIFTS, 1)
    assert params.corner == "ss" and params.mode_high
    assert params.beta(1) == pytest.approx(0.31) and params.beta(1, ports=1) == pytest.approx(0.16)
    assert params.skew_step == pytest.approx(3.3e-12) and params.skew_zero == pytest.approx(0.4e-12)
    assert params.port2_offset == pytest.approx(-24.7e-12)
    assert params.best_skew() == -8
    assert params.frequency(31, 32) == pytest.approx(6.05e9, rel=2e-3)


@pytest.mark.parametrize("beta", [0.3, 0.15])
def test_model_on_the_blocks_parameters_pulls_by_beta(bench, beta):
    # A small step stays linear, so each period leaves 1 - beta of the error.
    from qclk import fit
    params = bench.blocks_params("tt", POINTS, beta / 2, beta, -26.0e-12, SHIFTS, 1)
    moves = fit.model_moves(params, [(1, 2e-12)], 6, 0.0, 1)
    assert moves[1] == pytest.approx(-2e-12, rel=1e-3)
    assert moves[2] / moves[1] == pytest.approx(1 - beta, abs=0.02)
    assert moves[3] / moves[2] == pytest.approx(1 - beta, abs=0.02)


def test_blocks_params_need_two_skew_codes(bench):
    with pytest.raises(bench.MeasurementError):
        bench.blocks_params("tt", POINTS, 0.15, 0.3, -26.0e-12, {-8: -26e-12}, 1)


# ------------------------------------------------------------------------------
# Preset codes
# ------------------------------------------------------------------------------

class Ring:
    """1/f^2 linear in each code, a coarse step of 0.35 %, the fine range 1.4 steps.

    The carry into the coarse MSB is 12 % larger than the other steps.
    """

    def __init__(self, top=6.7e9, coarse_step=0.0070, fine_ratio=1.4, carry=0.12):
        self.x0 = 1.0 / top ** 2
        self.coarse = coarse_step * self.x0
        self.fine = fine_ratio * self.coarse / 63
        self.carry = carry * self.coarse
        self.pairs = []

    def frequency(self, coarse, fine):
        x = self.x0 + self.coarse * coarse + self.fine * fine + (self.carry if coarse >= 32 else 0.0)
        return 1.0 / x ** 0.5

    def measure(self, pairs):
        self.pairs += list(pairs)
        return [self.frequency(c, f) for c, f in pairs]


@pytest.mark.parametrize("target", [6.0e9, 6.5e9, 5.7e9, 5.96e9, 6.2e9])
def test_codes_land_within_a_third_of_a_fine_step(bench, target):
    ring = Ring()
    coarse, fine, frequency = bench.search_codes(ring.measure, target)
    assert frequency == pytest.approx(ring.frequency(coarse, fine), rel=1e-12)
    step = ring.frequency(coarse, max(fine - 1, 0)) - ring.frequency(coarse, min(fine + 1, 63))
    assert abs(frequency - target) <= 0.3 * step
    assert len(ring.pairs) <= 8 and len(set(ring.pairs)) == len(ring.pairs)


def test_codes_with_the_first_coarse_guess_right_take_six_runs(bench):
    ring = Ring()
    bench.search_codes(ring.measure, 6.0e9)
    assert len(ring.pairs) <= 6
    assert sum(1 for _, fine in ring.pairs if fine == 32) == 0


@pytest.mark.parametrize("target, rows", [(6.0e9, [33, 32]), (6.05e9, [30, 32, 31]),
                                          (6.1e9, [28, 29])])
def test_a_wrong_first_guess_moves_the_coarse_code(bench, target, rows):
    # A carry of 2.5 coarse steps misleads the first guess from the code ends.
    ring = Ring(carry=2.5)
    coarse, fine, frequency = bench.search_codes(ring.measure, target)
    assert [pair[0] for pair in ring.pairs[2:-1:2]] == rows
    assert coarse == rows[-1]
    assert ring.frequency(coarse, 63) <= target <= ring.frequency(coarse, 0)


def test_codes_at_the_ends_of_the_range(bench):
    ring = Ring()
    assert bench.search_codes(ring.measure, ring.frequency(0, 0))[:2] == (0, 0)
    assert bench.search_codes(ring.measure, ring.frequency(63, 63))[:2] == (63, 63)


@pytest.mark.parametrize("target", [6.8e9, 5.0e9, -6.0e9, float("nan")])
def test_target_outside_the_range_fails(bench, target):
    with pytest.raises(bench.qvco.CodeError):
        bench.search_codes(Ring().measure, target)


def test_garbled_runs_fail(bench):
    with pytest.raises(bench.qvco.CodeError):
        bench.search_codes(lambda pairs: [float("nan")] * len(pairs), 6.0e9)
    with pytest.raises(bench.qvco.CodeError):
        bench.search_codes(lambda pairs: [6.0e9] * (len(pairs) + 1), 6.0e9)
    rising = Ring()
    with pytest.raises(bench.qvco.CodeError):
        bench.search_codes(lambda pairs: [1e19 / rising.frequency(c, f) for c, f in pairs], 6.0e9)


def test_target_between_bands_fails(bench):
    # coarse 31 ends at 6.049 GHz and coarse 32 starts at 6.013 GHz
    with pytest.raises(bench.qvco.CodeError, match="between bands"):
        bench.search_codes(Ring(carry=2.5).measure, 6.03e9)
