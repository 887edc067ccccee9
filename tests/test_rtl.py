# ==============================================================================
# test_rtl.py  Logic benches, synthesis and the d_cosim runs
# ==============================================================================

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from qclk import spice

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "tests" / "rtl"
CASES = ROOT / "tests" / "cases"
SOURCES = [ROOT / "rtl" / f"{name}.sv" for name in ("qclk_ctrl", "qclk_regs", "qclk_seq", "qclk_drift")]

BENCH_SOURCES = {
    "tb_drift":   [ROOT / "rtl" / "qclk_drift.sv"],
    "tb_regs":    [ROOT / "rtl" / "qclk_regs.sv"],
    "tb_ctrl":    SOURCES,
    "tb_acquire": SOURCES,
    "tb_reset":   SOURCES,
}

SMOKE_PRESETS = {
    "PRESET_COARSE":    38,
    "PRESET_FINE":      56,
    "PRESET_MODE_HIGH": 1,
    "PRESET_WIDTH":     2,
    "PRESET_TRIM":      11,
    "PRESET_SKEW_HIGH": 26,
    "PRESET_HANDOFF":   30,
    "PRESET_WAIT":      2,
    "PRESET_GAIN_SLOW": 1,
    "PRESET_RUNNING":   1,
}

BENCH_LINE = [
    re.compile(r"^PASS \w+$"),
    re.compile(r"^FAIL \w+: .*$"),
    re.compile(r"^END passes=\d+ fails=\d+$"),
    re.compile(r"^\w+ = -?\d+$"),
    re.compile(r"^\S+:\d+: \$finish called at \d+ \(1ps\)$"),
]


def tool(name):
    """A missing tool fails the test, never skips it."""
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH")
    return path


def run(command, timeout=600, cwd=ROOT):
    try:
        return subprocess.run(command, cwd=cwd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                              text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        pytest.fail(f"{command[0]} timed out after {timeout} s")


# ------------------------------------------------------------------------------
# Icarus benches
# ------------------------------------------------------------------------------

def bench_results(text):
    """PASS and FAIL lines of a bench log, checked against its END line."""
    passes, fails, end = [], [], None
    for line in text.splitlines():
        if not any(pattern.match(line) for pattern in BENCH_LINE):
            raise AssertionError(f"unparsed bench line: {line!r}")
        if line.startswith("PASS "):
            passes.append(line[5:])
        elif line.startswith("FAIL "):
            fails.append(line[5:])
        elif line.startswith("END "):
            end = tuple(int(value) for value in re.findall(r"\d+", line))
    if end is None:
        raise AssertionError("bench ended without its END line")
    if end != (len(passes), len(fails)):
        raise AssertionError(f"END line {end} disagrees with {len(passes)} PASS and {len(fails)} FAIL lines")
    if not passes and not fails:
        raise AssertionError("bench ran no case")
    return passes, fails


@pytest.mark.parametrize("bench", sorted(BENCH_SOURCES))
def test_bench(bench, tmp_path):
    tool("vvp")
    image = tmp_path / f"{bench}.vvp"
    built = run([tool("iverilog"), "-g2012", "-Wall", "-I", str(BENCHES), "-s", bench, "-o", str(image),
                 str(BENCHES / f"{bench}.sv")] + [str(path) for path in BENCH_SOURCES[bench]])
    assert built.returncode == 0 and not built.stdout.strip(), f"{bench} did not compile cleanly:\n{built.stdout}"

    result = run(["vvp", "-n", str(image)])
    assert result.returncode == 0, f"{bench} exited with {result.returncode}:\n{result.stdout}"
    passes, fails = bench_results(result.stdout)
    assert not fails, f"{bench} failed: " + "; ".join(fails)


def test_bench_results_reject_bad_logs():
    good = "PASS one\nEND passes=1 fails=0\n"
    assert bench_results(good) == (["one"], [])
    for text in ("PASS one\n",
                 "PASS one\nEND passes=2 fails=0\n",
                 "PASS one\nsomething else\nEND passes=1 fails=0\n",
                 "END passes=0 fails=0\n"):
        with pytest.raises(AssertionError):
            bench_results(text)
    assert bench_results("PASS one\nFAIL two: detail\nEND passes=1 fails=1\n")[1] == ["two: detail"]


# ------------------------------------------------------------------------------
# Synthesis
# ------------------------------------------------------------------------------

def test_synthesis_has_no_latch(tmp_path):
    tool("yosys")
    result = run([tool("make"), "-s", "-f", "rtl/rtl.mk", "rtl-synth", f"RTL_BUILD={tmp_path}"])
    assert result.returncode == 0, f"synthesis failed:\n{result.stdout[-3000:]}"
    log = (tmp_path / "synth.log").read_text()
    assert "Found and reported 0 problems" in log
    assert "Printing statistics" in log


# ------------------------------------------------------------------------------
# Co-simulation in ngspice
# ------------------------------------------------------------------------------

def with_corner(deck, corner):
    """The deck with its corner lines replaced by those of another corner."""
    lines = [line for line in deck.splitlines()
             if not re.match(r"^\.(lib|temp|param vdd=)", line)]
    if len(lines) != len(deck.splitlines()) - 3:
        raise AssertionError("the deck must hold exactly one .lib, .temp and .param vdd line")
    position = lines.index(".include sg13g2_stdcell.spice")
    return "\n".join(lines[:position] + [spice.corner_header(corner)] + lines[position:]) + "\n"


def measure(values, name):
    if name not in values:
        pytest.fail(f"measure {name} missing from the log")
    return values[name]


def test_cosim_bit_order(tmp_path):
    tool("ngspice")
    built = run([tool("iverilog"), "-g2012", "-s", "cosim_bit_order", "-o", str(tmp_path / "cosim_bit_order.vvp"),
                 str(CASES / "cosim_bit_order.sv")])
    assert built.returncode == 0, built.stdout
    log = spice.run((CASES / "cosim_bit_order.sp").read_text(), tmp_path, "cosim_bit_order")
    values = spice.measures(log)
    levels = [round(measure(values, f"bit_out{index}") / 1.2) for index in range(8)]
    assert levels == [1, 1, 0, 0, 0, 0, 0, 1], f"d_cosim order changed: out0..out7 = {levels}"


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_cosim_smoke(corner, tmp_path):
    tool("ngspice")
    presets = " ".join(f"{name}={value}" for name, value in SMOKE_PRESETS.items())
    built = run([tool("make"), "-s", "-f", "rtl/rtl.mk", "rtl", f"RTL_BUILD={tmp_path}", f"RTL_PRESETS={presets}"])
    assert built.returncode == 0, built.stdout
    deck = with_corner((ROOT / "benches" / "cosim_smoke.sp").read_text(), corner)
    values = spice.measures(spice.run(deck, tmp_path, "cosim_smoke"))
    vdd = spice.corner_vdd(corner)

    def code(name, expected):
        value = measure(values, name)
        assert abs(value - expected) < 0.05, f"{name} = {value}, expected {expected}"

    def level(name, expected):
        value = measure(values, name) / vdd
        assert abs(value - expected) < 0.05, f"{name} = {value:.3f} of vdd, expected {expected}"

    # A running ring from reset, and both injection enables two clk_ctl
    # periods after the reset release at 56 ns
    level("bias_level", 1)
    level("osc_level", 1)
    assert abs(measure(values, "inj_rise") - 88e-9) < 0.5e-9
    assert abs(measure(values, "inj2_rise") - measure(values, "inj_rise")) < 1e-12

    # The slow-gear shift of 1 moves the integral half a fine step a decision
    # from 56.5. 25 decisions of q = 1 carry past 63 on the 15th, which hands
    # off to coarse 39 and fine 34, and end at 39.0, where the hysteresis
    # still holds the code at 38. The alternating window moves the integral
    # between 39.5 and 39.0, which lifts the code to 39 and holds it there,
    # and 18 decisions of q = 0 end at 30.0.
    code("coarse_reset", 38)
    code("fine_reset", 56)
    code("coarse_up", 39)
    code("fine_up", 38)
    for index in range(1, 5):
        code(f"fine_hold_{index}", 39)
    code("coarse_down", 39)
    code("fine_down", 30)

    level("mode_level", 1)
    code("width_value", 2)
    code("skew_value", -6)
    code("trim_value", 11)
    level("iq_swap_level", 0)
    level("div_flip_level", 0)
    level("cnt_gate_level", 0)
    level("cnt_clr_level", 1)
