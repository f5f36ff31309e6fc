# ---------------------------------------------------------------
# residue.py   residue fits and stage figures
# ---------------------------------------------------------------
from dataclasses import dataclass

import numpy as np

REFERENCE_V = 0.4
FULL_SCALE_V = 0.8
LSB_V = FULL_SCALE_V / 1024
IDEAL_GAIN = 2.0


class MeasurementError(ValueError):
    pass


@dataclass
class PathFit:
    gain: float
    dac_step_v: float
    offset_v: float

    @property
    def gain_error_pct(self):
        return 100.0 * (self.gain / IDEAL_GAIN - 1.0)

    @property
    def input_offset_mv(self):
        return 1e3 * self.offset_v / self.gain


@dataclass
class Sample:
    path: str
    vin: float
    decision: int
    residue: float


def decision_from_bits(high, low):
    if high and low:
        raise MeasurementError("both decision bits set")
    return 1 if high else (-1 if low else 0)


def check_samples(samples):
    if not samples:
        raise MeasurementError("no samples")
    for sample in samples:
        values = (sample.vin, sample.residue)
        if not all(np.isfinite(values)):
            raise MeasurementError(f"non-finite sample {sample}")
        if sample.decision not in (-1, 0, 1):
            raise MeasurementError(f"bad decision {sample.decision}")


def fit_path(samples):
    """Least-squares fit of residue = gain * vin - dac_step * D + offset."""
    check_samples(samples)
    vin = np.array([s.vin for s in samples])
    decision = np.array([s.decision for s in samples], dtype=float)
    residue = np.array([s.residue for s in samples])
    columns = [vin, np.ones_like(vin)]
    with_dac = len(set(decision)) > 1
    if with_dac:
        columns.insert(1, -decision)
    matrix = np.column_stack(columns)
    if len(samples) < matrix.shape[1] + 1:
        raise MeasurementError("too few samples for a fit")
    if np.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise MeasurementError("levels do not determine the fit")
    solution, *_ = np.linalg.lstsq(matrix, residue, rcond=None)
    if with_dac:
        gain, dac_step, offset = solution
    else:
        gain, offset = solution
        dac_step = REFERENCE_V
    return PathFit(float(gain), float(dac_step), float(offset))


def residue_errors(samples):
    """Error against 2 Vin - D VR after removing the path's mean error."""
    check_samples(samples)
    error = np.array([s.residue - (IDEAL_GAIN * s.vin - s.decision * REFERENCE_V)
                      for s in samples])
    return error - error.mean()


def split_paths(samples):
    paths = {}
    for sample in samples:
        paths.setdefault(sample.path, []).append(sample)
    if sorted(paths) != ["a", "b"]:
        raise MeasurementError(f"expected paths a and b, got {sorted(paths)}")
    return paths


def stage_figures(samples):
    paths = split_paths(samples)
    fits = {name: fit_path(group) for name, group in paths.items()}
    worst_error = max(np.max(np.abs(residue_errors(group))) for group in paths.values())
    return {
        "gain_error_pct": max(abs(fit.gain_error_pct) for fit in fits.values()),
        "gain_mismatch_pct": abs(fits["a"].gain - fits["b"].gain) / IDEAL_GAIN * 100.0,
        "offset_difference_mv": abs(fits["a"].input_offset_mv - fits["b"].input_offset_mv),
        "residue_error_lsb": worst_error / (IDEAL_GAIN * LSB_V),
    }, fits


def pick_code(fit, step_pct, middle=64, bits=7):
    """Trim code that brings the gain nearest 2; a larger code lowers the gain."""
    if not step_pct > 0:
        raise MeasurementError("trim step must be positive")
    code = middle + round(fit.gain_error_pct / step_pct)
    return int(min(max(code, 0), 2**bits - 1))
