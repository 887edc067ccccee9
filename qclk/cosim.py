# ==============================================================================
# cosim.py  Net order of the co-simulation wrapper's vectors
# ==============================================================================

import re
from pathlib import Path

from qclk.spice import SimulationError

ROOT = Path(__file__).resolve().parent.parent
WRAPPER = ROOT / "rtl/qclk_cosim.sv"

# Deck net prefix of each multi-bit or renamed wrapper signal
OUTPUT_NETS = {"coarse": "c", "fine": "f", "width": "w", "skew2": "s", "trim": "t", "err": "err"}
INPUT_NETS  = {"bbpd": "bbpd_q", "sense": "sense_q", "count": "cnt"}


def _concatenation(text, name):
    pattern = r"assign\s+(?:\{([^}]*)\}\s*=\s*%s\s*;|%s\s*=\s*\{([^}]*)\}\s*;)" % (name, name)
    matches = re.findall(pattern, text)
    if len(matches) != 1:
        raise SimulationError(f"the wrapper holds {len(matches)} assignments of {name}, one needed")
    body = matches[0][0] or matches[0][1]
    signals = [word.strip() for word in body.split(",")]
    if not all(re.fullmatch(r"[A-Za-z_]\w*", signal) for signal in signals):
        raise SimulationError(f"the assignment of {name} is not a plain list of signals")
    return signals


def _widths(text):
    widths = {}
    for size, name in re.findall(r"^\s*logic\s*(?:\[(\d+)\s*:\s*0\])?\s*(\w+)\s*;", text, re.M):
        widths[name] = int(size) + 1 if size else 1
    return widths


def _declared_width(text, vector):
    match = re.search(r"\b(?:input|output)\s+logic\s*\[(\d+)\s*:\s*0\]\s*%s\b" % vector, text)
    if not match:
        raise SimulationError(f"the wrapper declares no port {vector}")
    return int(match.group(1)) + 1


def vector_nets(vector, text=None):
    """Deck nets of one wrapper vector (from_spice or to_spice), most significant bit first.

    A multi-bit signal becomes its prefix and bit number, so coarse[5:0] gives
    c5 down to c0. Bits of the port above the concatenation, which Verilog
    fills with zeros, become nets spare<bit>.
    """
    if vector not in ("from_spice", "to_spice"):
        raise SimulationError(f"unknown vector {vector!r}")
    text = WRAPPER.read_text() if text is None else text
    names = OUTPUT_NETS if vector == "to_spice" else INPUT_NETS
    widths = _widths(text)
    nets = []
    for signal in _concatenation(text, vector):
        if signal not in widths:
            raise SimulationError(f"signal {signal} of {vector} is not declared")
        prefix = names.get(signal, signal)
        if widths[signal] == 1:
            nets.append(prefix)
        else:
            nets += [f"{prefix}{bit}" for bit in range(widths[signal] - 1, -1, -1)]
    declared = _declared_width(text, vector)
    if len(nets) > declared:
        raise SimulationError(f"{vector} holds {len(nets)} bits, over its declared {declared}")
    return [f"spare{bit}" for bit in range(declared - 1, len(nets) - 1, -1)] + nets
