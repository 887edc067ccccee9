# ==============================================================================
# test_loop_deck.py  Pin order and start levels of the transistor loop deck
# ==============================================================================

import importlib.util
import re
from pathlib import Path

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
    assert levels["osc_en"] == 1 and levels["bias_en"] == 1 and levels["inj_en"] == 0
    driven = [name for name in bench.LOGIC_OUT if name not in bench.UNUSED]
    assert sorted(levels) == sorted(driven)


def test_pins_that_reset_high_are_held(bench):
    levels = bench.reset_levels(29, 45)
    text = bench.logic_section(levels)
    held = set(re.findall(r"^ahold_(\w+)\s", text, re.M)) - {"in"}
    assert held == {name for name, level in levels.items() if level}
    assert "h_c0" in text and "h_c1" not in text


def test_probe_enables_injection_once(bench):
    text = bench.probe_section(bench.reset_levels(29, 45))
    assert re.search(r"^vpin_inj_en\s+inj_en\s+0 pwl\(0 0 ", text, re.M)
    assert re.search(r"^vpin_osc_en\s+osc_en\s+0 \{vdd\}$", text, re.M)
    assert re.search(r"^vpin_c1\s+c1\s+0 \{0\}$", text, re.M)
    assert "alogic" not in text
