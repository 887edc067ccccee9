# ==============================================================================
# test_quad.py  Known answers for the quadrature and converter measurements
# ==============================================================================

import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from qclk import quad
from qclk.measure import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.2
FREQUENCY = 6.0e9
STEP = 0.5e-12


def clock(lag_degrees, stop=4e-9):
    """A rail-to-rail sine clock lagging a reference by lag_degrees."""
    t = np.arange(0.0, stop, STEP)
    phase = 2 * np.pi * FREQUENCY * t - np.radians(lag_degrees)
    return t, 0.5 * VDD * (1 + np.sin(phase))


def edges(lag_degrees):
    t, v = clock(lag_degrees)
    return quad.clock_edges(t, v, VDD, 0.5e-9)


def outputs(*lags):
    return [edges(lag) for lag in lags]


# ------------------------------------------------------------------------------
# Phase reading
# ------------------------------------------------------------------------------

def test_known_phase_is_read_back():
    (lead,) = quad.adjacent_leads(outputs(0, 87, 180, 270))[:1]
    assert lead == pytest.approx(87.0, abs=0.1)


def test_swapped_pair_flips_the_sign():
    forward = quad.adjacent_leads(outputs(0, 87, 180, 270))[0]
    backward = quad.adjacent_leads(outputs(87, 0, 180, 270))[0]
    assert forward == pytest.approx(87.0, abs=0.1)
    assert backward == pytest.approx(-87.0, abs=0.1)


def test_ideal_quadrature_has_no_error():
    error, leads = quad.quadrature_error(outputs(0, 90, 180, 270))
    assert error == pytest.approx(0.0, abs=0.1)
    assert leads == pytest.approx([90, 90, 90, 90], abs=0.1)


def test_reverse_rotation_reads_as_a_large_error():
    error, _ = quad.quadrature_error(outputs(0, -90, -180, -270))
    assert error == pytest.approx(180.0, abs=0.1)


@pytest.mark.parametrize("lags, worst", [
    ((0, 87, 182, 270), 5.0),       # i to q 87, q to ib 95
    ((0, 95, 182, 270), 5.0),       # i to q 95, q to ib 87
    ((0, 90, 184, 270), 4.0),       # q to ib 94, ib to qb 86
    ((0, 90, 176, 270), 4.0),       # q to ib 86, ib to qb 94
])
def test_worst_pair_is_picked_in_either_order(lags, worst):
    error, _ = quad.quadrature_error(outputs(*lags))
    assert error == pytest.approx(worst, abs=0.1)


def test_wrap_pair_counts():
    error, leads = quad.quadrature_error(outputs(0, 90, 180, 263))
    assert leads[3] == pytest.approx(97.0, abs=0.1)
    assert error == pytest.approx(7.0, abs=0.1)


def test_converter_lag_is_read_in_one_turn():
    reference = edges(0)
    assert quad.lag_degrees(reference, edges(250)) == pytest.approx(250.0, abs=0.1)
    assert quad.lag_degrees(reference, edges(30)) == pytest.approx(30.0, abs=0.1)


# ------------------------------------------------------------------------------
# Garbled and missing input
# ------------------------------------------------------------------------------

def test_three_outputs_fail():
    with pytest.raises(MeasurementError):
        quad.quadrature_error(outputs(0, 90, 180))


def test_nan_in_an_output_fails():
    t, v = clock(0)
    v[3000] = np.nan
    with pytest.raises(MeasurementError):
        quad.clock_edges(t, v, VDD, 0.5e-9)


def test_small_swing_is_no_clock():
    t, v = clock(0)
    with pytest.raises(MeasurementError):
        quad.clock_edges(t, 0.6 + 0.3 * (v - 0.6), VDD, 0.5e-9)


def test_dropped_edge_fails():
    t, v = clock(0)
    gap = (t > 2.0e-9) & (t < 2.2e-9)
    v[gap] = VDD
    with pytest.raises(MeasurementError):
        quad.clock_edges(t, v, VDD, 0.5e-9)


def test_flat_output_fails():
    t, _ = clock(0)
    with pytest.raises(MeasurementError):
        quad.clock_edges(t, np.zeros_like(t), VDD, 0.5e-9)


def test_window_outside_the_run_fails():
    t, v = clock(0)
    with pytest.raises(MeasurementError):
        quad.clock_edges(t, v, VDD, 5e-9)


@pytest.mark.parametrize("script", ["benches/quad.py", "benches/converter.py"])
def test_post_script_without_raw_files_fails(script, tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / script)], cwd=ROOT, capture_output=True, text=True,
                            env={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.2", "PATH": "/usr/bin:/bin"})
    assert result.returncode != 0
    assert "error_deg" not in result.stdout and "phase_deg" not in result.stdout


def test_post_script_with_a_garbled_raw_file_fails(tmp_path):
    for mode in ("high", "low"):
        (tmp_path / f"quad_{mode}.raw").write_bytes(b"Title: garbled\nNo. Variables: 3\nNo. Points: 10\n")
    result = subprocess.run([sys.executable, str(ROOT / "benches/quad.py")], cwd=ROOT, capture_output=True,
                            text=True, env={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.2", "PATH": "/usr/bin:/bin"})
    assert result.returncode != 0
    assert "error_deg" not in result.stdout


@pytest.mark.parametrize("angle, wrapped", [(0.0, 0.0), (190.0, -170.0), (-190.0, 170.0), (180.0, 180.0),
                                            (-180.0, 180.0), (359.0, -1.0), (-3.5, -3.5)])
def test_wrap_into_one_turn(angle, wrapped):
    assert quad.wrap_degrees(angle) == pytest.approx(wrapped)


# ------------------------------------------------------------------------------
# Quad deck and its windows
# ------------------------------------------------------------------------------

def quad_post():
    import importlib.util
    spec = importlib.util.spec_from_file_location("quad_post", ROOT / "benches" / "quad.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def deck_stop():
    text = (ROOT / "benches" / "quad.sp").read_text()
    return float(re.search(r"^set run_stop\s*=\s*([\d.]+)n\s*$", text, re.M)[1]) * 1e-9


@pytest.mark.parametrize("mode, frequency", [("high", 6.0e9), ("low", 4.5e9)])
def test_each_window_holds_thirty_ring_cycles(mode, frequency):
    window = deck_stop() - quad_post().SETTLE[mode]
    assert window * frequency >= 30


# ------------------------------------------------------------------------------
# Converter bench
# ------------------------------------------------------------------------------

def converter_post():
    import importlib.util
    spec = importlib.util.spec_from_file_location("converter_post", ROOT / "benches" / "converter.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_clean_output_has_no_wrong_edges():
    post = converter_post()
    port = np.arange(20) / FREQUENCY
    assert post.wrong_edges(port + 40e-12, port) == 0


def test_dropped_edge_is_counted():
    post = converter_post()
    port = np.arange(20) / FREQUENCY
    assert post.wrong_edges(np.delete(port, 7) + 40e-12, port) >= 1


def test_dropped_and_extra_edge_are_counted():
    post = converter_post()
    port = np.arange(20) / FREQUENCY
    edges = np.sort(np.append(np.delete(port, 7), port[12] + 0.5 / FREQUENCY)) + 40e-12
    assert edges.size == port.size
    assert post.wrong_edges(edges, port) >= 2


def test_cycle_swing_finds_the_smallest_cycle():
    post = converter_post()
    t, v = clock(0)
    v = v.copy()
    shrink = (t > 2.0e-9) & (t < 2.2e-9)
    v[shrink] = 0.6 + 0.4 * (v[shrink] - 0.6)
    marks = np.arange(1, 20) / FREQUENCY
    assert post.cycle_swing(t, v, marks) == pytest.approx(0.4 * VDD, abs=0.02)
