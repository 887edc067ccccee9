# ==============================================================================
# test_dividers.py  Known answers for the divider and counter figures
# ==============================================================================

import math

import numpy as np
import pytest

from qclk import dividers
from qclk.measure import MeasurementError

F = 6.0e9
STEP = 0.25e-12


def sine(amplitude, phase=0.0, offset=0.0, cycles=10, frequency=F):
    t = np.arange(0.0, cycles / frequency, STEP)
    return t, offset + amplitude * np.cos(2 * np.pi * frequency * t + phase)


def square(period, high, cycles, delay=0.0, vdd=1.2, step=1e-12):
    """Square wave with instant edges, high for a fraction of each period."""
    t = np.arange(0.0, cycles * period, step)
    phase = ((t - delay) % period) / period
    return t, np.where(phase < high, vdd, 0.0)


# ------------------------------------------------------------------------------
# Phasor and capacitance
# ------------------------------------------------------------------------------

def test_phasor_amplitude_and_phase():
    t, v = sine(0.3, phase=0.7, offset=0.8)
    value = dividers.phasor(t, v, F)
    assert abs(value) == pytest.approx(0.3, rel=1e-3)
    assert np.angle(value) == pytest.approx(0.7, abs=1e-3)


def test_phasor_scales_with_amplitude():
    t, v = sine(0.6)
    assert abs(dividers.phasor(t, v, F)) == pytest.approx(0.6, rel=1e-3)


def test_phasor_needs_two_cycles():
    t, v = sine(0.3, cycles=1.5)
    with pytest.raises(MeasurementError):
        dividers.phasor(t, v, F)


def test_phasor_rejects_nan():
    t, v = sine(0.3)
    v[10] = np.nan
    with pytest.raises(MeasurementError):
        dividers.phasor(t, v, F)


def test_capacitance_of_a_capacitor():
    t, v = sine(0.4, offset=0.8)
    current = 11e-15 * np.gradient(v, t)
    assert dividers.effective_capacitance(t, v, current, F) == pytest.approx(11e-15, rel=5e-3)


def test_capacitance_ignores_a_parallel_resistor():
    t, v = sine(0.4, offset=0.8)
    current = 22e-15 * np.gradient(v, t) + (v - 0.8) / 500.0
    assert dividers.effective_capacitance(t, v, current, F) == pytest.approx(22e-15, rel=5e-3)


def test_capacitance_sign_follows_the_current_direction():
    t, v = sine(0.4)
    current = -11e-15 * np.gradient(v, t)
    assert dividers.effective_capacitance(t, v, current, F) == pytest.approx(-11e-15, rel=5e-3)


def test_capacitance_needs_a_drive():
    t, v = sine(0.0, offset=0.8)
    with pytest.raises(MeasurementError):
        dividers.effective_capacitance(t, v, np.zeros_like(t), F)


def test_capacitance_rejects_unequal_lengths():
    t, v = sine(0.4)
    with pytest.raises(MeasurementError):
        dividers.effective_capacitance(t, v, v[:-5], F)


# ------------------------------------------------------------------------------
# Duty, delay and offset
# ------------------------------------------------------------------------------

def test_duty_cycle_of_a_third():
    t, v = square(4e-9, 1 / 3, 6)
    assert dividers.duty_cycle(t, v, 0.6, start=1e-9) == pytest.approx(1 / 3, abs=2e-3)


def test_duty_cycle_of_the_inverse():
    t, v = square(4e-9, 1 / 3, 6)
    assert dividers.duty_cycle(t, 1.2 - v, 0.6, start=1e-9) == pytest.approx(2 / 3, abs=2e-3)


def test_duty_cycle_needs_periods():
    t, v = square(4e-9, 0.5, 1.5)
    with pytest.raises(MeasurementError):
        dividers.duty_cycle(t, v, 0.6)


def test_edge_delay_from_the_latest_input():
    inputs = np.arange(10) * 1e-9
    outputs = inputs[2:] + 0.2e-9
    assert np.allclose(dividers.edge_delay(inputs, outputs), 0.2e-9)


def test_edge_delay_rejects_an_early_output():
    with pytest.raises(MeasurementError):
        dividers.edge_delay([1e-9, 2e-9], [0.5e-9])


def test_offset_modulo_a_third():
    period = 1e-9
    first = np.arange(20) * period
    assert dividers.offset_modulo(first, first + 0.3 * period, period) == pytest.approx(0.3 * period)


def test_offset_modulo_wraps_without_averaging_to_half():
    period = 1e-9
    first = np.arange(20) * period
    second = first + np.where(np.arange(20) % 2, 0.01, 0.99) * period
    offset = dividers.offset_modulo(first, second, period)
    assert min(offset, period - offset) < 0.011 * period


def test_offset_modulo_is_not_symmetric():
    period = 1e-9
    first = np.arange(20) * period
    forward = dividers.offset_modulo(first, first + 0.25 * period, period)
    backward = dividers.offset_modulo(first + 0.25 * period, first + period, period)
    assert forward == pytest.approx(0.25 * period)
    assert backward == pytest.approx(0.75 * period)


# ------------------------------------------------------------------------------
# Division and counting
# ------------------------------------------------------------------------------

def test_division_counts_twelve():
    inputs = np.arange(100) * 1e-9 / 3
    outputs = inputs[::12][1:] + 0.1e-9
    counts = dividers.division_counts(inputs, outputs)
    assert np.all(counts == 12)


def test_division_counts_show_a_missing_edge_in_either_order():
    inputs = np.arange(100) * 1.0
    outputs = np.array([0.5, 12.5, 23.5, 35.5])
    assert list(dividers.division_counts(inputs, outputs)) == [12, 11, 12]
    outputs = np.array([0.5, 11.5, 23.5, 35.5])
    assert list(dividers.division_counts(inputs, outputs)) == [11, 12, 12]


def test_runt_pulses_finds_a_half_pulse():
    t = np.arange(0.0, 12e-9, 1e-12)
    v = np.zeros_like(t)
    for start in (1e-9, 3e-9, 5e-9, 7e-9, 9e-9):
        v[(t >= start) & (t < start + 0.5e-9)] = 1.2
    v[(t >= 11e-9) & (t < 11.5e-9)] = 0.6
    assert dividers.runt_pulses(t, v, 1.2) == (1, 5)


def test_runt_pulses_finds_a_narrow_pulse():
    t = np.arange(0.0, 6e-9, 1e-12)
    v = np.zeros_like(t)
    v[(t >= 1e-9) & (t < 1.5e-9)] = 1.2
    v[(t >= 3e-9) & (t < 3.02e-9)] = 1.2
    assert dividers.runt_pulses(t, v, 1.2, minimum_width=0.1e-9) == (1, 1)


def test_runt_pulses_of_a_quiet_line():
    t = np.arange(0.0, 2e-9, 1e-12)
    assert dividers.runt_pulses(t, np.zeros_like(t), 1.2) == (0, 0)


def test_decode_count_reads_bit_zero_first():
    t = np.linspace(0.0, 1e-9, 11)
    value = 181
    bits = [np.full_like(t, 1.2 if value >> k & 1 else 0.0) for k in range(8)]
    assert dividers.decode_count(t, bits, 0.5e-9, 1.2) == 181
    assert dividers.decode_count(t, bits[::-1], 0.5e-9, 1.2) == 173


def test_decode_count_rejects_a_middle_level():
    t = np.linspace(0.0, 1e-9, 11)
    bits = [np.zeros_like(t) for _ in range(8)]
    bits[3][:] = 0.6
    with pytest.raises(MeasurementError):
        dividers.decode_count(t, bits, 0.5e-9, 1.2)


def test_decode_count_rejects_a_time_outside():
    t = np.linspace(0.0, 1e-9, 11)
    bits = [np.zeros_like(t) for _ in range(8)]
    with pytest.raises(MeasurementError):
        dividers.decode_count(t, bits, 2e-9, 1.2)


# ------------------------------------------------------------------------------
# Working span of a frequency grid
# ------------------------------------------------------------------------------

def test_working_span_reaches_past_the_range():
    rows = [(1.0, True), (2.0, True), (3.5, True), (6.0, True), (7.5, True), (9.0, False)]
    assert dividers.working_span(rows) == (1.0, 7.5)


def test_working_span_stops_at_a_gap_below():
    rows = [(1.0, True), (2.0, False), (3.0, True), (3.5, True), (7.5, True), (9.0, True)]
    assert dividers.working_span(rows) == (3.0, 9.0)


def test_working_span_fails_on_a_gap_inside():
    rows = [(3.5, True), (6.0, False), (7.5, True)]
    low, high = dividers.working_span(rows)
    assert math.isnan(low) and math.isnan(high)


def test_working_span_needs_a_point_inside():
    with pytest.raises(MeasurementError):
        dividers.working_span([(1.0, True), (9.0, True)])
