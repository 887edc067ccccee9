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
BENCH = ROOT / "benches" / "logic"
RTL = [ROOT / "rtl" / f"{name}.sv" for name in ("qclk_ctrl", "qclk_regs", "qclk_seq", "qclk_drift")]
RESET_BENCH = ROOT / "tests" / "rtl" / "tb_reset.sv"

# Cases a mode runs, in order. The figures of the locked rows come from the
# first two.
CASES = {
    "high": ["lock_default", "beyond_band", "band_targets", "divider_states", "pll_step",
             "handoff_drift", "drift_past_band", "missing_edge", "reference_stop", "mode_change",
             "writes_during_search"],
    "low":  ["lock_default", "beyond_band", "band_targets", "divider_states", "pll_step",
             "reference_stop"],
}


class BenchError(Exception):
    pass


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not on PATH")
    return path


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

def run_cases(folder, mode, cases, params=None):
    """Builds the bench top for one mode and runs the named cases."""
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
    if params:
        environment["LOGIC_PARAMS"] = str(Path(params).resolve())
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

def bench(folder):
    unknown, reset_fails = reset_test(folder)
    entries = {}
    for mode, cases in CASES.items():
        for entry in run_cases(folder, mode, cases):
            name = entry["name"]
            if name in entries:
                raise BenchError(f"case {name} ran twice")
            entries[name] = entry

    misses = []
    for line in reset_fails:
        print(f"reset: {line}")
        misses.append(line)
    for name, entry in entries.items():
        verdict = "pass" if entry["passed"] else "MISS"
        print(f"case {name}: {verdict}, {entry['detail']}")
        if not entry["passed"]:
            misses.append(name)

    def passed(name):
        if name not in entries:
            raise BenchError(f"case {name} has no result")
        return int(entries[name]["passed"])

    beyond = [name for name in entries if name.startswith("beyond_")]
    if len(beyond) != 6 * len(CASES):
        raise BenchError(f"{len(beyond)} beyond-band cases ran, {6 * len(CASES)} expected")
    print(f"misses: {', '.join(misses) if misses else 'none'}")
    print(f"reset_unknown_outputs = {unknown}")
    print(f"lock_high = {passed('lock_high')}")
    print(f"lock_low = {passed('lock_low')}")
    print(f"no_band_error = {int(all(entries[name]['passed'] for name in beyond))}")


def lock_time(folder, mode, params):
    """The lock time line for the given Params file, from por_n release."""
    if params and not Path(params).is_file():
        raise BenchError(f"no Params file {params}")
    entries = run_cases(folder, mode, ["lock_time"], params)
    if len(entries) != 1 or entries[0]["name"] != "lock_time":
        raise BenchError("the lock time case gave no single result")
    return lock_line(entries[0])


def lock_line(entry):
    """lock_us of a held lock, or no_lock_us, the length of a run without lock.

    The lock time of a run that never locked exceeds the run, so its length
    is a lower bound and is printed under a name of its own. A lock that was
    lost again, or a case stopped by an error, gives no figure.
    """
    figures = entry.get("figures") or {}
    if entry["passed"]:
        if "lock_us" not in figures:
            raise BenchError(f"the lock time case passed without a lock time: {entry['detail']}")
        return f"lock_us = {figures['lock_us']:.3f}"
    if "lock_us" in figures:
        raise BenchError(f"no lock: {entry['detail']}")
    unlocked = re.match(r"no lock in (\d+(?:\.\d+)?) us, ", entry["detail"])
    if not unlocked:
        raise BenchError(f"the lock time case stopped: {entry['detail']}")
    return f"no_lock_us = {float(unlocked.group(1)):.3f}"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", help="work folder (default $SIGNOFF_DIR or a temporary one)")
    parser.add_argument("--lock-time", action="store_true", help="print the lock time alone")
    parser.add_argument("--mode", choices=["high", "low"], default="high")
    parser.add_argument("--params", help="Params JSON of the mode, for --lock-time")
    arguments = parser.parse_args()

    folder = arguments.folder or os.environ.get("SIGNOFF_DIR")
    holder = None
    if folder is None:
        holder = tempfile.TemporaryDirectory(prefix="logic_")
        folder = holder.name
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        if arguments.lock_time:
            print(lock_time(folder, arguments.mode, arguments.params))
        else:
            bench(folder)
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    finally:
        if holder is not None:
            holder.cleanup()
    return 0


if __name__ == "__main__":
    sys.exit(main())
