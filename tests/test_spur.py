# ==============================================================================
# test_spur.py  Known answers for the spur and in-lock quadrature measurements
# ==============================================================================

import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

from qclk import spur
from qclk.measure import MeasurementError
from qclk.spice import SimulationError

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import spur as bench  # noqa: E402

REF_HZ     = 250e6
REF_PERIOD = 1 / REF_HZ
CARRIER_HZ = 24 * REF_HZ
STEP       = 0.5e-12


# ------------------------------------------------------------------------------
# Synthetic clocks
# ------------------------------------------------------------------------------

def modulated_clock(spur_dbc, periods=10, square=True, offset=0.3e-9):
    """A 6 GHz clock phase-modulated at the reference, with sidebands at spur_dbc.

    A small index m gives sidebands of m/2 against the carrier, for the
    fundamental of a square wave as for a sine.
    """
    index = 2 * 10 ** (spur_dbc / 20)
    t = np.arange(0.0, offset + periods * REF_PERIOD + 0.1e-9, STEP)
    phase = 2 * np.pi * CARRIER_HZ * t + index * np.sin(2 * np.pi * REF_HZ * t + 0.4)
    wave = np.sin(phase)
    if square:
        wave = 1.2 * np.clip(0.5 + 4 * wave, 0.0, 1.0)
    return t, wave


def test_spur_of_a_phase_modulated_square_clock():
    t, v = modulated_clock(-43.0)
    lower, upper = spur.reference_spur(t, v, CARRIER_HZ, REF_HZ, 0.3e-9, 10)
    assert lower == pytest.approx(-43.0, abs=0.5)
    assert upper == pytest.approx(-43.0, abs=0.5)


def test_spur_of_a_sine_with_one_sideband():
    t = np.arange(0.0, 40.2e-9, STEP)
    v = np.cos(2 * np.pi * CARRIER_HZ * t) + 10 ** (-43 / 20) * np.cos(2 * np.pi * (CARRIER_HZ + REF_HZ) * t)
    lower, upper = spur.reference_spur(t, v, CARRIER_HZ, REF_HZ, 0.1e-9, 8)
    assert upper == pytest.approx(-43.0, abs=0.5)
    assert lower < -100


def test_spur_sideband_order_is_kept():
    t = np.arange(0.0, 40.2e-9, STEP)
    v = np.cos(2 * np.pi * CARRIER_HZ * t) + 10 ** (-50 / 20) * np.cos(2 * np.pi * (CARRIER_HZ - REF_HZ) * t)
    lower, upper = spur.reference_spur(t, v, CARRIER_HZ, REF_HZ, 0.1e-9, 8)
    assert lower == pytest.approx(-50.0, abs=0.5)
    assert upper < -100


def test_spur_clean_clock_reads_low():
    t, v = modulated_clock(-200.0)
    lower, upper = spur.reference_spur(t, v, CARRIER_HZ, REF_HZ, 0.3e-9, 10)
    assert max(lower, upper) < -90


def test_spur_record_must_hold_whole_periods():
    t, v = modulated_clock(-43.0)
    with pytest.raises(MeasurementError):
        spur.reference_spur(t, v, CARRIER_HZ, REF_HZ, 0.3e-9, 9.5)


def test_spur_short_record_fails():
    t, v = modulated_clock(-43.0, periods=10)
    with pytest.raises(MeasurementError):
        spur.reference_spur(t, v, CARRIER_HZ, REF_HZ, 0.3e-9, 4)
    with pytest.raises(MeasurementError):
        spur.reference_spur(t, v, CARRIER_HZ, REF_HZ, 0.3e-9, 12)


def test_spur_garbled_input_fails():
    t, v = modulated_clock(-43.0)
    bad = v.copy()
    bad[1000] = np.nan
    with pytest.raises(MeasurementError):
        spur.reference_spur(t, bad, CARRIER_HZ, REF_HZ, 0.3e-9, 10)
    with pytest.raises(MeasurementError):
        spur.reference_spur(t, v, 24.5 * REF_HZ, REF_HZ, 0.3e-9, 10)
    with pytest.raises(MeasurementError):
        spur.reference_spur(t[::-1], v, CARRIER_HZ, REF_HZ, 0.3e-9, 10)


# ------------------------------------------------------------------------------
# Sidebands of every order
# ------------------------------------------------------------------------------

def tones(levels, periods=8):
    """A 6 GHz cosine with a tone at f0 + k fref for each {k: dBc}."""
    t = np.arange(0.0, 0.1e-9 + periods * REF_PERIOD + 0.1e-9, STEP)
    v = np.cos(2 * np.pi * CARRIER_HZ * t)
    for order, level in levels.items():
        v = v + 10 ** (level / 20) * np.cos(2 * np.pi * (CARRIER_HZ + order * REF_HZ) * t + 0.7)
    return t, v


@pytest.mark.parametrize("order", [-6, 6, -23, 23])
def test_spurs_find_a_far_sideband_on_its_own_side(order):
    t, v = tones({order: -20.0, 1: -45.0})
    spurs = spur.reference_spurs(t, v, CARRIER_HZ, REF_HZ, 0.1e-9, 8, 23)
    assert sorted(spurs) == [k for k in range(-23, 24) if k]
    assert spurs[order] == pytest.approx(-20.0, abs=0.3)
    assert spurs[-order] < -90
    assert spurs[1] == pytest.approx(-45.0, abs=0.3)
    assert spur.worst_spur(spurs) == (order, pytest.approx(-20.0, abs=0.3))


def test_spurs_of_the_first_order_match_the_pair():
    t, v = tones({-1: -38.0, 1: -44.0})
    spurs = spur.reference_spurs(t, v, CARRIER_HZ, REF_HZ, 0.1e-9, 8, 23)
    assert spur.reference_spur(t, v, CARRIER_HZ, REF_HZ, 0.1e-9, 8) == (spurs[-1], spurs[1])
    assert spurs[-1] == pytest.approx(-38.0, abs=0.3)


def test_limited_spurs_read_a_far_phase_modulation():
    # phase modulation at 6 fref gives sidebands at k = -6 and +6
    index = 2 * 10 ** (-30 / 20)
    t = np.arange(0.0, 0.3e-9 + 8 * REF_PERIOD + 0.1e-9, 1e-12)
    v = 0.6 * np.sin(2 * np.pi * CARRIER_HZ * t + index * np.sin(2 * np.pi * 6 * REF_HZ * t))
    spurs = spur.limited_reference_spurs(t, v, CARRIER_HZ, REF_HZ, 0.3e-9, 8, 23)
    assert spurs[-6] == pytest.approx(-30.0, abs=0.3)
    assert spurs[6] == pytest.approx(-30.0, abs=0.3)
    assert max(level for k, level in spurs.items() if abs(k) != 6) < -60


@pytest.mark.parametrize("first, second", [(-20.0, -35.0), (-35.0, -20.0)])
def test_worst_spur_in_either_order(first, second):
    order, level = spur.worst_spur({-6: first, 3: second})
    assert (order, level) == ((-6, -20.0) if first > second else (3, -20.0))
    order, level = spur.worst_spur({3: second, -6: first})
    assert (order, level) == ((-6, -20.0) if first > second else (3, -20.0))


def test_spurs_garbled_input_fails():
    t, v = tones({-6: -20.0})
    with pytest.raises(MeasurementError):
        spur.reference_spurs(t, v, CARRIER_HZ, REF_HZ, 0.1e-9, 8, 24)
    with pytest.raises(MeasurementError):
        spur.reference_spurs(t, v, CARRIER_HZ, REF_HZ, 0.1e-9, 8, 0)
    with pytest.raises(MeasurementError):
        spur.limited_reference_spurs(t, v, CARRIER_HZ, REF_HZ, 0.1e-9, 8, 2.5)
    with pytest.raises(MeasurementError):
        spur.worst_spur({})
    with pytest.raises(MeasurementError):
        spur.worst_spur({-6: float("nan"), 1: -40.0})
    with pytest.raises(MeasurementError):
        spur.worst_spur({0: -20.0})


# ------------------------------------------------------------------------------
# Spur through an ideal limiter
# ------------------------------------------------------------------------------

def port_wave(spur_dbc=-200.0, am=0.0, periods=10, step=4e-12):
    """A differential port at 6 GHz, phase-modulated to spur_dbc and amplitude-modulated by am."""
    index = 2 * 10 ** (spur_dbc / 20)
    t = np.arange(0.0, 0.3e-9 + periods * REF_PERIOD + 0.1e-9, step)
    envelope = 0.6 * (1 + am * np.cos(2 * np.pi * REF_HZ * t + 1.1))
    return t, envelope * np.sin(2 * np.pi * CARRIER_HZ * t + index * np.sin(2 * np.pi * REF_HZ * t + 0.4))


def test_limited_spur_reads_the_phase_modulation():
    t, v = port_wave(-43.0, am=0.1)
    lower, upper = spur.limited_reference_spur(t, v, CARRIER_HZ, REF_HZ, 0.3e-9, 10)
    assert lower == pytest.approx(-43.0, abs=0.3)
    assert upper == pytest.approx(-43.0, abs=0.3)

    # the same wave without the limiter carries the amplitude sidebands too
    plain = spur.reference_spur(t, v, CARRIER_HZ, REF_HZ, 0.3e-9, 10)
    assert max(plain) > -30


def test_limited_spur_drops_amplitude_modulation():
    t, v = port_wave(am=0.1)
    assert max(spur.limited_reference_spur(t, v, CARRIER_HZ, REF_HZ, 0.3e-9, 10)) < -80


def test_limited_spur_keeps_the_edges_off_the_time_grid():
    # a 4 ps time step, against 0.33 ps cells, must not move the edges
    t, v = port_wave(-45.0, step=4e-12)
    coarse = spur.limited_reference_spur(t, v, CARRIER_HZ, REF_HZ, 0.3e-9, 10)
    t, v = port_wave(-45.0, step=0.25e-12)
    fine = spur.limited_reference_spur(t, v, CARRIER_HZ, REF_HZ, 0.3e-9, 10)
    assert np.allclose(coarse, fine, atol=0.1)
    assert np.allclose(coarse, -45.0, atol=0.3)


def test_limited_spur_of_the_inverted_port_is_the_same():
    t, v = port_wave(-43.0)
    assert np.allclose(spur.limited_reference_spur(t, -v, CARRIER_HZ, REF_HZ, 0.3e-9, 10),
                       spur.limited_reference_spur(t, v, CARRIER_HZ, REF_HZ, 0.3e-9, 10), atol=0.05)


def test_limited_spur_garbled_input_fails():
    t, v = port_wave(-43.0)
    bad = v.copy()
    bad[500] = np.inf
    with pytest.raises(MeasurementError):
        spur.limited_reference_spur(t, bad, CARRIER_HZ, REF_HZ, 0.3e-9, 10)
    with pytest.raises(MeasurementError):
        spur.limited_reference_spur(t, np.full_like(v, 0.3), CARRIER_HZ, REF_HZ, 0.3e-9, 10)
    with pytest.raises(MeasurementError):
        spur.limited_reference_spur(t, v, CARRIER_HZ, REF_HZ, 0.3e-9, 6)
    with pytest.raises(MeasurementError):
        spur.limited_reference_spur(t, v, CARRIER_HZ, REF_HZ, 0.3e-9, 11)


# ------------------------------------------------------------------------------
# Amplitude dip at the ports
# ------------------------------------------------------------------------------

PULSES = 0.5e-9 + REF_PERIOD * np.arange(1, 5)


def dipped_port(dips, step=4e-12, pulses=PULSES):
    """A 6 GHz port whose swing falls by dips[k] after pulse k, holds 200 ps and recovers."""
    t = np.arange(0.0, pulses[-1] + 3e-9, step)
    envelope = np.full_like(t, 0.6)
    for pulse, dip in zip(pulses, dips):
        after = t - pulse
        shape = np.clip(after / 50e-12, 0, 1) * np.exp(-np.maximum(after - 250e-12, 0) / 0.5e-9)
        envelope -= 0.6 * dip * shape
    return t, envelope * np.sin(2 * np.pi * CARRIER_HZ * t + 0.7)


def test_dips_of_a_known_envelope():
    dips = [0.075, 0.084, 0.051, 0.02]
    t, v = dipped_port(dips)
    found = spur.amplitude_dips(t, v, PULSES)
    assert np.allclose(found, dips, atol=0.004)


def test_dips_keep_their_pulse_in_either_order():
    t, v = dipped_port([0.02, 0.08, 0.02, 0.08])
    first = spur.amplitude_dips(t, v, PULSES)
    t, v = dipped_port([0.08, 0.02, 0.08, 0.02])
    second = spur.amplitude_dips(t, v, PULSES)
    assert np.allclose(first, [0.02, 0.08, 0.02, 0.08], atol=0.004)
    assert np.allclose(second, first[::-1], atol=0.004)


def test_dip_of_a_steady_port_is_nil():
    t, v = dipped_port([0, 0, 0, 0])
    assert np.allclose(spur.amplitude_dips(t, v, PULSES), 0.0, atol=0.001)


def test_dips_garbled_input_fails():
    t, v = dipped_port([0.05] * 4)
    with pytest.raises(MeasurementError):
        spur.amplitude_dips(t, v, [t[-1] - 0.5e-9])
    with pytest.raises(MeasurementError):
        spur.amplitude_dips(t, v, [])
    with pytest.raises(MeasurementError):
        spur.amplitude_dips(t, v, [np.nan])
    with pytest.raises(MeasurementError):
        spur.amplitude_dips(t, np.full_like(v, 0.2), PULSES)
    bad = v.copy()
    bad[100] = np.nan
    with pytest.raises(MeasurementError):
        spur.amplitude_dips(t, bad, PULSES)


# ------------------------------------------------------------------------------
# Quadrature profile
# ------------------------------------------------------------------------------

def four_phases(ratio=24, periods=4, lag=None, first=0.1e-9):
    """Rising edges of I, Q, Ib, Qb with the given lag in degrees [cycle, pair]."""
    cycle = REF_PERIOD / ratio
    lag = np.full((ratio, 4), 90.0) if lag is None else np.asarray(lag, dtype=float)
    ref = np.arange(periods + 1) * REF_PERIOD
    edges = [[], [], [], []]
    for period in range(periods + 1):
        for k in range(ratio):
            here = period * REF_PERIOD + first + k * cycle
            edges[0].append(here)
            for pair in range(3):
                here += lag[k, pair] / 360 * cycle
                edges[pair + 1].append(here)
    return ref, [np.array(e) for e in edges]


def test_profile_of_exact_quadrature():
    ref, phases = four_phases()
    lags = spur.quadrature_profile(ref, phases, 24)
    assert lags.shape == (4, 24, 4)
    assert np.allclose(lags, 90.0, atol=1e-6)
    worst, _, _, _ = spur.quadrature_error(lags)
    assert worst == pytest.approx(0.0, abs=1e-6)


def test_profile_finds_a_dip_after_injection():
    lag = np.full((24, 4), 90.0)
    lag[3, 0] = 78.0                 # I to Q closes up three cycles in
    lag[3, 1] = 102.0
    lag[10, 2] = 95.0
    ref, phases = four_phases(lag=lag)
    lags = spur.quadrature_profile(ref, phases, 24)
    worst, cycle, pair, profile = spur.quadrature_error(lags)
    assert worst == pytest.approx(-12.0, abs=1e-6) or worst == pytest.approx(12.0, abs=1e-6)
    assert cycle == 3 and pair in ("i_q", "q_ib")
    assert profile[10, 2] == pytest.approx(5.0, abs=1e-6)
    assert profile[3, 3] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("first, second", [(7.0, -4.0), (-4.0, 7.0)])
def test_profile_worst_in_either_order(first, second):
    lag = np.full((18, 4), 90.0)
    lag[2, 1] += first
    lag[2, 2] -= first
    lag[15, 1] += second
    lag[15, 2] -= second
    ref, phases = four_phases(ratio=18, lag=lag)
    worst, cycle, pair, _ = spur.quadrature_error(spur.quadrature_profile(ref, phases, 18))
    assert abs(worst) == pytest.approx(7.0, abs=1e-6)
    assert cycle == (2 if abs(first) > abs(second) else 15)


def test_profile_sign_of_a_late_q():
    lag = np.full((24, 4), 90.0)
    lag[:, 0] = 95.0
    lag[:, 1] = 85.0
    ref, phases = four_phases(lag=lag)
    worst, _, pair, profile = spur.quadrature_error(spur.quadrature_profile(ref, phases, 24))
    assert profile[0, 0] == pytest.approx(5.0, abs=1e-6)
    assert profile[0, 1] == pytest.approx(-5.0, abs=1e-6)


def test_profile_averages_over_periods():
    ref, phases = four_phases(periods=2)
    cycle = REF_PERIOD / 24
    # move one Q edge of the first period 6 degrees late
    index = 5
    phases[1][index] += 6 / 360 * cycle
    lags = spur.quadrature_profile(ref, phases, 24)
    worst, cycle_index, pair, _ = spur.quadrature_error(lags)
    assert worst == pytest.approx(3.0, abs=1e-6)
    assert cycle_index == 5 and pair == "i_q"


def test_profile_swapped_outputs_read_far_off():
    ref, phases = four_phases()
    swapped = [phases[0], phases[3], phases[2], phases[1]]
    worst, _, _, _ = spur.quadrature_error(spur.quadrature_profile(ref, swapped, 24))
    assert abs(worst) == pytest.approx(180.0, abs=1e-6)


def test_profile_missing_edge_fails():
    ref, phases = four_phases()
    phases[0] = np.delete(phases[0], 30)
    with pytest.raises(MeasurementError):
        spur.quadrature_profile(ref, phases, 24)


def test_profile_garbled_input_fails():
    ref, phases = four_phases()
    with pytest.raises(MeasurementError):
        spur.quadrature_profile(ref, phases[:3], 24)
    bad = [p.copy() for p in phases]
    bad[2][4] = np.nan
    with pytest.raises(MeasurementError):
        spur.quadrature_profile(ref, bad, 24)
    with pytest.raises(MeasurementError):
        spur.quadrature_profile(ref[:1], phases, 24)
    with pytest.raises(MeasurementError):
        spur.quadrature_error(np.zeros((0, 24, 4)))


def test_port_lag_of_a_late_port():
    ref, phases = four_phases()
    lags = spur.port_lag(ref, phases[0], phases[1], 24)
    assert np.allclose(lags, 90.0, atol=1e-6)


def quadrature_ports(lag_q=0.0, lag_qb=0.0, periods=3, step=2e-12):
    """Ports 1 and 3 in quadrature, with port 3's rising and falling crossings late by lag degrees."""
    t = np.arange(0.0, (periods + 0.5) * REF_PERIOD, step)
    phase = 2 * np.pi * CARRIER_HZ * t
    first = 0.6 * np.sin(phase)
    # an offset moves the falling crossing against the rising one
    late = np.radians(0.5 * (lag_q + lag_qb))
    skew = np.radians(0.5 * (lag_qb - lag_q))
    third = 0.6 * (np.sin(phase - np.pi / 2 - late) + np.sin(skew))
    return t, first, third


def test_port_profile_of_a_late_q_port():
    t, first, third = quadrature_ports(lag_q=6.0, lag_qb=6.0)
    ref = 0.13e-9 + REF_PERIOD * np.arange(3)
    lags = spur.quadrature_profile(ref, spur.port_phases(t, first, third), 24)
    worst, _, pair, _ = spur.quadrature_error(lags)
    assert abs(worst) == pytest.approx(6.0, abs=0.05)
    assert np.allclose(lags[:, :, 0], 96.0, atol=0.05)
    assert np.allclose(lags[:, :, 1], 84.0, atol=0.05)


@pytest.mark.parametrize("lag_q, lag_qb", [(4.0, -1.0), (-1.0, 4.0)])
def test_port_profile_tells_the_two_port_3_edges_apart(lag_q, lag_qb):
    t, first, third = quadrature_ports(lag_q, lag_qb)
    ref = 0.13e-9 + REF_PERIOD * np.arange(3)
    lags = spur.quadrature_profile(ref, spur.port_phases(t, first, third), 24).mean(axis=(0, 1))
    assert lags[0] == pytest.approx(90 + lag_q, abs=0.1)
    assert lags[2] == pytest.approx(90 + lag_qb, abs=0.1)


def test_port_phases_garbled_input_fails():
    t, first, third = quadrature_ports()
    with pytest.raises(MeasurementError):
        spur.port_phases(t, first, third[:-1])
    bad = first.copy()
    bad[7] = np.nan
    with pytest.raises(MeasurementError):
        spur.port_phases(t, bad, third)


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

CELLS = """
.subckt leaf a y vdd vss
XN y a vss vss sg13_lv_nmos w=2u l=0.13u
XP y a vdd vdd sg13_lv_pmos w=4u l=0.13u
.ends leaf
.subckt counter in q vdd vss
X1 in q vdd vss leaf
X2 in q2 vdd vss leaf
.ends counter
"""


def test_top_netlist_keeps_every_block_but_the_counter():
    cells, top, pins = bench.top_netlist()
    assert top.startswith(f".subckt {bench.TOP} ")
    for block in ("tspc_div", "ref_delay", "bbpd", "cml_div2", "cml_div2_load", "cml2cmos"):
        assert re.search(rf"\b{block}\s*$", top, re.M), block
    assert not re.search(r"\bfreq_counter\s*$", top, re.M)
    assert re.search(r"^XCOUNTLOAD half vss cparasitic c=\d+\.\df", top, re.M)
    assert {"div_clk", "bbpd_q", "t3", "div_flip"} <= set(pins)
    assert not {"cnt0", "cnt_gate", "cnt_clr"} & set(pins)


def test_lock_deck_instantiates_the_top_and_loads_its_outputs():
    cells, top, pins = bench.top_netlist()
    deck = bench.Bench(header="* corner\n", cells=cells, top=top, pins=pins, vdd=1.2, width=1,
                       folder=Path("."))
    levels = bench.pin_levels(pins, "high", 31, 25, -10, 1)
    text = bench.lock_deck(deck, levels, "high", 10e-9, "x.raw", ["v(clk_i)"], "title",
                           initial={"xqclk.xqvco.xbc1.x5": 0.8712})
    line = next(line for line in text.splitlines() if line.startswith("xqclk "))
    assert line.split()[-1] == bench.TOP
    assert len(line.split()) == len(pins) + 2
    for name in bench.LOGIC_OUTPUTS:
        assert re.search(rf"^xroute_{name}\s+{name}\s+0 cparasitic", text, re.M), name
    assert ".ic v(xqclk.xqvco.xbc1.x5)=0.871200" in text
    assert "vpin_t3" in text and "vpin_cnt_clr" not in text


def test_lock_deck_pin_with_no_level_fails():
    cells, top, pins = bench.top_netlist()
    deck = bench.Bench(header="", cells=cells, top=top, pins=pins, vdd=1.2, width=1,
                       folder=Path("."))
    levels = bench.pin_levels(pins, "high", 31, 25, 0, 1)
    del levels["div_flip"]
    with pytest.raises(SimulationError):
        bench.lock_deck(deck, levels, "high", 10e-9, "x.raw", [], "title")


# ------------------------------------------------------------------------------
# Settled start
# ------------------------------------------------------------------------------

BANKS = """
.subckt bank_coarse p n c0 vdd vss
XCA0 p x0 cap_cmim w=2u l=2u
XCB0 n y0 cap_cmim w=2u l=2u
XMS0 x0 c0 y0 vss sg13_lv_nmos w=1u l=0.13u
XRT0 cb0 m0 vss rhigh w=0.5u l=34u
XRX0 x0 m0 vss rhigh w=0.5u l=15u
XRY0 y0 m0 vss rhigh w=0.5u l=15u
.ends bank_coarse
.subckt bank_fine p n f0 vdd vss
XCSP p zp cap_cmim w=12u l=12u
XCSN n zn cap_cmim w=12u l=12u
XRX0 x0 fb0 vss rhigh w=0.5u l=7.5u
XCA0 zp x0 cap_cmim w=1u l=1u
.ends bank_fine
.subckt ring p n c0 f0 vdd vss
XBC1 p n c0 vdd vss bank_coarse
XBF1 p n f0 vdd vss bank_fine
.ends ring
.subckt qclk p n c0 f0 vdd vss
XRING p n c0 f0 vdd vss ring
XOTHER p n c0 vdd vss bank_coarse
.ends qclk
"""


def test_slow_nodes_through_the_hierarchy():
    nodes = bench.slow_nodes(BANKS, top="qclk")
    assert nodes == ["xqclk.xring.xbc1.m0", "xqclk.xring.xbc1.x0", "xqclk.xring.xbc1.y0",
                     "xqclk.xring.xbf1.zn", "xqclk.xring.xbf1.zp",
                     "xqclk.xother.m0", "xqclk.xother.x0", "xqclk.xother.y0"]


def test_slow_nodes_without_a_bank_fail():
    with pytest.raises(SimulationError):
        bench.slow_nodes(CELLS + ".subckt qclk a vdd vss\nX1 a b vdd vss leaf\n.ends qclk\n", top="qclk")
    with pytest.raises(SimulationError):
        bench.slow_nodes(BANKS, top="nothere")


def test_settled_start_lands_on_the_settled_value():
    # a node kicked down 70 mV from 0.79 V, read 60 mV down just after the step
    first = bench.settled_start({"x": 0.79}, {"x": 0.73}, {"x": 0.79})
    assert first["x"] == pytest.approx(0.85)
    # started there it read 4 mV low, so the next start moves 4 mV further
    second = bench.settled_start(first, {"x": 0.786}, {"x": 0.79})
    assert second["x"] == pytest.approx(0.854)
    # a node that rises as the ring starts is started below its settled value
    assert bench.settled_start({"z": 0.0}, {"z": 0.05}, {"z": 0.0})["z"] == pytest.approx(-0.05)


def test_settled_start_garbled_values_fail():
    with pytest.raises(MeasurementError):
        bench.settled_start({"x": 0.79}, {"y": 0.73}, {"x": 0.79})
    with pytest.raises(MeasurementError):
        bench.settled_start({"x": 0.79}, {"x": float("nan")}, {"x": 0.79})
    with pytest.raises(MeasurementError):
        bench.settled_start({"x": 0.79}, {"x": -5.0}, {"x": 0.79})


def test_cycle_means_drop_the_ripple():
    t = np.arange(0, 8e-9, 2e-12)
    cycle = 1 / 6e9
    waves = {"v(a)": 0.3 + 0.5 * np.sin(2 * np.pi * t / cycle + 0.3) + 0.1 * np.sin(4 * np.pi * t / cycle),
             "v(b)": np.full_like(t, -0.02)}
    crossings = np.arange(0.05e-9, 8e-9, cycle)
    means = bench.cycle_means(t, waves, ["a", "b"], crossings, 4e-9, 6e-9)
    assert means["a"] == pytest.approx(0.3, abs=1e-4)
    assert means["b"] == pytest.approx(-0.02, abs=1e-9)
    with pytest.raises(MeasurementError):
        bench.cycle_means(t, waves, ["c"], crossings, 4e-9, 6e-9)
    with pytest.raises(MeasurementError):
        bench.cycle_means(t, waves, ["a"], crossings, 4e-9, 4.3e-9)


def test_tune_codes_stay_inside_the_bank():
    assert bench.tune_codes(27) == (27, 27 - bench.TUNE_STEP)
    assert bench.tune_codes(3) == (3, 3 + bench.TUNE_STEP)
    assert bench.tune_codes(63)[1] == 63 - bench.TUNE_STEP


# ------------------------------------------------------------------------------
# Drift of the free run
# ------------------------------------------------------------------------------

def drifting_port(start_hz, change_hz, span=(8e-9, 24e-9), step=2e-12):
    """A port whose frequency moves linearly by change_hz across span."""
    t = np.arange(0, span[1] + 1e-9, step)
    rate = change_hz / (span[1] - span[0])
    phase = 2 * np.pi * (start_hz * t + 0.5 * rate * (t - span[0]) ** 2)
    return t, np.sin(phase + 0.2)


@pytest.mark.parametrize("change", [0.2e6, -0.2e6, 0.0])
def test_free_drift_reads_the_change_and_its_sign(change):
    t, port = drifting_port(6.0007e9 - change / 2, change)
    mean, drift = bench.free_drift(t, port, (8e-9, 24e-9), 24, 32e-9)
    # three whole blocks of 24 cycles, 8 to 20 ns, whose middle runs 3/8 of the change past 8 ns
    assert mean == pytest.approx(6.0007e9 - change / 8, abs=0.005e6)
    # the same rate over twice the span
    assert drift == pytest.approx(2 * change, abs=0.01e6)


def test_free_drift_garbled_input_fails():
    t, port = drifting_port(6.0e9, 0.0)
    with pytest.raises(MeasurementError):
        bench.free_drift(t, port, (24e-9, 8e-9), 24, 32e-9)
    with pytest.raises(MeasurementError):
        bench.free_drift(t, np.zeros_like(port), (8e-9, 24e-9), 24, 32e-9)
    with pytest.raises(MeasurementError):
        bench.free_drift(t, port, (8e-9, 24e-9), 24.5, 32e-9)
    with pytest.raises(MeasurementError):
        bench.free_drift(t, port, (8e-9, 24e-9), 24, 0.0)
    with pytest.raises(MeasurementError):
        bench.free_drift(t, port, (8e-9, 12e-9), 24, 32e-9)
    bad = port.copy()
    bad[5] = np.nan
    with pytest.raises(MeasurementError):
        bench.free_drift(t, bad, (8e-9, 24e-9), 24, 32e-9)


def test_free_drift_drops_a_ripple_at_the_divided_rate():
    # the divider's load moves the ring's phase by 0.5 ps at 250 MHz
    t = np.arange(0, 25e-9, 2e-12)
    port = np.sin(2 * np.pi * 6.0e9 * (t + 0.5e-12 * np.sin(2 * np.pi * 250e6 * t)))
    _, drift = bench.free_drift(t, port, (8e-9, 24e-9), 24, 32e-9)
    assert abs(drift) < 0.005e6


def test_gate_width_through_the_hierarchy():
    cells = CELLS.replace("counter", "freq_counter")
    assert bench.gate_width(cells, "freq_counter", "in") == pytest.approx(12.0)
    assert bench.gate_width(cells, "freq_counter", "q") == pytest.approx(0.0)


def test_gate_width_reads_past_a_dollar_comment():
    cells = CELLS.replace("w=2u l=0.13u", "w=2u l=0.13u $ sized as the 2 um leaf").replace(
        "w=4u l=0.13u", "w=4u l=0.13u    $ 2:1")
    assert bench.gate_width(cells, "leaf", "a") == pytest.approx(6.0)
    assert bench.gate_width(cells, "counter", "in") == pytest.approx(12.0)


# ------------------------------------------------------------------------------
# Start of the lock run
# ------------------------------------------------------------------------------

def test_first_edge_puts_the_pulse_on_a_crossing():
    free = {"origin": 2.51e-9, "half": 1 / 12e9}
    delay = 0.62e-9
    edge = bench.first_edge(free, delay)
    pulse = edge + delay
    count = (pulse - free["origin"]) / free["half"]
    assert count == pytest.approx(round(count), abs=1e-6)
    assert abs(pulse - bench.FIRST_PULSE) <= free["half"] / 2


def test_first_edge_before_its_ramp_fails():
    with pytest.raises(MeasurementError):
        bench.first_edge({"origin": 2.5e-9, "half": 1 / 12e9}, 3.6e-9)


def test_pin_levels_of_a_negative_skew():
    pins = ["f0", "s0", "s1", "s2", "s3", "s4", "inj_en1", "inj_en2"]
    levels = bench.pin_levels(pins, "high", 29, 48, -12, 1)
    assert [levels[f"s{bit}"] for bit in range(5)] == [0, 0, 1, 0, 1]
    assert levels["inj_en1"] == levels["inj_en2"] == 1
    assert (levels["w0"], levels["w1"]) == (1, 0)
    assert [levels[f"f{bit}"] for bit in range(6)] == [0, 0, 0, 0, 1, 1]
    with pytest.raises(SimulationError):
        bench.pin_levels(pins, "high", 29, 48, 16, 1)


# ------------------------------------------------------------------------------
# Preset search
# ------------------------------------------------------------------------------

def synthetic_ring(coarse, fine):
    """Ring whose 1/f^2 is linear in the bank, 6.0 GHz at coarse 31, fine 30."""
    steps = 31 * 45 + 30
    per_step = (1 / 5.85e9 ** 2 - 1 / 6.15e9 ** 2) / (63 * 46)
    x = 1 / 6.0e9 ** 2 + (coarse * 45 + fine - steps) * per_step
    return 1 / math.sqrt(x)


def test_preset_finds_the_band_with_short_runs(monkeypatch, tmp_path):
    calls = []

    def run_point(corner, mode, coarse, fine, folder, stop, settle, steps_per_cycle):
        calls.append((coarse, fine, stop, settle, steps_per_cycle))
        return synthetic_ring(coarse, fine)

    monkeypatch.setattr(bench.qvco, "run_point", run_point)
    coarse, fine, frequency = bench.preset("tt", "high", 6.0e9, tmp_path)
    assert (coarse, fine) == (31, 30)
    assert frequency == pytest.approx(synthetic_ring(31, 32), rel=1e-9)
    assert [call[:2] for call in calls] == [(0, 0), (63, 63), (31, 32)]
    assert {call[2:] for call in calls} == {(bench.PRESET_STOP, bench.PRESET_SETTLE,
                                            bench.STEPS_PER_CYCLE)}


def test_band_search_moves_a_band_off_the_design_slope():
    # coarse steps 20 % wider than the design ratio puts the first guess high
    def ring(coarse, fine):
        return synthetic_ring(0, 0) if (coarse, fine) == (0, 0) else \
            synthetic_ring(0, 0) / math.sqrt(1 + (coarse * 54 + fine) / (63 * 55) * 0.1)

    target = ring(20, 40)
    coarse, fine, _ = bench.band_search(ring, target)
    assert coarse in (20, 21)
    assert abs(coarse * 54 + fine - (20 * 54 + 40)) <= 3


def test_band_search_in_either_direction():
    low, _, _ = bench.band_search(synthetic_ring, synthetic_ring(12, 20))
    high, _, _ = bench.band_search(synthetic_ring, synthetic_ring(50, 20))
    assert (low, high) == (12, 50)


def test_preset_outside_every_band_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(bench.qvco, "run_point",
                        lambda corner, mode, coarse, fine, folder, **_: synthetic_ring(coarse, fine))
    with pytest.raises(bench.qvco.CodeError):
        bench.preset("tt", "high", 7.0e9, tmp_path)


def test_band_search_garbled_frequency_fails():
    with pytest.raises(bench.qvco.CodeError):
        bench.band_search(lambda coarse, fine: float("nan"), 6.0e9)
    with pytest.raises(bench.qvco.CodeError):
        bench.band_search(lambda coarse, fine: 6.0e9 + coarse, 6.0e9)


# ------------------------------------------------------------------------------
# Figure lines
# ------------------------------------------------------------------------------

def test_other_mode_sideband_lands_on_the_other_resonance():
    assert bench.other_mode("high") == -6
    assert bench.other_mode("low") == 6
    assert (24 + bench.other_mode("high")) * REF_HZ == pytest.approx(4.5e9)


def mode_figures(ratio, worst):
    spurs = {k: -60.0 for k in range(1 - ratio, ratio) if k}
    spurs[worst] = -30.0
    return dict(quad=3.0, dips=[1.0, 2.0, 3.0, 4.0], port_quad=-2.5, port_spurs=dict(spurs),
                port_spur=-30.0, port_spur_order=worst, delta_f=0.5, drift=-0.1,
                spurs=dict(spurs), spur=-30.0, spur_order=worst)


def test_figure_lines_name_the_worst_order_and_the_other_mode(capsys):
    high = mode_figures(24, -6)
    high["spurs"][1] = -41.0
    bench.print_figures({"high": high, "low": mode_figures(18, 6)})
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert lines["ref_spur_dbc"] == "-30.00"
    assert lines["ref_spur_order"] == "-6"
    assert lines["ref_spur_first_dbc"] == "-41.00"
    assert lines["ref_spur_other_mode_dbc"] == "-30.00"
    assert lines["spur_port1_limited_low_order"] == "6"
    assert lines["spur_port1_limited_low_other_mode_dbc"] == "-30.00"
    assert lines["quad_ports_high_deg"] == "2.50"


def test_figure_lines_of_a_run_without_its_sidebands_fail():
    high = mode_figures(24, 3)
    del high["port_spurs"]
    with pytest.raises(KeyError):
        bench.print_figures({"high": high})
