# ==============================================================================
# test_divider_path.py  Known answers for the divider bench figures
# ==============================================================================

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from qclk import divider_path
from qclk.measure import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
POST = ROOT / "benches" / "dividers_post.py"
VDD = 1.2
STEP = 2e-12


def sine(frequency, stop, amplitude=0.3):
    t = np.arange(0.0, stop, STEP)
    return t, amplitude * np.sin(2 * np.pi * frequency * t)


def square(t, frequency, vdd=VDD, delay=0.0):
    """Square wave rising at delay plus whole periods."""
    phase = ((t - delay) * frequency) % 1.0
    return np.where(phase < 0.5, vdd, 0.0)


# ------------------------------------------------------------------------------
# Division
# ------------------------------------------------------------------------------

def test_divides_by_two():
    t, vin = sine(6e9, 6e-9)
    vout = square(t, 3e9, vdd=0.6, delay=20e-12) - 0.3
    assert divider_path.divides(t, vin, vout, 2, minimum_swing=0.1)


def test_divide_by_three_is_a_miss():
    t, vin = sine(6e9, 6e-9)
    vout = square(t, 2e9, vdd=0.6, delay=20e-12) - 0.3
    assert not divider_path.divides(t, vin, vout, 2)
    assert divider_path.divides(t, vin, vout, 3)


def test_output_at_input_rate_is_a_miss():
    t, vin = sine(6e9, 6e-9)
    vout = square(t, 6e9, vdd=0.6, delay=20e-12) - 0.3
    assert not divider_path.divides(t, vin, vout, 2)


def test_stuck_output_is_a_miss():
    t, vin = sine(6e9, 6e-9)
    assert not divider_path.divides(t, vin, np.full_like(t, 0.01), 2)


def test_small_swing_is_a_miss():
    t, vin = sine(6e9, 6e-9)
    vout = square(t, 3e9, vdd=0.1, delay=20e-12) - 0.05
    assert divider_path.divides(t, vin, vout, 2)
    assert not divider_path.divides(t, vin, vout, 2, minimum_swing=0.1)


def test_one_slipped_period_is_a_miss():
    t, vin = sine(6e9, 6e-9)
    vout = square(t, 3e9, vdd=0.6, delay=20e-12) - 0.3
    vout[(t > 4.0e-9) & (t < 4.4e-9)] = -0.3
    assert not divider_path.divides(t, vin, vout, 2)


def test_span_both_orders():
    rows = [(3.5, True), (4.5, True), (6.0, True), (7.5, False)]
    assert divider_path.span(rows, 6.0) == (3.5, 6.0)
    assert divider_path.span(list(reversed(rows)), 6.0) == (3.5, 6.0)
    rows = [(3.5, False), (4.5, True), (6.0, True), (7.5, True)]
    assert divider_path.span(rows, 6.0) == (4.5, 7.5)


def test_span_of_a_failing_centre_is_none():
    assert divider_path.span([(4.5, True), (6.0, False), (7.5, True)], 6.0) is None


def test_span_needs_its_centre_on_the_grid():
    with pytest.raises(MeasurementError):
        divider_path.span([(4.5, True), (7.5, True)], 6.0)


# ------------------------------------------------------------------------------
# Counter
# ------------------------------------------------------------------------------

def bits_of(value, t):
    return [np.full_like(t, VDD if value >> index & 1 else 0.0) for index in range(8)]


def test_counter_value_bit_order():
    t = np.linspace(0, 1e-9, 11)
    assert divider_path.counter_value(t, bits_of(24, t), 0.5e-9, VDD) == 24
    assert divider_path.counter_value(t, bits_of(129, t), 0.5e-9, VDD) == 129


def test_counter_value_rejects_a_middle_level():
    t = np.linspace(0, 1e-9, 11)
    bits = bits_of(3, t)
    bits[1] = np.full_like(t, 0.6)
    with pytest.raises(MeasurementError):
        divider_path.counter_value(t, bits, 0.5e-9, VDD)


def test_counter_error_sign_and_wrap():
    assert divider_path.counter_error(25, 8e-9, 3e9) == 1
    assert divider_path.counter_error(23, 8e-9, 3e9) == -1
    assert divider_path.counter_error(2, 86e-9, 3e9) == 0      # 258 counted as 2


# ------------------------------------------------------------------------------
# Run files and the post script
# ------------------------------------------------------------------------------

def test_run_point():
    assert divider_path.run_point("run_6p0_high.txt") == (6.0, True)
    assert divider_path.run_point("run_4p5_low.txt") == (4.5, False)
    with pytest.raises(MeasurementError):
        divider_path.run_point("run_6.0_high.txt")


COLUMNS = ["din", "dout", "v(half)", "v(div_clk)"] + [f"v(q{i})" for i in range(8)] + ["i(vdiv)"]


def write_run(folder, ghz, high, slip=False, garble=False):
    stop = 6e-9 if ghz in (3.5, 7.5) else 18e-9
    f = ghz * 1e9
    t, vin = sine(f, stop)
    dout = square(t, f / 2, vdd=0.6, delay=30e-12) - 0.3
    if slip:
        dout[(t > 4.0e-9) & (t < 4.6e-9)] = -0.3
    half = square(t, f / 2, delay=60e-12)
    div_clk = square(t, f / (24 if high else 18), delay=100e-12)
    count = round(8e-9 * f / 2)
    bits = bits_of(count, t)
    current = np.full_like(t, -1.5e-3)
    columns = [t, vin, dout, half, div_clk, *bits, current]
    lines = [" ".join(["time", *COLUMNS])]
    lines += [" ".join(f"{value:.6e}" for value in row) for row in zip(*columns)]
    if garble:
        lines[40] = lines[40].replace("e", "x", 1)
    whole, tenth = f"{ghz:.1f}".split(".")
    (folder / f"run_{whole}p{tenth}_{'high' if high else 'low'}.txt").write_text("\n".join(lines) + "\n")


def run_post(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD))
    return subprocess.run([sys.executable, str(POST)], env=env, capture_output=True, text=True)


RUNS = [(3.5, True), (4.5, False), (5.4, False), (6.0, True), (7.2, True), (7.5, True)]


def figures(stdout):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in stdout.splitlines() if "=" in line)}


def test_post_on_clean_runs(tmp_path):
    for ghz, high in RUNS:
        write_run(tmp_path, ghz, high)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["div2_misses"] == 0
    assert values["tspc_misses"] == 0
    assert values["counter_error"] == 0
    assert values["div2_low_ghz"] == 3.5 and values["div2_high_ghz"] == 7.5
    assert values["div2_power_mw"] == pytest.approx(1.8, rel=1e-3)


def test_post_counts_a_slip(tmp_path):
    for ghz, high in RUNS:
        write_run(tmp_path, ghz, high, slip=(ghz == 7.5))
    values = figures(run_post(tmp_path).stdout)
    assert values["div2_misses"] == 1
    assert values["div2_high_ghz"] == 7.2


def test_post_fails_on_a_missing_run(tmp_path):
    for ghz, high in RUNS[:-1]:
        write_run(tmp_path, ghz, high)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "missing" in result.stderr


def test_post_fails_on_a_garbled_run(tmp_path):
    for ghz, high in RUNS:
        write_run(tmp_path, ghz, high, garble=(ghz == 6.0))
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "not numbers" in result.stderr


def test_post_holds_the_counter_at_the_mode_frequencies(tmp_path):
    for ghz, high in RUNS:
        write_run(tmp_path, ghz, high)
    # a wrong count at 1.2 times the mode frequency is printed but not held
    path = tmp_path / "run_7p2_high.txt"
    lines = path.read_text().splitlines()
    header = lines[0].split()
    bit = header.index("v(q3)")
    rows = [line.split() for line in lines[1:]]
    for row in rows:
        row[bit] = "0.000000e+00" if float(row[bit]) > 0.6 else "1.200000e+00"
    path.write_text("\n".join([lines[0]] + [" ".join(row) for row in rows]) + "\n")
    values = figures(run_post(tmp_path).stdout)
    assert values["counter_error"] == 0
    assert values["count_7p2_ghz"] != round(8e-9 * 3.6e9)


# ------------------------------------------------------------------------------
# tspc_div and freq_counter bench
# ------------------------------------------------------------------------------

CLOCK_POST = ROOT / "benches" / "tspc_counter_post.py"
CLOCK_RUNS = [("clock_3p0_high.txt", 3.0e9, 12), ("clock_3p6_high.txt", 3.6e9, 12),
              ("clock_2p25_low.txt", 2.25e9, 9), ("clock_2p7_low.txt", 2.7e9, 9)]


def write_clock_run(folder, name, frequency, ratio, count_offset=0):
    t = np.arange(0.0, 18e-9, STEP)
    half = square(t, frequency, delay=10e-12)
    div_clk = square(t, frequency / ratio, delay=60e-12)
    bits = bits_of(round(8e-9 * frequency) + count_offset, t)
    names = ["v(half)", "v(div_clk)"] + [f"v(q{i})" for i in range(8)]
    lines = [" ".join(["time", *names])]
    lines += [" ".join(f"{value:.6e}" for value in row) for row in zip(t, half, div_clk, *bits)]
    (folder / name).write_text("\n".join(lines) + "\n")


def run_clock_post(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD))
    return subprocess.run([sys.executable, str(CLOCK_POST)], env=env, capture_output=True, text=True)


def test_clock_post_counts_and_ratios(tmp_path):
    for name, frequency, ratio in CLOCK_RUNS:
        write_clock_run(tmp_path, name, frequency, ratio, count_offset=(2 if "3p0" in name else 0))
    result = run_clock_post(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["tspc_misses"] == 0
    assert values["counter_error"] == 2


def test_clock_post_catches_a_wrong_ratio(tmp_path):
    for name, frequency, ratio in CLOCK_RUNS:
        write_clock_run(tmp_path, name, frequency, 9 if ratio == 12 else ratio)
    assert figures(run_clock_post(tmp_path).stdout)["tspc_misses"] == 2


def test_clock_post_fails_on_a_missing_run(tmp_path):
    for name, frequency, ratio in CLOCK_RUNS[1:]:
        write_clock_run(tmp_path, name, frequency, ratio)
    assert run_clock_post(tmp_path).returncode != 0
