# ==============================================================================
# test_start.py  Known answers for the warm-start reference placement
# ==============================================================================

import numpy as np
import pytest

from qclk import start
from qclk.measure import MeasurementError

VDD         = 1.2
REF_PERIOD  = 4e-9
CTL_PERIOD  = 16e-9
RATIO       = 24
STEP        = 0.5e-12
ERROR       = 30e-12


def edge_wave(t, rises, high=1e-9, edge=20e-12):
    """CMOS levels whose 50 % points rise at each of rises, high for high."""
    level = np.zeros_like(t)
    for rise in rises:
        up = np.clip((t - rise) / edge + 0.5, 0.0, 1.0)
        down = np.clip((t - rise - high) / edge + 0.5, 0.0, 1.0)
        level = np.maximum(level, VDD * (up - down))
    return level


class Ring:
    """A free-running ring and divider, a reference and one probe pulse.

    The reference rises every 4 ns from 2 ns, and clk_ctl rises 0.2 ns after
    every fourth falling reference edge. The probe enables injection at 52.5 ns,
    and the pulse comes pulse_delay after the next rising reference edge.
    """

    def __init__(self, half=REF_PERIOD / 48 * (1 - 2e-4), first_crossing=10.013e-9, feed=7,
                 path=137e-12, pulse_delay=331e-12, release=14.1e-9, first_control=8.2e-9,
                 enable=52.5e-9):
        self.half = half
        self.first_crossing = first_crossing
        self.feed = feed
        self.path = path
        self.pulse_delay = pulse_delay
        self.release = release
        self.control = first_control + CTL_PERIOD * np.arange(5)
        self.enable = enable
        self.refs = 2e-9 + REF_PERIOD * np.arange(20)
        self.first_ref = float(self.refs[self.refs > self.enable][0])
        self.stop = self.first_ref + 1e-9
        self.lag = 1.8e-9

    def index(self, crossing):
        return int(round((crossing - self.first_crossing) / self.half))

    def waves(self):
        t = np.arange(0.0, self.stop, STEP)
        difference = 0.4 * np.sin(np.pi * (t - self.first_crossing) / self.half)
        count = int((self.stop - self.first_crossing) / self.half) + 1
        crossings = self.first_crossing + self.half * np.arange(count)
        divided = crossings[(np.arange(count) % 48) == self.feed % 48] + self.path
        centre = self.first_ref + self.pulse_delay
        g1 = 0.48 + 0.6 * np.clip(1 - np.abs(t - centre) / 40e-12, 0, None)
        refs = self.refs[self.refs < self.stop]
        return dict(t=t, ref=edge_wave(t, refs, 2e-9),
                    inj_en=edge_wave(t, [self.enable], 1.0), g1=g1,
                    ref_late=edge_wave(t, refs + self.pulse_delay + self.path, 2e-9),
                    port_p=0.6 + difference / 2, port_n=0.6 - difference / 2,
                    div_clk=edge_wave(t, divided, 2e-9), clk_ctl=edge_wave(t, self.control, 8e-9),
                    por_n=edge_wave(t, [self.release], 1.0))

    def run(self, **changes):
        w = self.waves()
        w.update(changes)
        return start.free_run(w["t"], w["ref"], w["inj_en"], w["g1"], w["ref_late"], w["port_p"],
                              w["port_n"], w["div_clk"], w["clk_ctl"], w["por_n"], VDD)


@pytest.fixture(scope="module")
def nominal():
    return Ring().run()


def check_placement(ring, placement, sign):
    """The placement against the rules it must keep, worked out independently."""
    lag = ring.lag
    centre = placement.first_ref + ring.pulse_delay
    assert placement.crossing - centre == pytest.approx(sign * ERROR, abs=1e-15)
    assert ring.index(placement.crossing) % 48 == ring.feed % 48
    true = ring.first_crossing + ring.index(placement.crossing) * ring.half
    assert placement.crossing == pytest.approx(true, abs=0.1e-12)

    # first clk_ctl edge after the release, and the one before it
    release_edge = placement.first_ref - lag - 2 * CTL_PERIOD
    assert release_edge >= ring.release + start.EDGE_MARGIN - 1e-15
    assert release_edge - CTL_PERIOD <= ring.release - start.EDGE_MARGIN
    steps = (release_edge - placement.shift - ring.control[0]) / CTL_PERIOD
    assert steps == pytest.approx(round(steps), abs=1e-6) and round(steps) >= 0

    # one class period earlier would put that edge too close to the release
    earlier = placement.first_ref - 48 * ring.half
    assert earlier - lag - 2 * CTL_PERIOD < ring.release + start.EDGE_MARGIN


# ------------------------------------------------------------------------------
# Free-running figures
# ------------------------------------------------------------------------------

def test_free_run_delays_and_edges(nominal):
    ring = Ring()
    assert nominal.first_ref == pytest.approx(ring.first_ref, abs=1e-13)
    assert nominal.enable == pytest.approx(ring.enable, abs=1e-13)
    assert nominal.pulse_delay == pytest.approx(ring.pulse_delay, abs=0.5e-12)
    assert nominal.late_delay == pytest.approx(ring.pulse_delay + ring.path, abs=1e-13)
    assert nominal.release == pytest.approx(ring.release, abs=1e-13)
    assert np.allclose(nominal.control, ring.control[:nominal.control.size], atol=1e-13)
    assert nominal.control.size == 3
    assert np.allclose(nominal.references, ring.refs[:nominal.references.size], atol=1e-13)
    assert np.all(nominal.crossings < ring.first_ref + ring.pulse_delay)
    assert np.all(nominal.crossings > start.SETTLE_GUARD)


def test_crossing_indices_count_a_missing_crossing():
    crossings = 1e-9 + 83e-12 * np.arange(40)
    crossings = np.delete(crossings, 17)
    _, index, half = start.crossing_indices(crossings)
    assert half == pytest.approx(83e-12, rel=1e-9)
    assert index[16] == 16 and index[17] == 18 and index[-1] == 39


# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

def test_nominal_placement(nominal):
    ring = Ring()
    placement = start.place(nominal, ERROR, RATIO, REF_PERIOD)
    assert placement.fast
    check_placement(ring, placement, 1)
    assert placement.first_ref < ring.first_ref


@pytest.mark.parametrize("feed", [3, 30])
def test_other_divider_states(feed):
    ring = Ring(feed=feed)
    check_placement(ring, start.place(ring.run(), ERROR, RATIO, REF_PERIOD), 1)


@pytest.mark.parametrize("ppm, sign", [(-300, 1), (300, -1), (-50, 1), (50, -1)])
def test_error_against_the_drift(ppm, sign):
    # A shorter half period is a fast ring, which must start late.
    ring = Ring(half=REF_PERIOD / 48 * (1 + ppm * 1e-6))
    placement = start.place(ring.run(), ERROR, RATIO, REF_PERIOD)
    assert placement.fast is (sign > 0)
    assert placement.error == pytest.approx(sign * ERROR)
    check_placement(ring, placement, sign)


@pytest.mark.parametrize("states", [1, -1, 3])
def test_start_divider_states_off(states):
    # The lock point moves two crossings a state, with every other rule kept.
    ring = Ring()
    placement = start.place(ring.run(), ERROR, RATIO, REF_PERIOD, states=states)
    plain = start.place(ring.run(), ERROR, RATIO, REF_PERIOD)
    check_placement(Ring(feed=ring.feed + 2 * states), placement, 1)
    assert (ring.index(placement.crossing) - ring.index(plain.crossing)) % 48 == (2 * states) % 48


def test_divider_path_one_crossing_longer():
    ring = Ring(path=137e-12 + REF_PERIOD / 48)
    check_placement(ring, start.place(ring.run(), ERROR, RATIO, REF_PERIOD), 1)


@pytest.mark.parametrize("first_control", [4.2e-9, 12.2e-9, 16.2e-9])
def test_every_control_phase(first_control):
    ring = Ring(first_control=first_control)
    check_placement(ring, start.place(ring.run(), ERROR, RATIO, REF_PERIOD), 1)


def test_lowest_shift_is_respected(nominal):
    free = start.place(nominal, ERROR, RATIO, REF_PERIOD)
    bounded = start.place(nominal, ERROR, RATIO, REF_PERIOD, lowest=free.shift + 1e-12)
    assert bounded.shift >= free.shift + 1e-12
    assert bounded.crossing == free.crossing
    assert bounded.shift - free.shift == pytest.approx(CTL_PERIOD, rel=1e-6)


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

def test_no_injected_pulse_fails():
    with pytest.raises(MeasurementError):
        Ring().run(g1=np.full_like(Ring().waves()["t"], 0.48))


def test_never_enabled_fails():
    with pytest.raises(MeasurementError):
        Ring().run(inj_en=np.zeros_like(Ring().waves()["t"]))


def test_nan_in_the_port_fails():
    port = Ring().waves()["port_p"].copy()
    port[30000] = np.nan
    with pytest.raises(MeasurementError):
        Ring().run(port_p=port)


def test_lag_follows_the_reference(nominal):
    # clk_ctl 0.5 ns later against the reference leaves 1.3 ns to the next edge
    later = start.FreeRun(**{**nominal.__dict__, "control": nominal.control + 0.5e-9})
    placement = start.place(later, ERROR, RATIO, REF_PERIOD)
    release_edge = placement.first_ref - 1.3e-9 - 2 * CTL_PERIOD
    steps = (release_edge - placement.shift - later.control[0]) / CTL_PERIOD
    assert steps == pytest.approx(round(steps), abs=1e-6)


def test_clk_ctl_wandering_against_the_reference_fails(nominal):
    control = nominal.control.copy()
    control[1] += 50e-12
    wandering = start.FreeRun(**{**nominal.__dict__, "control": control})
    with pytest.raises(MeasurementError, match="one place"):
        start.place(wandering, ERROR, RATIO, REF_PERIOD)


def test_too_few_crossings_fail(nominal):
    short = start.FreeRun(**{**nominal.__dict__, "crossings": nominal.crossings[:5]})
    with pytest.raises(MeasurementError):
        start.place(short, ERROR, RATIO, REF_PERIOD)


def test_stopped_divider_fails(nominal):
    stopped = start.FreeRun(**{**nominal.__dict__, "divided": np.array([])})
    with pytest.raises(MeasurementError):
        start.place(stopped, ERROR, RATIO, REF_PERIOD)


def test_run_too_short_for_any_crossing_fails(nominal):
    early = nominal.crossings[nominal.crossings < 30e-9]
    short = start.FreeRun(**{**nominal.__dict__, "crossings": early})
    with pytest.raises(MeasurementError, match="no crossing"):
        start.place(short, ERROR, RATIO, REF_PERIOD)


def test_uneven_crossings_fail():
    crossings = 1e-9 + 83e-12 * np.arange(40)
    crossings[20] += 30e-12
    with pytest.raises(MeasurementError):
        start.crossing_indices(crossings)


# ------------------------------------------------------------------------------
# Logic's enable, bbpd balance and placement without logic
# ------------------------------------------------------------------------------

def test_enable_edges_counts_from_the_release(nominal):
    # clk_ctl rises at 24.2 and 40.2 ns between the release at 14.1 ns and 52.5 ns
    assert start.enable_edges(nominal) == 2
    earlier = start.FreeRun(**{**nominal.__dict__, "enable": 30e-9})
    assert start.enable_edges(earlier) == 1


def test_enable_before_any_clk_ctl_edge_fails(nominal):
    early = start.FreeRun(**{**nominal.__dict__, "enable": 20e-9})
    with pytest.raises(MeasurementError):
        start.enable_edges(early)


@pytest.mark.parametrize("edges", [2, 3])
def test_placement_follows_the_enable_edge(edges):
    ring = Ring()
    placement = start.place(ring.run(), ERROR, RATIO, REF_PERIOD, edges=edges)
    release_edge = placement.first_ref - ring.lag - (edges - 1) * CTL_PERIOD
    assert release_edge >= ring.release + start.EDGE_MARGIN - 1e-15
    assert release_edge - CTL_PERIOD <= ring.release - start.EDGE_MARGIN
    steps = (release_edge - placement.shift - ring.control[0]) / CTL_PERIOD
    assert steps == pytest.approx(round(steps), abs=1e-6)


@pytest.mark.parametrize("late", [10e-12, -15e-12])
def test_error_is_placed_from_the_bbpd_balance(late):
    # ref_late later than the divided edge of a crossing on the pulse: the
    # loop settles with the crossing that much after the pulse centre
    ring = Ring()
    waves = ring.waves()
    refs = ring.refs[ring.refs < ring.stop]
    run = ring.run(ref_late=edge_wave(waves["t"], refs + ring.pulse_delay + ring.path + late, 2e-9))
    placement = start.place(run, ERROR, RATIO, REF_PERIOD, from_balance=True)
    centre = placement.first_ref + ring.pulse_delay
    assert placement.balance == pytest.approx(late, abs=0.2e-12)
    assert placement.crossing - centre == pytest.approx(ERROR + late, abs=0.2e-12)
    plain = start.place(run, ERROR, RATIO, REF_PERIOD)
    assert plain.balance == pytest.approx(late, abs=0.2e-12)
    assert plain.crossing - (plain.first_ref + ring.pulse_delay) == pytest.approx(ERROR, abs=0.2e-12)


@pytest.mark.parametrize("error", [12e-12, -12e-12, 0.0])
def test_placement_on_a_crossing(nominal, error):
    ring = Ring()
    placement = start.place_on_crossing(nominal, error, RATIO, REF_PERIOD)
    centre = placement.first_ref + ring.pulse_delay
    assert placement.crossing - centre == pytest.approx(error, abs=0.1e-12)
    true = ring.first_crossing + ring.index(placement.crossing) * ring.half
    assert placement.crossing == pytest.approx(true, abs=0.1e-12)
    assert abs(placement.shift) <= ring.half / 2 + 1e-15
    assert placement.first_ref - ring.first_ref == pytest.approx(placement.shift, abs=1e-15)


def test_probe_that_stops_before_the_release():
    ring = Ring()
    run = ring.run(por_n=np.zeros_like(ring.waves()["t"]))
    assert np.isnan(run.release)
    with pytest.raises(MeasurementError, match="por_n never rises"):
        start.place(run, ERROR, RATIO, REF_PERIOD)
    placement = start.place_on_crossing(run, 0.0, RATIO, REF_PERIOD)
    assert placement.crossing == pytest.approx(placement.first_ref + ring.pulse_delay, abs=0.1e-12)
