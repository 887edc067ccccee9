# ==============================================================================
# test_logic_bench.py  Parsers and decoding of the logic bench
# ==============================================================================

import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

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


def test_lock_time_refuses_a_garbled_params_file(tmp_path):
    params = tmp_path / "params.json"
    params.write_text("{not json")
    result = subprocess.run([sys.executable, str(ROOT / "benches/logic.py"), "--lock-time", "--mode", "high",
                             "--params", str(params), "--folder", str(tmp_path / "run")],
                            cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=300)
    assert result.returncode != 0
    assert "lock_us" not in result.stdout


# ------------------------------------------------------------------------------
# Lock time line
# ------------------------------------------------------------------------------

def entry(passed, detail, **figures):
    return {"name": "lock_time", "passed": passed, "detail": detail, "figures": figures}


def test_lock_line_of_a_held_lock(bench):
    line = bench.lock_line(entry(True, "lock at 13.56 us, codes 30/41", lock_us=13.56, locked=True))
    assert line == "lock_us = 13.560"


@pytest.mark.parametrize("length", [24, 8])
def test_lock_line_of_a_run_without_lock_gives_its_length(bench, length):
    line = bench.lock_line(entry(False, f"no lock in {length} us, state 5, err 0, codes 32/5"))
    assert line == f"no_lock_us = {length:.3f}"


@pytest.mark.parametrize("case", [
    entry(False, "lock at 12.10 us, codes 30/41, held 4 us: False", lock_us=12.1, locked=False),
    entry(False, "ModelError: fine = 64 lies outside 0 to 63"),
    entry(False, "no lock after 24 us"),
    entry(True, "lock at 13.56 us"),
])
def test_lock_line_refuses_a_lost_lock_an_error_or_a_garbled_entry(bench, case):
    with pytest.raises(bench.BenchError):
        bench.lock_line(case)
