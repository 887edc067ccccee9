# ==============================================================================
# test_lock.py  Known answers for the lock measurements
# ==============================================================================

import numpy as np
import pytest

from qclk import lock
from qclk.measure import MeasurementError

VDD         = 1.2
REF_PERIOD  = 4e-9
RING_PERIOD = REF_PERIOD / 24
FIRST_REF   = 3e-9
ENABLE      = 2e-9
STEP        = 1e-12


# ------------------------------------------------------------------------------
# Synthetic waveforms
# ------------------------------------------------------------------------------

def clock(t, rises, sharpness=4.0):
    """A CMOS clock whose rising crossings of vdd/2 fall exactly on rises."""
    phase = np.interp(t, rises, np.arange(len(rises)))
    return VDD * np.clip(0.5 + sharpness * np.sin(2 * np.pi * phase), 0.0, 1.0)


class Run:
    """A locked high-mode run: I at 20 ps after each reference edge, Q 90 deg behind."""

    def __init__(self, stop=110e-9, offset=20e-12, edges_per_period=24):
        self.t = np.arange(0.0, stop, STEP)
        self.ref_rises = FIRST_REF + REF_PERIOD * np.arange(-1, stop / REF_PERIOD + 2)
        self.ring_period = REF_PERIOD / edges_per_period
        count = int(stop / self.ring_period) + 4
        self.i_rises = FIRST_REF + offset + self.ring_period * np.arange(-2 * edges_per_period, count)
        self.q_shift = self.ring_period / 4
        self.fine = np.full(self.t.shape, 31)
        self.current = np.full(self.t.shape, 20e-3)

    def nearest_i(self, ref_index):
        ref = self.ref_rises[ref_index]
        return int(np.argmin(np.abs(self.i_rises - ref)))

    def waveforms(self):
        bits = [np.where((self.fine >> k) & 1, VDD, 0.0) for k in range(6)]
        return dict(t=self.t, ref=clock(self.t, self.ref_rises, 1.0), clk_i=clock(self.t, self.i_rises),
                    clk_q=clock(self.t, self.i_rises + self.q_shift), fine_bits=bits)

    def parts(self, mode_high=True):
        w = self.waveforms()
        return lock.lock_parts(w["t"], w["ref"], w["clk_i"], w["clk_q"], w["fine_bits"], VDD, ENABLE,
                               mode_high=mode_high)


def window_ref_indices(run):
    """Indices of reference rises that start the last 20 periods of a run."""
    inside = np.nonzero((run.ref_rises >= ENABLE) & (run.ref_rises <= run.t[-1]))[0]
    return inside[-21:-1]


# ------------------------------------------------------------------------------
# Lock decision
# ------------------------------------------------------------------------------

def test_clean_lock():
    parts = Run().parts()
    assert parts.locked == 1
    assert parts.failures() == []
    assert list(parts.edge_counts) == [24] * 20
    assert parts.wander_ps < 0.05
    assert parts.lead_deg == pytest.approx(90.0, abs=0.2)
    assert parts.code_span == 0


def test_low_mode_counts_eighteen():
    run = Run(edges_per_period=18)
    assert run.parts(mode_high=False).locked == 1
    parts = run.parts(mode_high=True)
    assert parts.locked == 0 and not parts.counts_ok


@pytest.mark.parametrize("where", [2, 17])
def test_missing_edge_in_one_period(where):
    run = Run()
    start = run.nearest_i(window_ref_indices(run)[where])
    run.i_rises = np.delete(run.i_rises, start + 12)
    parts = run.parts()
    assert parts.locked == 0
    assert not parts.counts_ok and parts.lead_ok
    assert sorted(parts.edge_counts)[:2] == [23, 24]
    assert list(parts.edge_counts).count(23) == 1


@pytest.mark.parametrize("where", [2, 17])
def test_extra_edge_in_one_period(where):
    run = Run()
    start = run.nearest_i(window_ref_indices(run)[where])
    extra = run.i_rises[start + 12] + run.ring_period / 2
    run.i_rises = np.sort(np.append(run.i_rises, extra))
    parts = run.parts()
    assert parts.locked == 0
    assert not parts.counts_ok
    assert list(parts.edge_counts).count(25) == 1


@pytest.mark.parametrize("where", [1, 18])
@pytest.mark.parametrize("shift", [5e-12, -5e-12])
def test_edge_wandering_five_ps(where, shift):
    run = Run()
    run.i_rises[run.nearest_i(window_ref_indices(run)[where])] += shift
    parts = run.parts()
    assert parts.locked == 0
    assert parts.counts_ok and parts.lead_ok and parts.code_ok
    assert parts.wander_ps == pytest.approx(4.75, abs=0.05)


@pytest.mark.parametrize("shift, ok", [(2.8e-12, True), (3.5e-12, False), (-2.8e-12, True), (-3.5e-12, False)])
def test_wander_limit_is_three_ps(shift, ok):
    run = Run()
    run.i_rises[run.nearest_i(window_ref_indices(run)[10])] += shift
    assert run.parts().wander_ok is ok


def test_edge_half_a_period_from_the_reference_is_not_split():
    run = Run(offset=RING_PERIOD / 2)
    for k, index in enumerate(window_ref_indices(run)):
        run.i_rises[run.nearest_i(index)] += 0.5e-12 if k % 2 else -0.5e-12
    parts = run.parts()
    assert parts.wander_ok and parts.wander_ps < 0.6


def test_q_leading_i_fails():
    run = Run()
    run.q_shift = -RING_PERIOD / 4
    parts = run.parts()
    assert parts.locked == 0
    assert parts.lead_deg == pytest.approx(-90.0, abs=0.2)
    assert parts.counts_ok and parts.wander_ok and parts.code_ok


@pytest.mark.parametrize("degrees, ok", [(105, True), (75, True), (115, False), (65, False)])
def test_lead_limits(degrees, ok):
    run = Run()
    run.q_shift = RING_PERIOD * degrees / 360
    assert run.parts().lead_ok is ok


@pytest.mark.parametrize("codes, ok", [((31, 34), False), ((31, 28), False), ((31, 33), True), ((31, 29), True)])
def test_fine_code_span(codes, ok):
    run = Run()
    run.fine[run.t > 40e-9] = codes[1]
    parts = run.parts()
    assert parts.code_ok is ok
    assert parts.code_span == abs(codes[1] - codes[0])
    assert parts.locked == int(ok)


def test_fine_code_before_enable_is_not_counted():
    run = Run()
    late_enable = 10e-9
    run.fine[run.t < late_enable] = 20
    w = run.waveforms()
    parts = lock.lock_parts(w["t"], w["ref"], w["clk_i"], w["clk_q"], w["fine_bits"], VDD, late_enable)
    assert parts.code_span == 0
    assert run.parts().code_span == 11


def test_code_reads_bit_zero_as_least_significant():
    t = np.linspace(0, 1e-9, 11)
    bits = [np.full(t.shape, VDD), np.zeros(t.shape), np.full(t.shape, VDD)]
    assert list(lock.code_at(t, bits, VDD, [0.5e-9])) == [5]


# ------------------------------------------------------------------------------
# Settling and start error
# ------------------------------------------------------------------------------

def settling_run(start_error, tau=15e-9, stop=200e-9, offset=20e-12):
    run = Run(stop=stop, offset=offset)
    late = np.maximum(run.i_rises - FIRST_REF, 0.0)
    run.i_rises = run.i_rises + start_error * np.exp(-late / tau) * (run.i_rises >= FIRST_REF - RING_PERIOD)
    return run


@pytest.mark.parametrize("start_error", [40e-12, -40e-12])
def test_settling_time_of_an_exponential(start_error):
    run = settling_run(start_error)
    w = run.waveforms()
    # |40 ps| exp(-t / 15 ns) reaches 3 ps after 38.9 ns, so the reference
    # edge at 43 ns is the first one inside, 41 ns after enable.
    assert lock.settle_ns(w["t"], w["ref"], w["clk_i"], VDD, ENABLE) == pytest.approx(41.0, abs=1e-6)


@pytest.mark.parametrize("start_error", [40e-12, -40e-12])
def test_start_error_keeps_its_sign(start_error):
    run = settling_run(start_error)
    w = run.waveforms()
    error = lock.phase_error_ps(w["t"], w["ref"], w["clk_i"], VDD, ENABLE)
    assert error == pytest.approx(start_error * 1e12, abs=0.2)


def test_start_error_wraps_around_the_ring_period():
    run = settling_run(30e-12, offset=70e-12)
    w = run.waveforms()
    assert lock.phase_error_ps(w["t"], w["ref"], w["clk_i"], VDD, ENABLE) == pytest.approx(30.0, abs=0.2)


def test_settled_run_settles_at_the_first_injection():
    w = Run().waveforms()
    assert lock.settle_ns(w["t"], w["ref"], w["clk_i"], VDD, ENABLE) == pytest.approx(1.0, abs=1e-6)
    assert lock.phase_error_ps(w["t"], w["ref"], w["clk_i"], VDD, ENABLE) == pytest.approx(0.0, abs=0.05)


def test_run_that_never_settles_fails():
    run = Run(stop=110e-9)
    run.i_rises[run.nearest_i(window_ref_indices(run)[-1] + 1)] += 6e-12
    w = run.waveforms()
    with pytest.raises(MeasurementError):
        lock.settle_ns(w["t"], w["ref"], w["clk_i"], VDD, ENABLE)


# ------------------------------------------------------------------------------
# Power
# ------------------------------------------------------------------------------

def test_power_over_the_last_twenty_periods():
    run = Run()
    window_start = run.ref_rises[window_ref_indices(run)[0]]
    run.current = np.where(run.t < window_start, 50e-3, 20e-3)
    run.current = run.current + 5e-3 * np.sin(2 * np.pi * 6e9 * run.t)
    w = run.waveforms()
    assert lock.power_mw(w["t"], w["ref"], run.current, VDD, ENABLE) == pytest.approx(24.0, rel=2e-3)


def test_power_keeps_the_sign_of_the_current():
    run = Run()
    w = run.waveforms()
    assert lock.power_mw(w["t"], w["ref"], -run.current, VDD, ENABLE) == pytest.approx(-24.0, rel=1e-6)


LINES = [("core", r"xcore"), ("buffers", r"xtb\d")]


def test_power_lines_over_the_window():
    t = np.linspace(0.0, 10e-9, 1001)
    inside = (t >= 2e-9) & (t <= 8e-9)
    currents = {"xcore": np.where(inside, 5e-3, 40e-3),
                "xtb1": np.full_like(t, 1e-3), "xtb2": np.full_like(t, 0.5e-3)}
    lines = lock.power_lines(t, currents, LINES, VDD, (2e-9, 8e-9))
    assert lines["core"] == pytest.approx(6.0, rel=1e-2)
    assert lines["buffers"] == pytest.approx(1.8, rel=1e-6)


@pytest.mark.parametrize("currents, match", [({"xcore": 1e-3, "xtb1": 1e-3, "xspare": 1e-3}, "xspare"),
                                             ({"xcore": 1e-3}, "buffers")])
def test_power_lines_need_one_line_a_sense_and_a_sense_a_line(currents, match):
    t = np.linspace(0.0, 10e-9, 101)
    waves = {path: np.full_like(t, value) for path, value in currents.items()}
    with pytest.raises(MeasurementError, match=match):
        lock.power_lines(t, waves, LINES, VDD, (2e-9, 8e-9))


def test_power_lines_of_a_garbled_current_fail():
    t = np.linspace(0.0, 10e-9, 101)
    waves = {"xcore": np.full_like(t, np.nan), "xtb1": np.full_like(t, 1e-3)}
    with pytest.raises(MeasurementError):
        lock.power_lines(t, waves, LINES, VDD, (2e-9, 8e-9))


# ------------------------------------------------------------------------------
# Cycle counts
# ------------------------------------------------------------------------------

def stepped_marks(offset):
    """Reference edges that move 20 ps later at edge 2, and ring edges offset from them.

    The ring follows the step by 2 ps a period, so its edge near each mark
    crosses the mark after the step.
    """
    marks = FIRST_REF + REF_PERIOD * np.arange(11)
    marks[2:] += 20e-12
    follow = np.concatenate((np.zeros(2), 2e-12 * np.arange(1, 10)))
    edges = np.concatenate([mark - follow[k] + offset + RING_PERIOD * np.arange(24)
                            for k, mark in enumerate(marks[:-1] - np.r_[0, 0, [20e-12] * 8])])
    edges = np.concatenate((edges, marks[-1] + offset + RING_PERIOD * np.arange(3)))
    return np.sort(edges), marks


@pytest.mark.parametrize("offset", [5e-12, -5e-12, 60e-12, -RING_PERIOD / 2 + 1e-12])
def test_cycle_counts_hold_through_a_step_across_an_edge(offset):
    edges, marks = stepped_marks(offset)
    assert np.all(lock.cycle_counts(edges, marks, RING_PERIOD) == 24)


def test_plain_counts_split_an_edge_at_a_mark():
    # the artefact that cycle_counts removes
    from qclk import measure
    edges, marks = stepped_marks(5e-12)
    counts = measure.edges_per_interval(edges, marks)
    assert counts.max() == 25 and counts.min() == 23


@pytest.mark.parametrize("change, count", [("drop", 23), ("add", 25)])
def test_cycle_counts_see_a_lost_or_gained_cycle(change, count):
    edges, marks = stepped_marks(5e-12)
    middle = marks[4] + REF_PERIOD / 2
    if change == "drop":
        edges = np.delete(edges, np.argmin(np.abs(edges - middle)))
    else:
        edges = np.sort(np.append(edges, middle + RING_PERIOD / 2))
    counts = lock.cycle_counts(edges, marks, RING_PERIOD)
    assert counts[4] == count and np.all(np.delete(counts, 4) == 24)


def test_cycle_counts_of_garbled_input_fail():
    edges, marks = stepped_marks(5e-12)
    with pytest.raises(MeasurementError):
        lock.cycle_counts(edges, marks, 0.0)
    with pytest.raises(MeasurementError):
        lock.cycle_counts(edges, marks[::-1], RING_PERIOD)
    with pytest.raises(MeasurementError):
        lock.cycle_counts(np.array([]), marks, RING_PERIOD)


# ------------------------------------------------------------------------------
# Detector decisions
# ------------------------------------------------------------------------------

def test_decision_share_reads_at_the_sample_edges():
    t = np.arange(0.0, 40e-9, STEP)
    rises = 2e-9 + REF_PERIOD * np.arange(-1, 11)
    sample = clock(t, rises, 1.0)
    # high before 14 ns, so at the sample edges of 2, 6 and 10 ns of the ten
    q = np.where(t < 14e-9, VDD, 0.0)
    assert lock.decision_share(t, q, sample, VDD, 0.0, 40e-9) == pytest.approx(3 / 10)
    assert lock.decision_share(t, q, sample, VDD, 5e-9, 40e-9) == pytest.approx(2 / 9)
    assert lock.decision_share(t, VDD - q, sample, VDD, 5e-9, 40e-9) == pytest.approx(7 / 9)
    with pytest.raises(MeasurementError):
        lock.decision_share(t, q, sample, VDD, 36.5e-9, 37e-9)


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

def test_missing_vector_fails():
    raw = {"time": np.arange(5.0), "v(clk_i)": np.zeros(5)}
    with pytest.raises(MeasurementError, match="v\\(clk_q\\)"):
        lock.vectors(raw, ["v(clk_i)", "v(clk_q)"])


def test_vector_of_wrong_length_fails():
    raw = {"time": np.arange(5.0), "v(clk_i)": np.zeros(4)}
    with pytest.raises(MeasurementError):
        lock.vectors(raw, ["v(clk_i)"])


def test_empty_waveform_fails():
    empty = np.array([])
    with pytest.raises(MeasurementError):
        lock.lock_parts(empty, empty, empty, empty, [empty] * 6, VDD, 0.0)
    with pytest.raises(MeasurementError):
        lock.power_mw(empty, empty, empty, VDD, 0.0)


@pytest.mark.parametrize("name", ["ref", "clk_i", "clk_q"])
def test_nan_in_a_waveform_fails(name):
    w = Run().waveforms()
    w[name] = w[name].copy()
    w[name][5000] = np.nan
    with pytest.raises(MeasurementError):
        lock.lock_parts(w["t"], w["ref"], w["clk_i"], w["clk_q"], w["fine_bits"], VDD, ENABLE)


def test_nan_in_a_code_bit_fails():
    w = Run().waveforms()
    w["fine_bits"][3] = w["fine_bits"][3].copy()
    w["fine_bits"][3][100] = np.nan
    with pytest.raises(MeasurementError):
        lock.lock_parts(w["t"], w["ref"], w["clk_i"], w["clk_q"], w["fine_bits"], VDD, ENABLE)


def test_nan_in_the_supply_current_fails():
    run = Run()
    run.current[200] = np.nan
    w = run.waveforms()
    with pytest.raises(MeasurementError):
        lock.power_mw(w["t"], w["ref"], run.current, VDD, ENABLE)


def test_too_few_periods_fail():
    w = Run(stop=75e-9).waveforms()
    with pytest.raises(MeasurementError, match="20 needed"):
        lock.lock_parts(w["t"], w["ref"], w["clk_i"], w["clk_q"], w["fine_bits"], VDD, ENABLE)
    with pytest.raises(MeasurementError):
        lock.settle_ns(w["t"], w["ref"], w["clk_i"], VDD, ENABLE)
    with pytest.raises(MeasurementError):
        lock.power_mw(w["t"], w["ref"], np.ones_like(w["t"]), VDD, ENABLE)


def test_enable_outside_the_run_fails():
    w = Run().waveforms()
    with pytest.raises(MeasurementError):
        lock.settle_ns(w["t"], w["ref"], w["clk_i"], VDD, 1e-6)


def test_stopped_clock_fails():
    w = Run().waveforms()
    with pytest.raises(MeasurementError):
        lock.lock_parts(w["t"], w["ref"], np.zeros_like(w["t"]), w["clk_q"], w["fine_bits"], VDD, ENABLE)


def test_enable_time_from_inj_en():
    t = np.linspace(0, 10e-9, 1001)
    inj_en = np.where(t > 4e-9, VDD, 0.0)
    assert lock.enable_time(t, inj_en, VDD) == pytest.approx(4e-9, abs=1e-11)
    with pytest.raises(MeasurementError):
        lock.enable_time(t, np.zeros_like(t), VDD)


# ------------------------------------------------------------------------------
# Loop bench
# ------------------------------------------------------------------------------

def load_bench():
    import importlib.util
    from pathlib import Path
    path = Path(__file__).resolve().parent.parent / "benches/loop.py"
    spec = importlib.util.spec_from_file_location("loop_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def write_raw(path, vectors):
    names = list(vectors)
    header = ["Title: synthetic", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(vectors['time'])}", "Variables:"]
    header += [f"\t{k}\t{name}\t{'time' if name == 'time' else 'voltage'}" for k, name in enumerate(names)]
    header.append("Binary:")
    table = np.column_stack([vectors[name] for name in names]).astype("<f8")
    path.write_bytes(("\n".join(header) + "\n").encode() + table.tobytes())


def bench_vectors(run):
    w = run.waveforms()
    vectors = {"time": w["t"], "v(ref_in)": w["ref"], "v(clk_i)": w["clk_i"], "v(clk_q)": w["clk_q"],
               f"v({load_bench().ENABLES[0]})": np.where(w["t"] > ENABLE, VDD, 0.0)}
    for k in range(6):
        vectors[f"v(f{k})"] = w["fine_bits"][k]
        vectors[f"v(c{k})"] = np.full(w["t"].shape, VDD if (32 >> k) & 1 else 0.0)
    # ngspice reports the current into the positive terminal of the supply
    vectors["i(vdd)"] = -run.current
    return vectors


def test_bench_figures_from_a_raw_file(tmp_path):
    bench = load_bench()
    write_raw(tmp_path / bench.RAW, bench_vectors(Run()))
    figures, failure, _ = bench.measure(tmp_path, bench.Deck("", VDD, True))
    assert failure is None
    assert figures["locked"] == 1
    assert figures["power_mw"] == pytest.approx(24.0, rel=1e-3)
    assert figures["coarse"] == 32 and figures["fine"] == 31
    assert figures["settle_ns"] == pytest.approx(1.0, abs=2e-3)
    assert figures["phase_error_ps"] == pytest.approx(0.0, abs=0.05)


def test_bench_power_lines_add_to_the_total(tmp_path):
    bench = load_bench()
    vectors = bench_vectors(Run())
    paths = bench.sense_paths()
    share = np.arange(1, len(paths) + 1) / np.sum(np.arange(1, len(paths) + 1))
    for path, part in zip(paths, share):
        name = "i(vsense_drivers)" if path == "drivers" else bench.sense_vector(path)
        vectors[name] = -vectors["i(vdd)"] * part
    write_raw(tmp_path / bench.RAW, vectors)
    figures, failure, _ = bench.measure(tmp_path, bench.Deck("", VDD, True))
    assert failure is None
    assert figures["power_lines_mw"] == pytest.approx(24.0, rel=1e-3)
    assert abs(figures["power_unsensed_mw"]) < 1e-6
    assert figures["power_bias_mw"] == pytest.approx(24.0 * share[paths.index("xbias")], rel=1e-3)
    assert figures["power_margin_mw"] == pytest.approx(bench.power_limit() - 24.0, rel=1e-3)


def test_bench_fails_on_a_missing_vector(tmp_path):
    bench = load_bench()
    vectors = bench_vectors(Run())
    del vectors["v(clk_q)"]
    write_raw(tmp_path / bench.RAW, vectors)
    with pytest.raises(MeasurementError, match="clk_q"):
        bench.measure(tmp_path, bench.Deck("", VDD, True))


@pytest.mark.parametrize("error, ok", [(22.5, True), (-25.0, True), (20.0, True),
                                       (19.9, False), (-6.1, False), (6.1, False)])
def test_start_error_of_at_least_twenty_ps(error, ok):
    assert lock.start_error_ok(error) is ok


@pytest.mark.parametrize("error", [float("nan"), "twenty"])
def test_garbled_start_error_fails(error):
    with pytest.raises((MeasurementError, ValueError)):
        lock.start_error_ok(error)


# ------------------------------------------------------------------------------
# Reference steps
# ------------------------------------------------------------------------------

class Steps:
    """Reference steps of +20 ps at edge 4 and back at edge 8, corrected by 40 % a period."""

    def __init__(self, step=20e-12, keep=0.6, level=15e-12, stop=52e-9):
        count = int((stop - FIRST_REF) / REF_PERIOD) + 1
        moved = np.zeros(count)
        moved[4:] += step
        moved[8:] -= step
        self.refs = FIRST_REF + REF_PERIOD * np.arange(count) + moved
        self.offsets = np.full(count, level)
        error = 0.0
        for k in range(count):
            if k in (4, 8):
                error -= moved[k] - moved[k - 1]
            self.offsets[k] = level + error
            error *= keep
        self.t = np.arange(0.0, stop, 0.5e-12)

    def waves(self):
        i_rises = np.concatenate([ref + offset + RING_PERIOD * np.arange(24)
                                  for ref, offset in zip(self.refs, self.offsets)])
        i_rises = np.concatenate((self.refs[0] + self.offsets[0] - RING_PERIOD * np.arange(48, 0, -1),
                                  i_rises))
        refs = np.concatenate(([self.refs[0] - REF_PERIOD], self.refs))
        return clock(self.t, refs, 1.0), clock(self.t, i_rises)


def test_step_track_follows_each_edge():
    steps = Steps()
    ref, clk_i = steps.waves()
    after, track, period = lock.step_track(steps.t, ref, clk_i, VDD, ENABLE)
    assert after.size >= 12
    assert np.allclose(after[:12], steps.refs[:12], atol=0.05e-12)
    assert period == pytest.approx(RING_PERIOD, rel=1e-3)
    assert np.allclose(track[:12], steps.offsets[:12], atol=0.05e-12)


@pytest.mark.parametrize("size", [20e-12, -20e-12])
def test_step_checks_see_both_signs(size):
    steps = Steps(step=size)
    ref, clk_i = steps.waves()
    _, track, _ = lock.step_track(steps.t, ref, clk_i, VDD, ENABLE)
    first, second = lock.step_checks(track, [4, 8], 10e-12)
    assert first.placed == pytest.approx(-size, abs=0.05e-12)
    assert first.correction == pytest.approx(0.4 * size, abs=0.05e-12)
    assert second.placed == pytest.approx(size * (1 + 0.6 ** 3 - 0.6 ** 4), abs=0.05e-12)
    assert first.right_sign and second.right_sign
    assert np.sign(first.placed) == -np.sign(second.placed)
    assert first.failure() is None and second.failure() is None


def test_correction_of_the_wrong_sign_fails():
    track = np.array([0.0, 0.0, -20e-12, -25e-12, -27e-12])
    (check,) = lock.step_checks(track, [2], 10e-12)
    assert not check.right_sign
    assert "moved the edge -5.0 ps" in check.failure()


def test_step_that_places_too_little_fails():
    track = np.array([0.0, 0.0, -4e-12, -2e-12, -1e-12])
    (check,) = lock.step_checks(track, [2], 10e-12)
    assert not check.placed_ok and not check.right_sign
    assert "under 10.0 ps" in check.failure()


@pytest.mark.parametrize("steps", [[0], [4]])
def test_step_outside_the_track_fails(steps):
    with pytest.raises(MeasurementError):
        lock.step_checks(np.zeros(5), steps, 10e-12)


def test_garbled_track_fails():
    track = np.array([0.0, 0.0, np.nan, -12e-12, -7e-12])
    with pytest.raises(MeasurementError):
        lock.step_checks(track, [2], 10e-12)
    with pytest.raises(MeasurementError):
        lock.step_checks(np.zeros(5), [], 10e-12)
