# ==============================================================================
# fit.py  Ring, divider and injection figures for the behavioural loop
# ==============================================================================

import dataclasses
import math

import numpy as np

from qclk import measure, model, start
from qclk.measure import MeasurementError

BETA_GRID = np.arange(0.005, 0.951, 0.005)


# ------------------------------------------------------------------------------
# Free-running ring and divider
# ------------------------------------------------------------------------------

def free_frequency(crossings, window=4e-9):
    """Ring frequency from a line through the last window of port crossings."""
    crossings, index, _ = start.crossing_indices(crossings)
    recent = crossings >= crossings[-1] - window
    if np.count_nonzero(recent) < start.MIN_CROSSINGS:
        raise MeasurementError("too few crossings in the window for a frequency")
    slope, _ = np.polyfit(index[recent], crossings[recent], 1)
    return float(1.0 / (2 * slope))


def divider_path(crossings, divided, window=4e-9):
    """Delay from a port crossing to the divided edge, modulo half a ring period.

    Injection can hold either crossing of a cycle, and the divider state is
    free, so only this remainder moves the point at which the bbpd balances.
    """
    crossings, index, half = start.crossing_indices(crossings)
    recent = crossings >= crossings[-1] - window
    slope, offset = np.polyfit(index[recent], crossings[recent], 1)
    divided = np.asarray(divided, dtype=float)
    divided = divided[(divided >= crossings[recent][0]) & (divided <= crossings[-1] + slope)]
    if divided.size == 0:
        raise MeasurementError("no divided edge among the fitted crossings")
    angle = 2 * np.pi * ((divided - offset) / slope % 1.0)
    mean = np.angle(np.mean(np.exp(1j * angle)))
    if np.max(np.abs(np.angle(np.exp(1j * (angle - mean))))) > np.pi / 4:
        raise MeasurementError("divided edges do not keep one place against the ring")
    return float((mean / (2 * np.pi)) % 1.0 * slope)


def port_offset(first, second, window=4e-9):
    """Time from each crossing of one port to the nearest crossing of another.

    Taken as the median over the last window of the first port's crossings.
    """
    first = np.sort(np.asarray(first, dtype=float))
    second = np.sort(np.asarray(second, dtype=float))
    if first.size < 4 or second.size < 4:
        raise MeasurementError("too few port crossings for their offset")
    recent = first[(first >= first[-1] - window) & (first >= second[0]) & (first <= second[-1])]
    if recent.size < 4:
        raise MeasurementError("the two ports' crossings do not overlap")
    return float(np.median(measure.nearest_edges(second, recent) - recent))


def fine_gain(points, coarse, fine):
    """Frequency change of one fine code up at (coarse, fine), in Hz.

    points maps (coarse, fine) to a measured frequency. 1/f^2 is taken as
    linear in the fine code between the two measured points of that coarse
    code that lie furthest apart.
    """
    row = sorted((code, frequency) for (band, code), frequency in points.items() if band == coarse)
    if len(row) < 2 or row[0][0] == row[-1][0]:
        raise MeasurementError(f"fewer than two fine codes measured at coarse {coarse}")
    (low_code, low_f), (high_code, high_f) = row[0], row[-1]
    slope = (1 / high_f ** 2 - 1 / low_f ** 2) / (high_code - low_code)
    if slope <= 0:
        raise MeasurementError(f"frequency does not fall with the fine code at coarse {coarse}")
    inverse = 1 / low_f ** 2 + slope * (fine - low_code)
    return float(-0.5 * slope * inverse ** -1.5)


# ------------------------------------------------------------------------------
# Model against transistors
# ------------------------------------------------------------------------------

def model_params(points, beta, corner, mode_high=True):
    """Model parameters of the ring measured here, with beta for both ports.

    The port 2 pulse is taken at the port 2 crossing, so both ports act at
    one phase and beta is that of the pair.
    """
    tuning = [[band, code, frequency] for (band, code), frequency in sorted(points.items())]
    base = model.Params.default(mode_high)
    return dataclasses.replace(base, corner=corner, source="loop bench, this run",
                               tuning=tuning, beta_two=[beta] * model.WIDTH_CODES,
                               beta_one=[beta / 2] * model.WIDTH_CODES,
                               port2_offset=0.0, skew_zero=0.0)


def model_moves(params, steps, periods, detuning, width, settle=200, climb=None):
    """Edge moves of the model through a sequence of reference steps.

    The ring is held in lock for settle periods first. steps holds (period,
    size) pairs, each delaying every reference edge from that period on by
    size. climb, if given, holds the ring's own frequency change (Hz) in each
    period against the settling ones. Moves are taken against the settled
    crossing, and a positive move is a later crossing, so the model's phase
    error, which counts the ring ahead as positive, enters with its sign
    turned.
    """
    climb = np.zeros(periods) if climb is None else np.asarray(climb, dtype=float)
    if climb.shape != (periods,) or not np.all(np.isfinite(climb)):
        raise MeasurementError(f"the climb needs {periods} finite values, one a period")
    params = dataclasses.replace(params, ring_jitter=0.0, bbpd_noise=0.0)
    other = model.Params.default(not params.mode_high)
    plant = model.Plant(*((params, other) if params.mode_high else (other, params)), seed=1)
    coarse, fine = params.codes_for(params.ratio * params.fref)
    controls = model.locked_controls(params, width, coarse, fine, ports=2)
    centre = params.ratio * params.fref - params.frequency(coarse, fine) + detuning
    plant.detuning = centre
    plant.step(controls)
    plant.rotation = 1
    for _ in range(settle):
        settled = plant.step(controls).phase_error
    errors = []
    for period in range(periods):
        for at, size in steps:
            if at == period:
                plant.shift_reference(size)
        plant.detuning = centre + climb[period]
        errors.append(plant.step(controls).phase_error)
    return -(np.array(errors) - settled)


def ring_moves(beta, steps, periods, free_hz, ratio=24, fref=model.FREF_HZ, settle=200):
    """Edge moves of the behavioural ring, which each pulse leaves (1 - beta) of its error.

    The error is the ring phase from the nearest port crossing, so a pulse
    pulls to either crossing of a cycle. steps and the sign of the moves are
    as in model_moves.
    """
    if not 0 < beta < 1:
        raise MeasurementError(f"beta {beta} lies outside 0 to 1")
    drift = free_hz / fref - ratio

    def period(cycles, shift):
        cycles += drift + free_hz * shift
        cycles -= 0.5 * math.floor(2 * cycles + 0.5)
        return (1 - beta) * cycles, cycles

    cycles = 0.0
    for _ in range(settle):
        cycles, settled = period(cycles, 0.0)
    errors = []
    for number in range(periods):
        cycles, error = period(cycles, sum(size for at, size in steps if at == number))
        errors.append(error)
    return -(np.array(errors) - settled) / free_hz


def fit_ring_beta(moves, steps, window, free_hz):
    """Beta of the behavioural ring that best matches moves inside window."""
    moves, first, stop = _window(moves, window)
    costs = [float(np.sum((ring_moves(beta, steps, moves.size, free_hz)[first:stop]
                           - moves[first:stop]) ** 2)) for beta in BETA_GRID]
    best = int(np.argmin(costs))
    if best in (0, BETA_GRID.size - 1):
        raise MeasurementError(f"beta fit ends at the edge of its range ({BETA_GRID[best]:.3f})")
    return float(BETA_GRID[best])


def _window(moves, window):
    moves = np.asarray(moves, dtype=float)
    first, stop = window
    if moves.ndim != 1 or not np.all(np.isfinite(moves)):
        raise MeasurementError("edge moves must be a finite 1-D array")
    if not 0 <= first < stop <= moves.size or stop - first < 3:
        raise MeasurementError(f"window {window} needs three of {moves.size} edge moves")
    return moves, first, stop


def fit_beta(moves, steps, window, points, corner, detuning, width, climb=None):
    """Beta at which the model best matches moves inside window (first, stop)."""
    moves, first, stop = _window(moves, window)
    costs = []
    for beta in BETA_GRID:
        params = model_params(points, float(beta), corner)
        response = model_moves(params, steps, moves.size, detuning, width, climb=climb)
        costs.append(float(np.sum((response[first:stop] - moves[first:stop]) ** 2)))
    best = int(np.argmin(costs))
    if best in (0, BETA_GRID.size - 1):
        raise MeasurementError(f"beta fit ends at the edge of its range ({BETA_GRID[best]:.3f})")
    return float(BETA_GRID[best])


def model_error_pct(moves, steps, window, params, detuning, width, climb=None):
    """Largest difference of model and measured moves inside window, in % of the step.

    Returns the figure and the model's moves over the whole sequence.
    """
    moves, first, stop = _window(moves, window)
    sizes = [abs(size) for _, size in steps]
    if not sizes or min(sizes) == 0 or not all(math.isfinite(size) for size in sizes):
        raise MeasurementError("the steps must be finite, non-zero times")
    response = model_moves(params, steps, moves.size, detuning, width, climb=climb)
    difference = np.max(np.abs(response[first:stop] - moves[first:stop]))
    return float(100 * difference / max(sizes)), response
