# ==============================================================================
# test_spice.py  Raw-file reading and log parsing
# ==============================================================================

import numpy as np
import pytest

from qclk import spice
from qclk.spice import SimulationError


def raw_header(names, points, kind="Binary"):
    lines = ["Title: known answer", "Date: none", "Plotname: Transient Analysis",
             "Flags: real", f"No. Variables: {len(names)}", f"No. Points: {points}",
             "Variables:"]
    lines += [f"\t{i}\t{name}\t{'time' if i == 0 else 'voltage'}" for i, name in enumerate(names)]
    lines.append(f"{kind}:")
    return ("\n".join(lines) + "\n").encode()


def test_binary_raw_file_reads_back(tmp_path):
    time = np.linspace(0, 1e-9, 5)
    volts = np.array([0.0, 0.3, 0.6, 0.9, 1.2])
    path = tmp_path / "known.raw"
    data = np.column_stack([time, volts]).astype("<f8").tobytes()
    path.write_bytes(raw_header(["time", "v(out)"], 5) + data)
    waves = spice.read_raw(path)
    assert np.allclose(waves["time"], time)
    assert np.allclose(waves["v(out)"], volts)


def test_ascii_raw_file_reads_back(tmp_path):
    path = tmp_path / "known.raw"
    body = "".join(f" {i}\t{t:.6e}\n\t{v:.6e}\n" for i, (t, v) in enumerate([(0, 1.0), (1e-9, -2.0)]))
    path.write_bytes(raw_header(["time", "v(a)"], 2, "Values") + body.encode())
    waves = spice.read_raw(path)
    assert list(waves["v(a)"]) == [1.0, -2.0]


def test_raw_file_cut_inside_its_header_fails(tmp_path):
    path = tmp_path / "cut.raw"
    path.write_bytes(raw_header(["time", "v(out)"], 5)[:40])
    with pytest.raises(SimulationError):
        spice.read_raw(path)


def test_raw_file_short_of_its_points_fails(tmp_path):
    path = tmp_path / "short.raw"
    data = np.zeros((3, 2)).astype("<f8").tobytes()
    path.write_bytes(raw_header(["time", "v(out)"], 5) + data)
    with pytest.raises(SimulationError):
        spice.read_raw(path)


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(SimulationError):
        spice.read_raw(tmp_path / "none.raw")


def test_empty_raw_file_fails(tmp_path):
    path = tmp_path / "empty.raw"
    path.write_bytes(raw_header(["time", "v(out)"], 0))
    with pytest.raises(SimulationError):
        spice.read_raw(path)


def test_measures_reads_name_value_lines():
    log = "tper                =  1.116184e-09\nfreq = 6.0e9 Hz\nnoise line\nbad = nan\n"
    values = spice.measures(log)
    assert values["tper"] == pytest.approx(1.116184e-9)
    assert values["freq"] == pytest.approx(6.0e9)
    assert "bad" not in values


def test_unknown_corner_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(SimulationError):
        spice.corner_header("nokit")


def test_header_under_signoff_is_read_unchanged(monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* ss\n.temp 125\n.param vdd=1.14\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    assert spice.corner_header("tt") == header.read_text()
    assert ".param vdd=1.2\n" in spice.corner_header("tt", vdd=1.2)


def test_stepping_warnings_before_a_found_operating_point_pass():
    log = ("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
           "Note: Starting true gmin stepping\nWarning: True gmin stepping failed\n"
           "Note: Starting source stepping\nNote: Source stepping completed\n")
    assert spice.log_errors(log) == []


@pytest.mark.parametrize("line", ["Error: The operating point could not be simulated successfully.",
                                  "doAnalyses: TRAN:  Timestep too small",
                                  "Warning: source stepping failed, measurement failed",
                                  "tran simulation(s) aborted"])
def test_failed_run_lines_are_found(line):
    log = "Warning: Dynamic gmin stepping failed\n" + line + "\n"
    assert spice.log_errors(log) == [line]
