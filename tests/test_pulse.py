# ==============================================================================
# test_pulse.py  Known answers for the pulse bench figures
# ==============================================================================

import numpy as np
import pytest

from qclk import pulse
from qclk.measure import MeasurementError

VDD = 1.2
PERIOD = 4e-9
STEP = 1e-12
CODES = np.arange(-16, 16)


# ------------------------------------------------------------------------------
# Skew figures
# ------------------------------------------------------------------------------

def test_linear_skew_gives_its_step_and_short_side():
    figures = pulse.skew_figures(CODES, 2.0 * CODES)
    assert figures["step_max"] == pytest.approx(2.0)
    assert figures["step_min"] == pytest.approx(2.0)
    assert figures["low"] == pytest.approx(-32.0)
    assert figures["high"] == pytest.approx(30.0)
    assert figures["range"] == pytest.approx(30.0)
    assert figures["zero"] == pytest.approx(0.0)
    assert figures["monotonic"]


@pytest.mark.parametrize("low, high, short", [(-20.0, 40.0, 20.0), (-40.0, 20.0, 20.0)])
def test_range_is_the_shorter_end_either_way(low, high, short):
    skews = np.interp(CODES, [-16, 15], [low, high])
    assert pulse.skew_figures(CODES, skews)["range"] == pytest.approx(short)


@pytest.mark.parametrize("where", [1, 29])
def test_largest_step_is_found_at_either_end(where):
    skews = 2.0 * CODES.astype(float)
    skews[where + 1:] += 1.5
    figures = pulse.skew_figures(CODES, skews)
    assert figures["step_max"] == pytest.approx(3.5)
    assert figures["step_min"] == pytest.approx(2.0)


def test_a_step_backwards_is_not_monotonic():
    skews = 2.0 * CODES.astype(float)
    skews[16] = skews[15] - 0.5
    figures = pulse.skew_figures(CODES, skews)
    assert not figures["monotonic"]
    assert figures["step_min"] < 0


def test_swapped_ports_give_a_negative_range():
    assert pulse.skew_figures(CODES, -2.0 * CODES)["range"] < 0


@pytest.mark.parametrize("codes, skews", [
    (CODES, np.where(CODES == 3, np.nan, 2.0 * CODES)),
    (CODES[::-1], 2.0 * CODES),
    (np.arange(1, 9), 2.0 * np.arange(1, 9)),
    (CODES, 2.0 * CODES[:-1]),
])
def test_garbled_skews_fail(codes, skews):
    with pytest.raises(MeasurementError):
        pulse.skew_figures(codes, skews)


# ------------------------------------------------------------------------------
# Quiet gate
# ------------------------------------------------------------------------------

def test_quiet_tells_a_rest_from_a_pulse():
    t = np.arange(0.0, 2e-9, STEP)
    rest = np.full_like(t, 0.48)
    bump = rest + 0.8 * np.exp(-((t - 0.8e-9) / 20e-12) ** 2)
    assert pulse.quiet(t, rest, 0.2e-9)
    assert not pulse.quiet(t, bump, 0.2e-9)
    with pytest.raises(MeasurementError):
        pulse.quiet(t, rest, 1.5e-9)


# ------------------------------------------------------------------------------
# Whole bench
# ------------------------------------------------------------------------------

def trapezoid(t, rise, fall, low, high, edge):
    up = np.clip((t - (rise - edge / 2)) / edge, 0, 1)
    down = np.clip(((fall + edge / 2) - t) / edge, 0, 1)
    return low + (high - low) * np.minimum(up, down)


def bench_waves(widths=(40e-12, 44e-12, 48e-12, 52e-12), step=2e-12, delay=180e-12,
                centre=450e-12, current=80e-6, swap_enables=False):
    """Raw vectors of a bench run with the given widths, skew step and delays."""
    t = np.arange(0.0, (pulse.EDGES + 0.5) * PERIOD, STEP)
    inputs = 1e-9 + PERIOD * np.arange(pulse.EDGES + 1)
    ref_in = np.zeros_like(t)
    ref_clk = np.zeros_like(t)
    g1 = np.full_like(t, 0.48)
    g2 = np.full_like(t, 0.48)
    clk_ctl = np.zeros_like(t)
    for count, start in enumerate(inputs[::4]):
        rise = start + PERIOD / 2 + 150e-12
        clk_ctl = np.maximum(clk_ctl, trapezoid(t, rise, rise + 2 * PERIOD, 0, VDD, 40e-12))
    for edge, start in enumerate(inputs):
        ref_in = np.maximum(ref_in, trapezoid(t, start, start + PERIOD / 2, 0, VDD, 166e-12))
        ref_clk = np.maximum(ref_clk, trapezoid(t, start + delay, start + delay + PERIOD / 2,
                                                0, VDD, 40e-12))
        if edge >= pulse.EDGES:
            continue
        width = widths[1]
        for code, at in pulse.WIDTH_EDGES.items():
            if at == edge:
                width = widths[code]
        skew = 0.0
        if pulse.SKEW_FIRST_EDGE <= edge < pulse.SKEW_FIRST_EDGE + CODES.size:
            skew = step * CODES[edge - pulse.SKEW_FIRST_EDGE]
        first = edge != pulse.PORT2_ALONE_EDGE
        second = edge != pulse.PORT1_ALONE_EDGE
        if swap_enables and edge in (pulse.PORT2_ALONE_EDGE, pulse.PORT1_ALONE_EDGE):
            first, second = second, first
        middle = start + delay + centre
        if first:
            g1 = np.maximum(g1, trapezoid(t, middle - width / 2, middle + width / 2,
                                          0.48, 1.3, 15e-12))
        if second:
            middle += skew
            g2 = np.maximum(g2, trapezoid(t, middle - width / 2, middle + width / 2,
                                          0.48, 1.3, 15e-12))
    return {"time": t, "v(ref_in)": ref_in, "v(ref_clk)": ref_clk, "v(clk_ctl)": clk_ctl, "v(g1)": g1,
            "v(g2)": g2, "i(vvdr)": np.full_like(t, -current)}


@pytest.fixture(scope="module")
def figures():
    return pulse.bench_figures(bench_waves(), VDD)


def test_bench_widths_per_code(figures):
    for code, width in enumerate((40.0, 44.0, 48.0, 52.0)):
        assert figures[f"width_g1_w{code}_ps"] == pytest.approx(width, abs=0.2)
        assert figures[f"width_g2_w{code}_ps"] == pytest.approx(width, abs=0.2)
    assert figures["width_min_ps"] == pytest.approx(40.0, abs=0.2)
    assert figures["width_max_ps"] == pytest.approx(52.0, abs=0.2)
    assert figures["peak_g1_w0_v"] == pytest.approx(1.3, abs=0.01)


def test_bench_skew_and_reference(figures):
    assert figures["skew_step_ps"] == pytest.approx(2.0, abs=0.05)
    assert figures["skew_low_ps"] == pytest.approx(-32.0, abs=0.1)
    assert figures["skew_range_ps"] == pytest.approx(30.0, abs=0.1)
    assert figures["skew_monotonic"] == 1
    assert figures["enables"] == 1
    assert figures["buffer_delay_ps"] == pytest.approx(180.0, abs=0.5)
    assert figures["control_division"] == pytest.approx(4.0)
    assert figures["control_delay_ps"] == pytest.approx(150.0, abs=0.5)
    assert figures["ref_clk_rise_ps"] == pytest.approx(24.0, abs=1.0)
    assert figures["buffer_power_mw"] == pytest.approx(80e-6 * VDD * 1e3, rel=1e-3)


def test_bench_sees_swapped_enables():
    assert pulse.bench_figures(bench_waves(swap_enables=True), VDD)["enables"] == 0


def test_bench_fails_on_a_missing_vector_or_a_short_run():
    waves = bench_waves()
    del waves["v(g2)"]
    with pytest.raises(MeasurementError):
        pulse.bench_figures(waves, VDD)
    waves = bench_waves()
    keep = waves["time"] < 30 * PERIOD
    with pytest.raises(MeasurementError):
        pulse.bench_figures({name: value[keep] for name, value in waves.items()}, VDD)
