# ---------------------------------------------------------------
# test_agreement.py   known answers for the model residue agreement
# ---------------------------------------------------------------
import math

import numpy as np
import pytest

from thurs.agreement import residue_difference_mv
from thurs.residue import MeasurementError

LEVELS = np.linspace(-0.35, 0.35, 8)
LIMIT_MV = 0.5


def residue(level, gain=2.0):
    decision = 1 if level > 0.1 else (-1 if level < -0.1 else 0)
    return gain * level - 0.4 * decision


def samples(shift=None, gain=2.0):
    """Both paths at every level, shift(path, index) volts added to each residue."""
    shift = shift or (lambda path, index: 0.0)
    return [(path, float(level), residue(level, gain) + shift(path, index))
            for path in ("a", "b") for index, level in enumerate(LEVELS)]


# Known answers
def test_one_millivolt_offset_reads_one_millivolt():
    worst, differences = residue_difference_mv(samples(), samples(lambda path, index: 1e-3))
    assert worst == pytest.approx(1.0, abs=1e-9)
    assert worst > LIMIT_MV
    assert len(differences) == 2 * len(LEVELS)
    assert all(difference == pytest.approx(-1.0, abs=1e-9) for *_, difference in differences)


def test_tenth_of_a_millivolt_offset():
    worst, _ = residue_difference_mv(samples(lambda path, index: -1e-4), samples())
    assert worst == pytest.approx(0.1, abs=1e-9)
    assert worst < LIMIT_MV


def test_equal_sets_agree_exactly():
    assert residue_difference_mv(samples(), samples())[0] == 0.0


def test_gain_difference_reads_at_the_widest_residue():
    # 0.1 % of gain, largest at 0.35 V in and 0.7 V of 2 Vin
    worst, differences = residue_difference_mv(samples(gain=2.002), samples())
    assert worst == pytest.approx(0.7, abs=1e-9)
    assert differences[0] == ("a", pytest.approx(-0.35), pytest.approx(-0.7, abs=1e-9))


@pytest.mark.parametrize("paths", [("a", "b"), ("b", "a")])
def test_worst_difference_in_either_path(paths):
    def shift(path, index):
        if path == paths[0] and index == 2:
            return 0.3e-3
        if path == paths[1] and index == 6:
            return -0.7e-3
        return 0.05e-3
    worst, differences = residue_difference_mv(samples(shift), samples())
    assert worst == pytest.approx(0.7, abs=1e-9)
    by_sample = {(path, round(level, 6)): difference for path, level, difference in differences}
    assert by_sample[(paths[1], round(LEVELS[6], 6))] == pytest.approx(-0.7, abs=1e-9)
    assert by_sample[(paths[0], round(LEVELS[2], 6))] == pytest.approx(0.3, abs=1e-9)


@pytest.mark.parametrize("first,second", [(0.4e-3, -0.6e-3), (-0.6e-3, 0.4e-3)])
def test_worst_difference_in_either_order(first, second):
    worst, _ = residue_difference_mv(samples(lambda path, index: first if index == 1 else second), samples())
    assert worst == pytest.approx(0.6, abs=1e-9)
    worst, _ = residue_difference_mv(samples(), samples(lambda path, index: first if index == 1 else second))
    assert worst == pytest.approx(0.6, abs=1e-9)


def test_sample_order_does_not_matter():
    model = samples(lambda path, index: 0.2e-3 * index)
    worst, _ = residue_difference_mv(samples()[::-1], model[3:] + model[:3])
    assert worst == pytest.approx(1.4, abs=1e-9)


def test_levels_match_to_one_microvolt():
    model = [(path, level + 0.5e-6, value) for path, level, value in samples()]
    assert residue_difference_mv(samples(), model)[0] == 0.0
    model[4] = (model[4][0], model[4][1] + 5e-6, model[4][2])
    with pytest.raises(MeasurementError):
        residue_difference_mv(samples(), model)


# Missing, duplicated or garbled
def test_level_missing_in_model_fails():
    with pytest.raises(MeasurementError, match="0 model samples"):
        residue_difference_mv(samples(), samples()[:-1])


def test_level_missing_in_transistors_fails():
    with pytest.raises(MeasurementError, match="no transistor sample"):
        residue_difference_mv(samples()[1:], samples())


def test_missing_path_fails():
    only_a = [sample for sample in samples() if sample[0] == "a"]
    with pytest.raises(MeasurementError, match="path b"):
        residue_difference_mv(only_a, samples())
    with pytest.raises(MeasurementError, match="path b"):
        residue_difference_mv(samples(), only_a)


def test_duplicates_fail():
    with pytest.raises(MeasurementError, match="duplicate"):
        residue_difference_mv(samples() + [samples()[3]], samples())
    near = ("a", samples()[3][1] + 0.4e-6, samples()[3][2])
    with pytest.raises(MeasurementError, match="duplicate"):
        residue_difference_mv(samples(), samples() + [near])


LEVEL = float(LEVELS[3])


@pytest.mark.parametrize("bad", [("a", math.nan, 0.1), ("a", LEVEL, math.inf), ("a", LEVEL, None),
                                 ("a", str(LEVEL), 0.1), ("c", LEVEL, 0.1), ("a", LEVEL),
                                 ("a", LEVEL, 0.1, 0.0), "a 0.05 0.1", None, ("a", True, 0.1)])
def test_garbled_sample_fails(bad):
    garbled = samples()
    garbled[3] = bad
    with pytest.raises(MeasurementError, match="garbled|unknown path"):
        residue_difference_mv(garbled, samples())
    with pytest.raises(MeasurementError, match="garbled|unknown path"):
        residue_difference_mv(samples(), garbled)


@pytest.mark.parametrize("empty", [[], None, (), "samples"])
def test_empty_input_fails(empty):
    with pytest.raises(MeasurementError):
        residue_difference_mv(empty, samples())
    with pytest.raises(MeasurementError):
        residue_difference_mv(samples(), empty)
