# ---------------------------------------------------------------
# sine.py   delay fit and back-end words of a sine record
# ---------------------------------------------------------------
import math
from dataclasses import dataclass

import numpy as np

from .residue import DECISIONS, LSB_V, MIN_PER_DECISION, REFERENCE_V, MeasurementError

BACKEND_BITS = 9
BACKEND_LSB_V = 2 * REFERENCE_V / 2 ** BACKEND_BITS


@dataclass
class Sine:
    amplitude: float
    frequency: float
    phase: float

    def value(self, time):
        return self.amplitude * np.sin(2 * np.pi * self.frequency * np.asarray(time) + self.phase)


@dataclass
class SineSample:
    edge: int
    path: str
    time: float
    vin: float
    decision: int
    residue: float


@dataclass
class DelayFit:
    gain: float
    delay_s: float
    offsets_v: dict
    worst_misfit_v: float

    @property
    def residue_error_lsb(self):
        return self.worst_misfit_v / 2 / LSB_V


# ---------------------------------------------------------------
# Record checks
# ---------------------------------------------------------------
def check_record(samples, points):
    """Exactly the given number of samples, on consecutive edges, the paths alternating."""
    if len(samples) != points:
        raise MeasurementError(f"{len(samples)} samples, {points} expected")
    for sample in samples:
        if not isinstance(sample, SineSample):
            raise MeasurementError(f"garbled sample {sample!r}")
        if not all(math.isfinite(value) for value in (sample.time, sample.vin, sample.residue)):
            raise MeasurementError(f"non-finite value in {sample}")
        if sample.decision not in DECISIONS:
            raise MeasurementError(f"bad decision in {sample}")
    for before, after in zip(samples, samples[1:]):
        if after.edge != before.edge + 1 or after.time <= before.time:
            raise MeasurementError(f"edge {after.edge} follows edge {before.edge}")
        if after.path == before.path:
            raise MeasurementError(f"edges {before.edge} and {after.edge} are both on path {after.path}")


# ---------------------------------------------------------------
# Fit
# ---------------------------------------------------------------
def fit_delay(samples, sine):
    """Fit residue = gain vin(t - delay) + offset(D) for one path.

    vin(t - delay) splits into the sine and cosine at t, weighted by cos and
    sin of the delay's phase, so the fit is linear and needs no start value.
    """
    if not samples:
        raise MeasurementError("no samples")
    time = np.array([s.time for s in samples])
    decision = np.array([s.decision for s in samples])
    residue = np.array([s.residue for s in samples])
    for value in DECISIONS:
        if np.count_nonzero(decision == value) < MIN_PER_DECISION:
            raise MeasurementError(f"fewer than {MIN_PER_DECISION} samples with D = {value:+d}")

    angle = 2 * np.pi * sine.frequency * time + sine.phase
    columns = [sine.amplitude * np.sin(angle), sine.amplitude * np.cos(angle)]
    columns += [(decision == value).astype(float) for value in DECISIONS]
    matrix = np.column_stack(columns)
    if len(samples) < matrix.shape[1] + 2:
        raise MeasurementError("too few samples for a fit")
    if np.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise MeasurementError("sample times do not determine the fit")
    solution, *_ = np.linalg.lstsq(matrix, residue, rcond=None)

    in_phase, quadrature = solution[:2]
    gain = math.hypot(in_phase, quadrature)
    delay = math.atan2(-quadrature, in_phase) / (2 * np.pi * sine.frequency)
    misfit = float(np.max(np.abs(residue - matrix @ solution)))
    offsets = {value: float(solution[2 + index]) for index, value in enumerate(DECISIONS)}
    return DelayFit(gain, delay, offsets, misfit)


def fit_delays(samples, sine):
    paths = {}
    for sample in samples:
        paths.setdefault(sample.path, []).append(sample)
    if sorted(paths) != ["a", "b"]:
        raise MeasurementError(f"expected paths a and b, got {sorted(paths)}")
    return {path: fit_delay(group, sine) for path, group in paths.items()}


# ---------------------------------------------------------------
# Ideal back end
# ---------------------------------------------------------------
def ideal_decision(vin):
    threshold = REFERENCE_V / 4
    return 1 if vin > threshold else (-1 if vin < -threshold else 0)


def backend_word(residue, decision):
    """10-bit word from the stage decision and an ideal 9-bit back end."""
    if not math.isfinite(residue) or decision not in DECISIONS:
        raise MeasurementError(f"bad residue {residue!r} or decision {decision!r}")
    code = math.floor(residue / BACKEND_LSB_V) + 2 ** (BACKEND_BITS - 1)
    code = min(max(code, 0), 2 ** BACKEND_BITS - 1)
    return code + 2 ** (BACKEND_BITS - 1) * (decision + 1)
