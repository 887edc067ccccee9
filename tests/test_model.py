# ==============================================================================
# test_model.py  Known answers of the z-domain model
# ==============================================================================

import dataclasses
import json
import math

import numpy as np
import pytest

from qclk import model
from qclk.model import Controls, ModelError, Params, Plant

FREF = model.FREF_HZ
PERIOD = 1 / FREF


def quiet(mode_high=True, **changes):
    values = dict(Params.default(mode_high).to_dict(), ring_jitter=0.0, bbpd_noise=0.0)
    values.update(changes)
    return Params.from_dict(values)


def centred_plant(params, detuning=0.0, seed=3):
    """A plant whose ring runs detuning (Hz) off N times the reference."""
    other = quiet(not params.mode_high)
    pair = (params, other) if params.mode_high else (other, params)
    plant = Plant(*pair, seed=seed)
    coarse, fine = params.codes_for(params.ratio * FREF)
    plant.detuning = params.ratio * FREF - params.frequency(coarse, fine) + detuning
    return plant, coarse, fine


# ------------------------------------------------------------------------------
# Free run and injection
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("detuning", [1.5e6, -4.0e6])
def test_ring_without_injection_drifts_at_the_detuning(detuning):
    params = quiet(beta_one=[0.0] * 4, beta_two=[0.0] * 4)
    plant, coarse, fine = centred_plant(params, detuning)
    controls = Controls(coarse=coarse, fine=fine, inj_en1=True, inj_en2=True)
    errors = np.array([plant.step(controls).phase_error for _ in range(40)])
    frequency = params.ratio * FREF + detuning
    steps = np.diff(errors)
    half = 0.5 / frequency
    steps = steps[np.abs(steps) < half / 2]
    assert steps.size > 30
    assert steps == pytest.approx(detuning * PERIOD / frequency, rel=1e-9)


def test_stopped_reference_injects_nothing():
    plant, coarse, fine = centred_plant(quiet(), 2.0e6)
    controls = Controls(coarse=coarse, fine=fine, inj_en1=True, inj_en2=True,
                        ref_running=False)
    errors = np.array([plant.step(controls).phase_error for _ in range(10)])
    frequency = 24 * FREF + 2.0e6
    assert np.diff(errors)[2:6] == pytest.approx(2.0e6 * PERIOD / frequency, rel=1e-9)


@pytest.mark.parametrize("width", [0, 3])
def test_step_response_decays_by_one_minus_beta(width):
    params = quiet()
    step = 0.5e-12
    errors = model.step_response(params, step, periods=8, width=width, ports=1)
    beta = params.beta_one[width]
    assert errors == pytest.approx(step * (1 - beta) ** np.arange(8), rel=2e-3, abs=1e-16)


def test_two_ports_at_the_offset_decay_by_beta_two():
    params = quiet(port2_offset=20e-12, skew_zero=0.0, skew_step=2e-12)
    step = 0.5e-12
    errors = model.step_response(params, step, periods=6, width=1, ports=2)
    assert errors == pytest.approx(step * (1 - params.beta_two[1]) ** np.arange(6), rel=2e-3)


def test_port2_offset_moves_the_lock_point():
    params = quiet(port2_offset=21e-12, skew_zero=0.0, skew_step=2e-12)
    errors = model.step_response(params, 0.0, periods=4, width=1, ports=2)
    # port 2 pulls towards -1 ps, port 1 towards 0, weighted by their strengths
    share = (params.beta_two[1] - params.beta_one[1]) / params.beta_two[1]
    assert errors[-1] == pytest.approx(-1e-12 * share, rel=0.02)


@pytest.mark.parametrize("mode_high,width", [(True, 1), (False, 2)])
def test_lock_range_is_beta_fref_over_4pi(mode_high, width):
    params = quiet(mode_high)
    found = model.lock_range_search(params, width, periods=300, steps=10)
    assert found == pytest.approx(params.beta_two[width] * FREF / (4 * math.pi), rel=0.03)


def test_injection_bandwidth_formula():
    assert model.injection_bandwidth(0.3) == pytest.approx(14.19e6, rel=1e-3)
    with pytest.raises(ModelError):
        model.injection_bandwidth(1.2)


# ------------------------------------------------------------------------------
# Divider, detector, counter and sense
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("mode_high", [True, False])
def test_one_divided_edge_a_period_in_lock(mode_high):
    plant, coarse, fine = centred_plant(quiet(mode_high))
    controls = Controls(mode_high=mode_high, coarse=coarse, fine=fine)
    edges = [plant.step(controls).div_edges for _ in range(50)]
    assert edges[1:] == [1] * 49


@pytest.mark.parametrize("late,expected", [(5e-12, 1), (-5e-12, 0)])
def test_bbpd_reads_the_side_of_ref_late(late, expected):
    params = quiet(late_skew=[late] * 4, port2_offset=0.0, skew_zero=0.0)
    plant, coarse, fine = centred_plant(params)
    controls = Controls(coarse=coarse, fine=fine, inj_en1=True, inj_en2=True)
    for _ in range(60):
        plant.step(controls)
    # put the divided edge on the locked crossing, then read the detector
    plant.divider_state = 0
    plant.phi = round(plant.phi * 2) / 2
    plant.divider_state = int(math.floor(plant.phi)) % 24
    controls.div_flip = plant.phi % 1 != 0
    assert [plant.step(controls).bbpd for _ in range(5)] == [expected] * 5


def test_counter_counts_half_rate_edges_mod_256():
    plant, coarse, fine = centred_plant(quiet())
    controls = Controls(coarse=coarse, fine=fine, cnt_clr=True)
    plant.step(controls)
    controls.cnt_clr = False
    controls.cnt_gate = True
    for _ in range(100):
        observation = plant.step(controls)
    assert observation.count == (100 * 12) % 256
    controls.cnt_gate = False
    assert plant.step(controls).count == observation.count
    controls.cnt_clr = True
    assert plant.step(controls).count == 0


def test_sense_follows_rotation_and_swap():
    for seed in range(8):
        plant, coarse, fine = centred_plant(quiet(), seed=seed)
        plain = plant.step(Controls(coarse=coarse, fine=fine)).sense
        swapped = plant.step(Controls(coarse=coarse, fine=fine, iq_swap=True)).sense
        assert plain == int(plant.rotation < 0)
        assert swapped == 1 - plain


def test_oscillator_off_gives_no_edges():
    plant, coarse, fine = centred_plant(quiet())
    observation = plant.step(Controls(osc_en=False, coarse=coarse, fine=fine))
    assert observation.div_edges == 0 and observation.phase_error == 0.0


def test_codes_out_of_range_are_refused():
    plant, _, _ = centred_plant(quiet())
    with pytest.raises(ModelError):
        plant.step(Controls(fine=64))
    with pytest.raises(ModelError):
        plant.step(Controls(skew=16))


# ------------------------------------------------------------------------------
# Drift filter
# ------------------------------------------------------------------------------

def test_drift_filter_steps_after_half_then_whole_counts():
    drift = model.DriftFilter(30, shift=6)
    codes = [drift.update(1) for _ in range(32 + 64)]
    assert codes[30] == 30 and codes[31] == 31
    assert codes[94] == 31 and codes[95] == 32
    drift = model.DriftFilter(30, shift=6, proportional=2)
    assert drift.update(0) == 28


def trimmed(params):
    return dataclasses.replace(params, late_skew=[0.0] * 4)


def test_drift_tracking_follows_slow_and_drops_fast_drift():
    params = trimmed(quiet())
    assert model.drift_tracking(params, 6, 0, 10e3, cycles=3) == pytest.approx(1.0, abs=0.15)
    assert model.drift_tracking(params, 6, 0, 2e6, cycles=60) < 0.5


def test_drift_bandwidth_halves_with_one_more_shift():
    params = trimmed(Params.default(True))
    faster = model.drift_bandwidth(params, 5, low=20e3, high=2e6, steps=6)
    slower = model.drift_bandwidth(params, 6, low=20e3, high=2e6, steps=6)
    # 62.5 MHz * 2^-shift / 2 pi is 155 kHz at shift 6
    assert 100e3 < slower < 250e3
    assert faster / slower == pytest.approx(2.0, rel=0.35)


# ------------------------------------------------------------------------------
# Parameter files
# ------------------------------------------------------------------------------

def test_params_round_trip(tmp_path):
    params = Params.default(False)
    path = tmp_path / "low.json"
    params.save(path)
    again = Params.load(path)
    assert again.to_dict() == params.to_dict()
    coarse, fine, frequency = params.tuning[0]
    assert again.frequency(coarse, fine) == pytest.approx(frequency, rel=1e-4)


def test_tuning_plane_gains():
    params = quiet(tuning=[[10, 10, 6.0e9], [11, 10, 5.99e9], [10, 20, 5.995e9]])
    assert params.frequency(11, 10) == pytest.approx(5.99e9, rel=1e-9)
    assert params.fine_gain(10, 15) == pytest.approx(-0.5e6, rel=0.01)
    assert params.coarse_gain(10, 10) == pytest.approx(-10e6, rel=0.01)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "bad.json"
    path.write_text("{ beta_one: ")
    with pytest.raises(ModelError):
        Params.load(path)


def test_missing_or_unknown_field_fails(tmp_path):
    values = Params.default(True).to_dict()
    del values["beta_two"]
    path = tmp_path / "short.json"
    path.write_text(json.dumps(values))
    with pytest.raises(ModelError):
        Params.load(path)
    values = dict(Params.default(True).to_dict(), gain=1.0)
    with pytest.raises(ModelError):
        Params.from_dict(values)


@pytest.mark.parametrize("change", [dict(beta_two=[0.3, 0.3, 0.3]),
                                    dict(beta_one=[0.1, 0.1, 1.2, 0.1]),
                                    dict(tuning=[[1, 1, 6e9], [2, 2, 5.9e9], [3, 3, 5.8e9]]),
                                    dict(late_skew=[0.0, float("nan"), 0.0, 0.0])])
def test_bad_values_fail(change):
    with pytest.raises(ModelError):
        Params.from_dict(dict(Params.default(True).to_dict(), **change))


def test_plant_wants_high_mode_first():
    with pytest.raises(ModelError):
        Plant(Params.default(False), Params.default(True))


def test_controls_default_is_a_dataclass():
    assert {item.name for item in dataclasses.fields(Controls)} == {
        "osc_en", "mode_high", "coarse", "fine", "inj_en1", "inj_en2", "width", "skew",
        "trim", "iq_swap", "div_flip", "cnt_gate", "cnt_clr", "ref_running"}
