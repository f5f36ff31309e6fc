# ---------------------------------------------------------------
# trim.py   gain trim codes from back-end codes at DC levels
# ---------------------------------------------------------------
import math
import numbers
from dataclasses import dataclass

import numpy as np

from .residue import DECISIONS, IDEAL_GAIN, REFERENCE_V, MeasurementError, pick_code

BACKEND_CODES = 512
BACKEND_MID = 256
BACKEND_LSB_V = 2 * REFERENCE_V / BACKEND_CODES
IDEAL_JUMP_LSB = 256
JUMP_WINDOW_LSB = 64
TRIM_STEP_PCT = 0.0315
TRIM_MIDDLE = 64
TRIM_BITS = 7
PATHS = ("a", "b")
TRANSITIONS = ((-1, 0), (0, 1))
MIN_LEVEL_SPREAD_V = 0.02
MIN_PREVIOUS_SPREAD_LSB = 32.0
MIN_PREVIOUS_DECISION_SPREAD = 0.2


@dataclass
class Conversion:
    path: str
    level: float
    decision: int
    code: int
    judged: bool = True


@dataclass
class PathTrim:
    gain: float
    gain_error_pct: float
    jumps_lsb: dict
    code: int
    worst_misfit_lsb: float
    memory: float = 0.0


def _real(value):
    return isinstance(value, numbers.Real) and not isinstance(value, bool) and math.isfinite(value)


def _independent_rms(column, others):
    """Rms of the part of column that the other columns do not explain."""
    solution, *_ = np.linalg.lstsq(others, column, rcond=None)
    return float(np.sqrt(np.mean((column - others @ solution) ** 2)))


def _decision(value):
    return isinstance(value, numbers.Integral) and not isinstance(value, bool) and value in DECISIONS


# ---------------------------------------------------------------
# Ideal back end
# ---------------------------------------------------------------
def backend_records(path, level, decision, residue, steps=64, gain=IDEAL_GAIN, vr=REFERENCE_V, judged=True):
    """Conversions of one level while the source ramps through one back-end LSB.

    The input moves by lsb / (gain steps) each conversion, so the residue
    covers one back-end LSB and the mean code carries no quantisation bias
    that depends on the level. What is left is below 1/steps LSB per level,
    which with 64 steps and a few levels per region moves the fitted gain by
    up to about 0.003%, a tenth of a trim step.
    """
    if path not in PATHS or not _decision(decision):
        raise MeasurementError(f"bad path {path!r} or decision {decision!r}")
    if not all(_real(value) for value in (level, residue, gain, vr)) or gain <= 0 or vr <= 0:
        raise MeasurementError(f"bad level {level!r}, residue {residue!r}, gain {gain!r} or reference {vr!r}")
    if not isinstance(steps, numbers.Integral) or isinstance(steps, bool) or steps < 1:
        raise MeasurementError(f"bad step count {steps!r}")
    lsb = 2 * vr / BACKEND_CODES
    conversions = []
    for step in range(steps):
        shift = step * lsb / (gain * steps)
        code = math.floor((residue + gain * shift) / lsb) + BACKEND_MID
        conversions.append(Conversion(path, level + shift, decision, min(max(code, 0), BACKEND_CODES - 1), judged))
    return conversions


# ---------------------------------------------------------------
# Record checks
# ---------------------------------------------------------------
def check_conversions(conversions):
    if not isinstance(conversions, (list, tuple)) or not conversions:
        raise MeasurementError("no conversions")
    for index, conversion in enumerate(conversions):
        if not isinstance(conversion, Conversion):
            raise MeasurementError(f"conversion {index} is garbled: {conversion!r}")
        if conversion.path not in PATHS:
            raise MeasurementError(f"conversion {index} has an unknown path {conversion.path!r}")
        if not isinstance(conversion.judged, bool):
            raise MeasurementError(f"conversion {index} has a bad judged flag {conversion.judged!r}")
        if not _real(conversion.level) or not _decision(conversion.decision):
            raise MeasurementError(f"conversion {index} has a bad level or decision: {conversion}")
        code = conversion.code
        if not isinstance(code, numbers.Integral) or isinstance(code, bool) or not 0 <= code < BACKEND_CODES:
            raise MeasurementError(f"conversion {index} has a bad back-end code {code!r}")

        # a code at either rail may hide a residue beyond it
        if code in (0, BACKEND_CODES - 1):
            raise MeasurementError(f"conversion {index} is clipped at code {code}")


def check_regions(levels, decisions):
    for value in DECISIONS:
        if not np.any(decisions == value):
            raise MeasurementError(f"no conversions with D = {value:+d}, a transition is missing")
    for lower, upper in TRANSITIONS:
        if levels[decisions == lower].max() >= levels[decisions == upper].min():
            raise MeasurementError(f"D = {lower:+d} and D = {upper:+d} overlap in input, "
                                   "decisions not monotonic")


# ---------------------------------------------------------------
# Fit and pick
# ---------------------------------------------------------------
def fit_path(levels, decisions, codes, previous, step_pct):
    """Common slope of B against the input, one intercept per decision and
    optionally the previous conversion's code."""
    check_regions(levels, decisions)
    indicators = np.column_stack([(decisions == value).astype(float) for value in DECISIONS])
    others = indicators if previous is None else np.column_stack([previous, indicators])
    matrix = np.column_stack([levels, others])
    if len(codes) < matrix.shape[1] + 2:
        raise MeasurementError(f"{len(codes)} conversions are too few for the fit")

    # determined fit
    if _independent_rms(levels, others) < MIN_LEVEL_SPREAD_V:
        raise MeasurementError(f"levels spread by less than {MIN_LEVEL_SPREAD_V} V within the regions, "
                               "the slope is not determined")
    if previous is not None:
        spread = _independent_rms(previous[:, 0], np.column_stack([levels, indicators, previous[:, 1]]))
        if spread < MIN_PREVIOUS_SPREAD_LSB:
            raise MeasurementError(f"previous codes move by {spread:.1f} LSB apart from the levels, "
                                   "the memory term is not determined")
        spread = _independent_rms(previous[:, 1], np.column_stack([levels, indicators, previous[:, 0]]))
        if spread < MIN_PREVIOUS_DECISION_SPREAD:
            raise MeasurementError(f"previous decisions vary by {spread:.2f} apart from the levels and codes, "
                                   "the decision memory term is not determined")
    solution, *_ = np.linalg.lstsq(matrix, codes, rcond=None)

    # jumps across the transitions
    intercepts = dict(zip(DECISIONS, solution[-len(DECISIONS):]))
    jumps = {pair: float(intercepts[pair[0]] - intercepts[pair[1]]) for pair in TRANSITIONS}
    for pair, jump in jumps.items():
        if abs(jump - IDEAL_JUMP_LSB) > JUMP_WINDOW_LSB:
            raise MeasurementError(f"jump of {jump:.1f} LSB from D = {pair[0]:+d} to {pair[1]:+d}, "
                                   "garbled record")

    # gain and code
    gain = float(solution[0] * BACKEND_LSB_V)
    result = PathTrim(
        gain=gain,
        gain_error_pct=100.0 * (gain / IDEAL_GAIN - 1.0),
        jumps_lsb=jumps,
        code=TRIM_MIDDLE,
        worst_misfit_lsb=float(np.max(np.abs(codes - matrix @ solution))),
        memory=float(solution[1]) if previous is not None else 0.0,
    )
    result.code = pick_code(result, step_pct, TRIM_MIDDLE, TRIM_BITS)
    return result


def trim_codes(conversions, step_pct=TRIM_STEP_PCT, memory=False):
    """Each path's gain, jumps and trim code from a record in tester order.

    With memory, the previous conversion's code (less mid code) and its
    decision are regressors, since charge left from the other path's residue
    and from its DAC switches both reach the next residue. The record's first
    conversion then only serves as a predecessor, as does every conversion
    that is not judged (the first ones after a reset).
    """
    check_conversions(conversions)
    if not (_real(step_pct) and step_pct > 0):
        raise MeasurementError(f"bad trim step {step_pct!r}")
    paths = np.array([conversion.path for conversion in conversions])
    levels = np.array([conversion.level for conversion in conversions], dtype=float)
    decisions = np.array([conversion.decision for conversion in conversions])
    codes = np.array([conversion.code for conversion in conversions], dtype=float)
    previous = np.column_stack([np.concatenate(([np.nan], codes[:-1] - BACKEND_MID)),
                                np.concatenate(([np.nan], decisions[:-1]))])
    used = np.array([conversion.judged for conversion in conversions])
    if memory:
        used &= np.isfinite(previous[:, 0])

    results = {}
    for path in PATHS:
        keep = used & (paths == path)
        if not np.any(keep):
            raise MeasurementError(f"no conversions on path {path}")
        results[path] = fit_path(levels[keep], decisions[keep], codes[keep],
                                 previous[keep] if memory else None, step_pct)
    return results


def ramped_record(samples, steps=64):
    """Back-end conversions of a level sequence, repeated once for each step of the ramp.

    samples holds (path, level, decision, residue, judged) in the order they
    were converted, so that each conversion keeps its predecessor in every pass.
    """
    ramps = [backend_records(path, level, decision, residue, steps, judged=judged)
             for path, level, decision, residue, judged in samples]
    return [ramp[step] for step in range(steps) for ramp in ramps]
