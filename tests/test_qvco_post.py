# ==============================================================================
# test_qvco_post.py  Known answers for the QVCO bench figures
# ==============================================================================

import importlib.util
import math
import re
from pathlib import Path

import numpy as np
import pytest

from qclk.measure import MeasurementError

SPEC = importlib.util.spec_from_file_location(
    "qvco_post", Path(__file__).resolve().parent.parent / "benches" / "qvco_post.py")
post = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(post)


# port phases against port 1 in degrees, port 3 lagging
PHASES = {"high": (0.0, -111.8, -90.0, 158.2), "low": (0.0, 54.6, -90.0, -35.4)}


def ring(wanted_hz, unwanted_hz, ratio_db, swing=0.6, stop=5e-9, mode=None):
    mode = mode or ("high" if wanted_hz > unwanted_hz else "low")
    t = np.linspace(0.0, stop, int(stop * 200e9) + 1)
    waves = {"time": t}
    for port in range(1, 5):
        shift = np.radians(PHASES[mode][port - 1])
        half = 0.5 * (swing * np.sin(2 * np.pi * wanted_hz * t + shift)
                      + swing * 10 ** (ratio_db / 20) * np.sin(2 * np.pi * unwanted_hz * t + port))
        waves[f"v(p{port}p)"] = 0.6 + half
        waves[f"v(p{port}n)"] = 0.6 - half
    return waves


@pytest.mark.parametrize("mode, wanted, unwanted", [("high", 6.0e9, 4.5e9), ("low", 4.5e9, 6.0e9)])
def test_start_figures_known_answer_in_both_modes(mode, wanted, unwanted):
    frequency, level, quadrature = post.start_figures(ring(wanted, unwanted, -45), mode)
    assert frequency == pytest.approx(wanted, rel=1e-4)
    assert level == pytest.approx(-45, abs=0.5)
    assert quadrature == pytest.approx(0.0, abs=0.2)


def test_start_figures_take_the_worst_port():
    waves = ring(6.0e9, 4.5e9, -60)
    extra = 0.5 * 0.6 * 10 ** (-30 / 20) * np.sin(2 * np.pi * 4.5e9 * waves["time"])
    waves["v(p3p)"] = waves["v(p3p)"] + extra
    waves["v(p3n)"] = waves["v(p3n)"] - extra
    assert post.start_figures(waves, "high")[1] == pytest.approx(-30, abs=0.7)


@pytest.mark.parametrize("mode, running", [("high", 4.5e9), ("low", 6.0e9)])
def test_ring_left_in_the_unwanted_mode_fails(mode, running):
    other = running * (4 / 3 if mode == "high" else 3 / 4)
    wrong = "low" if mode == "high" else "high"
    frequency, level, _ = post.start_figures(ring(running, other, -20, mode=wrong), mode)
    assert frequency == pytest.approx(running, rel=2e-3)
    assert level == pytest.approx(20, abs=0.5)


def test_dead_port_fails():
    waves = ring(6.0e9, 4.5e9, -60)
    waves["v(p4p)"] = np.full_like(waves["time"], 0.6)
    waves["v(p4n)"] = np.full_like(waves["time"], 0.6)
    with pytest.raises(MeasurementError):
        post.start_figures(waves, "high")


def test_missing_port_fails(tmp_path):
    with pytest.raises(Exception):
        post.start_run(tmp_path, "start_high_unwanted_c0.raw", "high")


def chirp(frequencies, edges, stop):
    """Port 1 running at frequencies[k] from edges[k] on."""
    t = np.linspace(0.0, stop, int(stop * 400e9) + 1)
    rate = np.select([t >= edge for edge in reversed(edges)], list(reversed(frequencies)))
    phase = 2 * np.pi * np.concatenate([[0.0], np.cumsum(0.5 * (rate[1:] + rate[:-1]) * np.diff(t))])
    half = 0.3 * np.sin(phase)
    return {"time": t, "v(p1p)": 0.6 + half, "v(p1n)": 0.6 - half}


@pytest.mark.parametrize("gap", [0.25, -0.10])
def test_carry_figures_known_answer(gap):
    # band c: 6.000 GHz at fine 0, 5.970 GHz at fine 63; band c + 1 starts inside or below it
    upper_first, upper_last = 6.000e9, 5.970e9
    lower_first = upper_last + gap * (upper_first - upper_last)
    first = chirp([upper_last, upper_first], [0.0, post.FINE_STEP], 8e-9)
    second = chirp([lower_first], [0.0], 4e-9)
    share, fine_ppm, per_coarse, top = post.carry_figures(first, second)
    assert share == pytest.approx(gap, abs=0.01)
    assert fine_ppm == pytest.approx(1e6 * 0.030 / 6.0 / 63, rel=0.01)
    assert per_coarse == pytest.approx(0.030 / (upper_first - lower_first) * 1e9, rel=0.01)
    assert top == pytest.approx(upper_first, rel=1e-5)


def test_carry_figures_fail_when_the_fine_code_raises_the_band():
    first = chirp([6.000e9, 5.970e9], [0.0, post.FINE_STEP], 8e-9)
    second = chirp([5.98e9], [0.0], 4e-9)
    with pytest.raises(MeasurementError):
        post.carry_figures(first, second)


@pytest.mark.parametrize("frequency, mode", [(5.1e9, "low"), (4.9e9, "high")])
def test_mode_comes_from_the_port_phases_not_the_frequency(frequency, mode):
    waves = ring(frequency, frequency * 1.3, -80, mode=mode)
    assert post.running_mode(waves, 2e-9) == mode


def test_port_quadrature_reads_a_shifted_port_3():
    waves = ring(6.0e9, 4.5e9, -80)
    half = 0.3 * np.sin(2 * np.pi * 6.0e9 * waves["time"] - np.radians(75.0))
    waves["v(p3p)"] = 0.6 + half
    waves["v(p3n)"] = 0.6 - half
    assert post.port_quadrature(waves, 2e-9) == pytest.approx(15.0, abs=0.3)


def test_a_ring_in_neither_pattern_reads_as_unwanted():
    waves = ring(5.38e9, 7.0e9, -80, mode="low")
    for port, phase in [(2, 0.0), (3, -6.0), (4, 174.0)]:
        half = 0.3 * np.sin(2 * np.pi * 5.38e9 * waves["time"] + np.radians(phase))
        waves[f"v(p{port}p)"] = 0.6 + half
        waves[f"v(p{port}n)"] = 0.6 - half
    assert post.running_mode(waves, 2e-9) is None
    assert post.start_figures(waves, "low")[1] == 0.0


@pytest.mark.parametrize("broken", ["high", "low"])
def test_uneven_carries_leave_out_the_overlap_alone(monkeypatch, capsys, tmp_path, broken):
    def carries(folder, mode):
        if mode == broken:
            raise MeasurementError("crossings are not evenly spaced")
        return [(1, 0.25, 100.0, 1.4, 6.8e9)]
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    monkeypatch.setattr(post, "start_run", lambda folder, name, mode: (6.0e9, -3.0, 0.5))
    monkeypatch.setattr(post, "carry_overlaps", carries)
    monkeypatch.setattr(post, "stress", lambda folder: ((1.30, "xm1 in run"), 4))
    post.main()
    out, err = capsys.readouterr()
    assert "unwanted_db = -3.00" in out and "stress_v = 1.3000" in out
    assert "overlap_pct" not in out
    assert f"{broken} mode carries: crossings are not evenly spaced" in err

    monkeypatch.setattr(post, "carry_overlaps", lambda folder, mode: [(1, 0.25, 100.0, 1.4, 6.8e9)])
    post.main()
    assert "overlap_pct = 25.00" in capsys.readouterr().out


# ------------------------------------------------------------------------------
# Band ends only from a ring in its own mode
# ------------------------------------------------------------------------------

CASES = Path(__file__).resolve().parent / "cases"

RECORDS_SPEC = importlib.util.spec_from_file_location("qvco_records", CASES / "qvco_records.py")
records_module = importlib.util.module_from_spec(RECORDS_SPEC)
RECORDS_SPEC.loader.exec_module(records_module)


@pytest.fixture(scope="module")
def records(tmp_path_factory):
    """The wrong-mode and no-oscillation records, written by their generator."""
    folder = tmp_path_factory.mktemp("qvco_records")
    records_module.main(folder)
    return folder


@pytest.mark.parametrize("frequency, expected, other", [
    (6.881e9, 6.881, False), (6.50e9, 6.881, False), (7.30e9, 6.881, False),
    (5.16e9, 6.881, True), (4.85e9, 4.848, False), (6.46e9, 4.848, True),
    (4.70e9, 4.154, False), (5.54e9, 4.154, True), (4.03e9, 5.371, True)])
def test_other_mode_is_read_against_the_run_own_band_end(frequency, expected, other):
    assert post.other_mode(frequency, expected) is other


def test_no_oscillation_record_fails_the_start_run(records):
    with pytest.raises(MeasurementError, match="did not oscillate"):
        post.start_run(records, "qvco_no_oscillation.raw", "high")


def bench_with_records(monkeypatch, tmp_path, records, folder=None):
    """Runs main() with the named start runs read from the generated records."""
    def start_run(run_folder, name, mode):
        if name in records:
            return post.start_figures(post.read(folder, records[name]), mode, name)
        expected = {start[0]: start[3] for start in post.STARTS}[name]
        return 1e9 * expected * 1.01, -50.0, 0.5
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    monkeypatch.setattr(post, "start_run", start_run)
    monkeypatch.setattr(post, "carry_overlaps", lambda folder, mode: [(1, 0.25, 100.0, 1.4, 6.8e9)])
    monkeypatch.setattr(post, "stress", lambda folder: ((1.30, "xm1 in run"), 4))
    post.main()


def test_wrong_mode_record_leaves_out_its_band_end(monkeypatch, capsys, tmp_path, records):
    bench_with_records(monkeypatch, tmp_path, {"start_high_unwanted_c0.raw": "qvco_wrong_mode.raw"}, records)
    out, err = capsys.readouterr()
    assert "high_fmax_ghz" not in out
    reason = re.search(r"high_fmax_ghz not printed: start_high_unwanted_c0.raw runs at "
                       r"(\S+) GHz against about 6.881 GHz, in the other mode", err)
    assert float(reason.group(1)) == pytest.approx(5.16, rel=1e-4)
    assert "high_fmin_ghz = 5.42471" in out and "low_fmax_ghz = 4.89648" in out
    assert "low_fmin_ghz = 4.19554" in out

    # the ring in the other mode also fails the unwanted mode
    unwanted = float(out.split("unwanted_db = ")[1].split()[0])
    assert unwanted > 40


def test_wrong_mode_record_passes_as_the_low_mode_top(monkeypatch, capsys, tmp_path, records):
    bench_with_records(monkeypatch, tmp_path, {"start_low_switched_c0.raw": "qvco_wrong_mode.raw"}, records)
    out, err = capsys.readouterr()
    assert float(out.split("low_fmax_ghz = ")[1].split()[0]) == pytest.approx(5.16, rel=1e-4)
    assert "not printed" not in err


def test_wrong_mode_record_fails_as_the_low_mode_bottom(monkeypatch, capsys, tmp_path, records):
    bench_with_records(monkeypatch, tmp_path, {"start_low_unwanted_c63.raw": "qvco_wrong_mode.raw"}, records)
    out, err = capsys.readouterr()
    assert "low_fmin_ghz" not in out
    assert re.search(r"start_low_unwanted_c63.raw runs at 5.1\d* GHz against about 4.154 GHz", err)


def test_no_oscillation_record_leaves_out_its_band_end_and_the_start_figures(
        monkeypatch, capsys, tmp_path, records):
    bench_with_records(monkeypatch, tmp_path, {"start_low_switched_c0.raw": "qvco_no_oscillation.raw"}, records)
    out, err = capsys.readouterr()
    assert "low_fmax_ghz" not in out and "unwanted_db" not in out
    assert "port_quadrature_deg" not in out
    assert "low_fmax_ghz not printed: start_low_switched_c0.raw: the ring did not oscillate" in err
    assert "high_fmax_ghz = 6.94981" in out and "overlap_pct = 25.00" in out
    assert "stress_v = 1.3000" in out


@pytest.mark.parametrize("mode, running", [("high", 5.16e9), ("low", 6.46e9)])
def test_synthetic_wrong_mode_run_leaves_out_the_band_end(monkeypatch, capsys, tmp_path, mode, running):
    figure = {"high": "high_fmax_ghz", "low": "low_fmax_ghz"}[mode]
    name = {"high": "start_high_unwanted_c0.raw", "low": "start_low_switched_c0.raw"}[mode]
    wrong = "low" if mode == "high" else "high"
    waves = ring(running, running * 1.3, -80, mode=wrong)
    monkeypatch.setattr(post, "read", lambda folder, record: waves)
    bench_with_records(monkeypatch, tmp_path, {name: name})
    out, err = capsys.readouterr()
    assert figure not in out
    assert "in the other mode" in err


# ------------------------------------------------------------------------------
# Band ends taken back through the trapezoidal warp
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("steps, slow", [(25, 0.00525), (40, 0.00206)])
def test_analog_frequency_undoes_the_trapezoidal_warp(steps, slow):
    ring_hz = 6.0e9
    step = 1 / (steps * ring_hz)
    simulated = math.atan(math.pi * ring_hz * step) / (math.pi * step)
    assert 1 - simulated / ring_hz == pytest.approx(slow, rel=0.01)
    assert post.analog_frequency(simulated, step) == pytest.approx(ring_hz, rel=1e-9)


def test_analog_frequency_refuses_a_coarse_record():
    with pytest.raises(MeasurementError):
        post.analog_frequency(6.0e9, 1 / (8 * 6.0e9))
    with pytest.raises(MeasurementError):
        post.analog_frequency(-6.0e9, 1e-12)


def test_start_run_reads_the_step_of_its_record(monkeypatch):
    waves = ring(4.5e9, 6.0e9, -60, stop=5e-9)
    monkeypatch.setattr(post, "read", lambda folder, name: waves)
    frequency = post.start_run(CASES, "start_low_switched_c0.raw", "low")[0]
    angle = math.pi * 4.5e9 * 5e-12
    assert frequency == pytest.approx(4.5e9 * math.tan(angle) / angle, rel=1e-5)
