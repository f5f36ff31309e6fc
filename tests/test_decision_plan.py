# ---------------------------------------------------------------
# test_decision_plan.py   probe order of the decision bench
# ---------------------------------------------------------------
import importlib.util
import sys
from pathlib import Path

import pytest

from thurs.residue import MeasurementError

BENCHES = Path(__file__).parent.parent / "benches"
sys.path.insert(0, str(BENCHES))
SPEC = importlib.util.spec_from_file_location("decision_bench", BENCHES / "decision.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

STATICS = {"high": 0.1024, "low": -0.1001}


class FakeRun:
    """Ideal comparators whose thresholds follow the previous level and the path."""

    def __init__(self, thresholds):
        self.thresholds = thresholds
        self.edge = 0
        self.levels = {0: bench.WARMUP_LEVEL}

    def step(self, level):
        self.edge += 1
        self.levels[self.edge] = level

    def above(self, comparator):
        previous = self.levels[self.edge - 1]
        sign = "same" if (previous > 0) == (comparator == "high") else "opposite"
        return self.levels[self.edge] > self.thresholds[(comparator, sign)]

    def bits(self, comparator):
        high, low = self.above("high"), not self.above("low")
        return high, low, self.above(comparator)


def thresholds(shift):
    return {("high", "same"): 0.1027 + shift, ("high", "opposite"): 0.1031 + shift,
            ("low", "same"): -0.1003 - shift, ("low", "opposite"): -0.0989 - shift}


@pytest.mark.parametrize("shift", [0.0, 0.0396, -0.0123])
def test_brackets_hold_each_class_threshold(shift):
    run = FakeRun(thresholds(shift))
    searches, probes = bench.search_all(run, STATICS)
    for name, comparator, predecessor, *_ in bench.CLASSES:
        sign = "same" if (predecessor > 0) == (comparator == "high") else "opposite"
        below, above = searches[name].bracket()
        assert below < run.thresholds[(comparator, sign)] <= above
        assert above - below <= bench.RESOLUTION_V + 1e-12


def test_class_probes_follow_their_predecessor_on_their_path():
    run = FakeRun(thresholds(0.0396))
    _, probes = bench.search_all(run, STATICS)
    classes = {name: (predecessor, path) for name, _, predecessor, path, _ in bench.CLASSES}
    assert min(edge for edge, *_ in probes) >= bench.WARMUP_EDGES
    for edge, name, _, level, *_ in probes:
        assert run.levels[edge] == level
        predecessor, path = classes[name]
        assert run.levels[edge - 1] == predecessor
        assert bench.path_of(edge) == path
    assert {name for _, name, *_ in probes} == set(classes)


def test_plan_stays_within_28_phases():
    # two probes a class once the first class has found the shift
    for shift in (0.0, 0.0396):
        run = FakeRun(thresholds(shift))
        bench.search_all(run, STATICS)
        assert run.edge <= 28


def test_threshold_outside_the_window_fails():
    run = FakeRun(thresholds(0.2))
    with pytest.raises(MeasurementError):
        bench.search_all(run, STATICS)


def test_other_comparator_against_the_level_fails():
    run = FakeRun(thresholds(0.0))
    run.thresholds[("low", "same")] = 0.3
    run.thresholds[("low", "opposite")] = 0.3
    with pytest.raises(MeasurementError):
        bench.search_all(run, STATICS)


def test_classes_apart_by_11_mv():
    # the opposite-sign classes moved 11 mV farther than the same-sign ones
    run = FakeRun({("high", "same"): 0.1297, ("high", "opposite"): 0.1409,
                   ("low", "same"): -0.1283, ("low", "opposite"): -0.1392})
    searches, _ = bench.search_all(run, STATICS)
    assert searches["high_opposite"].bracket()[0] < 0.1409 <= searches["high_opposite"].bracket()[1]
    assert searches["low_opposite"].bracket()[0] < -0.1392 <= searches["low_opposite"].bracket()[1]
    assert run.edge <= 36
