# ---------------------------------------------------------------
# agreement.py   residue agreement of the model with the transistors
# ---------------------------------------------------------------
import math
import numbers

import numpy as np

from .residue import MeasurementError

PATHS = ("a", "b")
LEVEL_MATCH_V = 1e-6


def _real(value):
    return isinstance(value, numbers.Real) and not isinstance(value, bool) and math.isfinite(value)


def read_samples(samples, name):
    """Each path's (level, residue) pairs, sorted by level."""
    if not isinstance(samples, (list, tuple)) or not samples:
        raise MeasurementError(f"no {name} samples")
    groups = {path: [] for path in PATHS}
    for sample in samples:
        if not isinstance(sample, (list, tuple)) or len(sample) != 3:
            raise MeasurementError(f"garbled {name} sample {sample!r}")
        path, level, residue = sample
        if path not in PATHS:
            raise MeasurementError(f"unknown path in {name} sample {sample!r}")
        if not (_real(level) and _real(residue)):
            raise MeasurementError(f"non-finite or garbled {name} sample {sample!r}")
        groups[path].append((float(level), float(residue)))

    for path, group in groups.items():
        if not group:
            raise MeasurementError(f"no {name} samples on path {path}")
        group.sort()
        for (first, _), (second, _) in zip(group, group[1:]):
            if second - first <= LEVEL_MATCH_V:
                raise MeasurementError(f"{name} level {second} V on path {path} is a duplicate")
    return groups


def residue_difference_mv(transistor, model):
    """Largest residue difference in mV and every (path, level, transistor less model in mV).

    Samples are (path, level, residue) in volts and pair up by path and by
    level to within 1 uV. Every level must be in both sets.
    """
    ours = read_samples(transistor, "transistor")
    theirs = read_samples(model, "model")
    differences = []
    for path in PATHS:
        model_levels = np.array([level for level, _ in theirs[path]])
        matched = set()
        for level, residue in ours[path]:
            matches = np.flatnonzero(np.abs(model_levels - level) <= LEVEL_MATCH_V)
            if len(matches) != 1:
                raise MeasurementError(f"level {level} V on path {path} has {len(matches)} model samples")
            matched.add(int(matches[0]))
            differences.append((path, level, 1e3 * (residue - theirs[path][matches[0]][1])))
        unmatched = [theirs[path][index][0] for index in range(len(model_levels)) if index not in matched]
        if unmatched:
            raise MeasurementError(f"model levels {unmatched} V on path {path} have no transistor sample")
    return max(abs(difference) for *_, difference in differences), differences
