# ==============================================================================
# test_skew.py  Known answers for the ref_delay skew figures
# ==============================================================================

import numpy as np
import pytest

from qclk import skew
from qclk.measure import MeasurementError

STEP = 0.5e-12


def trapezoid(t, start, width, height, rest=0.48, edge=10e-12):
    """A pulse whose half-height points lie at start and start + width."""
    rise = np.clip((t - start + edge / 2) / edge, 0, 1)
    fall = np.clip((start + width + edge / 2 - t) / edge, 0, 1)
    return rest + height * np.minimum(rise, fall)


def test_pulse_centres_of_unequal_pulses():
    t = np.arange(0, 12e-9, STEP)
    gate = (trapezoid(t, 1e-9, 40e-12, 0.8) + trapezoid(t, 5e-9, 70e-12, 0.3, rest=0)
            + trapezoid(t, 9e-9, 55e-12, 0.6, rest=0))
    centres = skew.pulse_centres(t, gate)
    assert centres == pytest.approx([1.02e-9, 5.035e-9, 9.0275e-9], abs=0.2e-12)


def test_flat_gate_has_no_pulse():
    t = np.arange(0, 1e-9, STEP)
    with pytest.raises(MeasurementError):
        skew.pulse_centres(t, np.full_like(t, 0.48))


def test_following_edges():
    assert skew.following([1.0, 2.0], [0.5, 1.3, 2.25, 3.0]) == pytest.approx([0.3, 0.25])
    with pytest.raises(MeasurementError):
        skew.following([1.0, 4.0], [0.5, 1.3])


def test_path_delay_modulo_half_period():
    f = 6e9
    t = np.arange(0, 14e-9, STEP)
    port = 0.3 * np.sin(2 * np.pi * f * t)
    delay = 230e-12                     # 2 half periods and 63.3 ps
    phase = ((t - delay) * f / 24) % 1.0
    divided = np.where(phase < 0.5, 1.2, 0.0)
    assert skew.path_delay(t, port, divided, 1.2, f, 2e-9) == pytest.approx(230e-12 % (0.5 / f), abs=0.5e-12)


def test_skew_sign_and_fold():
    f = 6e9
    half = 0.5 / f
    assert skew.skew(300e-12, 290e-12, f) == pytest.approx(10e-12)
    assert skew.skew(290e-12, 300e-12, f) == pytest.approx(-10e-12)
    assert skew.skew(300e-12 + half, 290e-12, f) == pytest.approx(10e-12)
    assert skew.skew(300e-12, 290e-12 + 3 * half, f) == pytest.approx(10e-12)


def test_after_trim_both_signs():
    assert skew.after_trim(3.2e-12, 1e-12) == pytest.approx(0.2e-12)
    assert skew.after_trim(-3.2e-12, 1e-12) == pytest.approx(0.2e-12)
    assert skew.after_trim(-12.0e-12, 1e-12) == pytest.approx(5.0e-12)
    assert skew.after_trim(10.0e-12, 1e-12) == pytest.approx(2.0e-12)


def test_path_delay_across_the_fold():
    f = 6e9
    half = 0.5 / f
    t = np.arange(0, 14e-9, STEP)
    port = 0.3 * np.sin(2 * np.pi * f * t)
    for delay in (2 * half + 0.5e-12, 3 * half - 0.5e-12):
        phase = ((t - delay) * f / 24) % 1.0
        divided = np.where(phase < 0.5, 1.2, 0.0)
        found = skew.path_delay(t, port, divided, 1.2, f, 2e-9)
        assert skew.fold(found - delay % half, half) == pytest.approx(0.0, abs=0.6e-12)
