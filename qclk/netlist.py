# ==============================================================================
# netlist.py  SPICE parsing, flattening and the tank coupling check
# ==============================================================================

import os
import re
import sys
from collections import defaultdict, deque
from pathlib import Path


class NetlistError(ValueError):
    pass


# Kit devices with the pin order d g s b
TRANSISTORS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
SUPPLIES = {"vdd", "vss", "0", "gnd"}


# ------------------------------------------------------------------------------
# Parsing
# ------------------------------------------------------------------------------

def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError("continuation line with nothing to continue")
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return lines


def parse(text):
    """Subcircuit definitions of a netlist.

    Returns {name: (ports, instances)}, where an instance is
    (kind, name, nodes, model) and kind is the first letter of its name.
    Everything is lower case, as ngspice reads it.
    """
    subckts = {}
    current = None
    for line in _logical_lines(text.lower()):
        words = line.split()
        head = words[0]
        if head == ".subckt":
            if current is not None:
                raise NetlistError(f"subcircuit {words[1]} opens inside {current}")
            ports = [w for w in words[2:] if "=" not in w and w != "params:"]
            current = words[1]
            subckts[current] = (ports, [])
            continue
        if head == ".ends":
            if current is None:
                raise NetlistError(".ends outside a subcircuit")
            current = None
            continue
        if head.startswith("."):
            continue
        if current is None:
            continue
        fields = [w for w in words[1:] if "=" not in w]
        kind = head[0]
        if kind == "x":
            if not fields:
                raise NetlistError(f"instance {head} has no model")
            subckts[current][1].append(("x", head, fields[:-1], fields[-1]))
        elif kind in "mrclqdbe":
            subckts[current][1].append((kind, head, fields, None))
        elif kind in "vikgfhsw":
            subckts[current][1].append((kind, head, fields[:2], None))
    if current is not None:
        raise NetlistError(f"subcircuit {current} has no .ends")
    return subckts


# ------------------------------------------------------------------------------
# Flattening
# ------------------------------------------------------------------------------

def flatten(top, subckts, known_leaves=TRANSISTORS):
    """Transistors of a top cell as (path, model, d, g, s) with flat net names.

    A subcircuit that is neither defined nor a kit transistor counts as a
    passive leaf only when it is one of the kit's passive devices; anything
    else unknown raises, so that a missing cell is never read as harmless.
    """
    if top not in subckts:
        raise NetlistError(f"top cell {top} is not defined")
    passive = {"cap_cmim", "cap_rfcmim", "rppd", "rhigh", "rsil", "cparasitic", "rparasitic",
               "ptap1", "ntap1", "dantenna", "dpantenna"}
    devices = []

    def walk(cell, mapping, path, depth):
        if depth > 32:
            raise NetlistError(f"hierarchy deeper than 32 at {path}")
        ports, instances = subckts[cell]
        for kind, name, nodes, model in instances:
            flat = [mapping.get(n, n if n in SUPPLIES else f"{path}{n}") for n in nodes]
            if kind != "x":
                if kind == "m":
                    raise NetlistError(f"{path}{name}: bare M devices are not expected here")
                continue
            if model in known_leaves:
                if len(flat) != 4:
                    raise NetlistError(f"{path}{name}: transistor with {len(flat)} pins")
                devices.append((f"{path}{name}", model, flat[0], flat[1], flat[2]))
            elif model in subckts:
                child_ports = subckts[model][0]
                if len(child_ports) != len(flat):
                    raise NetlistError(f"{path}{name}: {len(flat)} nodes for {model}'s "
                                       f"{len(child_ports)} ports")
                walk(model, dict(zip(child_ports, flat)), f"{path}{name}.", depth + 1)
            elif model in passive:
                continue
            else:
                raise NetlistError(f"{path}{name}: cell {model} is not defined")

    ports = subckts[top][0]
    walk(top, {p: p for p in ports}, "", 0)
    return devices


def load(paths):
    text = ""
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise NetlistError(f"netlist {path} is missing")
        text += path.read_text() + "\n"
    return parse(text)


def standard_cells():
    """The kit's standard-cell subcircuits, where the kit is installed."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        return {}
    path = Path(root) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    if not path.is_file():
        return {}
    return parse(path.read_text())


# ------------------------------------------------------------------------------
# Coupling check
# ------------------------------------------------------------------------------

def transistor_graph(devices, supplies=SUPPLIES):
    """Directed graph of signal paths through transistors.

    A channel joins drain and source both ways, and a gate drives both. Supply
    nets are left out, so that a shared rail or a gate bias is no path.
    """
    graph = defaultdict(set)
    for _, _, d, g, s in devices:
        for a, b in ((d, s), (s, d), (g, d), (g, s)):
            if a not in supplies and b not in supplies and a != b:
                graph[a].add(b)
    return graph


def coupling_paths(devices, first, second, supplies=SUPPLIES):
    """Every pair (a, b), a in first and b in second or the reverse, joined by a
    path through transistors, with one such path for each."""
    graph = transistor_graph(devices, supplies)
    found = []
    for sources, targets in ((first, second), (second, first)):
        targets = set(targets)
        for start in sources:
            parent = {start: None}
            queue = deque([start])
            while queue:
                net = queue.popleft()
                for nxt in graph.get(net, ()):
                    if nxt not in parent:
                        parent[nxt] = net
                        queue.append(nxt)
            for target in sorted(targets & set(parent)):
                path = [target]
                while parent[path[-1]] is not None:
                    path.append(parent[path[-1]])
                found.append((start, target, list(reversed(path))))
    return found


T1_PORTS = ["p1p", "p1n", "p2p", "p2n"]
T2_PORTS = ["p3p", "p3n", "p4p", "p4n"]


def tank_coupling(paths, top="qvco", t1=T1_PORTS, t2=T2_PORTS):
    subckts = standard_cells()
    subckts.update(load(paths))
    ports = subckts.get(top, (None,))[0]
    if ports is None:
        raise NetlistError(f"top cell {top} is not defined")
    missing = [p for p in t1 + t2 if p not in ports]
    if missing:
        raise NetlistError(f"{top} lacks the ring ports {', '.join(missing)}")
    devices = flatten(top, subckts)
    if not devices:
        raise NetlistError(f"{top} holds no transistor")
    return devices, coupling_paths(devices, t1, t2)


def main(argv):
    if len(argv) < 3:
        print("usage: python -m qclk.netlist TOP NETLIST...", file=sys.stderr)
        return 2
    try:
        devices, paths = tank_coupling(argv[2:], top=argv[1].lower())
    except NetlistError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print(f"transistors = {len(devices)}")
    print(f"tank_couplings = {len(paths)}")
    for start, target, path in paths:
        print(f"  {start} -> {target}: {' -> '.join(path)}")
    return 1 if paths else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
