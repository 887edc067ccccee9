# ==============================================================================
# spice.py  Kit header, batch ngspice runs and raw-file reading
# ==============================================================================

import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
KIT = "ihp-sg13g2"

# ------------------------------------------------------------------------------
# Corners for runs outside signoff
# ------------------------------------------------------------------------------

CORNERS = {
    "tt": dict(mos="mos_tt", res="res_typ", cap="cap_typ", hbt="hbt_typ", dio="dio_tt", vdd=1.20, temp=27),
    "ss": dict(mos="mos_ss", res="res_wcs", cap="cap_wcs", hbt="hbt_wcs", dio="dio_ss", vdd=1.14, temp=125),
    "ff": dict(mos="mos_ff", res="res_bcs", cap="cap_bcs", hbt="hbt_bcs", dio="dio_ff", vdd=1.26, temp=-40),
}


class SimulationError(RuntimeError):
    pass


# One operating point strategy giving way to the next is no failure. A run
# whose last strategy fails still stops on its error lines.
STEPPING_WARNING = re.compile(r"^\s*Warning: (dynamic gmin|true gmin|gmin|source) stepping failed\s*$",
                              re.I)


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    kit = Path(root) / KIT
    if not kit.is_dir():
        raise SimulationError(f"kit {KIT} not found under {root}")
    return Path(root)


def corner_header(corner="tt", vdd=None, temp=None):
    """Model and corner lines of a deck.

    Under signoff the header of the run is read from $SIGNOFF_HEADER unchanged.
    """
    path = os.environ.get("SIGNOFF_HEADER")
    if path:
        text = Path(path).read_text()
        if vdd is not None:
            text = re.sub(r"^\.param vdd=.*$", f".param vdd={vdd}", text, flags=re.M)
        if temp is not None:
            text = re.sub(r"^\.temp .*$", f".temp {temp}", text, flags=re.M)
        return text
    if corner not in CORNERS:
        raise SimulationError(f"unknown corner {corner!r}")
    c = CORNERS[corner]
    models = pdk_root() / KIT / "libs.tech/ngspice/models"
    lines = [f"* {corner}"]
    lines += [f".lib {models}/cornerMOSlv.lib {c['mos']}",
              f".lib {models}/cornerMOShv.lib {c['mos']}",
              f".lib {models}/cornerRES.lib {c['res']}",
              f".lib {models}/cornerCAP.lib {c['cap']}",
              f".lib {models}/cornerHBT.lib {c['hbt']}",
              f".lib {models}/cornerDIO.lib {c['dio']}",
              f".include {models}/sg13g2_bondpad.lib",
              ".option seed=1",
              f".temp {c['temp'] if temp is None else temp}",
              f".param vdd={c['vdd'] if vdd is None else vdd}"]
    return "\n".join(lines) + "\n"


def corner_vdd(corner="tt"):
    value = os.environ.get("SIGNOFF_VDD")
    return float(value) if value else CORNERS[corner]["vdd"]


def cell_netlist(cells):
    """The subcircuits of a deck.

    Under signoff the netlist of the run ($SIGNOFF_NETLIST) stands in for the
    project's own files, so that extracted views are simulated where they exist.
    """
    path = os.environ.get("SIGNOFF_NETLIST")
    if path:
        return Path(path).read_text()
    return "".join((ROOT / "circuits" / f"{cell}.sp").read_text() + "\n" for cell in cells)


# ------------------------------------------------------------------------------
# Batch run
# ------------------------------------------------------------------------------

def write_spiceinit(folder):
    source = pdk_root() / KIT / "libs.tech/ngspice/.spiceinit"
    text = source.read_text()
    text += "\nset num_threads=1\n"
    (Path(folder) / ".spiceinit").write_text(text)


def run(deck, folder, name="deck"):
    """Run one deck in batch mode in its own folder and return the log text.

    A non-zero exit, an ngspice error line or a failed measurement raises
    SimulationError, so that no result of a broken run is read.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    deck_path = folder / f"{name}.sp"
    log_path = folder / f"{name}.log"
    deck_path.write_text(deck)
    env = dict(os.environ)
    env["PDK_ROOT"] = str(pdk_root())
    env["PDK"] = KIT
    env["OMP_NUM_THREADS"] = "1"
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")
    result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, env=env,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log = result.stdout
    log_path.write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited with {result.returncode}, see {log_path}")
    bad = log_errors(log)
    if bad:
        raise SimulationError(f"ngspice reported: {bad[0].strip()} (see {log_path})")
    return log


def log_errors(log):
    """Lines of an ngspice log that mark a failed run."""
    return [line for line in log.splitlines()
            if re.search(r"^\s*error|fatal|simulation\(s\) aborted|doAnalyses|timestep too small"
                         r"|failed|could not find|unknown subckt|no such", line, re.I)
            and not STEPPING_WARNING.match(line)]


def measures(log):
    """Values printed as 'name = number' in a log."""
    values = {}
    for line in log.splitlines():
        match = re.match(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)(\s|$)", line)
        if match:
            try:
                values[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                continue
    return values


# ------------------------------------------------------------------------------
# Raw files
# ------------------------------------------------------------------------------

def read_raw(path):
    """Read a binary or ASCII ngspice raw file of one real analysis.

    Returns a dict from lower-case vector name to a numpy array.
    """
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"raw file {path} is missing")
    data = path.read_bytes()
    header = {}
    names = []
    position = 0
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise SimulationError(f"raw file {path} ends inside its header")
        line = data[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        if line.startswith("Variables:"):
            count = int(header["no. variables"])
            for _ in range(count):
                end = data.find(b"\n", position)
                fields = data[position:end].decode("latin-1").split()
                position = end + 1
                names.append(fields[1].lower())
            continue
        if line.startswith("Binary:") or line.startswith("Values:"):
            kind = line[:-1]
            break
        if ":" in line:
            key, value = line.split(":", 1)
            header[key.strip().lower()] = value.strip()
    if "complex" in header.get("flags", ""):
        raise SimulationError(f"raw file {path} is complex; only real analyses are read")
    count = len(names)
    points = int(header["no. points"])
    if kind == "Binary":
        values = np.frombuffer(data[position:], dtype="<f8")
        if values.size < count * points:
            raise SimulationError(f"raw file {path} holds {values.size // count} of its {points} points")
        values = values[:count * points].reshape(points, count)
    else:
        numbers = data[position:].decode("latin-1").split()
        rows = []
        for index in range(points):
            chunk = numbers[index * (count + 1):(index + 1) * (count + 1)]
            if len(chunk) < count + 1:
                raise SimulationError(f"raw file {path} holds {index} of its {points} points")
            rows.append([float(x) for x in chunk[1:]])
        values = np.array(rows)
    if points == 0:
        raise SimulationError(f"raw file {path} holds no points")
    return {name: values[:, i].copy() for i, name in enumerate(names)}
