# ==============================================================================
# test_ref_delay_post.py  Known answers for the ref_delay bench figures
# ==============================================================================

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
POST = ROOT / "benches" / "ref_delay_post.py"
VDD = 1.2
STEP = 0.5e-12
STOP = 28e-9
PORT = {"high": 6.0e9, "low": 4.5e9}
PATH = 20e-12                       # port crossing to divided edge, modulo half a period


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def gate(t, centres, width=40e-12, edge=10e-12, rest=0.48, height=0.6):
    wave = np.full_like(t, rest)
    for centre in centres:
        rise = np.clip((t - centre + width / 2 + edge / 2) / edge, 0, 1)
        fall = np.clip((centre + width / 2 + edge / 2 - t) / edge, 0, 1)
        wave += height * np.minimum(rise, fall)
    return wave


def edges_at(t, times, high=1e-9, edge=4e-12):
    """A logic signal rising at each time and falling high seconds later."""
    wave = np.zeros_like(t)
    for start in times:
        rise = np.clip((t - start + edge / 2) / edge, 0, 1)
        fall = np.clip((start + high + edge / 2 - t) / edge, 0, 1)
        wave = np.maximum(wave, np.minimum(rise, fall))
    return VDD * wave


def table(folder, mode, skew_ps, step_ps, pulses=7):
    """skew_<mode>.txt whose width edges all give skew_ps before trim and whose
    trim edges are 15 steps apart."""
    frequency = PORT[mode]
    half = 0.5 / frequency
    t = np.arange(0.0, STOP, STEP)
    centres = 1e-9 + 4e-9 * np.arange(pulses)
    late = np.full(pulses, 5 * half + PATH + skew_ps * 1e-12)
    if pulses == 7:
        late[5] = late[1] - 8 * step_ps * 1e-12
        late[6] = late[1] + 7 * step_ps * 1e-12
    port = 0.3 * np.sin(2 * np.pi * frequency * t)
    divided = edges_at(t, PATH + np.arange(8) * 24 / frequency, high=12 / frequency)
    columns = [t, gate(t, centres), edges_at(t, centres + late), port, divided]
    lines = ["time v(g1) v(ref_late) port v(div_clk)"]
    lines += [" ".join(f"{value:.9g}" for value in row) for row in np.column_stack(columns)]
    (folder / f"skew_{mode}.txt").write_text("\n".join(lines) + "\n")


def run(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD))
    result = subprocess.run([sys.executable, str(POST)], env=environment, capture_output=True,
                            text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result.returncode, figures


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("high, low", [((3.4, 1.0), (-2.3, 2.0)), ((-2.3, 2.0), (3.4, 1.0))])
def test_worst_mode_after_trim(tmp_path, high, low):
    table(tmp_path, "high", *high)
    table(tmp_path, "low", *low)
    status, figures = run(tmp_path)
    assert status == 0
    assert figures["trim_step_high_ps"] == pytest.approx(high[1], abs=0.02)
    assert figures["trim_step_low_ps"] == pytest.approx(low[1], abs=0.02)
    assert figures["skew_high_w2_ps"] == pytest.approx(high[0], abs=0.1)
    assert figures["skew_low_w0_ps"] == pytest.approx(low[0], abs=0.1)
    assert figures["skew_before_trim_ps"] == pytest.approx(3.4, abs=0.1)
    assert figures["skew_after_trim_ps"] == pytest.approx(0.4, abs=0.1)


def test_skew_out_of_trim_reach(tmp_path):
    table(tmp_path, "high", -12.0, 1.0)
    table(tmp_path, "low", 0.0, 1.0)
    status, figures = run(tmp_path)
    assert status == 0
    assert figures["skew_after_trim_ps"] == pytest.approx(5.0, abs=0.1)


def test_missing_low_mode_table_fails(tmp_path):
    table(tmp_path, "high", 0.0, 1.0)
    status, figures = run(tmp_path)
    assert status != 0
    assert "skew_after_trim_ps" not in figures


def test_missing_pulse_fails(tmp_path):
    table(tmp_path, "high", 0.0, 1.0)
    table(tmp_path, "low", 0.0, 1.0, pulses=6)
    status, figures = run(tmp_path)
    assert status != 0
    assert "skew_after_trim_ps" not in figures
