# ==============================================================================
# test_converter.py  Known answers for the converter's amplitude-dip phase
# ==============================================================================

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from qclk.measure import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 1 / 6.0e9
BEGIN = 20 * PERIOD - 0.25 * PERIOD
CYCLES = 12


def converter_post():
    spec = importlib.util.spec_from_file_location("converter_post", ROOT / "benches" / "converter.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def port_edges():
    return np.arange(40) * PERIOD


def degrees(seconds):
    return seconds / PERIOD * 360.0


# ------------------------------------------------------------------------------
# Known shifts
# ------------------------------------------------------------------------------

def test_steady_output_does_not_move():
    post = converter_post()
    port = port_edges()
    assert post.dip_shift(port, port + 40e-12, BEGIN, CYCLES) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("move", [3e-12, -3e-12])
def test_shift_during_the_dip_is_read_in_degrees(move):
    post = converter_post()
    port = port_edges()
    edges = port + 40e-12
    edges[20:24] += move
    assert post.dip_shift(port, edges, BEGIN, CYCLES) == pytest.approx(degrees(3e-12), rel=1e-6)


@pytest.mark.parametrize("first, second", [(2e-12, -5e-12), (-5e-12, 2e-12)])
def test_largest_move_is_kept_in_either_order(first, second):
    post = converter_post()
    port = port_edges()
    edges = port + 40e-12
    edges[21] += first
    edges[27] += second
    assert post.dip_shift(port, edges, BEGIN, CYCLES) == pytest.approx(degrees(5e-12), rel=1e-6)


def test_move_after_the_counted_cycles_is_left_out():
    post = converter_post()
    port = port_edges()
    edges = port + 40e-12
    edges[20 + CYCLES + 2] += 10e-12
    assert post.dip_shift(port, edges, BEGIN, CYCLES) == pytest.approx(0.0, abs=1e-9)


def test_lag_near_a_whole_turn_is_read_without_a_wrap():
    post = converter_post()
    port = port_edges()
    edges = port + PERIOD - 0.2e-12
    edges[::2] += 0.4e-12
    edges[22] += 2e-12
    shift = post.dip_shift(port, np.sort(edges), BEGIN, CYCLES)
    assert shift == pytest.approx(degrees(2e-12), abs=degrees(0.3e-12))


# ------------------------------------------------------------------------------
# Lost edges and short runs
# ------------------------------------------------------------------------------

def test_dropped_edge_in_the_dip_counts_half_a_cycle():
    post = converter_post()
    port = port_edges()
    edges = np.delete(port + 40e-12, 22)
    assert post.dip_shift(port, edges, BEGIN, CYCLES) == 180.0


def test_too_few_cycles_after_the_dip_fail():
    post = converter_post()
    port = port_edges()[:26]
    with pytest.raises(MeasurementError):
        post.dip_shift(port, port + 40e-12, BEGIN, CYCLES)


def test_no_output_edges_fail():
    post = converter_post()
    with pytest.raises(MeasurementError):
        post.dip_shift(port_edges(), np.array([]), BEGIN, CYCLES)


# ------------------------------------------------------------------------------
# Pair phase against the buffer
# ------------------------------------------------------------------------------

def steady_waves(offset, clk_lag, clkb_lag, vdd=1.2):
    """Port, buffer and outputs at 6.0 GHz, the buffer carrying a DC offset.

    Each output rises clk_lag (clkb_lag) seconds after the buffer's rising
    (falling) crossing of its own mean.
    """
    t = np.arange(0.0, 21e-9, 0.5e-12)
    phase = 2 * np.pi * (t - 7e-12) / PERIOD
    port = 0.6 * np.sin(phase)
    buffer = offset + 0.5 * np.sin(phase)
    clk = 0.5 * vdd * (1 + np.tanh(8 * np.sin(phase - 2 * np.pi * clk_lag / PERIOD)))
    clkb = 0.5 * vdd * (1 + np.tanh(8 * np.sin(phase - np.pi - 2 * np.pi * clkb_lag / PERIOD)))
    return {"time": t, "v(pp)": 0.5 + 0.5 * port, "v(pn)": 0.5 - 0.5 * port,
            "v(bp)": 0.75 + 0.5 * buffer, "v(bn)": 0.75 - 0.5 * buffer,
            "v(clk)": clk, "v(clkb)": clkb, "i(vconv)": np.full(t.size, -1e-3)}


def figures_of(waves, vdd=1.2):
    post = converter_post()
    return dict(post.mode_figures(waves, waves, waves, "high", vdd))


def test_cycle_mean_reads_the_offset():
    post = converter_post()
    t = np.arange(0.0, 4e-9, 0.5e-12)
    v = 0.1 + 0.5 * np.sin(2 * np.pi * t / PERIOD)
    marks = np.arange(1, 20) * PERIOD
    assert post.cycle_mean(t, v, marks) == pytest.approx(0.1, abs=1e-4)


def test_cycle_mean_needs_a_whole_cycle():
    post = converter_post()
    t = np.arange(0.0, 4e-9, 0.5e-12)
    with pytest.raises(MeasurementError):
        post.cycle_mean(t, np.sin(t), [PERIOD])


def test_buffer_offset_is_not_read_as_converter_spread():
    figures = figures_of(steady_waves(0.1, 30e-12, 30e-12))
    assert figures["high_pair_deg"] == pytest.approx(0.0, abs=0.05)
    assert figures["high_clk_lag_deg"] == pytest.approx(degrees(30e-12), abs=0.05)


@pytest.mark.parametrize("offset", [0.1, -0.1])
def test_zero_crossing_pair_carries_the_buffer_offset(offset):
    figures = figures_of(steady_waves(offset, 30e-12, 30e-12))
    expected = 2 * np.degrees(np.arcsin(offset / 0.5))
    assert figures["high_pair_zero_deg"] == pytest.approx(expected, abs=0.1)


@pytest.mark.parametrize("clk_lag, clkb_lag", [(30e-12, 32e-12), (32e-12, 30e-12)])
def test_pair_reads_the_later_converter_with_its_sign(clk_lag, clkb_lag):
    figures = figures_of(steady_waves(0.05, clk_lag, clkb_lag))
    assert figures["high_pair_deg"] == pytest.approx(degrees(clk_lag - clkb_lag), abs=0.05)


def test_garbled_buffer_fails():
    waves = steady_waves(0.0, 30e-12, 30e-12)
    waves["v(bp)"] = waves["v(bp)"].copy()
    waves["v(bp)"][4000] = np.nan
    with pytest.raises(MeasurementError):
        figures_of(waves)
