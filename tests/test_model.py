# ==============================================================================
# test_model.py  Known answers of the z-domain model
# ==============================================================================

import dataclasses
import json
import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from qclk import model
from qclk.model import Controls, ModelError, Params, Plant

ROOT = Path(__file__).resolve().parent.parent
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


def test_start_phase_sets_the_ring_phase_at_start():
    plant, coarse, fine = centred_plant(quiet(), 3.0e6)
    plant.start_phase = 1.25
    controls = Controls(coarse=coarse, fine=fine)
    plant.step(controls)
    frequency = 24 * FREF + 3.0e6
    assert plant.phi == pytest.approx(1.25 + frequency * PERIOD, rel=1e-12)


def test_codes_out_of_range_are_refused():
    plant, _, _ = centred_plant(quiet())
    with pytest.raises(ModelError):
        plant.step(Controls(fine=64))
    with pytest.raises(ModelError):
        plant.step(Controls(skew=16))


# ------------------------------------------------------------------------------
# Drift filter
# ------------------------------------------------------------------------------

def test_drift_filter_moves_a_quarter_code_past_its_span():
    drift = model.DriftFilter(30, shift=6)
    codes = [drift.update(1) for _ in range(48 + 64)]
    # 30.5 to 31.25 is 48 steps of 1/64, then one whole code to 32.25
    assert codes[46] == 30 and codes[47] == 31
    assert codes[110] == 31 and codes[111] == 32
    codes = [drift.update(0) for _ in range(33)]
    # back from 32.25 below 31.75 takes 33 steps
    assert codes[31] == 32 and codes[32] == 31


def test_drift_filter_fast_and_settle_gears_follow_the_integral():
    drift = model.DriftFilter(30, shift=6, gear="fast", fast_shift=2, fast_proportional=5)
    assert drift.update(1) == 35
    assert drift.update(1) == 36          # 31.0 plus 5
    assert drift.update(0) == 25          # 30.75 minus 5
    drift.gear = "settle"
    drift.load(10, 30)
    codes = [drift.update(1) for _ in range(8)]
    # shift 4 and a one-code step: 30.5 reaches 31 on the eighth step
    assert codes[:7] == [31] * 7 and codes[7] == 32
    assert drift.freeze() == 31 and drift.fine == 31


def test_drift_filter_hands_off_in_the_slow_gear_only():
    drift = model.DriftFilter(63, shift=2, coarse=20, handoff=48, gear="fast", fast_shift=2,
                              fast_proportional=0)
    for _ in range(10):
        drift.update(1)
    assert (drift.coarse, drift.fine, drift.integral) == (20, 63, (64 << 15) - 1)
    drift.gear = "slow"
    drift.update(1)
    # a quarter step past the top lands at 64 - 48
    assert (drift.coarse, drift.fine) == (21, 16)
    assert drift.integral == (16 << 15) + (1 << 13) - 1
    # the hold keeps the integral at the bottom for 255 updates after a hand-off
    for _ in range(255):
        drift.update(0)
    assert (drift.coarse, drift.fine, drift.integral) == (21, 0, 0)
    drift.update(0)
    assert (drift.coarse, drift.fine) == (20, 47)
    drift = model.DriftFilter(0, shift=2, coarse=0, handoff=48)
    for _ in range(10):
        drift.update(0)
    assert (drift.coarse, drift.fine, drift.integral) == (0, 0, 0)


def test_drift_filter_takes_its_shift_once_locked():
    drift = model.DriftFilter(20, shift=9, locked=False)
    codes = [drift.update(1) for _ in range(128)]
    # shift 7 ahead of lock: 20.5 to 21.5, past 21.25 on the 96th step
    assert codes[94] == 20 and codes[95] == 21 and drift.integral == (21 << 15) + (1 << 14)
    drift.locked = True
    for _ in range(512):
        drift.update(1)
    assert drift.integral == (22 << 15) + (1 << 14) and drift.fine == 22
    # a shift below 7 holds ahead of lock as well
    drift = model.DriftFilter(20, shift=5, locked=False)
    for _ in range(32):
        drift.update(1)
    assert drift.integral == (21 << 15) + (1 << 14)


def test_drift_filter_refuses_an_unknown_gear():
    with pytest.raises(ModelError):
        model.DriftFilter(30, shift=6, gear="neutral").update(1)


# ------------------------------------------------------------------------------
# Drift filter against the logic
# ------------------------------------------------------------------------------

def drift_stimulus(seed, cycles):
    """Loads, gear and lock changes, freezes, pauses and runs of decisions, one line a cycle."""
    random = np.random.default_rng(seed)
    lines = []
    gear = (1, 0)
    lock = 0
    bias = 0.5
    while len(lines) < cycles:
        event = random.random()
        if event < 0.02:
            coarse = int(random.choice([0, 1, 20, 62, 63]))
            fine = int(random.choice([0, 1, 5, 31, 32, 58, 62, 63]))
            lines.append((1, coarse, fine, 0, 0, 0, 0, lock, int(random.random() < 0.5)))
            continue
        if event < 0.03:
            lines.append((0, 0, 0, 1, 0, 0, 0, lock, int(random.random() < 0.5)))
            continue
        if event < 0.04:
            lines.append((0, 0, 0, 0, 0, *gear, lock, int(random.random() < 0.5)))
            continue
        if event < 0.08:
            gear = [(1, 0), (0, 1), (0, 0), (0, 0)][int(random.integers(4))]
        if event < 0.12:
            bias = float(random.choice([0.0, 0.03, 0.5, 0.6, 0.97, 1.0]))
        elif event < 0.125:
            lock = 1 - lock
        lines.append((0, 0, 0, 0, 1, *gear, lock, int(random.random() < bias)))
    return lines


def replay_python(lines, gain_fast, gain_slow, handoff):
    drift = model.DriftFilter(32, gain_slow & 15, gain_slow >> 4, coarse=32, handoff=handoff,
                              fast_shift=gain_fast & 15, fast_proportional=gain_fast >> 4)
    decision = 0
    rows = []
    for load, coarse, fine, freeze, enable, fast, settle, lock, bbpd in lines:
        if load:
            drift.load(coarse, fine)
        elif freeze:
            drift.freeze()
        elif enable:
            drift.gear = "fast" if fast else "settle" if settle else "slow"
            drift.locked = bool(lock)
            drift.update(decision)
        decision = bbpd
        rows.append((decision, drift.integral, drift.coarse, drift.fine))
    return rows


def replay_logic(tmp_path, lines, gain_fast, gain_slow, handoff):
    for name in ("iverilog", "vvp"):
        if shutil.which(name) is None:
            pytest.fail(f"{name} is not on PATH")
    stimulus = tmp_path / "stimulus.txt"
    stimulus.write_text("".join(" ".join(str(value) for value in line) + "\n" for line in lines))
    image = tmp_path / "drift_replay.vvp"
    built = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "drift_replay", "-o", str(image),
                            str(ROOT / "tests/rtl/drift_replay.sv"), str(ROOT / "rtl/qclk_drift.sv")],
                           stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    assert built.returncode == 0, built.stdout
    ran = subprocess.run(["vvp", "-n", str(image), f"+stimulus={stimulus}", f"+gain_fast={gain_fast}",
                          f"+gain_slow={gain_slow}", f"+handoff={handoff}"],
                         stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=300)
    assert ran.returncode == 0, ran.stdout
    rows = []
    for line in ran.stdout.splitlines():
        if re.fullmatch(r"\d+ \d \d+ \d+ \d+", line):
            cycle, *values = (int(value) for value in line.split())
            assert cycle == len(rows)
            rows.append(tuple(values))
        elif not line.startswith(("END ", "VCD")) and "$finish" not in line:
            pytest.fail(f"unexpected line from the replay bench: {line}")
    assert f"END cycles={len(lines)}" in ran.stdout
    return rows


@pytest.mark.parametrize("gain_fast,gain_slow,handoff,seed", [
    (0xC3, 0x09, 48, 1),
    (0x52, 0x24, 30, 2),
    (0x83, 0x1B, 40, 3),
])
def test_drift_filter_matches_the_logic_cycle_by_cycle(tmp_path, gain_fast, gain_slow, handoff, seed):
    lines = drift_stimulus(seed, 20000)
    logic = replay_logic(tmp_path, lines, gain_fast, gain_slow, handoff)
    python = replay_python(lines, gain_fast, gain_slow, handoff)
    assert len(logic) == len(python) == len(lines)
    for cycle, (ours, theirs) in enumerate(zip(python, logic)):
        assert ours == theirs, (f"cycle {cycle}: model (decision, integral, coarse, fine) = {ours}, "
                                f"logic {theirs}, stimulus {lines[max(cycle - 3, 0):cycle + 1]}")
    # the slow gear runs in both lock states, hand-offs come both ways
    slow = {line[7] for line in lines if line[4] and not (line[0] or line[3] or line[5] or line[6])}
    assert slow == {0, 1}
    coarse = [row[2] for row in logic]
    assert any(later > earlier for earlier, later in zip(coarse, coarse[1:]) if later != 32)
    assert any(later < earlier for earlier, later in zip(coarse, coarse[1:]))


def test_replay_notices_a_changed_filter(tmp_path):
    lines = drift_stimulus(3, 3000)
    logic = replay_logic(tmp_path, lines, 0xC3, 0x09, 48)
    assert replay_python(lines, 0xC3, 0x08, 48) != logic
    # a model that ignores the lock input
    assert replay_python([line[:7] + (1, line[8]) for line in lines], 0xC3, 0x09, 48) != logic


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


@pytest.mark.parametrize("bands,expected", [
    ([(0, 150e3, 1.0)], 150e3),
    ([(0, 50e3, 1.0), (50e3, 100e3, 0.5), (100e3, 300e3, 1.0)], 300e3),
    ([(0, 300e3, 0.5), (300e3, 400e3, 0.9)], 400e3),
])
def test_drift_bandwidth_takes_the_highest_tracked_frequency(monkeypatch, bands, expected):
    def tracking(params, shift, proportional, modulation, width=1, drift_codes=1.0):
        return next((gain for start, end, gain in bands if start <= modulation < end), 0.0)
    monkeypatch.setattr(model, "drift_tracking", tracking)
    found = model.drift_bandwidth(None, 7, low=5e3, high=5e6, steps=10)
    assert found == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("gain", [0.0, 1.0])
def test_drift_bandwidth_outside_its_search_fails(monkeypatch, gain):
    monkeypatch.setattr(model, "drift_tracking", lambda *args, **kwargs: gain)
    with pytest.raises(ModelError):
        model.drift_bandwidth(None, 7)


def test_drift_tracking_is_read_against_the_drift_size():
    params = trimmed(quiet())
    assert model.drift_tracking(params, 6, 0, 10e3, cycles=3, drift_codes=2.0) == pytest.approx(1.0, abs=0.15)
    with pytest.raises(ModelError):
        model.drift_tracking(params, 6, 0, 10e3, drift_codes=0.0)


def test_code_phase_error_is_half_a_code_step_of_lock_point():
    params = trimmed(Params.default(True))
    coarse, fine = params.codes_for(24 * FREF)
    # lock point move of one fine code: the period's slip over beta
    move = abs(params.fine_gain(coarse, fine)) * PERIOD / (24 * FREF) / params.beta_two[1] * 1e12
    found = model.code_phase_error_ps(params, 7, updates=3000, warm=600)
    assert 0.35 * move < found < 0.65 * move
    # a filter too slow to leave its code leaves no error
    assert model.code_phase_error_ps(params, 15, updates=1000, warm=100) < 1e-3


# ------------------------------------------------------------------------------
# Parameter files
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("ratio", [44, 52])
def test_fine_gain_scaled_to_a_ratio(ratio):
    params = Params.default(True)
    scaled = params.with_fine_per_coarse(ratio)
    assert scaled.fine_per_coarse() == pytest.approx(ratio, rel=1e-6)
    assert scaled.frequency(32, 32) == pytest.approx(params.frequency(32, 32), rel=1e-9)
    assert scaled.coarse_gain(20, 32) == pytest.approx(params.coarse_gain(20, 32), rel=1e-3)
    assert scaled.fine_gain(32, 32) == pytest.approx(params.fine_gain(32, 32) * params.fine_per_coarse() / ratio,
                                                     rel=1e-3)


def test_plant_without_a_mode_refuses_to_start_it():
    plant = Plant(Params.default(True), None)
    plant.step(Controls(mode_high=True))
    with pytest.raises(ModelError):
        plant.step(Controls(mode_high=False))
    with pytest.raises(ModelError):
        Plant(None, None)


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
