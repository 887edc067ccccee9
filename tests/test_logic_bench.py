# ==============================================================================
# test_logic_bench.py  Parsers and decoding of the logic bench
# ==============================================================================

import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

from qclk.model import Params

ROOT = Path(__file__).resolve().parent.parent


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def bench():
    return load("logic_bench", ROOT / "benches/logic.py")


@pytest.fixture(scope="module")
def cases():
    sys.path.insert(0, str(ROOT))
    return load("logic_cases", ROOT / "benches/logic/logic_cases.py")


# ------------------------------------------------------------------------------
# Output vector
# ------------------------------------------------------------------------------

def pack(fields, values):
    word = 0
    for name, width in fields:
        value = values.get(name, 0) & ((1 << width) - 1)
        word = (word << width) | value
    return word


def test_decode_places_every_field(cases):
    values = {"coarse": 45, "fine": 3, "mode_high": 1, "inj_en2": 1, "width": 2, "skew": -12,
              "trim": 9, "cnt_clr": 1, "lock": 1, "err": 2}
    decoded = cases.decode(pack(cases.OUTPUT_FIELDS, values))
    for name, value in values.items():
        assert decoded[name] == value, name
    assert decoded["inj_en1"] == 0 and decoded["osc_en"] == 0


def test_decode_reads_the_skew_sign(cases):
    assert cases.decode(pack(cases.OUTPUT_FIELDS, {"skew": 15}))["skew"] == 15
    assert cases.decode(pack(cases.OUTPUT_FIELDS, {"skew": -16}))["skew"] == -16


def test_fields_fill_the_bench_vector(cases):
    text = (ROOT / "benches/logic/tb_logic.sv").read_text()
    assert "output logic [34:0] outputs" in text
    assert sum(width for _, width in cases.OUTPUT_FIELDS) == 35


@pytest.mark.parametrize("offset,sign", [(-0.25, -1), (0.25, 1)])
def test_frequency_error_at_a_code_off_the_target(cases, offset, sign):
    params = Params.default(True)
    aim = 24 * params.fref
    # a ring set to aim at coarse 20 + offset, read at coarse 20; a lower code runs faster
    detuning = aim - params.frequency(20 + offset, 32)
    error = cases.frequency_error(params, 20, 32, detuning)
    assert sign * error > 0
    assert abs(error) == pytest.approx(0.25 * abs(params.coarse_gain(20, 32)), rel=0.01)


# ------------------------------------------------------------------------------
# Logs
# ------------------------------------------------------------------------------

def test_reset_figure(bench):
    good = "PASS a\nPASS b\nunknown_outputs = 0\nEND passes=2 fails=0\n"
    assert bench.reset_figure(good) == (0, [])
    failed = "PASS a\nFAIL b: 3 bits\nunknown_outputs = 3\nEND passes=1 fails=1\n"
    assert bench.reset_figure(failed) == (3, ["FAIL b: 3 bits"])


@pytest.mark.parametrize("text", [
    "PASS a\nEND passes=1 fails=0\n",
    "unknown_outputs = 0\n",
    "unknown_outputs = 0\nunknown_outputs = 1\nEND passes=0 fails=0\n",
    "FAIL b: x\nunknown_outputs = 0\nEND passes=0 fails=0\n",
])
def test_reset_figure_rejects_garbled_logs(bench, text):
    with pytest.raises(bench.BenchError):
        bench.reset_figure(text)


def test_completed(bench):
    assert bench.completed("** TESTS=3 PASS=3 FAIL=0 SKIP=0 **", 3)
    assert not bench.completed("** TESTS=3 PASS=2 FAIL=1 SKIP=0 **", 3)
    assert not bench.completed("** TESTS=2 PASS=2 FAIL=0 SKIP=0 **", 3)
    assert not bench.completed("no summary", 3)


def run_bench(*arguments, cwd=ROOT):
    return subprocess.run([sys.executable, str(ROOT / "benches/logic.py"), *arguments], cwd=cwd,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=300)


def test_lock_time_refuses_a_garbled_params_file(tmp_path):
    params = tmp_path / "params.json"
    params.write_text("{not json")
    result = run_bench("--lock-time", "--mode", "high", "--params", str(params), "--folder",
                       str(tmp_path / "run"))
    assert result.returncode != 0
    assert "lock_us" not in result.stdout


@pytest.mark.parametrize("option", ["--lock-time", "--cases"])
def test_lock_time_and_cases_need_a_params_file(tmp_path, option):
    result = run_bench(option, "--mode", "low", "--folder", str(tmp_path / "run"))
    assert result.returncode != 0 and "--params" in result.stdout


def test_a_params_file_of_the_other_mode_fails(tmp_path):
    path = tmp_path / "params_low.json"
    Params.default(False).save(path)
    result = run_bench("--cases", "--mode", "high", "--params", str(path), "--folder", str(tmp_path / "run"))
    assert result.returncode != 0 and "other mode" in result.stdout
    assert "unlisted_misses" not in result.stdout


def test_the_bench_fails_without_a_generated_params_file(tmp_path):
    Params.default(True).save(tmp_path / "params_high.json")
    result = run_bench("--params-dir", str(tmp_path), "--folder", str(tmp_path / "run"))
    assert result.returncode != 0
    assert "params_low.json" in result.stdout and "lock_high" not in result.stdout


# ------------------------------------------------------------------------------
# Parameter files and the pending list
# ------------------------------------------------------------------------------

def test_params_files_load_both_modes(bench, tmp_path):
    Params.default(True).save(tmp_path / "params_high.json")
    Params.default(False).save(tmp_path / "params_low.json")
    found = bench.params_files(tmp_path)
    assert found == {"high": tmp_path / "params_high.json", "low": tmp_path / "params_low.json"}
    (tmp_path / "params_low.json").write_text('{"mode_high": false}')
    with pytest.raises(bench.BenchError):
        bench.params_files(tmp_path)
    Params.default(True).save(tmp_path / "params_low.json")
    with pytest.raises(bench.BenchError):
        bench.params_files(tmp_path)


def test_listed_misses(bench, tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("qclk:spec:random_jitter   no noise bench\n"
                       "logic_case_handoff_drift  ramp too fast\n\n"
                       "logic_case_lock_low       reason\n"
                       "bench_logic_case_x        not a case\n")
    assert bench.listed_misses(pending) == {"handoff_drift", "lock_low"}
    with pytest.raises(bench.BenchError):
        bench.listed_misses(tmp_path / "missing")


def test_case_lines_count_the_unlisted_misses(bench, capsys):
    entries = {"lock_high": {"passed": True, "detail": "lock at 12 us"},
               "handoff_drift": {"passed": False, "detail": "lock dropped"},
               "missing_edge_high": {"passed": False, "detail": "err 0"}}
    misses, unlisted = bench.case_lines(entries, {"handoff_drift", "lock_low"})
    assert misses == ["handoff_drift", "missing_edge_high"]
    assert unlisted == ["missing_edge_high"]
    printed = capsys.readouterr().out.splitlines()
    assert printed == ["case lock_high: pass, lock at 12 us", "case handoff_drift: MISS, lock dropped",
                       "case missing_edge_high: MISS, err 0"]
    bench.miss_summary(misses, unlisted)
    assert capsys.readouterr().out == "misses: handoff_drift (listed), missing_edge_high\n"


# ------------------------------------------------------------------------------
# Lock-time sweep
# ------------------------------------------------------------------------------

def start(name, micros, detail="lock"):
    return {"name": name, "passed": micros is not None, "detail": detail, "figures": {"lock_us": micros}}


@pytest.mark.parametrize("order", [1, -1])
def test_sweep_gives_the_largest_lock_time(bench, order):
    entries = [start("target_0of4", 11.5), start("divider_state_3", 14.25), start("fast_edge", 9.0)][::order]
    lines = bench.sweep_lines(entries, 3)
    assert lines[-1] == "lock_us = 14.250"
    assert "lock_case divider_state_3 = 14.250" in lines and len(lines) == 4


def test_sweep_without_a_lock_gives_the_run_length(bench):
    lines = bench.sweep_lines([start("target_0of4", 11.5), start("slow_edge", None, "no lock")], 2)
    assert lines == ["lock_case target_0of4 = 11.500", "lock_case slow_edge = none", "no_lock_us = 24.000"]


@pytest.mark.parametrize("entries,expected", [
    ([{"name": "slow_edge", "passed": False, "detail": "ModelError: fine = 64", "figures": {}}], 1),
    ([{"name": "slow_edge", "passed": True, "detail": "lock", "figures": {"lock_us": None}}], 1),
    ([start("target_0of4", 11.5)], 2),
])
def test_sweep_refuses_an_error_a_garbled_start_or_a_missing_one(bench, entries, expected):
    with pytest.raises(bench.BenchError):
        bench.sweep_lines(entries, expected)
