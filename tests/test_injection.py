# ==============================================================================
# test_injection.py  Known answers for pulse timing and injection strength
# ==============================================================================

import math

import numpy as np
import pytest

from qclk import injection
from qclk.measure import MeasurementError

F0 = 6.0e9
HALF = 0.5 / F0
FREF = 250e6
PERIOD = 24 / F0


def gate_pulse(width, centre, rest=0.48, peak=1.3, edge=20e-12, stop=2e-9, step=0.5e-12):
    """Trapezoid whose half-height points lie width apart around centre."""
    t = np.arange(0.0, stop, step)
    rise = centre - width / 2
    fall = centre + width / 2
    up = np.clip((t - (rise - edge / 2)) / edge, 0, 1)
    down = np.clip(((fall + edge / 2) - t) / edge, 0, 1)
    return t, rest + (peak - rest) * np.minimum(up, down)


def ring_crossings(errors):
    """Zero crossings of a ring whose phase error against each pulse is given.

    Between pulses the ring runs at F0. Pulse n sits at n * PERIOD plus an
    offset, and the ring crosses errors[n] after it.
    """
    start = 2e-9
    centres = start + PERIOD * np.arange(len(errors))
    crossings = []
    edges = np.concatenate(([centres[0] - 3e-9], centres))
    for n, centre in enumerate(centres):
        begin = edges[n]
        first = centre + errors[n] - HALF * math.floor((centre + errors[n] - begin) / HALF)
        times = np.arange(first, centre, HALF)
        crossings.extend(times[times > begin])
    return np.array(crossings), centres


def decay(beta, first, count=10, end=0.0):
    return end + (first - end) * (1 - beta) ** np.arange(count)


# ------------------------------------------------------------------------------
# Gate pulses
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("width", [30e-12, 60e-12])
def test_pulse_width_and_centre(width):
    t, v = gate_pulse(width, 1.1e-9)
    shapes = injection.pulse_shapes(t, v, [1.0e-9], 0.4e-9)
    assert shapes["width"][0] == pytest.approx(width, abs=0.3e-12)
    assert shapes["centre"][0] == pytest.approx(1.1e-9, abs=0.3e-12)
    assert shapes["rest"][0] == pytest.approx(0.48)
    assert shapes["peak"][0] == pytest.approx(1.3)


def test_pulse_centre_follows_its_own_start():
    t, v = gate_pulse(40e-12, 1.25e-9)
    early = injection.pulse_shapes(t, v, [1.0e-9], 0.4e-9)["centre"][0]
    assert early - 1.0e-9 == pytest.approx(250e-12, abs=0.3e-12)


def test_inverted_pulse_is_refused():
    t, v = gate_pulse(40e-12, 1.1e-9)
    with pytest.raises(MeasurementError):
        injection.pulse_shapes(t, 1.78 - v, [1.0e-9], 0.4e-9)


def test_two_pulses_in_one_window_are_refused():
    t, v = gate_pulse(40e-12, 1.1e-9)
    _, second = gate_pulse(40e-12, 1.25e-9)
    with pytest.raises(MeasurementError):
        injection.pulse_shapes(t, np.maximum(v, second), [1.0e-9], 0.4e-9)


def test_flat_gate_has_no_pulse():
    t = np.arange(0.0, 2e-9, 1e-12)
    with pytest.raises(MeasurementError):
        injection.pulse_shapes(t, np.full_like(t, 0.48), [1.0e-9], 0.4e-9)


def test_pulse_window_outside_the_run_fails():
    t, v = gate_pulse(40e-12, 1.1e-9)
    with pytest.raises(MeasurementError):
        injection.pulse_shapes(t, v, [1.8e-9], 0.4e-9)


def test_garbled_gate_waveform_fails():
    t, v = gate_pulse(40e-12, 1.1e-9)
    v[2200] = np.nan
    with pytest.raises(MeasurementError):
        injection.pulse_shapes(t, v, [1.0e-9], 0.4e-9)


# ------------------------------------------------------------------------------
# Phase error
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("first", [12e-12, -12e-12])
def test_phase_errors_of_a_known_ring(first):
    errors = decay(0.35, first, count=6)
    crossings, centres = ring_crossings(errors)
    measured = injection.phase_errors(crossings, centres, guard=0.1e-9, lead_in=3e-9)
    assert np.allclose(measured, errors, atol=1e-15)


def test_phase_error_sign_is_ring_after_pulse():
    crossings, centres = ring_crossings([5e-12, 5e-12, 5e-12])
    measured = injection.phase_errors(crossings, centres, guard=0.1e-9, lead_in=3e-9)
    assert np.all(measured > 0)


def test_error_wraps_to_the_nearest_crossing_of_either_direction():
    crossings, centres = ring_crossings([HALF - 10e-12] * 3)
    measured = injection.phase_errors(crossings, centres, guard=0.1e-9, lead_in=3e-9)
    assert np.allclose(measured, -10e-12, atol=1e-15)


def test_too_few_ring_crossings_fail():
    crossings, centres = ring_crossings([5e-12] * 4)
    with pytest.raises(MeasurementError):
        injection.phase_errors(crossings[:3], centres, guard=0.1e-9, lead_in=3e-9)


def test_uneven_ring_crossings_fail():
    crossings, centres = ring_crossings([5e-12] * 4)
    crossings = np.delete(crossings, 5)
    with pytest.raises(MeasurementError):
        injection.phase_errors(crossings, centres, guard=0.1e-9, lead_in=3e-9)


def test_garbled_ring_crossings_fail():
    crossings, centres = ring_crossings([5e-12] * 4)
    crossings[7] = np.nan
    with pytest.raises(MeasurementError):
        injection.phase_errors(crossings, centres, guard=0.1e-9, lead_in=3e-9)


def test_port_waveforms_of_unequal_length_fail():
    t = np.arange(0.0, 1e-9, 1e-12)
    with pytest.raises(MeasurementError):
        injection.zero_crossings(t, np.sin(2e10 * t), np.zeros(t.size - 1))


def test_centres_out_of_order_fail():
    crossings, centres = ring_crossings([5e-12] * 4)
    with pytest.raises(MeasurementError):
        injection.phase_errors(crossings, centres[::-1], guard=0.1e-9, lead_in=3e-9)


# ------------------------------------------------------------------------------
# Strength fit
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("first", [10e-12, -10e-12])
@pytest.mark.parametrize("beta", [0.2, 0.4])
def test_fit_recovers_beta(beta, first):
    fitted, end = injection.fit_beta(decay(beta, first))
    assert fitted == pytest.approx(beta, abs=1e-9)
    assert end == pytest.approx(0.0, abs=1e-18)


def test_fit_allows_a_residual_error():
    fitted, end = injection.fit_beta(decay(0.3, 10e-12, end=2e-12))
    assert fitted == pytest.approx(0.3, abs=1e-9)
    assert end == pytest.approx(2e-12, abs=1e-18)


def test_ring_crossings_to_beta():
    for first in (9e-12, -9e-12):
        crossings, centres = ring_crossings(decay(0.35, first, count=8))
        errors = injection.phase_errors(crossings, centres, guard=0.1e-9, lead_in=3e-9)
        fitted, _ = injection.fit_beta(errors)
        assert fitted == pytest.approx(0.35, abs=1e-6)


def test_fit_needs_four_errors():
    with pytest.raises(MeasurementError):
        injection.fit_beta(decay(0.3, 10e-12, count=3))


def test_fit_refuses_garbled_errors():
    errors = decay(0.3, 10e-12)
    errors[4] = np.nan
    with pytest.raises(MeasurementError):
        injection.fit_beta(errors)


def test_fit_refuses_errors_that_do_not_decay_geometrically():
    errors = 1e-12 * np.array([10, -8, 9, -3, 7, 1, -9, 4, 2, -6], dtype=float)
    with pytest.raises(MeasurementError):
        injection.fit_beta(errors)


def test_fit_refuses_constant_errors():
    with pytest.raises(MeasurementError):
        injection.fit_beta(np.full(8, 3e-12))


# ------------------------------------------------------------------------------
# Bandwidth, lock range and best code
# ------------------------------------------------------------------------------

def test_bandwidth_and_lock_range_at_beta_three_tenths():
    assert injection.bandwidth(0.3, FREF) == pytest.approx(14.19e6, rel=1e-3)
    assert injection.lock_range(0.3, FREF) == pytest.approx(5.968e6, rel=1e-3)


@pytest.mark.parametrize("beta", [0.0, 1.0, -0.1, float("nan")])
def test_bandwidth_refuses_beta_outside_its_range(beta):
    with pytest.raises(MeasurementError):
        injection.bandwidth(beta, FREF)
    with pytest.raises(MeasurementError):
        injection.lock_range(beta, FREF)


def test_best_code_in_both_orders():
    assert injection.best_code({-2: 0.31, 1: 0.24}) == -2
    assert injection.best_code({-2: 0.24, 1: 0.31}) == 1


def test_best_code_refuses_an_empty_or_garbled_map():
    with pytest.raises(MeasurementError):
        injection.best_code({})
    with pytest.raises(MeasurementError):
        injection.best_code({0: 0.3, 1: float("nan")})


# ------------------------------------------------------------------------------
# Deck pieces
# ------------------------------------------------------------------------------

def test_skew_code_is_twos_complement():
    text = injection.code_sources(1, -3)
    # s = -3 is 11101: every bit but s1 high, so those inverters are driven low
    assert "V_s0 n_s0 0 0\n" in text
    assert "V_s1 n_s1 0 {vdd}\n" in text
    assert "V_s2 n_s2 0 0\n" in text
    assert "V_s3 n_s3 0 0\n" in text
    assert "V_s4 n_s4 0 0\n" in text
    assert "V_w0 n_w0 0 0\n" in text
    assert "V_w1 n_w1 0 {vdd}\n" in text


@pytest.mark.parametrize("width, skew", [(4, 0), (-1, 0), (0, 16), (0, -17)])
def test_codes_outside_their_range_fail(width, skew):
    with pytest.raises(MeasurementError):
        injection.code_sources(width, skew)


def test_enable_starts_low_and_rises():
    text = injection.logic_source("inj_en", 1, change_at=5e-9)
    # the inverter input falls, so inj_en rises at 5 ns
    assert "pwl(0 {vdd} 5e-09 {vdd} 5.05e-09 0)" in text


# ------------------------------------------------------------------------------
# Control clock
# ------------------------------------------------------------------------------

def test_divide_by_four_from_falling_edges():
    rising = 1e-9 + 4e-9 * np.arange(20)
    falling = rising + 2e-9
    output = falling[::4] + 150e-12
    assert injection.divide_ratio(falling, output) == pytest.approx(4.0)
    assert np.allclose(injection.edge_delay(falling, output), 150e-12)
    # measured against the rising edges the same output lags by half a period more
    assert np.allclose(injection.edge_delay(rising, output), 2.15e-9)


def test_divide_by_two_is_not_four():
    reference = 4e-9 * np.arange(20)
    assert injection.divide_ratio(reference, reference[::2]) == pytest.approx(2.0)


def test_output_before_any_reference_edge_fails():
    with pytest.raises(MeasurementError):
        injection.edge_delay([5e-9, 9e-9], [1e-9, 6e-9])


def test_too_few_clock_edges_fail():
    with pytest.raises(MeasurementError):
        injection.divide_ratio([1e-9, 5e-9], [2e-9, 18e-9, 34e-9])


def test_rise_time_of_a_known_ramp():
    t = np.arange(0.0, 2e-9, 0.5e-12)
    v = 1.2 * np.clip((t - 1e-9) / 50e-12, 0, 1)
    assert injection.rise_time(t, v, 0.0, 1.2) == pytest.approx(30e-12, abs=0.5e-12)


def test_falling_ramp_has_no_rise_time():
    t = np.arange(0.0, 2e-9, 0.5e-12)
    v = 1.2 * np.clip((1.05e-9 - t) / 50e-12, 0, 1)
    with pytest.raises(MeasurementError):
        injection.rise_time(t, v, 0.0, 1.2)


def test_nearest_skew_code_in_both_orders():
    shifts = {-4: -24e-12, -3: -17e-12, 0: 3e-12}
    assert injection.nearest_code(-21e-12, shifts) == -4
    assert injection.nearest_code(-19e-12, shifts) == -3
    assert injection.nearest_code(-21e-12, {-3: -24e-12, -4: -17e-12}) == -3
    assert injection.nearest_code(-21e-12, {-4: -17e-12, -3: -24e-12}) == -3


def test_nearest_code_refuses_garbled_input():
    with pytest.raises(MeasurementError):
        injection.nearest_code(1e-12, {})
    with pytest.raises(MeasurementError):
        injection.nearest_code(float("nan"), {0: 1e-12})
