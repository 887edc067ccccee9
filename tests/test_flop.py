# ==============================================================================
# test_flop.py  Known answers for the bbpd bench figures
# ==============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

from qclk import flop
from qclk.measure import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
POST = ROOT / "benches" / "bbpd_post.py"
VDD = 1.2


def log_text(threshold=(0.5e-12, 0.5e-12), flip=None, middle=None, sense=(1.2, 1.2, 0.0, 0.0)):
    """A bench log with decisions 1 below the threshold skew and 0 above."""
    lines = ["Circuit: bbpd"]
    for history in (0, 1):
        for step in range(-8, 9):
            skew = step * 1e-12
            q = VDD if skew < threshold[history] else 0.0
            if flip is not None and (history, step) == flip:
                q = VDD - q
            if middle is not None and (history, step) == middle:
                q = 0.55
            lines.append(f"bbpd_point {history} {step}e-12 {skew:.6e} {q:.6e}")
    lines.append(f"bbpd_sense 1 {sense[0]} {sense[1]}")
    lines.append(f"bbpd_sense 0 {sense[2]} {sense[3]}")
    lines.append(f"bbpd_supply {VDD}")
    return "\n".join(lines) + "\n"


def test_threshold_between_the_flanking_points():
    points, _, vdd = flop.read_log(log_text(threshold=(2.5e-12, -3.5e-12)))
    assert flop.sweep(points, 0, vdd)[4] == pytest.approx(2.5e-12)
    assert flop.sweep(points, 1, vdd)[4] == pytest.approx(-3.5e-12)


def test_a_swapped_decision_is_an_order_error():
    points, _, vdd = flop.read_log(log_text(flip=(1, -6)))
    assert flop.sweep(points, 0, vdd)[3] == 0
    assert flop.sweep(points, 1, vdd)[3] == 1


def test_reversed_polarity_has_no_step():
    text = log_text().replace(f" {VDD:.6e}\n", " X\n").replace(f" {0.0:.6e}\n", f" {VDD:.6e}\n")
    text = text.replace(" X\n", f" {0.0:.6e}\n")
    points, _, vdd = flop.read_log(text)
    _, _, _, wrong, threshold = flop.sweep(points, 0, vdd)
    assert wrong >= 8 or threshold is None


def test_a_middle_level_is_unresolved():
    points, _, vdd = flop.read_log(log_text(middle=(0, 0)))
    assert flop.sweep(points, 0, vdd)[2] == 1


def test_sense_errors_each_order():
    _, senses, vdd = flop.read_log(log_text())
    assert flop.sense_errors(senses, vdd) == 0
    _, senses, vdd = flop.read_log(log_text(sense=(0.3, 1.2, 0.0, 0.0)))
    assert flop.sense_errors(senses, vdd) == 1
    _, senses, vdd = flop.read_log(log_text(sense=(1.2, 1.2, 0.0, 0.9)))
    assert flop.sense_errors(senses, vdd) == 1


def test_garbled_and_missing_lines_fail():
    with pytest.raises(MeasurementError):
        flop.read_log(log_text().replace("bbpd_point 0 0e-12", "bbpd_point 0 zero"))
    with pytest.raises(MeasurementError):
        flop.read_log(log_text().replace(f"bbpd_supply {VDD}", ""))
    points, senses, vdd = flop.read_log(log_text())
    with pytest.raises(MeasurementError):
        flop.sense_errors(senses[:1], vdd)


def run_post(path):
    return subprocess.run([sys.executable, str(POST), str(path)], capture_output=True, text=True)


def test_post_figures(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(log_text(threshold=(1.5e-12, 0.5e-12)))
    result = run_post(log)
    assert result.returncode == 0, result.stderr
    values = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(values["unresolved"]) == 0
    assert float(values["order_errors"]) == 0
    assert float(values["hysteresis_ps"]) == pytest.approx(1.0)
    assert float(values["sense_errors"]) == 0


def test_post_fails_without_a_log(tmp_path):
    assert run_post(tmp_path / "run.log").returncode != 0
