"""Behavioural model of the column converter: decisions, counts and codes from pixel levels."""

from dataclasses import dataclass

import numpy as np

RESET_STEPS = 32
SIGNAL_STEPS = 288
CODE_MAX = 255


@dataclass(frozen=True)
class Params:
    lsb_v: float = 2e-3         # ramp rise a step, referred to the column line
    pre_run_lsb: float = 16.0   # ramp side's start below the column side
    offset_v: float = 0.0       # ramp excess the comparator needs to say 1


@dataclass(frozen=True)
class Counts:
    reset: int
    signal: int
    code: int
    over: bool


def ramp_v(params, steps):
    """Ramp side against the clamped column side, referred to the column line, at each step's decision."""
    steps = np.asarray(steps, dtype=float)
    return params.lsb_v * (steps + 0.5 - params.pre_run_lsb)


def decisions(params, signal_v, reset_v):
    """Decisions taken during each counted step of both ramps (True: ramp above column).

    signal_v is the column line while the reset ramp runs, reset_v while the signal ramp runs;
    the clamp releases at signal_v.
    """
    reset_decisions = ramp_v(params, np.arange(RESET_STEPS)) > params.offset_v
    signal_decisions = ramp_v(params, np.arange(SIGNAL_STEPS)) > (reset_v - signal_v) + params.offset_v
    return reset_decisions, signal_decisions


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
