# ==============================================================================
# test_fit.py  Known answers for the behavioural loop's fitted figures
# ==============================================================================

import numpy as np
import pytest

from qclk import fit
from qclk.measure import MeasurementError

HALF = 1 / 12e9
POINTS = {(0, 0): 6.9e9, (63, 63): 5.2e9, (29, 32): 5.995e9, (29, 0): 6.02e9,
          (29, 63): 5.97e9, (29, 29): 6.0e9}


def crossings(start=10e-9, count=60, half=HALF):
    return start + half * np.arange(count)


# ------------------------------------------------------------------------------
# Ring and divider
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("frequency", [5.97e9, 6.03e9])
def test_free_frequency(frequency):
    assert fit.free_frequency(crossings(half=0.5 / frequency)) == pytest.approx(frequency, rel=1e-9)


def test_free_frequency_uses_the_last_crossings():
    early = crossings(count=30, half=0.5 / 5.9e9)
    late = early[-1] + 0.5 / 6.0e9 * np.arange(1, 60)
    assert fit.free_frequency(np.concatenate((early, late))) == pytest.approx(6.0e9, rel=1e-9)


@pytest.mark.parametrize("path, remainder", [(137e-12, 137e-12 - HALF),
                                             (20e-12, 20e-12), (HALF + 20e-12, 20e-12)])
def test_divider_path_modulo_half_a_period(path, remainder):
    ring = crossings()
    divided = ring[[6, 54]] + path
    assert fit.divider_path(ring, divided) == pytest.approx(remainder, abs=1e-15)


def test_divider_edges_that_wander_fail():
    ring = crossings()
    with pytest.raises(MeasurementError, match="one place"):
        fit.divider_path(ring, ring[[6, 30, 54]] + np.array([20e-12, 50e-12, 20e-12]))


def test_no_divided_edge_fails():
    with pytest.raises(MeasurementError):
        fit.divider_path(crossings(), np.array([1e-9]))


@pytest.mark.parametrize("offset", [24.6e-12, -24.6e-12, 5e-12])
def test_port_offset_keeps_its_sign(offset):
    first = crossings()
    assert fit.port_offset(first, first + offset) == pytest.approx(offset, abs=1e-16)


def test_port_offset_needs_crossings():
    with pytest.raises(MeasurementError):
        fit.port_offset(crossings(), np.array([1e-9, 2e-9]))


def test_fine_gain_of_a_linear_bank():
    # 1/f^2 linear in the fine code, 6.02 GHz at code 0 and 5.97 GHz at 63
    inverse = 1 / 6.02e9 ** 2 + (1 / 5.97e9 ** 2 - 1 / 6.02e9 ** 2) * 29 / 63
    gain = fit.fine_gain(POINTS, 29, 29)
    step = inverse ** -0.5 - (inverse + (1 / 5.97e9 ** 2 - 1 / 6.02e9 ** 2) / 63) ** -0.5
    assert gain == pytest.approx(-step, rel=1e-3)
    assert -0.9e6 < gain < -0.7e6


def test_fine_gain_needs_two_codes_and_a_falling_frequency():
    with pytest.raises(MeasurementError):
        fit.fine_gain({(29, 29): 6.0e9}, 29, 29)
    with pytest.raises(MeasurementError):
        fit.fine_gain({(29, 0): 5.9e9, (29, 63): 6.0e9}, 29, 29)


# ------------------------------------------------------------------------------
# Model against transistors
# ------------------------------------------------------------------------------

STEPS = [(1, 20e-12), (5, -20e-12)]


@pytest.mark.parametrize("beta", [0.25, 0.45])
def test_beta_fit_recovers_the_model(beta):
    params = fit.model_params(POINTS, beta, "tt")
    moves = fit.model_moves(params, STEPS, 10, 1e6, 2)
    assert fit.fit_beta(moves, STEPS, (1, 5), POINTS, "tt", 1e6, 2) == pytest.approx(beta, abs=0.003)


def test_model_moves_have_the_sign_of_the_edge():
    params = fit.model_params(POINTS, 0.35, "tt")
    moves = fit.model_moves(params, STEPS, 10, 0.0, 2)
    assert moves[0] == pytest.approx(0.0, abs=1e-15)
    assert moves[1] == pytest.approx(-20e-12, abs=1e-15)
    assert np.all(np.diff(moves[1:5]) > 0)
    assert moves[5] > 10e-12 and np.all(np.diff(moves[5:]) < 0)


def test_model_error_of_its_own_response_is_zero():
    params = fit.model_params(POINTS, 0.35, "tt")
    moves = fit.model_moves(params, STEPS, 10, 0.0, 2)
    error, response = fit.model_error_pct(moves, STEPS, (5, 10), params, 0.0, 2)
    assert error == pytest.approx(0.0, abs=1e-9)
    assert np.allclose(response, moves)


def test_model_error_is_the_largest_difference_over_the_step():
    params = fit.model_params(POINTS, 0.35, "tt")
    moves = fit.model_moves(params, STEPS, 10, 0.0, 2)
    moves[7] += 3e-12
    moves[2] -= 9e-12
    error, _ = fit.model_error_pct(moves, STEPS, (5, 10), params, 0.0, 2)
    assert error == pytest.approx(15.0, abs=1e-6)


def test_garbled_moves_fail():
    params = fit.model_params(POINTS, 0.35, "tt")
    moves = fit.model_moves(params, STEPS, 10, 0.0, 2)
    moves[6] = np.nan
    with pytest.raises(MeasurementError):
        fit.model_error_pct(moves, STEPS, (5, 10), params, 0.0, 2)
    with pytest.raises(MeasurementError):
        fit.fit_beta(moves[:3], STEPS, (1, 5), POINTS, "tt", 0.0, 2)
    with pytest.raises(MeasurementError):
        fit.model_error_pct(np.zeros(10), [(1, 0.0)], (5, 10), params, 0.0, 2)


# ------------------------------------------------------------------------------
# Behavioural ring law
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("size", [20e-12, -20e-12])
def test_ring_moves_keep_one_minus_beta(size):
    moves = fit.ring_moves(0.3, [(1, size), (5, -size)], 10, 6.0e9)
    assert moves[0] == pytest.approx(0.0, abs=1e-16)
    assert np.allclose(moves[1:5], -size * 0.7 ** np.arange(4), atol=1e-16)
    assert moves[5] == pytest.approx(size - size * 0.7 ** 4, abs=1e-16)
    assert np.allclose(moves[6:] / moves[5:-1], 0.7, rtol=1e-9)


def test_ring_moves_settle_against_the_drift():
    # a ring 500 ppm fast holds a static offset, and the step is taken from there
    fast = fit.ring_moves(0.3, [(1, 20e-12)], 6, 6.003e9)
    assert fast[1] == pytest.approx(-20e-12, abs=0.01e-12)
    assert np.allclose(fast[2:] / fast[1:-1], 0.7, rtol=1e-6)


@pytest.mark.parametrize("beta", [0.12, 0.33, 0.6])
def test_ring_beta_fit_recovers_beta(beta):
    moves = fit.ring_moves(beta, STEPS, 10, 6.003e9)
    assert fit.fit_ring_beta(moves, STEPS, (1, 10), 6.003e9) == pytest.approx(beta, abs=0.003)


def test_ring_beta_outside_its_range_fails():
    with pytest.raises(MeasurementError):
        fit.ring_moves(1.2, STEPS, 10, 6.0e9)
    flat = np.zeros(10)
    with pytest.raises(MeasurementError, match="edge of its range"):
        fit.fit_ring_beta(flat, STEPS, (1, 10), 6.0e9)


# ------------------------------------------------------------------------------
# The ring's own climb in the model
# ------------------------------------------------------------------------------

def test_no_climb_leaves_the_moves_alone():
    params = fit.model_params(POINTS, 0.3, "tt")
    assert np.array_equal(fit.model_moves(params, STEPS, 10, 1e6, 2, climb=np.zeros(10)),
                          fit.model_moves(params, STEPS, 10, 1e6, 2))


@pytest.mark.parametrize("sign", [1, -1])
def test_a_rising_climb_moves_the_edge_early(sign):
    params = fit.model_params(POINTS, 0.3, "tt")
    plain = fit.model_moves(params, STEPS, 10, 0.0, 2)
    climbed = fit.model_moves(params, STEPS, 10, 0.0, 2, climb=sign * np.linspace(0, 2e6, 10))
    # a faster ring crosses earlier, so its edge moves against the climb
    assert np.sign(climbed[-1] - plain[-1]) == -sign


def test_a_steady_climb_is_held_at_its_static_offset():
    # 2 MHz more from period 0 on: the edge settles climb/(fref f beta) early
    params = fit.model_params(POINTS, 0.3, "tt")
    moves = fit.model_moves(params, [(0, 0.0)], 80, 0.0, 2, climb=np.full(80, 2e6))
    frequency = params.frequency(*params.codes_for(params.ratio * params.fref))
    assert moves[-1] == pytest.approx(-2e6 / 250e6 / frequency / 0.3, rel=0.02)


def test_beta_fit_recovers_the_model_with_a_climb():
    climb = np.linspace(0, 3e6, 10)
    params = fit.model_params(POINTS, 0.3, "tt")
    moves = fit.model_moves(params, STEPS, 10, 1e6, 2, climb=climb)
    assert fit.fit_beta(moves, STEPS, (1, 5), POINTS, "tt", 1e6, 2, climb=climb) == \
        pytest.approx(0.3, abs=0.003)


def test_a_garbled_climb_fails():
    params = fit.model_params(POINTS, 0.3, "tt")
    with pytest.raises(MeasurementError):
        fit.model_moves(params, STEPS, 10, 0.0, 2, climb=np.zeros(9))
    with pytest.raises(MeasurementError):
        fit.model_moves(params, STEPS, 10, 0.0, 2, climb=np.full(10, np.nan))
