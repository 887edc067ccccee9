#!/usr/bin/env python3
# ==============================================================================
# crossings.py  Shortest bench of each block at the corner crossings
# ==============================================================================

import argparse
import os
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff/qclk.toml"

# ------------------------------------------------------------------------------
# Crossings and benches
# ------------------------------------------------------------------------------

# Kit corner values of the passives (cornerRES.lib and cornerCAP.lib).
BCS = {"rsh_rppd": "234", "rsh_rhigh": "1020", "rsh_rsil": "6.02",
       "cap_carea": "1.35e-15", "cap_cpara": "0.9"}
WCS = {"rsh_rppd": "286", "rsh_rhigh": "1700", "rsh_rsil": "7.98",
       "cap_carea": "1.65e-15", "cap_cpara": "1.1"}

CROSSINGS = {
    "slow_cold":    ("ss", {"temp": "-40"}),
    "fast_hot_low": ("ff", {"temp": "125", "vdd": "1.14"}),
    "ss_bcs":       ("ss", BCS),
    "ff_wcs":       ("ff", WCS),
}

# The shortest bench that holds each block, in the order they run.
BLOCKS = [
    ("ref_buffer, pulse_gen, inj_switch", "pulse"),
    ("bbpd", "bbpd"),
    ("tspc_div, freq_counter", "tspc_counter"),
    ("ref_delay", "ref_delay"),
    ("cml_div2, cml_div2_load", "dividers"),
    ("tank_buffer, cml2cmos", "converter"),
    ("bias, transformer, qvco_core, bank_coarse, bank_fine", "qvco"),
]


# ------------------------------------------------------------------------------
# Configuration of the run
# ------------------------------------------------------------------------------

def toml_value(value):
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {toml_value(item)}" for key, item in value.items()) + "}"
    return str(value)


def crossing_deck(source, folder):
    """A copy of a deck bench that names the passive parameters.

    signoff sets a parameter with --at only where the deck uses it, so the
    copy carries one line that reads every passive corner parameter.
    """
    lines = source.read_text().splitlines(keepends=True)
    if not lines:
        raise SystemExit(f"crossings: {source} is empty")
    uses = " ".join(f"crossing_{name}={{{name}}}" for name in BCS)
    body = []
    for line in lines[1:]:
        match = re.match(r"^(\.include|\.lib)(\s+)(\S+)(.*)$", line, re.S)
        if match and "/" in match.group(3) and not match.group(3).startswith(("/", "$")):
            # keep a relative path pointing at the same file from the copy's folder
            path = os.path.relpath(source.parent / match.group(3), folder)
            line = f"{match.group(1)}{match.group(2)}{path}{match.group(4)}"
        body.append(line)
    target = folder / source.name
    target.write_text(lines[0] + f".param {uses}\n" + "".join(body))
    return target


def write_config(benches, folder):
    """A configuration with the project's library, its own rows of these benches
    and copies of their deck benches. The locked rows come with the include."""
    project = tomllib.loads(CONFIG.read_text())
    decks = folder / "decks"
    decks.mkdir(parents=True, exist_ok=True)
    lines = [f'include = "{project["include"]}"', 'name = "qclk"', "", "[library]"]
    for key, value in project["library"].items():
        lines.append(f"{key} = {toml_value(value)}")
    for bench in project.get("bench", []):
        if bench["name"] not in benches:
            continue
        bench = dict(bench)
        if "deck" in bench:
            copy = crossing_deck(ROOT / bench["deck"], decks)
            bench["deck"] = str(copy.relative_to(ROOT))
        lines += ["", "[[bench]]"] + [f"{key} = {toml_value(value)}" for key, value in bench.items()]
    for row in project.get("spec", []):
        if row["figure"].split(".")[0] in benches:
            lines += ["", "[[spec]]"] + [f"{key} = {toml_value(value)}" for key, value in row.items()]
    path = folder / "crossings.toml"
    path.write_text("\n".join(lines) + "\n")
    return path, {bench["name"]: bench for bench in project.get("bench", [])}


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def run(config, bench, crossing, folder):
    corner, settings = CROSSINGS[crossing]
    command = ["signoff", "sim", str(config.relative_to(ROOT)), bench, "--corner", corner,
               "-j", "1", "--out", str((folder / crossing / bench).relative_to(ROOT))]
    for name, value in settings.items():
        command += ["--at", f"{name}={value}"]
    start = time.monotonic()
    result = subprocess.run(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                            text=True)
    minutes = (time.monotonic() - start) / 60
    (folder / f"{crossing}_{bench}.log").write_text(" ".join(command) + "\n\n" + result.stdout)
    judged = [line for line in result.stdout.splitlines() if re.match(r"^row \S+, ", line)]
    missed = [line for line in judged if re.match(r"^row \S+, (missed|not measured)", line)]
    broken = [line for line in result.stdout.splitlines()
              if "SIGNOFF ERROR" in line or re.search(r"ngspice: .*aborted|exited with|failed",
                                                      line)]
    return dict(status=result.returncode, minutes=minutes, judged=judged, missed=missed,
                broken=broken)


def main():
    parser = argparse.ArgumentParser(description="Shortest bench of each block at the crossings")
    parser.add_argument("--folder", default="runs/crossings")
    parser.add_argument("--bench", nargs="*", help="only these benches")
    parser.add_argument("--crossing", nargs="*", choices=sorted(CROSSINGS),
                        help="only these crossings")
    args = parser.parse_args()
    folder = (ROOT / args.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    wanted = [bench for _, bench in BLOCKS if not args.bench or bench in args.bench]
    config, known = write_config(set(wanted), folder)
    crossings = args.crossing or list(CROSSINGS)

    rows = []
    failed = False
    for blocks, bench in BLOCKS:
        if bench not in wanted:
            continue
        if bench not in known:
            rows.append(f"| {blocks} | {bench} | every | not run: no bench {bench} in signoff/qclk.toml |")
            failed = True
            continue
        for crossing in crossings:
            outcome = run(config, bench, crossing, folder)
            if outcome["broken"] or outcome["status"] not in (0, 1):
                state = "did not run: " + "; ".join(outcome["broken"][:2] or [f"exit {outcome['status']}"])
                failed = True
            elif outcome["missed"]:
                state = "ran, missed: " + "; ".join(line[4:] for line in outcome["missed"])
            elif outcome["status"] != 0:
                state = f"ran, exit {outcome['status']} with no missed row"
                failed = True
            elif not outcome["judged"]:
                state = "ran, no row judges its figures (see the log)"
            else:
                state = "ran, every row met"
            rows.append(f"| {blocks} | {bench} | {crossing} | {state} ({outcome['minutes']:.1f} min) |")
            print(rows[-1], flush=True)

    summary = ["| Blocks | Bench | Crossing | Outcome |", "|---|---|---|---|"] + rows
    (folder / "summary.md").write_text("\n".join(summary) + "\n")
    print("\n".join(summary))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
