# ---------------------------------------------------------------
# residue.py   residue fits and stage figures
# ---------------------------------------------------------------
from dataclasses import dataclass

import numpy as np

REFERENCE_V = 0.4
FULL_SCALE_V = 0.8
LSB_V = FULL_SCALE_V / 1024
IDEAL_GAIN = 2.0
DECISIONS = (-1, 0, 1)
MIN_PER_DECISION = 2


class MeasurementError(ValueError):
    pass


@dataclass
class PathFit:
    gain: float
    memory: float
    offsets_v: dict
    decision_memory_v: float = 0.0
    worst_misfit_v: float = 0.0

    @property
    def gain_error_pct(self):
        return 100.0 * (self.gain / IDEAL_GAIN - 1.0)

    @property
    def memory_pct(self):
        return 100.0 * self.memory

    @property
    def dac_step_v(self):
        return (self.offsets_v[-1] - self.offsets_v[1]) / 2.0

    @property
    def offset_v(self):
        return self.offsets_v[0]

    @property
    def zero_offset_v(self):
        """Offset of the D = 0 residues against the mean of D = +1 and D = -1."""
        return self.offsets_v[0] - (self.offsets_v[1] + self.offsets_v[-1]) / 2.0

    @property
    def input_offset_mv(self):
        return 1e3 * self.offset_v / self.gain


@dataclass
class Sample:
    path: str
    vin: float
    decision: int
    residue: float
    previous: float = 0.0
    previous_decision: int = 0


def decision_from_bits(high, low):
    if high and low:
        raise MeasurementError("both decision bits set")
    return 1 if high else (-1 if low else 0)


def check_samples(samples):
    if not samples:
        raise MeasurementError("no samples")
    for sample in samples:
        values = (sample.vin, sample.residue, sample.previous)
        if not all(np.isfinite(values)):
            raise MeasurementError(f"non-finite sample {sample}")
        if sample.decision not in DECISIONS or sample.previous_decision not in DECISIONS:
            raise MeasurementError(f"bad decision in {sample}")


def fit_path(samples):
    """Least-squares fit of residue = gain vin + offset(D) + memory of the previous sample.

    One constant per decision keeps the DAC step and a D = 0 offset (CS halves
    on opposite references) out of the gain. The previous sample's residue and
    decision keep memory out of it: charge left on a shared node follows the
    previous residue, and charge from the previous path's DAC switches follows
    its decision.
    """
    check_samples(samples)
    decision = np.array([s.decision for s in samples])
    for value in DECISIONS:
        if np.count_nonzero(decision == value) < MIN_PER_DECISION:
            raise MeasurementError(f"fewer than {MIN_PER_DECISION} samples with D = {value:+d}")
    vin = np.array([s.vin for s in samples])
    previous = np.array([s.previous for s in samples])
    previous_decision = np.array([s.previous_decision for s in samples], dtype=float)
    residue = np.array([s.residue for s in samples])
    columns = [vin, previous, previous_decision] + [(decision == value).astype(float) for value in DECISIONS]
    matrix = np.column_stack(columns)
    if len(samples) < matrix.shape[1] + 2:
        raise MeasurementError("too few samples for a fit")
    if np.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise MeasurementError("levels do not determine the fit")
    solution, *_ = np.linalg.lstsq(matrix, residue, rcond=None)
    misfit = np.max(np.abs(residue - matrix @ solution))
    offsets = {value: float(solution[3 + index]) for index, value in enumerate(DECISIONS)}
    return PathFit(float(solution[0]), float(solution[1]), offsets, float(solution[2]), float(misfit))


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


def fit_paths(samples):
    return {name: fit_path(group) for name, group in split_paths(samples).items()}


def pair_figures(fits):
    """Figures that compare the two paths."""
    return {
        "gain_mismatch_pct": abs(fits["a"].gain - fits["b"].gain) / IDEAL_GAIN * 100.0,
        "offset_difference_mv": abs(fits["a"].input_offset_mv - fits["b"].input_offset_mv),
    }


def stage_figures(samples):
    paths = split_paths(samples)
    fits = {name: fit_path(group) for name, group in paths.items()}
    worst_error = max(np.max(np.abs(residue_errors(group))) for group in paths.values())
    figures = {"gain_error_pct": max(abs(fit.gain_error_pct) for fit in fits.values())}
    figures.update(pair_figures(fits))
    figures["residue_error_lsb"] = worst_error / (IDEAL_GAIN * LSB_V)
    return figures, fits


def pick_code(fit, step_pct, middle=64, bits=7):
    """Trim code that brings the gain nearest 2; a larger code lowers the gain."""
    if not step_pct > 0:
        raise MeasurementError("trim step must be positive")
    code = middle + round(fit.gain_error_pct / step_pct)
    return int(min(max(code, 0), 2**bits - 1))


def pick_hold_difference_pct(pick, hold, code, step_pct, middle=64):
    """Hold gain error less the one the pick predicts for the code it chose."""
    if not step_pct > 0:
        raise MeasurementError("trim step must be positive")
    predicted = pick.gain_error_pct - (code - middle) * step_pct
    return hold.gain_error_pct - predicted


def pick_hold_differences(pick_fits, hold_fits, codes, step_pct, middle=64):
    """Per-path pick-hold differences and the larger magnitude of the two."""
    figures = {}
    for path, code in zip(("a", "b"), codes):
        figures[path] = pick_hold_difference_pct(pick_fits[path], hold_fits[path], code, step_pct, middle)
    figures["worst"] = max(abs(figures["a"]), abs(figures["b"]))
    return figures
