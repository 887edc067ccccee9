# ==============================================================================
# test_tank_coupling.py  No transistor joins a T1 port to a T2 port
# ==============================================================================

from pathlib import Path

import pytest

from qclk import netlist
from qclk.netlist import NetlistError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def test_ring_with_cells_inside_each_transformer_passes():
    devices, paths = netlist.tank_coupling([CASES / "ring_ok.sp"])
    assert len(devices) == 2 * 4 + 3 * 4 + 2 + 3 * 2
    assert paths == []


def test_coupling_transistor_is_found_from_its_gate_side():
    _, paths = netlist.tank_coupling([CASES / "ring_coupled.sp"])
    pairs = {(start, target) for start, target, _ in paths}
    assert ("p1p", "p3p") in pairs
    assert not [pair for pair in pairs if pair[0] in netlist.T2_PORTS]


def test_channel_between_tanks_is_found_both_ways():
    devices = [("m1", "n", "p2p", "vb", "p3p")]
    pairs = {(a, b) for a, b, _ in netlist.coupling_paths(devices, ["p2p"], ["p3p"])}
    assert pairs == {("p2p", "p3p"), ("p3p", "p2p")}


def test_shared_tail_of_two_tanks_is_found():
    _, paths = netlist.tank_coupling([CASES / "ring_shared_tail.sp"])
    joined = [path for _, _, path in paths if "tail_all" in path]
    assert joined


def test_gate_bias_shared_by_both_tanks_is_no_path():
    devices = [("m1", "n", "p1p", "p1n", "t1"), ("m2", "n", "t1", "bias", "vss"),
               ("m3", "n", "p3p", "p3n", "t3"), ("m4", "n", "t3", "bias", "vss")]
    assert netlist.coupling_paths(devices, ["p1p", "p1n"], ["p3p", "p3n"]) == []


def test_missing_cell_fails():
    text = ".subckt qvco p1p p1n p2p p2n p3p p3n p4p p4n vdd vss\nX1 p1p p3p vdd vss nocell\n.ends\n"
    with pytest.raises(NetlistError):
        netlist.flatten("qvco", netlist.parse(text))


def test_unterminated_subcircuit_fails():
    with pytest.raises(NetlistError):
        netlist.parse(".subckt qvco a b\nXM1 a b vss vss sg13_lv_nmos w=1u l=1u\n")


def test_missing_file_fails():
    with pytest.raises(NetlistError):
        netlist.tank_coupling([CASES / "no_such_ring.sp"])


def test_drawn_ring_has_no_coupling_transistor():
    cells = ["qvco", "qvco_core", "transformer", "bank_coarse", "bank_fine", "inj_switch"]
    files = [ROOT / "circuits" / f"{cell}.sp" for cell in cells]
    devices, paths = netlist.tank_coupling(files)
    assert len(devices) > 20
    assert paths == [], paths[:3]
