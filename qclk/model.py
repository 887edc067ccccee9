# ==============================================================================
# model.py  Sampled z-domain model of the injection-locked loop
# ==============================================================================

import dataclasses
import json
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

FREF_HZ = 250e6
RATIO = {True: 24, False: 18}
WIDTH_CODES = 4
SKEW_MIN, SKEW_MAX = -16, 15
TRIM_MAX = 15
TRIM_MIDDLE = 8
CODE_MAX = 63
CONTROL_DIVIDE = 4


class ModelError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Parameters of one mode at one corner
# ------------------------------------------------------------------------------

@dataclass
class Params:
    """Block figures of one mode at one corner.

    Times are in seconds and frequencies in hertz. tuning holds measured
    points [coarse, fine, frequency], and 1/f^2 is taken as a plane in the two
    codes (bank capacitance linear in each code). beta_one is the injection
    strength of one driven port and beta_two that of both ports with the
    port 2 pulse at its best skew code, each per width code. port2_offset is
    the time from a port 1 crossing to the nearest port 2 crossing in the
    rotation sense that the start-up pattern gives (port 3 lagging port 1);
    the reverse sense mirrors it. The port 2 pulse follows the port 1 pulse by
    skew_zero + skew_step * skew. late_skew is the time by which ref_late
    follows the divided edge of a ring whose crossing sits on the pulse
    centre, at the middle trim code, per width code; each trim code above
    the middle moves ref_late later by trim_step.

    ring_jitter (rms, each reference period) and bbpd_noise (rms, at the
    sampling instant) are estimates, not bench figures. 20 fs a period is a
    ring at about -112 dBc/Hz at 1 MHz offset. 0.3 ps is set low on purpose,
    because noise linearises the bang-bang detector and a lower figure gives
    the drift filter a higher bandwidth.
    """

    mode_high: bool
    corner: str
    source: str
    tuning: list
    beta_one: list
    beta_two: list
    port2_offset: float
    skew_zero: float
    skew_step: float
    late_skew: list
    trim_step: float
    fref: float = FREF_HZ
    div_duty: float = 0.5
    ring_jitter: float = 20e-15
    bbpd_noise: float = 0.3e-12

    def __post_init__(self):
        self.mode_high = bool(self.mode_high)
        self.tuning = [[float(value) for value in point] for point in self.tuning]
        for name in ("beta_one", "beta_two", "late_skew"):
            values = [float(value) for value in getattr(self, name)]
            if len(values) != WIDTH_CODES:
                raise ModelError(f"{name} needs {WIDTH_CODES} values, one a width code")
            if not all(math.isfinite(value) for value in values):
                raise ModelError(f"{name} holds a value that is not finite")
            setattr(self, name, values)
        for name in ("port2_offset", "skew_zero", "skew_step", "trim_step", "fref",
                     "div_duty", "ring_jitter", "bbpd_noise"):
            value = float(getattr(self, name))
            if not math.isfinite(value):
                raise ModelError(f"{name} is not finite")
            setattr(self, name, value)
        if any(not 0 <= beta < 1 for beta in self.beta_one + self.beta_two):
            raise ModelError("every beta must lie in 0 to 1")
        if self.fref <= 0 or not 0 < self.div_duty < 1:
            raise ModelError("fref must be positive and div_duty inside 0 to 1")
        if self.ring_jitter < 0 or self.bbpd_noise < 0:
            raise ModelError("noise figures must not be negative")
        self._plane = self._fit_plane()

    # tuning plane

    def _fit_plane(self):
        points = np.array(self.tuning, dtype=float)
        if points.ndim != 2 or points.shape[1] != 3 or points.shape[0] < 3:
            raise ModelError("tuning needs at least three [coarse, fine, frequency] points")
        if np.any(points[:, 2] <= 0) or not np.all(np.isfinite(points)):
            raise ModelError("tuning frequencies must be positive and finite")
        design = np.column_stack([np.ones(len(points)), points[:, 0], points[:, 1]])
        if np.linalg.matrix_rank(design) < 3:
            raise ModelError("tuning points must vary both codes independently")
        solution, *_ = np.linalg.lstsq(design, 1.0 / points[:, 2] ** 2, rcond=None)
        if solution[1] <= 0 or solution[2] <= 0:
            raise ModelError("tuning points do not fall with either code")
        return solution

    @property
    def ratio(self):
        return RATIO[self.mode_high]

    def frequency(self, coarse, fine):
        base, per_coarse, per_fine = self._plane
        return 1.0 / math.sqrt(base + per_coarse * coarse + per_fine * fine)

    def fine_gain(self, coarse, fine):
        """Frequency change of one fine code up, in Hz (negative)."""
        return self.frequency(coarse, fine + 0.5) - self.frequency(coarse, fine - 0.5)

    def coarse_gain(self, coarse, fine):
        """Frequency change of one coarse code up, in Hz (negative)."""
        return self.frequency(coarse + 0.5, fine) - self.frequency(coarse - 0.5, fine)

    def fine_per_coarse(self):
        return self._plane[1] / self._plane[2]

    def with_fine_per_coarse(self, ratio):
        """The same ring with the fine gain scaled to ratio fine codes a
        coarse step, its frequency at codes 32/32 kept."""
        if not ratio > 0:
            raise ModelError(f"fine codes a coarse step must be positive, not {ratio}")
        base, per_coarse, per_fine = self._plane
        scaled = per_coarse / ratio
        base += (per_fine - scaled) * 32
        points = [[coarse, fine, 1.0 / math.sqrt(base + per_coarse * coarse + scaled * fine)]
                  for coarse, fine in ((32, 32), (32, 48), (40, 32))]
        return dataclasses.replace(self, tuning=points,
                                   source=f"{self.source}, fine gain scaled to {ratio:g} codes a coarse step")

    def codes_for(self, frequency):
        """Nearest codes to a frequency, fine kept near the middle."""
        base, per_coarse, per_fine = self._plane
        target = 1.0 / frequency ** 2
        coarse = round((target - base - per_fine * 32) / per_coarse)
        coarse = min(max(coarse, 0), CODE_MAX)
        fine = round((target - base - per_coarse * coarse) / per_fine)
        return coarse, min(max(fine, 0), CODE_MAX)

    # injection figures

    def beta(self, width, ports=2):
        table = self.beta_two if ports == 2 else self.beta_one
        return table[width]

    def lock_range(self, width, ports=2):
        """Largest detuning that injection holds, in Hz."""
        return self.beta(width, ports) * self.fref / (4 * math.pi)

    def skew_shift(self, skew):
        return self.skew_zero + self.skew_step * skew

    def best_skew(self, sense=1):
        target = sense * self.port2_offset
        code = round((target - self.skew_zero) / self.skew_step)
        return min(max(code, SKEW_MIN), SKEW_MAX)

    def late(self, width, trim):
        return self.late_skew[width] + self.trim_step * (trim - TRIM_MIDDLE)

    # files

    def to_dict(self):
        return {item.name: getattr(self, item.name) for item in dataclasses.fields(self)}

    @classmethod
    def from_dict(cls, values):
        names = {item.name for item in dataclasses.fields(cls)}
        unknown = set(values) - names
        if unknown:
            raise ModelError(f"unknown parameters {sorted(unknown)}")
        try:
            return cls(**values)
        except TypeError as error:
            raise ModelError(str(error)) from None

    def save(self, path):
        Path(path).write_text(json.dumps(self.to_dict(), indent=2) + "\n")

    @classmethod
    def load(cls, path):
        try:
            values = json.loads(Path(path).read_text())
        except json.JSONDecodeError as error:
            raise ModelError(f"{path} is not JSON: {error}") from None
        if not isinstance(values, dict):
            raise ModelError(f"{path} holds no parameter table")
        return cls.from_dict(values)

    @classmethod
    def default(cls, mode_high):
        return cls.from_dict(dict(DEFAULTS[bool(mode_high)]))


# Recorded from the blocks bench at tt: signoff sim signoff/qclk.toml blocks
# --corner tt, 2026-12-21 05:11 to 05:21 UTC, with ref_delay's divider replica
# (params_high.json and params_low.json of that run, rounded). Nothing here is
# tuned by hand.
DEFAULTS = {
    True: dict(mode_high=True, corner="tt",
               source="blocks bench, tt, 2026-12-21 05:17 UTC",
               tuning=[[32, 32, 5.975518e9], [32, 48, 5.968090e9], [40, 32, 5.803751e9]],
               beta_one=[0.1310, 0.1707, 0.2216, 0.1476],
               beta_two=[0.1944, 0.2754, 0.3179, 0.3509],
               port2_offset=-32.10e-12, skew_zero=-0.38e-12, skew_step=3.3054e-12,
               late_skew=[-2.16e-12, -6.67e-12, -10.90e-12, -14.50e-12],
               trim_step=1.8857e-12),
    False: dict(mode_high=False, corner="tt",
                source="blocks bench, tt, 2026-12-21 05:21 UTC",
                tuning=[[32, 32, 4.455216e9], [32, 48, 4.451721e9], [40, 32, 4.372513e9]],
                beta_one=[0.0588, 0.0966, 0.1310, 0.1363],
                beta_two=[0.1207, 0.1972, 0.2686, 0.3125],
                port2_offset=-33.72e-12, skew_zero=-0.38e-12, skew_step=3.3054e-12,
                late_skew=[15.83e-12, 11.32e-12, 7.10e-12, 3.49e-12],
                trim_step=1.8857e-12),
}


# ------------------------------------------------------------------------------
# Plant
# ------------------------------------------------------------------------------

@dataclass
class Controls:
    osc_en: bool = True
    mode_high: bool = True
    coarse: int = 32
    fine: int = 32
    inj_en1: bool = False
    inj_en2: bool = False
    width: int = 1
    skew: int = 0
    trim: int = TRIM_MIDDLE
    iq_swap: bool = False
    div_flip: bool = False
    cnt_gate: bool = False
    cnt_clr: bool = False
    ref_running: bool = True


@dataclass
class Observation:
    bbpd: int
    sense: int
    div_edges: int
    count: int
    phase_error: float


def _check_controls(controls):
    for name, low, high in (("coarse", 0, CODE_MAX), ("fine", 0, CODE_MAX),
                            ("width", 0, WIDTH_CODES - 1), ("skew", SKEW_MIN, SKEW_MAX),
                            ("trim", 0, TRIM_MAX)):
        value = getattr(controls, name)
        if int(value) != value or not low <= value <= high:
            raise ModelError(f"{name} = {value} lies outside {low} to {high}")


def _wrap_half(cycles):
    """Ring phase in cycles to the nearest differential crossing, in -1/4..1/4."""
    return cycles - 0.5 * math.floor(2 * cycles + 0.5)


class Plant:
    """The analog part of the loop, one reference period a step.

    The ring phase phi counts ring cycles and is read at each pulse centre,
    which is where a period begins. A differential short at a crossing moves
    phi by -(beta/2) sin(2e)/2pi, e being the ring phase in radians from the
    nearest zero crossing (positive when the ring has already crossed), so
    either crossing of a cycle can lock. The divided clock rises where phi
    passes state + flip/2 + j*N, and bbpd samples it at ref_late.

    Either mode's parameters may be None for a run that stays in the other
    mode; starting the ring in that mode is then an error. start_phase, if
    set, is the ring phase (cycles) at each start in place of a random one.
    """

    def __init__(self, params_high, params_low, seed=1):
        if params_high is None and params_low is None:
            raise ModelError("a plant needs the parameters of at least one mode")
        if (params_high is not None and not params_high.mode_high) or (
                params_low is not None and params_low.mode_high):
            raise ModelError("give the high-mode parameters first, then the low-mode ones")
        self.params = {True: params_high, False: params_low}
        self.fref = (params_high or params_low).fref
        self.start_phase = None
        self.random = np.random.default_rng(seed)
        self.detuning = 0.0
        self.reference_shift = 0.0
        self.time = 0.0
        self.running = False
        self.mode_high = None
        self.phi = 0.0
        self.rotation = 1
        self.divider_state = 0
        self.bbpd = 0
        self.sense = 0
        self.counter = 0
        self.flip = False

    def shift_reference(self, seconds):
        """Move every later reference edge by seconds (a phase step)."""
        self.reference_shift += seconds

    def align_divider(self):
        """Put the divided edge on the crossing that injection holds now.

        This is the state that the PLL step leaves, taken here without it.
        """
        crossing = round(2 * self.phi) / 2
        self.divider_state = (crossing - 0.5 * self.flip) % RATIO[self.mode_high]

    def _start(self, mode_high):
        if self.params[mode_high] is None:
            raise ModelError(f"no parameters for the {'high' if mode_high else 'low'} mode")
        self.mode_high = mode_high
        self.running = True
        self.phi = float(self.random.uniform(0.0, 1.0))
        if self.start_phase is not None:
            self.phi = float(self.start_phase)
        self.rotation = 1 if self.random.random() < 0.5 else -1
        self.divider_state = int(self.random.integers(RATIO[mode_high]))

    def step(self, controls):
        _check_controls(controls)
        period = 1.0 / self.fref
        mode_high = bool(controls.mode_high)

        # oscillator on, off or in a new mode
        if not controls.osc_en:
            self.running = False
        elif not self.running or mode_high != self.mode_high:
            self._start(mode_high)
        if controls.cnt_clr:
            self.counter = 0
        if not self.running:
            self.time += period
            return Observation(bbpd=self.bbpd, sense=self.sense, div_edges=0,
                               count=self.counter % 256, phase_error=0.0)

        params = self.params[mode_high]
        ratio = params.ratio
        frequency = params.frequency(controls.coarse, controls.fine) + self.detuning
        advance = frequency * (period + self.reference_shift)
        self.reference_shift = 0.0

        # free run up to this pulse centre
        start = self.phi
        jitter = params.ring_jitter * frequency * self.random.standard_normal()
        self.phi = start + advance + jitter
        error = _wrap_half(self.phi) / frequency

        # injection
        if controls.ref_running:
            port1 = params.beta_one[controls.width] if controls.inj_en1 else 0.0
            port2 = 0.0
            if controls.inj_en2:
                port2 = max(params.beta_two[controls.width] - params.beta_one[controls.width], 0.0)
                if not controls.inj_en1:
                    port2 = params.beta_one[controls.width]
            shift = params.skew_shift(controls.skew) - self.rotation * params.port2_offset
            second = _wrap_half(self.phi + shift * frequency)
            first = _wrap_half(self.phi)
            self.phi -= (port1 / 2 * math.sin(4 * math.pi * first)
                         + port2 / 2 * math.sin(4 * math.pi * second)) / (2 * math.pi)

        # divided edges and the counter over the whole step
        self.flip = bool(controls.div_flip)
        offset = self.divider_state + 0.5 * self.flip
        edges = math.floor((self.phi - offset) / ratio) - math.floor((start - offset) / ratio)
        halves = math.floor(self.phi / 2) - math.floor(start / 2)
        if controls.cnt_gate:
            self.counter += max(halves, 0)

        # bbpd at ref_late, sampling the divided clock
        if controls.ref_running:
            late = params.late(controls.width, controls.trim)
            late += params.bbpd_noise * self.random.standard_normal()
            sampled = self.phi + late * frequency
            since = (sampled - offset) % ratio
            self.bbpd = int(since < params.div_duty * ratio)

        # rotation sense, read with the Q buffers swapped or not
        self.sense = int((self.rotation < 0) != bool(controls.iq_swap))
        self.time += period
        return Observation(bbpd=self.bbpd, sense=self.sense, div_edges=int(max(edges, 0)),
                           count=self.counter % 256, phase_error=error)


# ------------------------------------------------------------------------------
# Drift filter (arithmetic of rtl/qclk_drift.sv)
# ------------------------------------------------------------------------------

class DriftFilter:
    """Integral path with a 15-bit fraction, a proportional step and the
    coarse hand-off, bit for bit as the logic computes them.

    A decision of 1 (ring fast) adds 2^-shift of a fine code and steps the
    fine code up by the proportional step. gear picks the gains: "slow" the
    tracking gains given here, "fast" the PLL step's, "settle" a fixed shift
    of 4 with a one-code step. The slow gear runs at shift only while locked
    is set, and ahead of lock at ACQUIRE_SHIFT or shift, whichever is
    smaller. Only the slow gear hands off to the next coarse code at a fine
    end (a hand-off register of 0 never does), and a hand-off holds off the
    next one for HANDOFF_HOLD updates; the other gears saturate. In the slow
    gear the base code keeps its value until the integral lies a quarter
    code beyond its span (below F - 1/4 or at F + 5/4 and above).
    """

    FRACTION = 15
    WIDTH = 6 + FRACTION
    QUARTER = 1 << (FRACTION - 2)
    HANDOFF_HOLD = 255
    SETTLE_SHIFT = 4
    SETTLE_PROPORTIONAL = 1
    ACQUIRE_SHIFT = 7

    def __init__(self, fine, shift, proportional=0, coarse=32, handoff=0, fast_shift=3,
                 fast_proportional=12, gear="slow", locked=True):
        self.shift = shift
        self.proportional = proportional
        self.fast_shift = fast_shift
        self.fast_proportional = fast_proportional
        self.handoff = handoff
        self.gear = gear
        self.locked = locked
        self.load(coarse, fine)

    def load(self, coarse, fine):
        self.integral = (fine << self.FRACTION) | (1 << (self.FRACTION - 1))
        self.coarse = coarse
        self.fine = fine
        self.held = fine
        self.hold = 0

    def freeze(self):
        """Fine code to the integral's whole part, the proportional step dropped."""
        self.fine = self.integral >> self.FRACTION
        self.held = self.fine
        return self.fine

    def gains(self):
        if self.gear == "settle":
            return self.SETTLE_SHIFT, self.SETTLE_PROPORTIONAL
        if self.gear == "fast":
            return self.fast_shift, self.fast_proportional
        if self.gear == "slow":
            shift = self.shift if self.locked else min(self.shift, self.ACQUIRE_SHIFT)
            return shift, self.proportional
        raise ModelError(f"no gear {self.gear!r}")

    def update(self, decision):
        shift, proportional = self.gains()
        slow = self.gear == "slow"
        span = 1 << self.WIDTH
        step = (1 << self.FRACTION) >> shift
        raised = self.integral + step
        lowered = self.integral - step
        back = self.handoff << self.FRACTION

        # integral path and hand-off
        free = slow and self.hold == 0 and self.handoff != 0
        hand_up = free and decision and raised >= span and self.coarse != CODE_MAX
        hand_down = free and not decision and lowered < 0 and self.coarse != 0
        if hand_up:
            integral = (raised - back) % span
            self.coarse += 1
        elif hand_down:
            integral = (lowered + back) % span
            self.coarse -= 1
        elif decision:
            integral = min(raised, span - 1)
        else:
            integral = max(lowered, 0)

        # base code with hysteresis
        floor = self.held << self.FRACTION
        ceiling = floor + (1 << self.FRACTION) + self.QUARTER
        outside = integral + self.QUARTER < floor or integral >= ceiling
        base = integral >> self.FRACTION if (not slow or outside) else self.held

        # proportional step
        target = base + proportional if decision else base - proportional
        self.integral = integral
        self.held = base
        self.fine = min(max(target, 0), CODE_MAX)
        if hand_up or hand_down:
            self.hold = self.HANDOFF_HOLD
        elif self.hold:
            self.hold -= 1
        return self.fine


# ------------------------------------------------------------------------------
# Loop figures
# ------------------------------------------------------------------------------

def injection_bandwidth(beta, fref=FREF_HZ):
    """Bandwidth of the injection's first-order phase correction, in Hz."""
    if not 0 < beta < 1:
        raise ModelError(f"beta {beta} lies outside 0 to 1")
    return -math.log(1 - beta) * fref / (2 * math.pi)


def locked_controls(params, width, coarse, fine, ports=2):
    """Controls of a locked ring with the best skew and trim for zero skew."""
    trim = round(TRIM_MIDDLE - params.late_skew[width] / params.trim_step)
    return Controls(mode_high=params.mode_high, coarse=coarse, fine=fine,
                    inj_en1=True, inj_en2=ports == 2, width=width,
                    skew=params.best_skew(), trim=min(max(trim, 0), TRIM_MAX))


def _quiet(params):
    return dataclasses.replace(params, ring_jitter=0.0, bbpd_noise=0.0)


def _pair(params):
    return (params, None) if params.mode_high else (None, params)


def step_response(params, step, periods=12, width=1, ports=2, detuning=0.0, settle=200, seed=1):
    """Phase error at each pulse after a reference phase step, in seconds.

    The ring is first held in lock for settle periods at the given detuning
    (Hz off N times the reference) and its codes at the middle of the band.
    The step delays every reference edge from the first returned pulse on.
    Noise is left out, so the response is the mean one.
    """
    params = _quiet(params)
    plant = Plant(*_pair(params), seed=seed)
    coarse, fine = params.codes_for(params.ratio * params.fref)
    controls = locked_controls(params, width, coarse, fine, ports)
    plant.detuning = params.ratio * params.fref - params.frequency(coarse, fine) + detuning
    plant.step(controls)
    plant.rotation = 1
    for _ in range(settle):
        plant.step(controls)
    plant.shift_reference(step)
    return np.array([plant.step(controls).phase_error for _ in range(periods)])


def _tracking_start(params, width, seed, offset=0.0):
    """A plant held in lock at the band's middle codes, the ring's zero-drift
    point offset fine codes above the fine code, its divided edge aligned."""
    plant = Plant(*_pair(params), seed=seed)
    coarse, fine = params.codes_for(params.ratio * params.fref)
    controls = locked_controls(params, width, coarse, fine)
    gain = params.fine_gain(coarse, fine)
    centre = params.ratio * params.fref - params.frequency(coarse, fine) + offset * gain
    plant.detuning = centre
    plant.step(controls)
    plant.rotation = 1
    for _ in range(200):
        plant.step(controls)
    plant.align_divider()
    return plant, controls, centre, gain


def drift_tracking(params, shift, proportional, modulation, cycles=6, width=1, seed=1,
                   drift_codes=1.0):
    """Fine-code response to a sinusoidal drift of drift_codes fine codes' peak.

    The ring's free-running frequency is swung by drift_codes fine steps at
    modulation (Hz) while the filter runs in its slow gear on clk_ctl from
    the bbpd of a locked ring. Returns the gain of the fine code's
    fundamental against the drift's.
    """
    if not drift_codes > 0:
        raise ModelError(f"a drift of {drift_codes} codes has no size")
    plant, controls, centre, gain = _tracking_start(params, width, seed)
    drift = DriftFilter(controls.fine, shift, proportional, locked=True)
    updates = int(round(cycles * params.fref / CONTROL_DIVIDE / modulation))
    warm = 4 * updates // cycles
    codes = np.empty(updates)
    phases = 2 * math.pi * modulation * CONTROL_DIVIDE / params.fref * np.arange(-warm, updates)
    for index, phase in enumerate(phases):
        # ring drift in fine codes; a positive drift lowers the frequency
        plant.detuning = centre + drift_codes * gain * math.sin(phase)
        for _ in range(CONTROL_DIVIDE):
            observation = plant.step(controls)
        controls.fine = drift.update(observation.bbpd)
        if index >= warm:
            codes[index - warm] = controls.fine
    reference = np.exp(-1j * phases[warm:])
    response = 2 * np.mean((codes - codes.mean()) * reference)
    return abs(response) / drift_codes


def drift_bandwidth(params, shift, proportional=0, width=1, drift_codes=1.0, low=5e3, high=5e6,
                    steps=8):
    """Highest modulation frequency at which the fine code still tracks a
    drift of drift_codes fine codes' peak within 3 dB.

    Under the hysteresis the tracking is not monotonic in frequency, because
    the code's own limit cycle locks to a drift near its rate, so the search
    walks down from high in quarter octaves to the first frequency that is
    tracked and then bisects the quarter octave above it.
    """
    target = 1 / math.sqrt(2)

    def tracks(modulation):
        return drift_tracking(params, shift, proportional, modulation, width=width,
                              drift_codes=drift_codes) >= target

    if tracks(high):
        raise ModelError(f"the filter still tracks a drift of {drift_codes:g} codes at {high:g} Hz")
    upper = high
    while True:
        lower = upper / 2 ** 0.25
        if lower <= low:
            lower = low
            if not tracks(low):
                raise ModelError(f"the filter does not track a drift of {drift_codes:g} codes at {low:g} Hz")
            break
        if tracks(lower):
            break
        upper = lower
    for _ in range(steps):
        middle = math.sqrt(lower * upper)
        if tracks(middle):
            lower = middle
        else:
            upper = middle
    return math.sqrt(lower * upper)


def code_phase_error_ps(params, shift, width=1, proportional=0, updates=5000, warm=1000,
                        offsets=(0.0, 0.25, 0.5, 0.75), seed=1):
    """In-lock phase error (ps rms) that the fine code's movement leaves.

    The ring runs without its own jitter, so the phase error moves only when
    the fine code does, and the detector keeps its noise, which sets the
    decisions. The zero-drift point sits at each of offsets (fine codes)
    above a code in turn, and the result is the rms over all of them of the
    error about each run's mean, a static error being trimmed out.
    """
    params = dataclasses.replace(params, ring_jitter=0.0)
    squares = []
    for index, offset in enumerate(offsets):
        plant, controls, _, _ = _tracking_start(params, width, seed + index, offset)
        drift = DriftFilter(controls.fine, shift, proportional, locked=True)
        errors = np.empty(updates * CONTROL_DIVIDE)
        for update in range(warm + updates):
            for step in range(CONTROL_DIVIDE):
                observation = plant.step(controls)
                if update >= warm:
                    errors[(update - warm) * CONTROL_DIVIDE + step] = observation.phase_error
            controls.fine = drift.update(observation.bbpd)
        squares.append(float(np.var(errors)))
    return math.sqrt(float(np.mean(squares))) * 1e12


def lock_range_search(params, width, ports=2, periods=400, steps=16):
    """Largest detuning (Hz) at which the noiseless model stays locked."""
    params = _quiet(params)
    analytic = params.lock_range(width, ports)

    def holds(detuning):
        errors = step_response(params, 0.0, periods=periods, width=width, ports=ports,
                               detuning=detuning, settle=0)
        tail = errors[periods // 2:]
        return float(np.ptp(tail)) < 0.05 / params.ratio / params.fref

    low, high = 0.0, 2 * analytic
    if holds(high):
        raise ModelError("the ring holds lock at twice the analytic range")
    for _ in range(steps):
        middle = 0.5 * (low + high)
        if holds(middle):
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)
