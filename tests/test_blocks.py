# ==============================================================================
# test_blocks.py  Known answers of the block measurements
# ==============================================================================

import importlib.util
import math
import re

import numpy as np
import pytest

from qclk import blocks, measure
from qclk.measure import MeasurementError

F0 = 6.0e9
HALF = 0.5 / F0
PERIOD = 24 / F0


def sine_crossings(frequency, stop=3e-9, phase=0.3, step=0.2e-12):
    t = np.arange(0.0, stop, step)
    return measure.crossings(t, np.sin(2 * math.pi * frequency * t + phase), 0.0, "both")


def injected_ring(beta, centre, errors_wanted, frequency=F0, start=1e-9):
    """Crossings of a ring that a short moves at each pulse, and the pulses.

    Pulse k lies errors_wanted[k] after the ring's crossing that it meets, and
    moves every later crossing by (beta / 2 omega) sin(2 omega (error - centre)).
    """
    omega = 2 * math.pi * frequency
    half = 0.5 / frequency
    first = start
    crossings, centres, shifts = [], [], []
    for index, error in enumerate(errors_wanted):
        pulse_at = start + (index + 1) * PERIOD
        count = math.floor((pulse_at - error - first) / half + 0.5)
        crossing = first + count * half
        pulse = crossing + error
        segment = first + half * np.arange(0, count + 1)
        crossings.extend(segment[segment < pulse])
        shift = beta / (2 * omega) * math.sin(2 * omega * (error - centre))
        first = crossing + shift
        centres.append(pulse)
        shifts.append(shift)
    tail = first + half * np.arange(0, int(PERIOD / half))
    crossings.extend(tail[tail > centres[-1]])
    return np.array(crossings), np.array(centres), np.array(shifts)


# ------------------------------------------------------------------------------
# Free-running ring
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("frequency", [4.5e9, 6.0e9])
def test_frequency_of_a_known_sine(frequency):
    assert blocks.ring_frequency(sine_crossings(frequency)) == pytest.approx(frequency, rel=1e-6)


def test_a_missing_crossing_fails():
    crossings = sine_crossings(F0)
    with pytest.raises(MeasurementError):
        blocks.ring_frequency(np.delete(crossings, 10))


@pytest.mark.parametrize("bad", [np.array([]), np.array([1e-9, np.nan, 2e-9] * 4),
                                 np.arange(12)[::-1] * HALF])
def test_garbled_crossings_fail(bad):
    with pytest.raises(MeasurementError):
        blocks.ring_frequency(bad)


@pytest.mark.parametrize("offset", [7e-12, -24.6e-12])
def test_port2_offset_of_shifted_crossings(offset):
    first = 1e-9 + HALF * np.arange(40)
    assert blocks.port2_offset(first, first + offset) == pytest.approx(offset, abs=1e-16)


# ------------------------------------------------------------------------------
# Phase correction of each pulse
# ------------------------------------------------------------------------------

ERRORS = [12e-12, -9e-12, 10e-12, -11e-12, 8e-12, -6e-12]
SMALL = [2.4e-12, -2.1e-12, 2.6e-12, -2.5e-12]


@pytest.mark.parametrize("beta,centre", [(0.18, 1.5e-12), (0.42, -2.0e-12)])
def test_errors_and_shifts_of_each_pulse(beta, centre):
    crossings, centres, shifts = injected_ring(beta, centre, ERRORS)
    closing = np.concatenate((centres, [centres[-1] + PERIOD - 0.3e-9]))
    errors, found = blocks.pulse_corrections(crossings, closing, HALF)
    assert errors == pytest.approx(ERRORS, abs=1e-15)
    assert found == pytest.approx(shifts, abs=1e-15)


@pytest.mark.parametrize("beta,centre", [(0.18, 1.5e-12), (0.42, -2.0e-12)])
def test_small_signal_beta_from_pulses_near_lock(beta, centre):
    errors = np.array(SMALL) + centre
    crossings, centres, shifts = injected_ring(beta, centre, errors)
    closing = np.concatenate((centres, [centres[-1] + PERIOD - 0.3e-9]))
    found_errors, found = blocks.pulse_corrections(crossings, closing, HALF)
    fitted, where = blocks.fit_injection(found_errors, found)
    # the sine law departs from its slope by under 1 % within 2.6 ps at 6 GHz
    assert fitted == pytest.approx(beta, rel=0.01)
    assert where == pytest.approx(centre, abs=0.05e-12)


def test_linear_law_gives_its_slope_exactly():
    errors = np.array(SMALL)
    assert blocks.fit_injection(errors, 0.3 * (errors - 1e-12))[0] == pytest.approx(0.3)


def test_phase_before_a_time_from_a_line():
    crossings = 1e-9 + HALF * np.arange(100)
    assert blocks.phase_at(crossings, crossings[60] + 7e-12) == pytest.approx(7e-12, abs=1e-16)
    assert blocks.phase_at(crossings, crossings[60] - 7e-12) == pytest.approx(-7e-12, abs=1e-16)
    with pytest.raises(MeasurementError):
        blocks.phase_at(crossings, 0.5e-9)


def test_a_short_that_pushes_the_ring_away_fails():
    errors = np.array(SMALL)
    with pytest.raises(MeasurementError):
        blocks.fit_injection(errors, -0.3 * errors)


def test_alike_errors_fail():
    with pytest.raises(MeasurementError):
        blocks.fit_injection([2e-12, 2.1e-12], [1e-12, 1e-12])


def test_mismatched_or_garbled_corrections_fail():
    with pytest.raises(MeasurementError):
        blocks.fit_injection([1e-12, 2e-12], [1e-12])
    with pytest.raises(MeasurementError):
        blocks.fit_injection([1e-12, np.nan], [1e-12, 1e-12])


# ------------------------------------------------------------------------------
# Timing
# ------------------------------------------------------------------------------

def trapezoid(centres, width=40e-12, edge=20e-12, stop=3e-9, step=0.5e-12, rest=0.48, peak=1.3):
    t = np.arange(0.0, stop, step)
    v = np.full(t.size, rest)
    for centre in centres:
        up = np.clip((t - (centre - width / 2 - edge / 2)) / edge, 0, 1)
        down = np.clip(((centre + width / 2 + edge / 2) - t) / edge, 0, 1)
        v = np.maximum(v, rest + (peak - rest) * np.minimum(up, down))
    return t, v


def test_pulse_centres_known():
    t, v = trapezoid([0.6e-9, 1.7e-9])
    found = blocks.pulse_centres(t, v, [0.5e-9, 1.5e-9], 0.5e-9)
    assert found == pytest.approx([0.6e-9, 1.7e-9], abs=0.3e-12)


def test_missing_pulse_fails():
    t, v = trapezoid([0.6e-9])
    with pytest.raises(MeasurementError):
        blocks.pulse_centres(t, v, [0.5e-9, 1.5e-9], 0.5e-9)


@pytest.mark.parametrize("delay,expected", [(30e-12, 30e-12), (100e-12, 100e-12 - HALF)])
def test_divider_delay_modulo_half_period(delay, expected):
    crossings = 1e-9 + HALF * np.arange(200)
    edges = crossings[[10, 58, 106]] + delay
    assert blocks.delay_modulo(edges, crossings, HALF) == pytest.approx(expected, abs=1e-15)


def test_divider_edges_that_wander_fail():
    crossings = 1e-9 + HALF * np.arange(200)
    edges = crossings[[10, 58, 106, 154]] + np.array([10e-12, 50e-12, 30e-12, 70e-12])
    with pytest.raises(MeasurementError):
        blocks.delay_modulo(edges, crossings, HALF)


@pytest.mark.parametrize("late,pulse,divider,expected", [
    (620e-12, 355e-12, 255e-12, 10e-12),
    (620e-12, 355e-12, 275e-12, -10e-12),
    (620e-12, 355e-12, 255e-12 - HALF, 10e-12)])
def test_late_skew_folds_to_the_nearest_crossing(late, pulse, divider, expected):
    assert blocks.late_skew(late, pulse, divider, HALF) == pytest.approx(expected, abs=1e-16)


def test_code_step_line():
    codes = [-16, -8, 0, 7, 15]
    step, zero = blocks.code_step(codes, [0.9e-12 + 1.9e-12 * c for c in codes])
    assert step == pytest.approx(1.9e-12) and zero == pytest.approx(0.9e-12)
    with pytest.raises(MeasurementError):
        blocks.code_step([3, 3], [1.0, 2.0])


def test_first_edges_after_needs_every_edge():
    edges = np.array([1.0, 2.0, 3.0])
    assert blocks.first_edges_after(edges, [0.9, 1.9], 0.2) == pytest.approx([1.0, 2.0])
    with pytest.raises(MeasurementError):
        blocks.first_edges_after(edges, [0.9, 2.5], 0.2)


# ------------------------------------------------------------------------------
# Picking a code and the worst mode
# ------------------------------------------------------------------------------

def test_residual_offset_nearest_code():
    shifts = {-13: -23.9e-12, -14: -25.7e-12, -15: -27.6e-12}
    code, residual = blocks.residual_offset(-25.2e-12, shifts)
    assert code == -14 and residual == pytest.approx(0.5e-12)
    with pytest.raises(MeasurementError):
        blocks.residual_offset(-25.2e-12, {})


@pytest.mark.parametrize("values,expected", [
    (dict(high=12.0, low=24.0), "low"),
    (dict(high=24.0, low=12.0), "high"),
    (dict(high=9.0, low=17.0), "high"),
    (dict(high=17.0, low=26.0), "low")])
def test_least_margin_of_two_modes(values, expected):
    assert blocks.least_margin(values, low=10, high=25) == (expected, values[expected])


@pytest.mark.parametrize("values,expected", [(dict(high=120.0, low=150.0), "low"),
                                             (dict(high=150.0, low=120.0), "high")])
def test_least_margin_under_a_max(values, expected):
    assert blocks.least_margin(values, high=200)[0] == expected


@pytest.mark.parametrize("low", [0.2, 1.0])
def test_smallest_swing_finds_the_weak_period(low):
    t = np.arange(0.0, 4e-9, 1e-12)
    weak = (t > 2e-9) & (t < 3e-9)
    v = 0.6 + np.where(weak, 0.5 * low, 0.6) * np.sin(2 * math.pi * 1e9 * t)
    found = blocks.smallest_swing(t, v, 1e-9, 0.0)
    assert found == pytest.approx(min(1.2, low), rel=0.01)


def test_smallest_swing_needs_a_whole_period():
    t = np.arange(0.0, 1e-9, 1e-12)
    with pytest.raises(MeasurementError):
        blocks.smallest_swing(t, np.sin(t * 1e10), 2e-9, 0.0)
    with pytest.raises(MeasurementError):
        blocks.smallest_swing(t, np.full(t.size, np.nan), 0.1e-9, 0.0)


def test_least_margin_refuses_nan_and_empty():
    with pytest.raises(MeasurementError):
        blocks.least_margin(dict(high=float("nan")), high=200)
    with pytest.raises(MeasurementError):
        blocks.least_margin({}, high=200)


def plane_points(per_coarse, per_fine, base=1 / 6.0e9 ** 2):
    return [[coarse, fine, (base + per_coarse * (coarse - 32) + per_fine * (fine - 32)) ** -0.5]
            for coarse, fine in ((32, 32), (32, 48), (40, 32))]


@pytest.mark.parametrize("ratio", [48.2, 44.0])
def test_fine_per_coarse_of_a_known_plane(ratio):
    per_fine = 1.4e-25
    assert blocks.fine_per_coarse(plane_points(ratio * per_fine, per_fine)) == pytest.approx(
        ratio, rel=1e-6)


@pytest.mark.parametrize("points", [
    [[32, 32, 6.0e9], [32, 48, 5.99e9]],
    [[32, 32, 6.0e9], [32, 48, 5.99e9], [32, 40, 5.995e9]],
    [[32, 32, 6.0e9], [32, 48, float("nan")], [40, 32, 5.8e9]],
    [[32, 32, 6.0e9], [32, 48, 6.01e9], [40, 32, 5.8e9]],
])
def test_fine_per_coarse_refuses_too_few_or_garbled_points(points):
    with pytest.raises(MeasurementError):
        blocks.fine_per_coarse(points)


@pytest.mark.parametrize("values,expected", [(dict(high=-0.2, low=-2.6), ("low", -2.6)),
                                             (dict(high=3.4, low=0.6), ("high", 3.4)),
                                             (dict(high=0.6, low=-3.4), ("low", -3.4))])
def test_farthest_keeps_the_sign(values, expected):
    assert blocks.farthest(values) == expected


def test_farthest_refuses_nan_and_empty():
    with pytest.raises(MeasurementError):
        blocks.farthest(dict(high=float("nan"), low=1.0))
    with pytest.raises(MeasurementError):
        blocks.farthest({})


@pytest.mark.parametrize("found,expected", [({0.25: 2.9e3, 0.5: 610.0, 1.0: 86.3}, 2.9e3),
                                            ({0.25: 40.0, 0.5: 61.0, 1.0: 186.0}, 186.0),
                                            ({0.25: 50.0, 1.0: -math.inf}, 50.0)])
def test_largest_bandwidth(found, expected):
    assert blocks.largest_bandwidth(found) == expected


@pytest.mark.parametrize("found", [{}, {0.25: math.inf, 1.0: 86.3}, {0.5: -math.inf},
                                   {0.25: float("nan"), 1.0: 86.3}])
def test_largest_bandwidth_refuses_one_outside_the_search(found):
    with pytest.raises(MeasurementError):
        blocks.largest_bandwidth(found)


# ------------------------------------------------------------------------------
# Bench script functions
# ------------------------------------------------------------------------------

def bench():
    path = blocks.__file__.replace("qclk/blocks.py", "benches/blocks.py")
    spec = importlib.util.spec_from_file_location("blocks_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_register_presets_are_read_and_a_missing_one_fails():
    module = bench()
    assert 0 <= module.register_preset("PRESET_WIDTH") <= 3
    with pytest.raises(module.BenchError):
        module.register_preset("PRESET_NOTHING")


def test_instance_needs_a_net_for_every_port():
    module = bench()
    line = module.instance("Xsw", "inj_switch", dict(p="a", n="b", g="c", vdd="d", vss="0"))
    assert line.split() == ["Xsw", "a", "b", "c", "d", "0", "inj_switch"]
    with pytest.raises(module.BenchError):
        module.instance("Xsw", "inj_switch", dict(p="a", n="b", g="c"))


def test_strengths_per_width_and_port_count():
    module = bench()
    configs = module.injection_configs()
    errors, shifts = [], []
    for index, config in enumerate(configs):
        beta = 0.1 * (config["width"] + 1) * config["ports"]
        error = (2.4e-12 if index % 2 == 0 else -2.6e-12) - 1e-12 * config["width"]
        errors.append(error)
        shifts.append(beta * (error + 0.5e-12))
    table, failures = module.strengths(dict(configs=configs, errors=np.array(errors),
                                            shifts=np.array(shifts), free=F0))
    assert failures == []
    for width in range(4):
        assert table[1][width] == pytest.approx(0.1 * (width + 1), rel=1e-6)
        assert table[2][width] == pytest.approx(0.2 * (width + 1), rel=1e-6)


def test_strengths_of_the_injected_width_codes_alone():
    module = bench()
    configs = module.injection_configs([1])
    assert [config["width"] for config in configs] == [1] * 4
    errors = np.array([2.4e-12, -2.6e-12, 2.2e-12, -2.3e-12])
    shifts = np.array([0.18, 0.18, 0.12, 0.12]) * (errors + 0.5e-12)
    table, failures = module.strengths(dict(configs=configs, errors=errors, shifts=shifts, free=F0))
    assert failures == [] and set(table[1]) == set(table[2]) == {1}
    assert table[2][1] == pytest.approx(0.18) and table[1][1] == pytest.approx(0.12)


def test_a_failed_fit_is_listed_not_taken():
    module = bench()
    configs = module.injection_configs()
    errors = np.where(np.arange(len(configs)) % 2 == 0, 2e-12, -2e-12)
    shifts = 0.3 * errors
    shifts[0] = shifts[1] = 0.0
    table, failures = module.strengths(dict(configs=configs, errors=errors, shifts=shifts,
                                            free=F0))
    assert table[2][0] is None and len(failures) == 1
    assert table[1][0] == pytest.approx(0.3, rel=0.01)


# ------------------------------------------------------------------------------
# Start-up climb of the free-running ring
# ------------------------------------------------------------------------------

def ramp_crossings(rate, stop=50e-9, frequency=F0):
    """Crossings of a ring whose frequency is frequency (1 + rate t)."""
    count = int(2 * frequency * stop * (1 + abs(rate) * stop))
    half_cycles = np.arange(1, count) / 2
    # phase f (t + rate t^2 / 2) reaches each half cycle
    t = (-1 + np.sqrt(1 + 2 * rate * half_cycles / frequency)) / rate
    return t[t < stop]


@pytest.mark.parametrize("rate", [4e3, -4e3])
def test_climb_of_a_linear_ramp(rate):
    crossings = ramp_crossings(rate)
    times = np.array([9e-9, 25e-9, 44e-9])
    found = blocks.climb(crossings, (4e-9, 7e-9), times)
    assert found == pytest.approx(F0 * rate * (times - 5.5e-9), rel=0.02)


def test_climb_of_a_steady_ring_is_zero():
    crossings = 1e-9 + HALF * np.arange(600)
    assert np.allclose(blocks.climb(crossings, (4e-9, 7e-9), [20e-9, 40e-9]), 0.0, atol=1.0)


def test_climb_needs_crossings_up_to_the_last_time():
    crossings = ramp_crossings(4e3, stop=30e-9)
    with pytest.raises(MeasurementError):
        blocks.climb(crossings, (4e-9, 7e-9), [20e-9, 40e-9])
    with pytest.raises(MeasurementError):
        blocks.climb(crossings, (4e-9, 7e-9), [np.nan])


def test_frequency_track_of_a_ramp_rises_window_by_window():
    centres, frequencies = blocks.frequency_track(ramp_crossings(4e3), 4e-9, 46e-9, 3e-9)
    assert centres.size == 14 and centres[-1] == pytest.approx(44.5e-9, abs=0.1e-9)
    assert np.all(np.diff(frequencies) > 0)
    assert frequencies[0] == pytest.approx(F0 * (1 + 4e3 * 5.5e-9), rel=1e-6)


def test_lock_figure_of_a_lock_and_of_a_run_without_lock(tmp_path, capsys):
    module = bench()
    log = tmp_path / "lock_low.log"
    assert module.lock_figure("low", 0, "lock_us = 13.560\n", log) == pytest.approx(13.56)
    assert capsys.readouterr().err == ""
    assert module.lock_figure("low", 0, "no_lock_us = 24.000\n", log) == pytest.approx(24.0)
    assert "lower bound" in capsys.readouterr().err


def test_lock_figure_of_a_lost_lock_is_left_out(tmp_path, capsys):
    module = bench()
    text = "logic: no lock: lock at 12.10 us, held 4 us: False\n"
    assert module.lock_figure("high", 1, text, tmp_path / "lock_high.log") is None
    assert "not printed" in capsys.readouterr().err


@pytest.mark.parametrize("returncode, text", [
    (1, "logic: the lock time case stopped: ModelError: bad\n"),
    (0, ""),
    (0, "lock_us = fast\n"),
    (0, "lock_us = 13.5\nno_lock_us = 24.000\n"),
])
def test_lock_figure_refuses_a_failed_or_garbled_run(tmp_path, returncode, text):
    module = bench()
    with pytest.raises((module.SimulationError, module.MeasurementError)):
        module.lock_figure("high", returncode, text, tmp_path / "lock_high.log")


def test_drift_figures_take_the_largest_size(monkeypatch):
    module = bench()
    calls = []
    bandwidths = {0.25: 2.9e6, 0.5: 610e3, 1.0: 86.3e3}

    def bandwidth(params, shift, proportional, width, drift_codes):
        calls.append((shift, proportional, width, drift_codes))
        return bandwidths[drift_codes]
    monkeypatch.setattr(module.model, "drift_bandwidth", bandwidth)
    sizes, largest = module.drift_figures("low", None, 0x27, 1)
    assert largest == pytest.approx(2900.0)
    assert sizes == pytest.approx({0.25: 2900.0, 0.5: 610.0, 1.0: 86.3})
    assert calls == [(7, 2, 1, codes) for codes in (0.25, 0.5, 1.0)]

    bandwidths = {0.25: 40e3, 0.5: 61e3, 1.0: 186e3}
    assert module.drift_figures("low", None, 0x07, 1)[1] == pytest.approx(186.0)


def test_drift_figures_of_a_filter_that_does_not_follow(monkeypatch, capsys):
    module = bench()

    def bandwidth(params, shift, proportional, width, drift_codes):
        if drift_codes == 1.0:
            raise module.model.ModelError("the filter does not track a drift of 1 codes at 5000 Hz")
        return 120e3 * drift_codes
    monkeypatch.setattr(module.model, "drift_bandwidth", bandwidth)
    sizes, largest = module.drift_figures("high", None, 0x07, 1)
    assert largest == pytest.approx(60.0) and set(sizes) == {0.25, 0.5}
    assert "does not track" in capsys.readouterr().err

    def above(params, shift, proportional, width, drift_codes):
        if drift_codes == 0.25:
            raise module.model.ModelError("the filter still tracks a drift of 0.25 codes at 5e+06 Hz")
        return 120e3
    monkeypatch.setattr(module.model, "drift_bandwidth", above)
    assert module.drift_figures("high", None, 0x07, 1)[1] is None
    assert "drift_bw_high_khz not printed" in capsys.readouterr().err


def test_drift_figures_pass_on_other_model_errors(monkeypatch):
    module = bench()

    def broken(params, shift, proportional, width, drift_codes):
        raise module.model.ModelError("fine = 64 lies outside 0 to 63")
    monkeypatch.setattr(module.model, "drift_bandwidth", broken)
    with pytest.raises(module.model.ModelError):
        module.drift_figures("high", None, 0x07, 1)


# ------------------------------------------------------------------------------
# Lock cases of the logic bench
# ------------------------------------------------------------------------------

CASES = """case lock_high: pass, lock at 11.64 us
case across_coarse_step_2of4_high: MISS, lock False at 24.00 us
case handoff_drift: MISS, lock dropped: True
unlisted_misses = 1
"""


def test_case_figure_counts_and_keeps_every_case(tmp_path):
    module = bench()
    cases, unlisted = module.case_figure("high", 0, CASES, tmp_path / "cases_high.log")
    assert unlisted == 1 and len(cases) == 3
    assert cases[1].startswith("case across_coarse_step_2of4_high: MISS")
    cases, unlisted = module.case_figure("high", 1, CASES, tmp_path / "cases_high.log")
    assert unlisted == 1


@pytest.mark.parametrize("returncode, text", [
    (0, ""),
    (0, "case lock_high: pass, fine\n"),
    (0, "unlisted_misses = 0\n"),
    (0, CASES.replace("unlisted_misses = 1", "unlisted_misses = one")),
    (0, CASES.replace("unlisted_misses = 1", "unlisted_misses = 3")),
    (0, CASES + "case late: pass, after the count\n"),
    (1, CASES.replace("unlisted_misses = 1", "unlisted_misses = 0")),
])
def test_case_figure_refuses_a_failed_or_garbled_run(tmp_path, returncode, text):
    module = bench()
    with pytest.raises((module.SimulationError, module.MeasurementError)):
        module.case_figure("high", returncode, text, tmp_path / "cases_high.log")


def test_lock_time_prints_each_start_and_takes_the_largest(tmp_path, monkeypatch, capsys):
    module = bench()
    text = "lock_case band_top = 12.5\nlock_case step_2of4 = 17.25\nlock_us = 17.250\n"
    monkeypatch.setattr(module, "logic_bench", lambda arguments, folder, name:
                        (0, text, tmp_path / f"{name}.log"))
    assert module.lock_time("low", tmp_path / "params_low.json", tmp_path) == pytest.approx(17.25)
    out = capsys.readouterr().out
    assert "low mode lock_case band_top = 12.5" in out and "step_2of4 = 17.25" in out


# ------------------------------------------------------------------------------
# Bias cell
# ------------------------------------------------------------------------------

def test_bias_starts_with_its_timer_at_the_rail_or_at_given_levels():
    module = bench()
    settled = module.bias_lines()
    assert ".ic v(xbias.timer)={vdd}" in settled
    assert "R_bias_en bias_en level1 1" in settled
    given = module.bias_lines({"xbias.timer": 1.19, "xbias.vbn": 0.413})
    assert ".ic v(xbias.timer)=1.19" in given and ".ic v(xbias.vbn)=0.413" in given
    assert "{vdd}" not in given.split("Vi vdi 0 {vdd}")[1]


def test_run_source_names_bench_corner_and_commit():
    module = bench()
    assert re.match(r"blocks bench, corner ss, commit \S+.*, \d{4}-\d\d-\d\d \d\d:\d\d UTC$",
                    module.run_source("ss"))
