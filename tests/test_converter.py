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
