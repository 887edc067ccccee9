# ==============================================================================
# test_qvco.py  Known answers for the QVCO measurements and code choice
# ==============================================================================

import math

import numpy as np
import pytest

from qclk import qvco
from qclk.measure import MeasurementError
from qclk.qvco import CodeError


def ports(frequency=6.0e9, swing=0.7, common=0.55, stop=12e-9, step=1e-12, start_frequency=None):
    t = np.arange(0.0, stop, step)
    phase = 2 * np.pi * frequency * t
    if start_frequency is not None:
        early = t < 2e-9
        phase[early] = 2 * np.pi * start_frequency * t[early]
        phase[~early] = phase[~early] - phase[~early][0] + 2 * np.pi * start_frequency * 2e-9
    half = 0.5 * swing * np.sin(phase)
    waves = {"time": t}
    for port in range(1, 5):
        waves[f"v(p{port}p)"] = common + half
        waves[f"v(p{port}n)"] = common - half
    return waves


# ------------------------------------------------------------------------------
# Frequency and levels
# ------------------------------------------------------------------------------

def test_port_frequency_after_start_up():
    waves = ports(6.0e9, start_frequency=4.0e9)
    assert qvco.port_frequency(waves, 3e-9) == pytest.approx(6.0e9, rel=1e-6)


def test_port_frequency_of_the_low_mode_with_swapped_sides():
    waves = ports(4.5e9)
    waves["v(p1p)"], waves["v(p1n)"] = waves["v(p1n)"], waves["v(p1p)"]
    assert qvco.port_frequency(waves, 1e-9) == pytest.approx(4.5e9, rel=1e-6)


def test_port_frequency_needs_both_sides():
    waves = ports()
    del waves["v(p1n)"]
    with pytest.raises(MeasurementError):
        qvco.port_frequency(waves, 1e-9)


def test_port_frequency_rejects_nan():
    waves = ports()
    waves["v(p1p)"][500] = np.nan
    with pytest.raises(MeasurementError):
        qvco.port_frequency(waves, 1e-9)


def test_port_levels_known_answer():
    common, swing = qvco.port_levels(ports(swing=0.7, common=0.55), 1e-9)
    assert common == pytest.approx(0.55, abs=1e-4)
    assert swing == pytest.approx(0.7, rel=2e-3)


def test_port_levels_of_a_dead_port():
    waves = ports()
    waves["v(p1p)"] = np.full_like(waves["time"], 0.5)
    waves["v(p1n)"] = np.full_like(waves["time"], 0.5)
    common, swing = qvco.port_levels(waves, 1e-9)
    assert common == pytest.approx(0.5)
    assert swing == pytest.approx(0.0, abs=1e-12)


# ------------------------------------------------------------------------------
# Unwanted mode
# ------------------------------------------------------------------------------

def two_tones(wanted_hz, unwanted_hz, ratio_db, stop=15e-9, step=2e-12):
    t = np.arange(0.0, stop, step)
    v = 0.6 * np.sin(2 * np.pi * wanted_hz * t) \
        + 0.6 * 10 ** (ratio_db / 20) * np.sin(2 * np.pi * unwanted_hz * t + 0.7)
    return t, v


def test_tone_amplitude_known_answer():
    t, v = two_tones(6.0e9, 4.5e9, -200)
    assert qvco.tone_amplitude(t, v, 6.0e9) == pytest.approx(0.6, rel=1e-3)


@pytest.mark.parametrize("wanted, unwanted", [(6.0e9, 4.5e9), (4.5e9, 6.0e9)])
def test_unwanted_level_in_both_orders(wanted, unwanted):
    t, v = two_tones(wanted, unwanted, -40)
    assert qvco.unwanted_db(t, v, wanted, unwanted) == pytest.approx(-40, abs=0.2)
    t, v = two_tones(wanted, unwanted, -20)
    assert qvco.unwanted_db(t, v, wanted, unwanted) == pytest.approx(-20, abs=0.2)


def test_unwanted_mode_found_off_its_nominal_frequency():
    t, v = two_tones(6.0e9, 4.62e9, -30)
    assert qvco.unwanted_db(t, v, 6.0e9, 4.5e9) == pytest.approx(-30, abs=0.5)


def test_dead_unwanted_mode_reads_far_below_the_limit():
    t, v = two_tones(6.0e9, 4.5e9, -300)
    assert qvco.unwanted_db(t, v, 6.0e9, 4.5e9) < -90


def test_unwanted_level_needs_a_long_record():
    t, v = two_tones(6.0e9, 4.5e9, -40, stop=2e-9)
    with pytest.raises(MeasurementError):
        qvco.unwanted_db(t, v, 6.0e9, 4.5e9)


def test_unwanted_level_rejects_garbled_input():
    t, v = two_tones(6.0e9, 4.5e9, -40)
    v[100] = np.inf
    with pytest.raises(MeasurementError):
        qvco.unwanted_db(t, v, 6.0e9, 4.5e9)
    with pytest.raises(MeasurementError):
        qvco.unwanted_db(t[::-1], v, 6.0e9, 4.5e9)


# ------------------------------------------------------------------------------
# Code choice
# ------------------------------------------------------------------------------

class Ring:
    """Frequency against codes with 1/f^2 linear in each code.

    The coarse step is 0.35 % of frequency, the fine range 1.4 coarse steps,
    and the carry into the coarse MSB is 12 % larger than the other steps.
    """

    def __init__(self, top=6.7e9, coarse_step=0.0070, fine_ratio=1.4, carry=0.12):
        self.x0 = 1.0 / top ** 2
        self.coarse = coarse_step * self.x0
        self.fine = fine_ratio * self.coarse / 63
        self.carry = carry * self.coarse
        self.calls = 0

    def frequency(self, coarse, fine):
        x = self.x0 + self.coarse * coarse + self.fine * fine + (self.carry if coarse >= 32 else 0.0)
        return 1.0 / math.sqrt(x)

    def measure(self, pairs):
        self.calls += len(pairs)
        return [self.frequency(c, f) for c, f in pairs]


@pytest.mark.parametrize("target", [6.0e9, 6.5e9, 5.7e9, 5.96e9])
def test_codes_land_within_half_a_fine_step(target):
    ring = Ring()
    coarse, fine, frequency = qvco.choose_codes(ring.measure, target)
    assert frequency == pytest.approx(ring.frequency(coarse, fine), rel=1e-12)
    step = ring.frequency(coarse, max(fine - 1, 0)) - ring.frequency(coarse, min(fine + 1, 63))
    assert abs(frequency - target) <= 0.3 * step
    assert ring.calls <= 11


def test_codes_of_the_low_mode():
    ring = Ring(top=4.86e9, coarse_step=0.0052)
    coarse, fine, frequency = qvco.choose_codes(ring.measure, 4.5e9)
    assert abs(frequency - 4.5e9) < 0.5e6
    assert 0 < coarse < 63


def test_codes_at_the_ends_of_the_range():
    ring = Ring()
    top = ring.frequency(0, 0)
    bottom = ring.frequency(63, 63)
    assert qvco.choose_codes(ring.measure, top)[:2] == (0, 0)
    assert qvco.choose_codes(ring.measure, bottom)[:2] == (63, 63)


@pytest.mark.parametrize("target", [6.8e9, 5.0e9])
def test_target_outside_the_range_fails(target):
    with pytest.raises(CodeError):
        qvco.choose_codes(Ring().measure, target)


def test_garbled_measurements_fail():
    with pytest.raises(CodeError):
        qvco.choose_codes(lambda pairs: [float("nan")] * len(pairs), 6.0e9)
    with pytest.raises(CodeError):
        qvco.choose_codes(lambda pairs: [6.0e9] * (len(pairs) + 1), 6.0e9)
    rising = Ring()
    with pytest.raises(CodeError):
        qvco.choose_codes(lambda pairs: [1e19 / rising.frequency(c, f) for c, f in pairs], 6.0e9)


def test_garbled_target_fails():
    with pytest.raises(CodeError):
        qvco.choose_codes(Ring().measure, -6.0e9)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def test_deck_sets_codes_through_inverters(monkeypatch):
    monkeypatch.setattr(qvco.spice, "corner_header", lambda corner: "* header\n")
    monkeypatch.setattr(qvco.spice, "cell_netlist", lambda cells: "* cells\n")
    deck = qvco.bench_deck("tt", "high", coarse=5, fine=40, kick="wanted")
    assert deck.splitlines()[0] == "QVCO bench"
    assert "V_c0 n_c0 0 0\n" in deck and "V_c1 n_c1 0 {vdd}\n" in deck and "V_c2 n_c2 0 0\n" in deck
    assert "V_f3 n_f3 0 0\n" in deck and "V_f5 n_f5 0 0\n" in deck and "V_f0 n_f0 0 {vdd}\n" in deck
    assert "V_mode_high n_mode_high 0 0\n" in deck
    assert deck.count("sin(0 ") == 4


def test_deck_flips_from_the_other_mode(monkeypatch):
    monkeypatch.setattr(qvco.spice, "corner_header", lambda corner: "* header\n")
    monkeypatch.setattr(qvco.spice, "cell_netlist", lambda cells: "* cells\n")
    deck = qvco.bench_deck("tt", "high", flip_at=20e-9, kick="wanted", kick_style="ic")
    line = next(l for l in deck.splitlines() if l.startswith("V_mode_high"))
    assert line.index("{vdd}") < line.index("{0}")
    assert ".ic v(p1p)=0.60100 v(p1n)=0.59900" in deck


def test_deck_rejects_a_code_out_of_range(monkeypatch):
    monkeypatch.setattr(qvco.spice, "corner_header", lambda corner: "* header\n")
    monkeypatch.setattr(qvco.spice, "cell_netlist", lambda cells: "* cells\n")
    with pytest.raises(CodeError):
        qvco.bench_deck("tt", "high", coarse=64)


# ------------------------------------------------------------------------------
# Device stress
# ------------------------------------------------------------------------------

NETLIST = """
.subckt leaf a b vdd vss
XM1 a b vss vss sg13_lv_nmos w=1u l=0.13u
XM2 a b vdd vdd sg13_lv_pmos w=1u
+ l=0.13u
XH1 a b vss vss sg13_hv_nmos w=1u l=0.45u
.ends leaf
.subckt top in out vdd vss
XL1 in mid vdd vss leaf
XL2 mid out vdd vss leaf
.ends top
"""


def stress_waves(first, second):
    t = np.linspace(0, 1e-9, 11)
    return {"time": t, "v(in)": np.full(11, first), "v(xt.mid)": np.zeros(11),
            "v(out)": np.full(11, second), "v(vdd)": np.full(11, 1.2)}


def test_devices_are_flattened_with_ngspice_names():
    devices = qvco.thin_oxide_devices(NETLIST, "top", "Xt", ["in", "out", "vdd", "0"])
    assert [path for path, _ in devices] == ["xt.xl1.xm1", "xt.xl1.xm2", "xt.xl2.xm1", "xt.xl2.xm2"]
    assert devices[0][1] == ["in", "xt.mid", "0", "0"]
    assert devices[3][1] == ["xt.mid", "out", "vdd", "vdd"]


@pytest.mark.parametrize("first, second, device", [(1.5, 0.3, "xt.xl1.xm1"), (0.3, 1.6, "xt.xl2.xm1")])
def test_worst_device_in_both_orders(first, second, device):
    devices = qvco.thin_oxide_devices(NETLIST, "top", "Xt", ["in", "out", "vdd", "0"])
    worst, path, values = qvco.device_stress(stress_waves(first, second), devices)
    assert path == device
    assert worst == pytest.approx(max(first, second))
    assert values["xt.xl1.xm2"] == pytest.approx(max(first, 1.2))


def test_stress_fails_on_a_missing_node():
    devices = qvco.thin_oxide_devices(NETLIST, "top", "Xt", ["in", "out", "vdd", "0"])
    waves = stress_waves(1.0, 1.0)
    del waves["v(xt.mid)"]
    with pytest.raises(MeasurementError):
        qvco.device_stress(waves, devices)


def test_stress_fails_on_a_missing_subcircuit():
    with pytest.raises(MeasurementError):
        qvco.thin_oxide_devices(NETLIST.replace(".ends leaf", ""), "top", "Xt", ["in", "out", "vdd", "0"])


def test_stress_fails_on_an_unknown_instance():
    text = NETLIST.replace("XH1 a b vss vss sg13_hv_nmos", "XU1 a b vss vss mystery")
    with pytest.raises(MeasurementError):
        qvco.thin_oxide_devices(text, "top", "Xt", ["in", "out", "vdd", "0"])


DECK = NETLIST + """
Vsupply vdd 0 1.2
Xt in
+ out vdd 0 top
XD1 in drive vdd 0 sg13g2_inv_1
XC1 out 0 cparasitic c=5f
.control
tran 1p 1n
.endc
"""


def test_deck_devices_expand_every_top_instance():
    devices = qvco.deck_devices(NETLIST.replace(".subckt top", ".subckt sg13g2_inv_1 y a vdd vss\n.ends\n"
                                                ".subckt top") + DECK.split(".ends top", 1)[1],
                                skip=["sg13g2_inv_1"])
    assert [path for path, _ in devices] == ["xt.xl1.xm1", "xt.xl1.xm2", "xt.xl2.xm1", "xt.xl2.xm2"]
    assert devices[3][1] == ["xt.mid", "out", "vdd", "vdd"]


def test_deck_devices_fail_without_any_device():
    with pytest.raises(MeasurementError):
        qvco.deck_devices("Vsupply vdd 0 1.2\nR1 vdd 0 1k\n")


# ------------------------------------------------------------------------------
# Band frequency and overlap
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("frequency", [6.0e9, 4.5e9])
def test_fitted_frequency_known_answer(frequency):
    t = np.linspace(0.0, 4e-9, int(4e-9 * frequency * 30) + 1)
    v = 0.6 * np.sin(2 * np.pi * frequency * t + 0.3)
    assert qvco.fitted_frequency(t, v, 2.2e-9, 4e-9) == pytest.approx(frequency, rel=20e-6)


def test_fitted_frequency_reads_only_its_window():
    t = np.arange(0.0, 8e-9, 1e-12)
    frequency = np.where(t < 4e-9, 5.9e9, 6.0e9)
    v = np.sin(2 * np.pi * np.cumsum(frequency) * 1e-12)
    assert qvco.fitted_frequency(t, v, 2.2e-9, 4e-9) == pytest.approx(5.9e9, rel=50e-6)
    assert qvco.fitted_frequency(t, v, 6.2e-9, 8e-9) == pytest.approx(6.0e9, rel=50e-6)


def test_fitted_frequency_fails_on_a_dead_or_garbled_port():
    t = np.arange(0.0, 4e-9, 1e-12)
    with pytest.raises(MeasurementError):
        qvco.fitted_frequency(t, np.full_like(t, 1e-3), 2.2e-9, 4e-9)
    v = np.sin(2 * np.pi * 6e9 * t)
    v[3000] = np.nan
    with pytest.raises(MeasurementError):
        qvco.fitted_frequency(t, v, 2.2e-9, 4e-9)


def test_fitted_frequency_fails_on_two_tones_beating():
    t = np.arange(0.0, 4e-9, 1e-12)
    v = np.sin(2 * np.pi * 6e9 * t) + 0.95 * np.sin(2 * np.pi * 4.5e9 * t)
    with pytest.raises(MeasurementError):
        qvco.fitted_frequency(t, v, 0.2e-9, 4e-9)


def test_overlap_share_known_answer_in_both_orders():
    # upper band 6.00 to 5.97 GHz, next band from 5.973 GHz: 10 % overlap
    assert qvco.overlap_share(6.00e9, 5.97e9, 5.973e9) == pytest.approx(0.10)
    # a gap of a fifth of the fine range reads negative
    assert qvco.overlap_share(6.00e9, 5.97e9, 5.964e9) == pytest.approx(-0.20)


def test_overlap_share_fails_on_garbled_bands():
    with pytest.raises(MeasurementError):
        qvco.overlap_share(5.97e9, 6.00e9, 5.98e9)
    with pytest.raises(MeasurementError):
        qvco.overlap_share(6.00e9, 5.97e9, 6.01e9)
    with pytest.raises(MeasurementError):
        qvco.overlap_share(6.00e9, float("nan"), 5.98e9)


# ------------------------------------------------------------------------------
# Loaded ring deck
# ------------------------------------------------------------------------------

def loaded(monkeypatch, **settings):
    monkeypatch.setattr(qvco.spice, "corner_header", lambda corner: "* header\n")
    monkeypatch.setattr(qvco.spice, "cell_netlist", lambda cells: "* cells\n")
    return qvco.loaded_deck("tt", **settings)


def test_loaded_deck_takes_the_bench_netlist_with_its_codes(monkeypatch):
    deck = loaded(monkeypatch, mode="low", coarse=29, fine=7)
    assert deck.splitlines()[0] == "QVCO loaded ring"
    for line in [".param coarse = 29", ".param fine_first = 7", ".param fine_last = 7",
                 ".param mode_first = 0", ".param mode_last = 0", ".param khigh = 0",
                 ".param klow = 0.002"]:
        assert line in deck.splitlines()
    assert "XTB3 " in deck and "XBIAS " in deck and "XPULSE " in deck
    assert deck.count(".control") == 1
    assert not any(line.strip().startswith(("alterparam", "reset")) for line in deck.splitlines())
    assert ".lib cornerMOSlv.lib" not in deck and "../circuits" not in deck


def test_loaded_deck_steps_at_the_asked_rate(monkeypatch):
    deck = loaded(monkeypatch, mode="high", steps_per_cycle=40, stop=11e-9)
    assert "tran 4.167e-12 1.1e-08 0 4.167e-12" in deck
    assert ".param khigh = 0.002" in deck.splitlines()


def test_loaded_deck_rejects_bad_codes_and_modes(monkeypatch):
    with pytest.raises(CodeError):
        loaded(monkeypatch, coarse=64)
    with pytest.raises(CodeError):
        loaded(monkeypatch, fine=-1)
    with pytest.raises(CodeError):
        loaded(monkeypatch, mode="middle")


@pytest.mark.parametrize("offset", [0.0, 0.25, 0.5])
def test_sampled_peak_finds_the_crest_between_samples(offset):
    # 25 samples a cycle, the crest offset samples after a sample
    phase = 2 * np.pi * (np.arange(100) - 40 - offset) / 25
    wave = 0.8 + 0.5 * np.cos(phase)
    assert qvco.sampled_peak(wave) == pytest.approx(1.3, abs=2e-4)
    if offset == 0.5:
        assert wave.max() < 1.3 - 3e-3


def test_sampled_peak_at_the_record_edge_is_the_sample():
    assert qvco.sampled_peak([1.2, 1.0, 0.5]) == 1.2
    assert qvco.sampled_peak([0.5, 1.0, 1.2]) == 1.2


@pytest.mark.parametrize("values", [[], [1.0, float("nan"), 0.5], [[1.0, 2.0]]])
def test_sampled_peak_of_a_garbled_record_fails(values):
    with pytest.raises(MeasurementError):
        qvco.sampled_peak(values)
