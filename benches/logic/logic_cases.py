# ==============================================================================
# logic_cases.py  Cases of the logic bench around the z-domain model
# ==============================================================================

import json
import math
import os
from dataclasses import dataclass, field
from pathlib import Path

import cocotb
from cocotb.triggers import Timer
from cocotb.utils import get_sim_time

from qclk.model import TRIM_MIDDLE, Controls, ModelError, Params, Plant

PERIOD_PS = 4000          # one reference period
EDGE_PS = 300             # high and low time of a divided-clock pulse
CLOCK_EDGE_PS = 2000      # clk_ctl moves on the falling reference edge
SCLK_HALF_PS = 62500      # 8 MHz serial clock
SEED = 1

# Sequencer states, as encoded in qclk_seq
STATE = {"IDLE": 0, "WAIT": 1, "SENSE": 2, "SEARCH": 3, "ACQUIRE": 4, "SETTLE": 5,
         "TRIM": 6, "SKEW": 7, "TRACK": 8, "FAIL": 9, "RUN_WAIT": 10}

# Register addresses
CONTROL, COARSE, FINE, HANDOFF = 0x0, 0x1, 0x2, 0x9

OUTPUT_FIELDS = [("coarse", 6), ("fine", 6), ("mode_high", 1), ("osc_en", 1), ("bias_en", 1),
                 ("inj_en1", 1), ("inj_en2", 1), ("width", 2), ("skew", 5), ("trim", 4),
                 ("iq_swap", 1), ("div_flip", 1), ("cnt_gate", 1), ("cnt_clr", 1),
                 ("lock", 1), ("err", 2)]


class UnknownOutput(Exception):
    pass


def decode(word):
    """Output fields of the bench vector, first field in the top bits."""
    values = {}
    position = sum(width for _, width in OUTPUT_FIELDS)
    for name, width in OUTPUT_FIELDS:
        position -= width
        values[name] = (word >> position) & ((1 << width) - 1)
    if values["skew"] >= 16:
        values["skew"] -= 32
    return values


def mode_name(dut):
    return "high" if int(dut.MODE_HIGH.value) else "low"


class BenchSetup(Exception):
    """A fault of the bench's own setup, which stops the run."""


LOADED = {}


def parameters(mode_high):
    """Params of both modes from LOGIC_PARAMS_HIGH and LOGIC_PARAMS_LOW.

    The mode under test must have a file; the other mode's may be left out
    by a run that never changes mode, and is then None.
    """
    pair = []
    for high, variable in ((True, "LOGIC_PARAMS_HIGH"), (False, "LOGIC_PARAMS_LOW")):
        path = os.environ.get(variable)
        if not path:
            if high == mode_high:
                raise BenchSetup(f"{variable} names no parameter file")
            pair.append(None)
            continue
        if path not in LOADED:
            try:
                given = Params.load(path)
            except (OSError, ModelError) as error:
                raise BenchSetup(f"{path}: {error}") from None
            if given.mode_high != high:
                raise BenchSetup(f"{path} holds the other mode's parameters")
            LOADED[path] = given
        pair.append(LOADED[path])
    return tuple(pair)


# ------------------------------------------------------------------------------
# Loop of logic and model
# ------------------------------------------------------------------------------

class Loop:
    """The logic and the plant stepped one reference period at a time."""

    def __init__(self, dut, seed=SEED, params=None, start_phase=None):
        self.dut = dut
        self.mode_high = bool(int(dut.MODE_HIGH.value))
        pair = list(parameters(self.mode_high))
        if params is not None:
            pair[0 if self.mode_high else 1] = params
        self.plant = Plant(*pair, seed=seed)
        self.plant.start_phase = start_phase
        self.period = 0
        self.ref_running = True
        self.outputs = None
        self.drop_edges = 0
        self.state_handle = dut.dut.sequencer.state

    @property
    def params(self):
        return self.plant.params[self.mode_high]

    def read(self):
        value = self.dut.outputs.value
        if not value.is_resolvable:
            raise UnknownOutput(f"unknown output bits {value} in period {self.period}")
        self.outputs = decode(value.to_unsigned())
        return self.outputs

    def state(self):
        return int(self.state_handle.value)

    def controls(self):
        out = self.outputs
        return Controls(osc_en=bool(out["osc_en"]), mode_high=bool(out["mode_high"]),
                        coarse=out["coarse"], fine=out["fine"], inj_en1=bool(out["inj_en1"]),
                        inj_en2=bool(out["inj_en2"]), width=out["width"], skew=out["skew"],
                        trim=out["trim"], iq_swap=bool(out["iq_swap"]),
                        div_flip=bool(out["div_flip"]), cnt_gate=bool(out["cnt_gate"]),
                        cnt_clr=bool(out["cnt_clr"]), ref_running=self.ref_running)

    async def reset(self):
        dut = self.dut
        dut.por_n.value = 0
        dut.clk_ctl.value = 0
        dut.bbpd.value = 0
        dut.sense.value = 0
        dut.div_clk.value = 0
        dut.count.value = 0
        dut.csb.value = 1
        dut.sclk.value = 0
        dut.sdi.value = 0
        await Timer(PERIOD_PS, unit="ps")
        for _ in range(4):
            await self.step()
        dut.por_n.value = 1
        self.release = self.period

    def late_edges(self, observation):
        """Divided edges of this period that fall after its clk_ctl edge.

        A step of the plant spans the reference period between two pulse
        centres, and clk_ctl moves half way through it. The divided edge of
        a locked ring sits near a pulse centre, so whether it comes before or
        after the clk_ctl edge follows from the ring phase since that edge.
        """
        if observation.div_edges == 0:
            return 0
        plant = self.plant
        params = plant.params[plant.mode_high]
        frequency = params.frequency(self.outputs["coarse"], self.outputs["fine"]) + plant.detuning
        since = ((plant.phi - plant.divider_state) % params.ratio) / frequency
        return 1 if since < CLOCK_EDGE_PS * 1e-12 else 0

    async def pulses(self, count):
        for _ in range(count):
            self.dut.div_clk.value = 1
            await Timer(EDGE_PS, unit="ps")
            self.dut.div_clk.value = 0
            await Timer(EDGE_PS, unit="ps")

    async def step(self):
        """One reference period: the plant, its divided edges, clk_ctl, then bbpd.

        bbpd, sense and the count are read at the period's end (ref_late),
        so they change at its end and are sampled by the next clk_ctl edge.
        """
        dut = self.dut
        self.read()
        observation = self.plant.step(self.controls())
        self.observation = observation
        edges = min(observation.div_edges, 3)
        if self.drop_edges and edges:
            self.drop_edges -= 1
            edges -= 1
        late = self.late_edges(observation) if edges == 1 else edges // 2
        await self.pulses(edges - late)
        await Timer(CLOCK_EDGE_PS - 2 * EDGE_PS * (edges - late), unit="ps")
        if self.ref_running and self.period % 4 == 0:
            dut.clk_ctl.value = 1
        elif self.ref_running and self.period % 4 == 2:
            dut.clk_ctl.value = 0
        await Timer(EDGE_PS, unit="ps")
        await self.pulses(late)
        await Timer(PERIOD_PS - CLOCK_EDGE_PS - EDGE_PS * (2 * late + 2), unit="ps")
        dut.bbpd.value = observation.bbpd
        dut.sense.value = observation.sense
        dut.count.value = observation.count
        await Timer(EDGE_PS, unit="ps")
        self.period += 1

    async def run(self, periods, until=None):
        """Steps up to periods; stops early once until() holds. Returns whether it did."""
        for _ in range(periods):
            await self.step()
            if until is not None and until():
                return True
        return False

    async def run_to_lock(self, periods):
        """Steps until lock, or until FAIL, which holds until a control write."""
        start = self.period
        await self.run(periods, lambda: self.outputs["lock"] == 1 or self.state() == STATE["FAIL"])
        return self.outputs["lock"] == 1, (self.period - start) * PERIOD_PS * 1e-6

    async def write(self, address, data, reserved=0):
        """One 16-bit frame at 8 MHz, run alongside the loop."""
        bits = (address << 12) | (reserved << 8) | data
        dut = self.dut
        dut.csb.value = 0
        await Timer(SCLK_HALF_PS, unit="ps")
        for index in range(15, -1, -1):
            dut.sdi.value = (bits >> index) & 1
            await Timer(SCLK_HALF_PS, unit="ps")
            dut.sclk.value = 1
            await Timer(SCLK_HALF_PS, unit="ps")
            dut.sclk.value = 0
        await Timer(SCLK_HALF_PS, unit="ps")
        dut.csb.value = 1
        await Timer(2 * SCLK_HALF_PS, unit="ps")

    async def write_during(self, address, data, reserved=0):
        """A write while the loop keeps stepping."""
        task = cocotb.start_soon(self.write(address, data, reserved))
        while not task.done():
            await self.step()


# ------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------

@dataclass
class Result:
    name: str
    passed: bool
    detail: str
    figures: dict = field(default_factory=dict)


def record(result):
    path = os.environ.get("LOGIC_RESULTS")
    if not path:
        raise RuntimeError("LOGIC_RESULTS names no results file")
    line = json.dumps({"name": result.name, "passed": bool(result.passed),
                       "detail": result.detail, "figures": result.figures})
    with Path(path).open("a") as handle:
        handle.write(line + "\n")


async def guarded(name, body):
    """Runs one case; an unknown output or a model error is a failed case."""
    try:
        result = await body()
    except (UnknownOutput, ModelError) as error:
        result = Result(name, False, f"{type(error).__name__}: {error}")
    record(result)


def detuning_for(params, coarse, fine, aim):
    """Plant detuning that puts the ring at aim (Hz) at these codes."""
    return aim - params.frequency(coarse, fine)


def target(params):
    return params.ratio * params.fref


def frequency_error(params, coarse, fine, detuning):
    """Free-running ring less N times the reference, in Hz (positive: fast)."""
    return params.frequency(coarse, fine) + detuning - target(params)


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

LOCK_PERIODS = 6000       # 24 us from por_n release
HOLD_PERIODS = 1000


async def lock_case(dut, name, seed=SEED, detuning=0.0):
    loop = Loop(dut, seed)
    loop.plant.detuning = detuning
    await loop.reset()
    locked, micros = await loop.run_to_lock(LOCK_PERIODS)
    if not locked:
        out = loop.outputs
        return loop, Result(name, False, f"no lock after {micros:.2f} us, state "
                            f"{loop.state()}, err {out['err']}, codes {out['coarse']}/{out['fine']}")
    codes = (loop.outputs["coarse"], loop.outputs["fine"])
    errors = []

    def dropped():
        errors.append(loop.observation.phase_error)
        return loop.outputs["lock"] == 0
    held = not await loop.run(HOLD_PERIODS, dropped)
    out = loop.outputs
    spread = max(abs(error) for error in errors) * 1e12
    # trim and skew against the codes that null the model's skews
    params = loop.plant.params[loop.plant.mode_high]
    best_trim = TRIM_MIDDLE - params.late_skew[out["width"]] / params.trim_step
    best_skew = (loop.plant.rotation * params.port2_offset - params.skew_zero) / params.skew_step
    # A trim held at its end leaves a skew that the port 2 step then takes up.
    left = abs(out["trim"] - best_trim)
    calibrated = left <= 1 and abs(out["skew"] - best_skew) <= 1 + left * params.trim_step / params.skew_step
    locked = held and out["err"] == 0 and out["inj_en1"] == 1 and out["inj_en2"] == 1
    passed = locked and calibrated
    detail = (f"lock at {micros:.2f} us, codes {codes[0]}/{codes[1]}, trim {out['trim']} "
              f"(null {best_trim:.1f}), skew {out['skew']} (null {best_skew:.1f}), held "
              f"{HOLD_PERIODS * PERIOD_PS * 1e-6:.0f} us: {held}, largest phase error {spread:.2f} ps")
    return loop, Result(name, passed, detail, {"lock_us": micros, "locked": locked})


@cocotb.test()
async def lock_default(dut):
    """Lock from preset codes with the model's own parameters."""
    name = f"lock_{mode_name(dut)}"

    async def body():
        _, result = await lock_case(dut, name)
        return result
    await guarded(name, body)


@cocotb.test()
async def beyond_band(dut):
    """Targets 1 to 3 % beyond either end code end in err = 1."""
    for side in ("slow", "fast"):
        for percent in (1, 2, 3):
            name = f"beyond_{side}_end_{percent}pct_{mode_name(dut)}"

            async def body(side=side, percent=percent, name=name):
                loop = Loop(dut)
                params = loop.params
                aim = target(params)
                # The ring must run below aim at every code for a slow end
                # miss, so the fastest code is set percent under it.
                if side == "slow":
                    loop.plant.detuning = aim * (1 + percent / 100) - params.frequency(63, 32)
                else:
                    loop.plant.detuning = aim * (1 - percent / 100) - params.frequency(0, 32)
                await loop.reset()
                ended = await loop.run(LOCK_PERIODS, lambda: loop.outputs["err"] != 0
                                       or loop.outputs["lock"] == 1)
                out = loop.outputs
                await loop.run(100)
                out = loop.outputs
                passed = ended and out["err"] == 1 and out["lock"] == 0 and out["inj_en1"] == 0
                return Result(name, passed, f"err {out['err']}, lock {out['lock']}, "
                              f"coarse {out['coarse']}, state {loop.state()}")
            await guarded(name, body)


@cocotb.test()
async def band_targets(dut):
    """Targets across one coarse step and 0.2 % inside both band edges."""
    probe = Loop(dut)
    params = probe.params
    aim = target(params)
    step = -params.coarse_gain(20, 32)
    cases = []
    for quarter in range(4):
        cases.append((f"across_coarse_step_{quarter}of4", 20 + quarter / 4, 1 + quarter))
    # 0.2 % inside the band edges, the ends taken at the middle fine code
    cases.append(("inside_slow_edge_0p2pct", None, 11))
    cases.append(("inside_fast_edge_0p2pct", None, 12))
    for name, code, seed in cases:
        name = f"{name}_{mode_name(dut)}"

        async def body(name=name, code=code, seed=seed):
            loop = Loop(dut, seed)
            if code is not None:
                ring = params.frequency(20, 32) - (code - 20) * step
                loop.plant.detuning = aim - ring
            elif "slow" in name:
                loop.plant.detuning = aim * (1 - 0.002) - params.frequency(63, 32)
            else:
                loop.plant.detuning = aim * (1 + 0.002) - params.frequency(0, 32)
            await loop.reset()
            locked, micros = await loop.run_to_lock(LOCK_PERIODS)
            out = loop.outputs
            return Result(name, locked and out["err"] == 0,
                          f"lock {locked} at {micros:.2f} us, codes {out['coarse']}/{out['fine']}, "
                          f"err {out['err']}")
        await guarded(name, body)


@cocotb.test()
async def divider_states(dut):
    """Every divider state at the start of the PLL step, on the crossing that
    the lock-time sweep does not take (that sweep runs the other one at
    every corner)."""
    probe = Loop(dut)
    ratio = probe.params.ratio
    misses = []
    slowest = 0.0
    for state in range(ratio):
        for crossing in (1 - state % 2,):
            loop = Loop(dut, seed=100 + 2 * state + crossing)
            await loop.reset()
            try:
                entered = await loop.run(LOCK_PERIODS, lambda: loop.state() == STATE["ACQUIRE"])
                if not entered:
                    misses.append(f"{state}/{crossing}: no PLL step")
                    continue
                loop.plant.divider_state = state
                loop.plant.phi = math.floor(loop.plant.phi) + 0.5 * crossing + 0.1
                locked, _ = await loop.run_to_lock(LOCK_PERIODS)
                if not locked:
                    misses.append(f"{state}/{crossing}: no lock, state {loop.state()}")
                else:
                    slowest = max(slowest, (loop.period - loop.release) * PERIOD_PS * 1e-6)
            except (UnknownOutput, ModelError) as error:
                misses.append(f"{state}/{crossing}: {error}")
    record(Result(f"divider_states_{mode_name(dut)}", not misses,
                  f"{ratio - len(misses)} of {ratio} starts locked, the slowest "
                  f"{slowest:.2f} us from por_n"
                  + (": " + "; ".join(misses[:6]) if misses else "")))


def zero_drift_fine(params, coarse, detuning):
    """Fine code, as a real number, at which the ring runs at N times fref."""
    aim = target(params)
    low, high = -0.5, 63.5
    for _ in range(40):
        middle = 0.5 * (low + high)
        if params.frequency(coarse, middle) + detuning > aim:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


@cocotb.test()
async def pll_step(dut):
    """The fine code at injection is within one code of the zero-drift code,
    and it holds through the trim and the skew steps."""
    name = f"pll_step_{mode_name(dut)}"

    async def body():
        misses = []
        worst = 0.0
        for seed in range(1, 7):
            loop = Loop(dut, 200 + seed)
            params = loop.params
            loop.plant.detuning = (seed - 3.5) * 0.3 * -params.coarse_gain(29, 32)
            await loop.reset()
            entered = await loop.run(LOCK_PERIODS, lambda: loop.outputs["inj_en1"] == 1)
            if not entered:
                misses.append(f"seed {seed}: injection never on")
                continue
            codes = (loop.outputs["coarse"], loop.outputs["fine"])
            integral = int(dut.dut.drift.integral.value)
            error = codes[1] - zero_drift_fine(params, codes[0], loop.plant.detuning)
            worst = max(worst, abs(error))
            await loop.run(LOCK_PERIODS, lambda: loop.state() == STATE["TRACK"])
            held = int(dut.dut.drift.integral.value) == integral and loop.outputs["fine"] == codes[1]
            if abs(error) > 1.0 or not held:
                misses.append(f"seed {seed}: fine {codes[1]} is {error:+.2f} codes off, held {held}")
        return Result(name, not misses, f"worst {worst:.2f} codes off the zero-drift code at injection"
                      + (": " + "; ".join(misses) if misses else ""))
    await guarded(name, body)


@cocotb.test()
async def missing_edge(dut):
    """A divided edge that goes missing while locked clears lock and sets err 2."""
    name = f"missing_edge_{mode_name(dut)}"

    async def body():
        loop, result = await lock_case(dut, name)
        if not result.passed:
            return Result(name, False, "no lock to start from: " + result.detail)
        loop.drop_edges = 1
        dropped = await loop.run(16, lambda: loop.outputs["lock"] == 0)
        err_seen = loop.outputs["err"]
        relocked, micros = await loop.run_to_lock(LOCK_PERIODS)
        passed = dropped and err_seen == 2 and relocked and loop.outputs["err"] == 0
        return Result(name, passed, f"lock cleared: {dropped}, err {err_seen}, relock {relocked} "
                      f"after {micros:.2f} us")
    await guarded(name, body)


@cocotb.test()
async def handoff_drift(dut):
    """Drift through a fine-range end with the hand-off register 3 codes off."""
    async def body():
        loop, result = await lock_case(dut, "handoff_drift")
        if not result.passed:
            return Result("handoff_drift", False, "no lock to start from: " + result.detail)
        params = loop.params
        right = round(params.fine_per_coarse())
        await loop.write_during(HANDOFF, right - 3)
        coarse_before = loop.outputs["coarse"]
        gain = -params.fine_gain(loop.outputs["coarse"], 32)
        # three quarters of a fine code a microsecond, ring faster, for 60 us
        rate = 0.75 * gain / 250
        dropped = False
        crossed = False
        for _ in range(15000):
            loop.plant.detuning += rate
            await loop.step()
            if loop.outputs["lock"] == 0:
                dropped = True
                break
            if loop.outputs["coarse"] != coarse_before:
                crossed = True
        out = loop.outputs
        passed = crossed and not dropped
        return Result("handoff_drift", passed,
                      f"register {right - 3} against {params.fine_per_coarse():.1f}, coarse "
                      f"{coarse_before} to {out['coarse']}, fine {out['fine']}, lock dropped: {dropped}")
    await guarded("handoff_drift", body)


@cocotb.test()
async def drift_past_band(dut):
    """A drift past the slow end of the band: both codes at their end clear
    lock with err 2, and the search that follows reports err 1."""
    name = f"drift_past_band_{mode_name(dut)}"

    async def body():
        probe = Loop(dut)
        params = probe.params
        detuning = target(params) - params.frequency(63, 45)
        loop, result = await lock_case(dut, name, detuning=detuning)
        if not result.passed or loop.outputs["coarse"] != 63:
            return Result(name, False, "no lock at coarse 63 to start from: " + result.detail)
        rate = 0.75 * -params.fine_gain(63, 45) / 250
        cleared = False
        for _ in range(12500):
            loop.plant.detuning += rate
            await loop.step()
            if loop.outputs["lock"] == 0:
                cleared = True
                break
        out = loop.outputs
        codes = (out["coarse"], out["fine"])
        err_lost = out["err"]
        ended = await loop.run(LOCK_PERIODS, lambda: loop.outputs["err"] == 1)
        passed = cleared and codes == (63, 63) and err_lost == 2 and ended and loop.outputs["lock"] == 0
        return Result(name, passed, f"lock cleared: {cleared} at codes {codes[0]}/{codes[1]} with err "
                      f"{err_lost}, err 1 after the restart: {ended}")
    await guarded(name, body)


@cocotb.test()
async def reference_stop(dut):
    """Reference stopped 2 us while locked: lock low in 50 ns, err 2, relock."""
    name = f"reference_stop_{mode_name(dut)}"

    async def body():
        loop, result = await lock_case(dut, name)
        if not result.passed:
            return Result(name, False, "no lock to start from: " + result.detail)
        # Stop just after a rising clk_ctl edge, the slowest case for the
        # watchdog. A watcher takes the time of the fall of lock from the
        # simulator, finer than a period.
        while loop.period % 4 != 1:
            await loop.step()
        falls = []

        async def watch():
            while True:
                await dut.outputs.value_change
                value = dut.outputs.value
                if value.is_resolvable and not (value.to_unsigned() >> 2) & 1:
                    falls.append(get_sim_time(unit="ns"))
                    return
        watcher = cocotb.start_soon(watch())
        loop.ref_running = False
        stop = get_sim_time(unit="ns")
        for _ in range(500):
            await loop.step()
        watcher.cancel()
        fall = falls[0] - stop if falls else None
        err_seen = loop.outputs["err"]
        loop.ref_running = True
        relocked, micros = await loop.run_to_lock(LOCK_PERIODS)
        passed = fall is not None and fall <= 50 and err_seen == 2 and relocked
        shown = f"{fall:.1f}" if fall is not None else "never"
        return Result(name, passed,
                      f"lock low {shown} ns after the stop, err {err_seen} 2 us later, relock {relocked} "
                      f"{micros:.2f} us after the reference returned")
    await guarded(name, body)


@cocotb.test()
async def mode_change(dut):
    """A mode change while locked: injection off, then lock in the other mode."""
    async def body():
        loop, result = await lock_case(dut, "mode_change")
        if not result.passed:
            return Result("mode_change", False, "no lock to start from: " + result.detail)
        other = 0 if loop.mode_high else 1
        await loop.write_during(CONTROL, (other << 1) | 1)
        await loop.run(2)
        out = loop.outputs
        off = out["inj_en1"] == 0 and out["inj_en2"] == 0 and out["mode_high"] == other
        locked, micros = await loop.run_to_lock(LOCK_PERIODS)
        out = loop.outputs
        passed = off and locked and out["mode_high"] == other and out["err"] == 0
        return Result("mode_change", passed,
                      f"injection off after the write: {off}, lock in mode_high={other}: {locked} "
                      f"after {micros:.2f} us")
    await guarded("mode_change", body)


@cocotb.test()
async def writes_during_search(dut):
    """Writes to a preset, to unknown addresses and a garbled frame during the search."""
    async def body():
        loop = Loop(dut)
        await loop.reset()
        await loop.run(LOCK_PERIODS, lambda: loop.state() == STATE["SEARCH"])
        await loop.write_during(COARSE, 0x15)
        searching = loop.state() == STATE["SEARCH"]
        await loop.write_during(0xB, 0xA5)
        await loop.write_during(0xF, 0xFF)
        await loop.write_during(FINE, 0x20, reserved=0x3)
        locked, micros = await loop.run_to_lock(LOCK_PERIODS)
        out = loop.outputs
        passed = searching and locked and out["err"] == 0
        return Result("writes_during_search", passed,
                      f"search went on: {searching}, lock {locked} {micros:.2f} us after the writes")
    await guarded("writes_during_search", body)


# ------------------------------------------------------------------------------
# Targets at fractions of a coarse step
# ------------------------------------------------------------------------------

FRACTIONS = (0.6, 0.8, 0.95)
RATIOS = (44, 52)
BASE_CODE = 20
LOCK_LIMIT_US = 20.0

# Ring phase at start, in quarters of one count of the window counter (two
# ring cycles), so that each window opens at a different phase of the
# counted clock
WINDOW_PHASES = (0.0, 0.5, 1.0, 1.5)


async def fraction_case(dut, name, params, offset, phase, seed):
    """A target offset coarse steps from BASE_CODE: the codes at the end of
    the PLL step, the frequency error when injection starts and the lock time.

    The PLL step ends when port 1 starts injecting for the trim, so its
    error must lie inside the lock range of port 1 alone.
    """
    loop = Loop(dut, seed, params=params, start_phase=phase)
    aim = target(params)
    loop.plant.detuning = aim - params.frequency(BASE_CODE + offset, 32)
    await loop.reset()
    entered = {}

    # FAIL holds until a control write, so the run stops there.
    def injecting():
        entered.setdefault(loop.state(), loop.period - loop.release)
        return loop.outputs["inj_en1"] == 1 or loop.state() == STATE["FAIL"]
    if not await loop.run(LOCK_PERIODS, injecting) or loop.outputs["inj_en1"] == 0:
        out = loop.outputs
        steps = " ".join(f"{state}:{period * PERIOD_PS * 1e-6:.2f}"
                         for state, period in sorted(entered.items(), key=lambda item: item[1]))
        return Result(name, False, f"injection never on, state {loop.state()}, err {out['err']}, "
                      f"codes {out['coarse']}/{out['fine']}, state:us {steps}")
    out = loop.outputs
    coarse, fine = out["coarse"], out["fine"]
    error = frequency_error(params, coarse, fine, loop.plant.detuning)
    reach = params.lock_range(out["width"], ports=1)
    locked, _ = await loop.run_to_lock(LOCK_PERIODS - (loop.period - loop.release))
    micros = (loop.period - loop.release) * PERIOD_PS * 1e-6
    passed = locked and micros <= LOCK_LIMIT_US and abs(error) <= reach and loop.outputs["err"] == 0
    shown = f"{micros:.2f} us" if locked else "none"
    return Result(name, passed,
                  f"fine {fine} at coarse {coarse} after the PLL step, error at injection "
                  f"{error / 1e6:+.3f} MHz (lock range {reach / 1e6:.3f}), lock {shown}",
                  {"fine": fine, "coarse": coarse, "error_mhz": error / 1e6,
                   "lock_us": micros if locked else None})


async def fractions(dut, ratios, phases, seed_base):
    """Every fraction above and below BASE_CODE at each ratio and window phase."""
    base = Loop(dut).params
    index = 0
    for ratio in ratios:
        params = base if ratio is None else base.with_fine_per_coarse(ratio)
        label = "own" if ratio is None else f"{ratio}"
        for side, sign in (("above", 1), ("below", -1)):
            for fraction in FRACTIONS:
                for phase in phases:
                    number = WINDOW_PHASES.index(phase)
                    name = (f"coarse_{side}_{round(fraction * 100)}_ratio_{label}_phase_{number}"
                            f"_{mode_name(dut)}")
                    index += 1

                    async def body(name=name, params=params, offset=sign * fraction, phase=phase,
                                   seed=seed_base + index):
                        return await fraction_case(dut, name, params, offset, phase, seed)
                    await guarded(name, body)


@cocotb.test()
async def coarse_fractions(dut):
    """Targets 0.6, 0.8 and 0.95 of a coarse step either side of a code at
    44 and 52 fine codes a coarse step, four window phases each."""
    await fractions(dut, RATIOS, WINDOW_PHASES, 300)


@cocotb.test()
async def coarse_fractions_own(dut):
    """The same targets at the parameters' own fine codes a coarse step."""
    await fractions(dut, (None,), WINDOW_PHASES[::2], 400)


# ------------------------------------------------------------------------------
# Lock-time sweep
# ------------------------------------------------------------------------------

SWEEP_HOLD = 250          # periods the lock must hold


@cocotb.test()
async def lock_sweep(dut):
    """Lock time from por_n release at four targets across a coarse step,
    0.2 % inside both band edges and every divider state at the start of the
    PLL step. A lock must hold SWEEP_HOLD periods to count."""
    params = Loop(dut).params
    aim = target(params)
    starts = [(f"target_{quarter}of4", aim - params.frequency(BASE_CODE + quarter / 4, 32), None)
              for quarter in range(4)]
    starts.append(("slow_edge", aim * (1 - 0.002) - params.frequency(63, 32), None))
    starts.append(("fast_edge", aim * (1 + 0.002) - params.frequency(0, 32), None))
    starts += [(f"divider_state_{state}", 0.0, state) for state in range(params.ratio)]
    for index, (name, detuning, state) in enumerate(starts):

        async def body(name=name, detuning=detuning, state=state, seed=500 + index):
            loop = Loop(dut, seed)
            loop.plant.detuning = detuning
            await loop.reset()
            if state is not None:
                entered = await loop.run(LOCK_PERIODS, lambda: loop.state() == STATE["ACQUIRE"])
                if not entered:
                    return Result(name, False, "no PLL step", {"lock_us": None})
                loop.plant.divider_state = state
                loop.plant.phi = math.floor(loop.plant.phi) + 0.5 * (state % 2) + 0.1
            left = LOCK_PERIODS - (loop.period - loop.release)
            await loop.run(left, lambda: loop.outputs["lock"] == 1 or loop.state() == STATE["FAIL"])
            locked = loop.outputs["lock"] == 1
            micros = (loop.period - loop.release) * PERIOD_PS * 1e-6
            out = loop.outputs
            if not locked:
                return Result(name, False, f"no lock after {micros:.2f} us, state "
                              f"{loop.state()}, err {out['err']}, codes {out['coarse']}/{out['fine']}",
                              {"lock_us": None})
            lost = await loop.run(SWEEP_HOLD, lambda: loop.outputs["lock"] == 0)
            if lost:
                return Result(name, False, f"lock at {micros:.2f} us lost within "
                              f"{SWEEP_HOLD * PERIOD_PS * 1e-3:.0f} ns", {"lock_us": None})
            return Result(name, True, f"lock at {micros:.2f} us, codes {out['coarse']}/{out['fine']}",
                          {"lock_us": micros})
        await guarded(name, body)
