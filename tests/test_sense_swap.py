# ==============================================================================
# test_sense_swap.py  Known answers for the bbpd_swap bench figures
# ==============================================================================

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from qclk import sense_swap
from qclk.measure import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
POST = ROOT / "benches" / "bbpd_swap_post.py"
VDD = 1.2
FIRST = 0.48e-9
EDGE = 20e-12
HOLD, SLIDE, WATCH = 16, 4, 48
PERIODS = {"high": 1 / 6.0e9, "low": 1 / 4.5e9}


# ------------------------------------------------------------------------------
# Synthetic runs
# ------------------------------------------------------------------------------

def square(t, rise, period):
    """A 50 % clock with 20 ps edges whose rising crossings sit at rise + n period."""
    phase = np.mod(t - rise + EDGE / 2, period)
    up = np.clip(phase / EDGE, 0, 1)
    down = np.clip((phase - period / 2) / EDGE, 0, 1)
    return VDD * (up - down)


def run_line(mode, order):
    period = PERIODS[mode]
    change = FIRST + (HOLD - 0.25) * period if order == "ahead" else FIRST + (HOLD + 0.25) * period
    return {"change": change, "period": period, "hold": HOLD, "slide": SLIDE, "watch": WATCH}


def waveforms(mode, order, switch=None, start_level=None, order_shown=None, back=None):
    """clk_i, clk_q and q of one run.

    q moves to the new level halfway through the clk_i cycle that starts at
    the switch-th rise after the change (None: it never moves). back makes q
    return to the old level for a moment in that cycle after the switch.
    """
    run = run_line(mode, order)
    period, change = run["period"], run["change"]
    t = np.arange(0, change + (SLIDE + WATCH) * period, period / 40)
    clock_i = square(t, FIRST, period)
    shown = order_shown or order
    lead = period / 4 if shown == "ahead" else -period / 4
    swap_at = change + 2 * period
    clock_q = np.where(t < swap_at, square(t, FIRST - lead, period), square(t, FIRST + lead, period))
    old = 1 if order == "ahead" else 0
    old = old if start_level is None else start_level
    q = np.full_like(t, VDD * old)
    if switch is not None:
        rises = FIRST + period * np.arange(0, 200)
        rises = rises[rises > change]
        moved = t > rises[switch - 1] + period / 2
        q[moved] = VDD * (1 - (1 if order == "ahead" else 0))
        if back is not None:
            dip = (t > rises[back - 1] + period / 2) & (t < rises[back - 1] + 0.7 * period)
            q[dip] = VDD * (1 if order == "ahead" else 0)
    return run, t, clock_i, clock_q, q


def log_text(runs=sense_swap.RUNS, supply=True):
    lines = ["Circuit: bbpd_swap"]
    for mode, order in runs:
        run = run_line(mode, order)
        lines.append(f"bbpd_swap {mode} {order} {run['change']:.6e} {run['period']:.6e} {HOLD} {SLIDE} {WATCH}")
    if supply:
        lines.append(f"bbpd_supply {VDD}")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Figures of one run
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("switch", [3, 6, 40])
def test_cycles_count_the_clk_i_rises_to_the_new_level(switch):
    for mode in ("high", "low"):
        for order in ("ahead", "behind"):
            run, t, clock_i, clock_q, q = waveforms(mode, order, switch=switch)
            assert sense_swap.swap(t, clock_i, clock_q, q, order, run, VDD) == (True, switch)


def test_a_latch_that_stays_has_no_count():
    run, t, clock_i, clock_q, q = waveforms("high", "behind")
    assert sense_swap.swap(t, clock_i, clock_q, q, "behind", run, VDD) == (True, None)


def test_a_return_to_the_old_level_counts_from_the_last_entry():
    run, t, clock_i, clock_q, q = waveforms("low", "ahead", switch=4, back=9)
    assert sense_swap.swap(t, clock_i, clock_q, q, "ahead", run, VDD) == (True, 9)


def test_a_latch_not_at_the_first_level_is_not_held():
    run, t, clock_i, clock_q, q = waveforms("high", "behind", switch=5, start_level=0.5)
    assert sense_swap.swap(t, clock_i, clock_q, q, "behind", run, VDD) == (False, 5)


def test_clocks_in_the_other_order_fail():
    run, t, clock_i, clock_q, q = waveforms("high", "ahead", switch=5, order_shown="behind")
    with pytest.raises(MeasurementError):
        sense_swap.swap(t, clock_i, clock_q, q, "ahead", run, VDD)


def test_clocks_that_never_reverse_fail():
    run, t, clock_i, _, q = waveforms("high", "ahead", switch=5)
    steady = square(t, FIRST - run["period"] / 4, run["period"])
    with pytest.raises(MeasurementError):
        sense_swap.swap(t, clock_i, steady, q, "ahead", run, VDD)


def test_a_short_waveform_fails():
    run, t, clock_i, clock_q, q = waveforms("high", "ahead", switch=5)
    keep = t < run["change"] + 10 * run["period"]
    with pytest.raises(MeasurementError):
        sense_swap.swap(t[keep], clock_i[keep], clock_q[keep], q[keep], "ahead", run, VDD)


# ------------------------------------------------------------------------------
# Log lines
# ------------------------------------------------------------------------------

def test_log_gives_every_run():
    runs, vdd = sense_swap.read_log(log_text())
    assert vdd == VDD
    assert set(runs) == set(sense_swap.RUNS)
    assert runs[("low", "behind")]["period"] == pytest.approx(PERIODS["low"], rel=1e-5)


def test_garbled_missing_and_doubled_lines_fail():
    with pytest.raises(MeasurementError):
        sense_swap.read_log(log_text().replace("bbpd_swap low ahead", "bbpd_swap low sideways"))
    with pytest.raises(MeasurementError):
        sense_swap.read_log(log_text(runs=sense_swap.RUNS[:3]))
    with pytest.raises(MeasurementError):
        sense_swap.read_log(log_text(supply=False))
    with pytest.raises(MeasurementError):
        sense_swap.read_log(log_text(runs=sense_swap.RUNS + [("high", "ahead")]))
    with pytest.raises(MeasurementError):
        sense_swap.read_log(log_text().replace(f" {HOLD} {SLIDE} {WATCH}", f" {HOLD} {SLIDE} nan", 1))


# ------------------------------------------------------------------------------
# Post script
# ------------------------------------------------------------------------------

def write_run(folder, mode, order, **options):
    _, t, clock_i, clock_q, q = waveforms(mode, order, **options)
    table = np.column_stack([t, clock_i, clock_q, q])
    header = "time v(i_pin) v(q_pin) v(sq)"
    np.savetxt(folder / f"swap_{mode}_{order}.txt", table, header=header, comments="", fmt="%.9e")


def run_post(folder):
    result = subprocess.run([sys.executable, str(POST), str(folder)], capture_output=True, text=True)
    values = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return result, values


@pytest.mark.parametrize("switches", [(9, 3, 4, 5), (3, 4, 5, 9)])
def test_post_takes_the_largest_count(tmp_path, switches):
    (tmp_path / "run.log").write_text(log_text())
    for (mode, order), switch in zip(sense_swap.RUNS, switches):
        write_run(tmp_path, mode, order, switch=switch)
    result, values = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert values["sense_swap_errors"] == 0
    assert values["sense_swap_cycles"] == 9
    assert values["swap_high_behind_to_ahead_cycles"] == switches[1]


def test_post_counts_a_miss_and_leaves_the_count_out(tmp_path):
    (tmp_path / "run.log").write_text(log_text())
    for mode, order in sense_swap.RUNS:
        switch = None if (mode, order) == ("high", "behind") else 4
        write_run(tmp_path, mode, order, switch=switch)
    result, values = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert values["sense_swap_errors"] == 1
    assert values["swap_high_behind_to_ahead_reached"] == 0
    assert "sense_swap_cycles" not in values


def test_post_fails_without_a_waveform_or_a_log(tmp_path):
    result, _ = run_post(tmp_path)
    assert result.returncode != 0
    (tmp_path / "run.log").write_text(log_text())
    for mode, order in sense_swap.RUNS[:3]:
        write_run(tmp_path, mode, order, switch=4)
    result, _ = run_post(tmp_path)
    assert result.returncode != 0
