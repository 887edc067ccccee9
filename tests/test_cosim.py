# ==============================================================================
# test_cosim.py  Net order read from the co-simulation wrapper
# ==============================================================================

from pathlib import Path

import pytest

from qclk import cosim
from qclk.spice import SimulationError

CASES = Path(__file__).resolve().parent / "cases"


def test_wrapper_vectors_of_the_tree():
    outputs = cosim.vector_nets("to_spice")
    inputs = cosim.vector_nets("from_spice")
    assert len(outputs) == 32 and len(inputs) == 16
    assert outputs[:6] == ["c5", "c4", "c3", "c2", "c1", "c0"]
    assert outputs[6:12] == ["f5", "f4", "f3", "f2", "f1", "f0"]
    assert inputs[:5] == ["clk_ctl", "por_n", "bbpd_q", "sense_q", "div_clk"]
    assert inputs[5:13] == [f"cnt{bit}" for bit in range(7, -1, -1)]


def test_spare_bits_lead_the_output_vector():
    text = (CASES / "cosim_spare_bits.sv").read_text()
    assert cosim.vector_nets("to_spice", text) == ["spare7", "spare6", "spare5", "spare4",
                                                   "f1", "f0", "inj_en1", "inj_en2"]
    assert cosim.vector_nets("from_spice", text) == ["clk_ctl", "por_n", "cnt1", "cnt0"]


def test_vector_wider_than_its_port_fails():
    text = (CASES / "cosim_spare_bits.sv").read_text().replace("[3:0] from_spice", "[2:0] from_spice")
    with pytest.raises(SimulationError, match="over its declared"):
        cosim.vector_nets("from_spice", text)


def test_undeclared_signal_fails():
    text = (CASES / "cosim_spare_bits.sv").read_text().replace("logic       inj_en2;\n", "")
    with pytest.raises(SimulationError, match="inj_en2"):
        cosim.vector_nets("to_spice", text)


def test_missing_assignment_fails():
    text = (CASES / "cosim_spare_bits.sv").read_text().replace("assign to_spice", "// assign to_spice")
    with pytest.raises(SimulationError):
        cosim.vector_nets("to_spice", text.replace("// assign to_spice = {fine, inj_en1, inj_en2};",
                                                   ""))


def test_garbled_concatenation_fails():
    text = (CASES / "cosim_spare_bits.sv").read_text().replace("{fine, inj_en1, inj_en2}",
                                                               "{fine[1], inj_en1, inj_en2}")
    with pytest.raises(SimulationError, match="plain list"):
        cosim.vector_nets("to_spice", text)


def test_unknown_vector_fails():
    with pytest.raises(SimulationError):
        cosim.vector_nets("to_logic")
