# ==============================================================================
# test_measure.py  Known answers for the waveform measurements
# ==============================================================================

import numpy as np
import pytest

from qclk import measure
from qclk.measure import MeasurementError


def sine(frequency, phase_degrees=0.0, stop=10e-9, step=1e-12):
    t = np.arange(0.0, stop, step)
    return t, np.sin(2 * np.pi * frequency * t + np.radians(phase_degrees))


# ------------------------------------------------------------------------------
# Edges and frequency
# ------------------------------------------------------------------------------

def test_rising_and_falling_crossings_of_a_sine():
    t, v = sine(1e9, stop=3.5e-9)
    rise = measure.crossings(t, v, 0.0, "rise")
    fall = measure.crossings(t, v, 0.0, "fall")
    assert np.allclose(rise, [1e-9, 2e-9, 3e-9], atol=1e-14)
    assert np.allclose(fall, [0.5e-9, 1.5e-9, 2.5e-9, 3.5e-9][:fall.size], atol=1e-14)
    assert fall[0] < rise[0]


def test_frequency_of_six_gigahertz():
    t, v = sine(6.0e9)
    assert measure.frequency(t, v, 0.0) == pytest.approx(6.0e9, rel=1e-6)


def test_differential_frequency_uses_the_difference():
    t, vp = sine(4.5e9)
    vn = -vp + 0.3
    assert measure.differential_frequency(t, 0.6 + vp, 0.6 + vn - 0.3) == pytest.approx(4.5e9, rel=1e-6)


def test_frequency_needs_enough_edges():
    t, v = sine(1e9, stop=2.2e-9)
    with pytest.raises(MeasurementError):
        measure.frequency(t, v, 0.0)


def test_flat_waveform_has_no_frequency():
    t = np.linspace(0, 1e-9, 100)
    with pytest.raises(MeasurementError):
        measure.frequency(t, np.zeros_like(t), 0.5)


@pytest.mark.parametrize("bad", [np.nan, np.inf])
def test_garbled_values_fail(bad):
    t, v = sine(1e9)
    v[50] = bad
    with pytest.raises(MeasurementError):
        measure.crossings(t, v, 0.0)


def test_time_going_backwards_fails():
    t, v = sine(1e9)
    t[100], t[101] = t[101], t[100]
    with pytest.raises(MeasurementError):
        measure.crossings(t, v, 0.0)


def test_window_outside_waveform_fails():
    t, v = sine(1e9)
    with pytest.raises(MeasurementError):
        measure.frequency(t, v, 0.0, start=5e-9, stop=20e-9)


def test_edges_per_interval_counts_each_period():
    edges = np.arange(0, 96) * (1 / 6e9) + 10e-12
    marks = np.arange(0, 5) * 4e-9
    assert list(measure.edges_per_interval(edges, marks)) == [24, 24, 24, 24]


def test_edges_per_interval_sees_a_missing_edge():
    edges = np.delete(np.arange(0, 96) * (1 / 6e9) + 10e-12, 30)
    marks = np.arange(0, 5) * 4e-9
    assert list(measure.edges_per_interval(edges, marks)) == [24, 23, 24, 24]


def test_nearest_edges_picks_either_side():
    edges = np.array([0.0, 1.0, 2.0, 3.0])
    assert list(measure.nearest_edges(edges, [0.4, 0.6, 2.9, 5.0])) == [0.0, 1.0, 3.0, 3.0]


# ------------------------------------------------------------------------------
# Phase
# ------------------------------------------------------------------------------

def test_lead_of_quadrature_signals_has_its_sign():
    t, i = sine(6e9, 90.0)
    _, q = sine(6e9, 0.0)
    i_edges = measure.crossings(t, i, 0.0)
    q_edges = measure.crossings(t, q, 0.0)
    assert measure.lead_degrees(i_edges, q_edges) == pytest.approx(90.0, abs=0.05)
    assert measure.lead_degrees(q_edges, i_edges) == pytest.approx(-90.0, abs=0.05)


def test_lead_of_a_small_skew():
    t, i = sine(6e9, 3.0)
    _, q = sine(6e9, 0.0)
    lead = measure.lead_degrees(measure.crossings(t, i, 0.0), measure.crossings(t, q, 0.0))
    assert lead == pytest.approx(3.0, abs=0.05)


def test_lead_needs_edges():
    with pytest.raises(MeasurementError):
        measure.lead_degrees([1.0], [1.5, 2.5, 3.5])


# ------------------------------------------------------------------------------
# Power
# ------------------------------------------------------------------------------

def test_mean_power_of_a_square_current():
    t = np.linspace(0, 4e-9, 4001)
    current = np.where((t % 1e-9) < 0.5e-9, 20e-3, 0.0)
    assert measure.mean_power(t, current, 1.2) == pytest.approx(12e-3, rel=2e-3)


def test_mean_power_in_a_window():
    t = np.linspace(0, 4e-9, 4001)
    current = np.where(t < 2e-9, 10e-3, 30e-3)
    assert measure.mean_power(t, current, 1.0, start=2e-9, stop=4e-9) == pytest.approx(30e-3, rel=1e-6)
    assert measure.mean_power(t, current, 1.0, start=0, stop=2e-9) == pytest.approx(10e-3, rel=1e-3)
