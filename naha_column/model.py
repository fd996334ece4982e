"""Behavioural model of the column converter: decisions, counts and codes from pixel levels."""

from dataclasses import dataclass

import numpy as np

RESET_STEPS = 32
SIGNAL_STEPS = 288
HOLD_STEPS = 2
CODE_MAX = 255
DELAY_REFERENCE_V = 1e-3


class ModelError(ValueError):
    """Parameters or a sweep that the model cannot turn into codes."""


@dataclass(frozen=True)
class Comparator:
    """Comparator at one input common mode."""
    cm_v: float
    offset_v: float = 0.0       # ramp-side excess at the trip point
    delay_s: float = 0.0        # clock edge to a valid decision at 1 mV of overdrive
    tau_s: float = 0.0          # regeneration time constant
    dead_v: float = 0.0         # largest overdrive that gave no decision, or a wrong one


@dataclass(frozen=True)
class Params:
    lsb_v: float = 2e-3             # ramp rise a step, end-point line; the column line's LSB at unit gains
    pre_run_lsb: float = 16.0       # ramp side's start below the column side, in ramp steps
    offset_v: float = 0.0           # ramp excess the comparator needs to say 1, at every common mode
    bow_v: float = 0.0              # ramp above its end-point line at mid ramp
    reset_shift_lsb: float = 0.0    # reset ramp's start above the signal ramp's
    column_gain: float = 1.0        # coupling gain, column line to inp
    ramp_gain: float = 1.0          # coupling gain, ramp to inn
    vrst_v: float = 0.1
    comparator: tuple = ()          # Comparator points, rising common mode; none is an ideal comparator
    half_period_s: float = 200e-9
    step_s: float = 400e-9
    droop_v_per_s: float = 0.0      # fall of the column line while the ramps run
    follower: tuple = (1.0, 0.0)    # column line against photodiode, polynomial, highest power first
    dark_v: float = 1.9             # column line at the pixel's reset level
    noise_v: float = 0.0            # input-referred rms noise of one decision
    seed: int = 1

    @property
    def column_lsb_v(self):
        """Ramp step referred to the column line."""
        return self.lsb_v * self.ramp_gain / self.column_gain


@dataclass(frozen=True)
class Counts:
    reset: int
    signal: int
    code: int
    over: bool


# RAMP AND PIXEL

def ramp_rise_v(params, steps):
    """Ramp generator's rise from its release, at each step's decision (half a step after the edge)."""
    position = np.asarray(steps, dtype=float) + 0.5
    return params.lsb_v * position + 4 * params.bow_v * position * (SIGNAL_STEPS - position) / SIGNAL_STEPS**2


def ramp_v(params, steps):
    """Ramp side against the clamped column side, referred to the column line, at each step's decision."""
    return (ramp_rise_v(params, steps) - params.pre_run_lsb * params.lsb_v) * params.ramp_gain / params.column_gain


def column_level(params, pd_v):
    """Column line driven by the source follower from the photodiode level."""
    return np.polyval(params.follower, pd_v)


def follower_gain(params, pd_v):
    return np.polyval(np.polyder(params.follower), pd_v)


# COMPARATOR

def _comparator_at(params, cm_v):
    """offset, delay, tau and dead band interpolated in common mode, held at the grid's ends."""
    points = sorted(params.comparator, key=lambda point: point.cm_v)
    grid = np.array([point.cm_v for point in points])
    return [np.interp(cm_v, grid, [getattr(point, name) for point in points])
            for name in ("offset_v", "delay_s", "tau_s", "dead_v")]


def _decide(params, inn, inp, held, rng):
    """Decisions (True: ramp above column) where the comparator resolves in the half period,
    the held latch state where it does not."""
    overdrive = inn - inp - params.offset_v
    if params.noise_v:
        overdrive = overdrive + rng.normal(0.0, params.noise_v, np.shape(overdrive))
    if not params.comparator:
        return overdrive > 0

    offset, delay, tau, dead = _comparator_at(params, 0.5 * (inn + inp))
    overdrive = overdrive - offset
    size = np.maximum(np.abs(overdrive), 1e-12)
    resolves = (size > dead) & (delay + tau * np.log(DELAY_REFERENCE_V / size) <= params.half_period_s)
    return np.where(resolves, overdrive > 0, held)


def _ramp_decisions(params, inn, inp, rng):
    """Step-by-step decisions of one ramp for every level (rows), each starting from the latch
    holding ramp above column, as every ramp before it ended."""
    held = np.ones(inn.shape[0], dtype=bool)
    result = np.empty(inn.shape, dtype=bool)
    for step in range(inn.shape[1]):
        held = _decide(params, inn[:, step], inp[:, step], held, rng)
        result[:, step] = held
    return result


def decisions_of_levels(params, signal_v, reset_v):
    """Decisions of both ramps for arrays of levels: (levels, 32) and (levels, 288).

    signal_v is the column line at the clamp's release, reset_v at the signal ramp's start;
    each droops from there at the model's droop rate."""
    signal_v = np.atleast_1d(np.asarray(signal_v, dtype=float))[:, None]
    reset_v = np.atleast_1d(np.asarray(reset_v, dtype=float))[:, None]
    if signal_v.shape != reset_v.shape:
        raise ModelError("signal and reset levels must pair up")
    rng = np.random.default_rng(params.seed)
    pre_run_v = params.pre_run_lsb * params.lsb_v

    # reset ramp
    steps = np.arange(RESET_STEPS)
    since_release = (HOLD_STEPS + steps + 0.5) * params.step_s
    inn = params.vrst_v + params.ramp_gain * (ramp_rise_v(params, steps) + params.reset_shift_lsb * params.lsb_v - pre_run_v)
    inp = params.vrst_v - params.column_gain * params.droop_v_per_s * since_release
    reset = _ramp_decisions(params, np.broadcast_to(inn, (signal_v.shape[0], RESET_STEPS)),
                            np.broadcast_to(inp, (signal_v.shape[0], RESET_STEPS)), rng)

    # signal ramp
    steps = np.arange(SIGNAL_STEPS)
    since_start = (steps + 0.5) * params.step_s
    inn = params.vrst_v + params.ramp_gain * (ramp_rise_v(params, steps) - pre_run_v)
    inp = params.vrst_v + params.column_gain * (reset_v - params.droop_v_per_s * since_start - signal_v)
    signal = _ramp_decisions(params, np.broadcast_to(inn, inp.shape), inp, rng)
    return reset, signal


def decisions(params, signal_v, reset_v):
    """Decisions taken during each counted step of both ramps (True: ramp above column).

    signal_v is the column line while the reset ramp runs, reset_v while the signal ramp runs;
    the clamp releases at signal_v. With droop, they are the levels at the clamp's release and
    at the signal ramp's start.
    """
    reset, signal = decisions_of_levels(params, [signal_v], [reset_v])
    return reset[0], signal[0]


# CONTROLLER

def counts(reset_decisions, signal_decisions):
    """The controller's counts, code and over from the decisions of each counted step.

    A ramp with no 1 counts its full length (31 and 288). over is raised for a reset count at either end
    (no crossing, or a crossing at the first counted step) and for a signal ramp with no crossing.
    """
    reset_decisions = np.asarray(reset_decisions, dtype=bool)
    signal_decisions = np.asarray(signal_decisions, dtype=bool)
    if reset_decisions.shape != (RESET_STEPS,) or signal_decisions.shape != (SIGNAL_STEPS,):
        raise ValueError(f"decisions must number {RESET_STEPS} and {SIGNAL_STEPS}, "
                         f"not {reset_decisions.size} and {signal_decisions.size}")

    reset_hits = np.flatnonzero(reset_decisions)
    signal_hits = np.flatnonzero(signal_decisions)
    reset = int(reset_hits[0]) if reset_hits.size else RESET_STEPS - 1
    signal = int(signal_hits[0]) if signal_hits.size else SIGNAL_STEPS
    code = int(np.clip(signal - reset, 0, CODE_MAX))
    over = not reset_hits.size or reset == 0 or not signal_hits.size
    return Counts(reset, signal, code, over)


def code(params, signal_v, reset_v):
    """Counts of one row converted by the model."""
    return counts(*decisions(params, signal_v, reset_v))


def codes(params, signal_v, reset_v):
    """Codes of many rows at once, by the controller's rule."""
    reset, signal = decisions_of_levels(params, signal_v, reset_v)
    reset_count = np.where(reset.any(axis=1), reset.argmax(axis=1), RESET_STEPS - 1)
    signal_count = np.where(signal.any(axis=1), signal.argmax(axis=1), SIGNAL_STEPS)
    return np.clip(signal_count - reset_count, 0, CODE_MAX)


# LINEARITY

def transitions(start_v, spacing_v, found):
    """Code-density transition levels T_1 to T_255 of a uniform sweep that gave the codes found."""
    found = np.asarray(found)
    if found.size < 2 or spacing_v <= 0:
        raise ModelError("a code-density sweep needs a rising sweep of at least two levels")
    if found.max() < CODE_MAX or found.min() > 0:
        raise ModelError(f"the sweep gives codes {found.min()} to {found.max()}, not 0 to {CODE_MAX}; "
                         "it must reach both ends")
    histogram = np.bincount(found, minlength=CODE_MAX + 1)
    return start_v + spacing_v * np.cumsum(histogram)[:CODE_MAX]


def inl_lsb(levels_v):
    """INL of each transition T_1 to T_255 against their end-point line, in average code widths."""
    levels_v = np.asarray(levels_v, dtype=float)
    width = (levels_v[-1] - levels_v[0]) / (levels_v.size - 1)
    if width <= 0:
        raise ModelError("the transitions do not rise")
    line = levels_v[0] + width * np.arange(levels_v.size)
    return (levels_v - line) / width


def code_density_inl(params, points_per_lsb=32, span_lsb=(-4.0, 272.0)):
    """Worst INL in LSB referred to the column line, from a slow sweep of the column's signal level
    below the reset level, and the INL of every transition."""
    lsb = params.column_lsb_v
    spacing = lsb / points_per_lsb
    difference = np.arange(span_lsb[0] * lsb, span_lsb[1] * lsb, spacing)
    found = codes(params, params.dark_v - difference, np.full_like(difference, params.dark_v))
    each = inl_lsb(transitions(difference[0], spacing, found))
    return float(np.max(np.abs(each))), each
