#!/usr/bin/env python3
# ==============================================================================
# logic.py  Logic bench: reset test and cases around the model
# ==============================================================================

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from qclk.model import ModelError, Params  # noqa: E402

BENCH = ROOT / "benches" / "logic"
RTL = [ROOT / "rtl" / f"{name}.sv" for name in ("qclk_ctrl", "qclk_regs", "qclk_seq", "qclk_drift")]
RESET_BENCH = ROOT / "tests" / "rtl" / "tb_reset.sv"
PENDING = ROOT / "signoff" / "pending"
PARAMS_DIR = BENCH
MODES = {"high": True, "low": False}

# Cases a mode runs, in order. The figures of the locked rows come from the
# first two.
CASES = {
    "high": ["lock_default", "beyond_band", "band_targets", "divider_states", "pll_step",
             "coarse_fractions", "handoff_drift", "drift_past_band", "missing_edge", "reference_stop",
             "mode_change", "writes_during_search"],
    "low":  ["lock_default", "beyond_band", "band_targets", "divider_states", "pll_step",
             "coarse_fractions", "reference_stop"],
}

# Cases that depend on the block figures, run by the blocks bench with each
# corner's own parameters
BLOCK_CASES = ["lock_default", "band_targets", "pll_step", "coarse_fractions_own"]

LOCK_RUN_US = 24.0


class BenchError(Exception):
    pass


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not on PATH")
    return path


# ------------------------------------------------------------------------------
# Parameter files and the pending list
# ------------------------------------------------------------------------------

def params_file(path, mode):
    """A Params file of the mode, checked to load."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no parameter file {path}")
    try:
        params = Params.load(path)
    except ModelError as error:
        raise BenchError(f"{path}: {error}") from None
    if params.mode_high != MODES[mode]:
        raise BenchError(f"{path} holds the other mode's parameters")
    return path.resolve()


def params_files(directory):
    """params_high.json and params_low.json of a folder, both required."""
    return {mode: params_file(Path(directory) / f"params_{mode}.json", mode) for mode in MODES}


def listed_misses(path):
    """Case names that the pending list holds as logic_case_NAME."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no pending list {path}")
    names = set()
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].startswith("logic_case_"):
            names.add(fields[0][len("logic_case_"):])
    return names


# ------------------------------------------------------------------------------
# Reset test
# ------------------------------------------------------------------------------

def reset_test(folder):
    """Unknown output bits after por_n, from the Icarus reset bench."""
    image = folder / "tb_reset.vvp"
    built = subprocess.run([tool("iverilog"), "-g2012", "-Wall", "-I", str(RESET_BENCH.parent),
                            "-s", "tb_reset", "-o", str(image), str(RESET_BENCH)] + [str(p) for p in RTL],
                           stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if built.returncode != 0:
        raise BenchError(f"the reset bench did not compile:\n{built.stdout}")
    result = subprocess.run([tool("vvp"), "-n", str(image)], stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True)
    if result.returncode != 0:
        raise BenchError(f"the reset bench exited with {result.returncode}:\n{result.stdout}")
    return reset_figure(result.stdout)


def reset_figure(text):
    """Unknown output bits and FAIL lines of a reset bench log."""
    found = re.findall(r"^unknown_outputs = (\d+)$", text, re.M)
    ended = re.findall(r"^END passes=(\d+) fails=(\d+)$", text, re.M)
    failed = [line for line in text.splitlines() if line.startswith("FAIL ")]
    if len(found) != 1 or len(ended) != 1:
        raise BenchError(f"the reset bench printed no single result:\n{text}")
    if int(ended[0][1]) != len(failed):
        raise BenchError(f"the reset bench counts {ended[0][1]} fails but printed {len(failed)}")
    return int(found[0]), failed


# ------------------------------------------------------------------------------
# cocotb cases
# ------------------------------------------------------------------------------

def completed(text, count):
    """Whether a cocotb log ran count tests and none raised.

    A case records its own miss, so a cocotb test that failed is a crash of
    the bench, never a miss.
    """
    summary = re.findall(r"TESTS=(\d+) PASS=(\d+) FAIL=(\d+)", text)
    return len(summary) == 1 and int(summary[0][0]) == count and int(summary[0][2]) == 0

def run_cases(folder, mode, cases, params):
    """Builds the bench top for one mode and runs the named cases with the
    parameter files of params (mode to path; the mode under test at least)."""
    from cocotb_tools.runner import get_runner

    tool("iverilog")
    build = folder / f"build_{mode}"
    results = folder / f"results_{mode}.jsonl"
    results.unlink(missing_ok=True)
    runner = get_runner("icarus")
    log = folder / f"build_{mode}.log"
    try:
        runner.build(sources=[BENCH / "tb_logic.sv"] + RTL, hdl_toplevel="tb_logic",
                     parameters={"MODE_HIGH": int(mode == "high")}, build_dir=build,
                     build_args=["-g2012"], always=True, log_file=log)
    except SystemExit as error:
        raise BenchError(f"the bench top did not build (see {log})") from error
    # The runner hands its own sys.path to the simulator as PYTHONPATH, so
    # the case module and the model go on it here.
    for path in (str(ROOT), str(BENCH)):
        if path not in sys.path:
            sys.path.insert(0, path)
    environment = {"LOGIC_RESULTS": str(results)}
    for name, path in params.items():
        environment[f"LOGIC_PARAMS_{name.upper()}"] = str(path)
    log = folder / f"cases_{mode}.log"
    runner.test(test_module="logic_cases", hdl_toplevel="tb_logic", build_dir=build,
                test_dir=folder, testcase=cases, seed=1, extra_env=environment,
                results_xml=str(folder / f"cases_{mode}.xml"), log_file=log)
    if not results.exists():
        raise BenchError(f"the cases of the {mode} mode wrote no results (see {log})")
    entries = [json.loads(line) for line in results.read_text().splitlines() if line.strip()]
    if not log.exists() or not completed(log.read_text(), len(cases)):
        raise BenchError(f"the cocotb run of the {mode} mode did not complete (see {log})")
    return entries


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def case_lines(entries, listed):
    """Prints each case and returns its misses and the unlisted ones."""
    misses, unlisted = [], []
    for name, entry in entries.items():
        verdict = "pass" if entry["passed"] else "MISS"
        print(f"case {name}: {verdict}, {entry['detail']}")
        if not entry["passed"]:
            misses.append(name)
            if name not in listed:
                unlisted.append(name)
    return misses, unlisted


def collect(runs):
    entries = {}
    for run in runs:
        for entry in run:
            name = entry["name"]
            if name in entries:
                raise BenchError(f"case {name} ran twice")
            entries[name] = entry
    return entries


def miss_summary(misses, unlisted):
    shown = [name if name in unlisted else f"{name} (listed)" for name in misses]
    print(f"misses: {', '.join(shown) if shown else 'none'}")


def bench(folder, params_dir, pending):
    params = params_files(params_dir)
    listed = listed_misses(pending)
    unknown, reset_fails = reset_test(folder)
    entries = collect(run_cases(folder, mode, cases, params) for mode, cases in CASES.items())

    # A reset check that fails counts as a case of its own.
    for line in reset_fails:
        check = re.match(r"FAIL (\w+):", line)
        if not check:
            raise BenchError(f"unparsed reset bench line: {line}")
        entries = {f"reset_{check.group(1)}": {"passed": False, "detail": line}, **entries}
    misses, unlisted = case_lines(entries, listed)

    def passed(name):
        if name not in entries:
            raise BenchError(f"case {name} has no result")
        return int(entries[name]["passed"])

    beyond = [name for name in entries if name.startswith("beyond_")]
    if len(beyond) != 6 * len(CASES):
        raise BenchError(f"{len(beyond)} beyond-band cases ran, {6 * len(CASES)} expected")
    fractions = [name for name in entries if name.startswith("coarse_")]
    expected = 2 * 3 * 2 * 4 * len(CASES)
    if len(fractions) != expected:
        raise BenchError(f"{len(fractions)} coarse-fraction cases ran, {expected} expected")
    miss_summary(misses, unlisted)
    print(f"reset_unknown_outputs = {unknown}")
    print(f"lock_high = {passed('lock_high')}")
    print(f"lock_low = {passed('lock_low')}")
    print(f"no_band_error = {int(all(entries[name]['passed'] for name in beyond))}")
    print(f"unlisted_misses = {len(unlisted)}")


def block_cases(folder, mode, params, pending):
    """The lock cases at one corner's parameters, for the blocks bench."""
    listed = listed_misses(pending)
    entries = collect([run_cases(folder, mode, BLOCK_CASES, {mode: params_file(params, mode)})])
    if f"lock_{mode}" not in entries or not any(name.startswith("coarse_") for name in entries):
        raise BenchError("the lock cases gave no lock or no coarse-fraction result")
    misses, unlisted = case_lines(entries, listed)
    miss_summary(misses, unlisted)
    print(f"unlisted_misses = {len(unlisted)}")


def lock_time(folder, mode, params):
    """One lock_case line a start of the sweep, then the largest lock time."""
    path = params_file(params, mode)
    entries = run_cases(folder, mode, ["lock_sweep"], {mode: path})
    for line in sweep_lines(entries, 6 + Params.load(path).ratio):
        print(line)


def sweep_lines(entries, expected):
    """lock_case lines and last lock_us, the largest, or no_lock_us, the run's
    length, when any start did not lock."""
    if len(entries) != expected:
        raise BenchError(f"the lock-time sweep gave {len(entries)} starts, {expected} expected")
    lines = [sweep_line(entry) for entry in entries]
    times = [micros for _, micros in lines]
    last = f"no_lock_us = {LOCK_RUN_US:.3f}" if None in times else f"lock_us = {max(times):.3f}"
    return [line for line, _ in lines] + [last]


def sweep_line(entry):
    """The lock_case line of one start and its lock time, None without lock.

    A start without a held lock reports none. A start stopped by an error
    gives no figure and stops the bench.
    """
    figures = entry.get("figures") or {}
    if "lock_us" not in figures:
        raise BenchError(f"the start {entry['name']} stopped: {entry['detail']}")
    micros = figures["lock_us"]
    if entry["passed"] != (micros is not None):
        raise BenchError(f"the start {entry['name']} gave a garbled result: {entry['detail']}")
    shown = "none" if micros is None else f"{micros:.3f}"
    return f"lock_case {entry['name']} = {shown}", micros


def main():
    parser = argparse.ArgumentParser(description="logic bench around the z-domain model")
    parser.add_argument("--folder", help="work folder (default $SIGNOFF_DIR or a temporary one)")
    parser.add_argument("--lock-time", action="store_true", help="the lock-time sweep alone")
    parser.add_argument("--cases", action="store_true", help="the lock cases alone")
    parser.add_argument("--mode", choices=list(MODES), default="high")
    parser.add_argument("--params", help="Params file of the mode, for --lock-time and --cases")
    parser.add_argument("--params-dir", default=os.environ.get("LOGIC_PARAMS_DIR", str(PARAMS_DIR)),
                        help="folder of params_high.json and params_low.json for the whole bench")
    parser.add_argument("--pending", default=str(PENDING), help="pending list of the listed misses")
    arguments = parser.parse_args()

    folder = arguments.folder or os.environ.get("SIGNOFF_DIR")
    holder = None
    if folder is None:
        holder = tempfile.TemporaryDirectory(prefix="logic_")
        folder = holder.name
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        if arguments.lock_time and arguments.cases:
            raise BenchError("give --lock-time or --cases, not both")
        if (arguments.lock_time or arguments.cases) and not arguments.params:
            raise BenchError("--lock-time and --cases need --params")
        if arguments.lock_time:
            lock_time(folder, arguments.mode, arguments.params)
        elif arguments.cases:
            block_cases(folder, arguments.mode, arguments.params, arguments.pending)
        else:
            bench(folder, arguments.params_dir, arguments.pending)
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    finally:
        if holder is not None:
            holder.cleanup()
    return 0


if __name__ == "__main__":
    sys.exit(main())
