# ---------------------------------------------------------------
# test_stage_plan.py   stage bench levels, order and sample reading
# ---------------------------------------------------------------
import importlib.util
from pathlib import Path

import numpy as np
import pytest

from thurs.residue import MeasurementError

SPEC = importlib.util.spec_from_file_location("stage", Path(__file__).parent.parent / "benches" / "stage.py")
stage = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(stage)


def decision(vin):
    return 1 if vin > 0.1 else (-1 if vin < -0.1 else 0)


def ideal_residue(vin):
    return 2 * vin - 0.4 * decision(vin)


def fake_values(plan, tag="h", supply=1.2, swap_path_at=None):
    values = {}
    for edge, path, level, _ in plan:
        d = decision(level)
        amplifying_a = (path == "a") != (edge == swap_path_at)
        values[f"{tag}res{edge}"] = ideal_residue(level)
        values[f"{tag}dh{edge}"] = supply if d == 1 else 0.0
        values[f"{tag}dl{edge}"] = supply if d == -1 else 0.0
        values[f"{tag}pha{edge}"] = supply if amplifying_a else 0.0
    return values


@pytest.mark.parametrize("per_path", [stage.SHORT_PER_PATH, len(stage.LEVELS_A)])
def test_predecessors_are_independent_of_own_level(per_path):
    plan = stage.sample_plan(per_path)
    samples = stage.samples_from(fake_values(plan), plan, "h", 1.2)
    for path in ("a", "b"):
        group = [s for s in samples if s.path == path]
        previous = np.array([s.previous for s in group])
        own = np.column_stack([[s.vin for s in group]] + [[float(s.decision == d) for s in group] for d in (-1, 0, 1)])
        coefficients, *_ = np.linalg.lstsq(own, previous, rcond=None)
        left = previous - own @ coefficients
        # at least 90 % of the predecessor spread is independent of level and decision
        assert np.std(left) > 0.9 * np.std(previous)
        assert np.sum(previous > 0.05) >= per_path // 4
        assert np.sum(previous < -0.05) >= per_path // 4


@pytest.mark.parametrize("per_path", [stage.SHORT_PER_PATH, len(stage.LEVELS_A)])
def test_every_decision_appears_twice_per_path(per_path):
    plan = stage.sample_plan(per_path)
    for path in ("a", "b"):
        decisions = [decision(level) for _, p, level, judged in plan if judged and p == path]
        assert len(decisions) == per_path
        for d in (-1, 0, 1):
            assert decisions.count(d) >= 2


def test_levels_keep_clear_of_thresholds_and_full_scale():
    for level in stage.LEVELS_A + stage.LEVELS_B:
        assert abs(abs(level) - 0.1) >= 0.03
        assert abs(level) <= 0.375


@pytest.mark.parametrize("per_path", [stage.SHORT_PER_PATH, len(stage.LEVELS_A)])
def test_plan_determines_the_fit(per_path):
    plan = stage.sample_plan(per_path)
    samples = stage.samples_from(fake_values(plan), plan, "h", 1.2)
    for path in ("a", "b"):
        group = [s for s in samples if s.path == path]
        matrix = np.column_stack([[s.vin for s in group], [s.previous for s in group],
                                  [s.previous_decision for s in group]]
                                 + [[float(s.decision == d) for s in group] for d in (-1, 0, 1)])
        singular = np.linalg.svd(matrix, compute_uv=False)
        # no direction of the fit rests on less than a tenth of a volt of spread
        assert singular[-1] > 0.1


def test_samples_carry_the_previous_residue():
    plan = stage.sample_plan(stage.SHORT_PER_PATH)
    samples = stage.samples_from(fake_values(plan), plan, "h", 1.2)
    assert len(samples) == 2 * stage.SHORT_PER_PATH
    assert samples[0].previous == pytest.approx(ideal_residue(stage.WARMUP_LEVEL))
    assert samples[1].previous == pytest.approx(ideal_residue(stage.LEVELS_A[0]))
    assert samples[2].previous == pytest.approx(ideal_residue(stage.LEVELS_B[0]))
    assert samples[1].previous_decision == decision(stage.LEVELS_A[0])
    assert [s.path for s in samples[:2]] == ["a", "b"]


def test_path_label_must_match_pha():
    plan = stage.sample_plan(stage.SHORT_PER_PATH)
    with pytest.raises(MeasurementError):
        stage.samples_from(fake_values(plan, swap_path_at=5), plan, "h", 1.2)


def test_missing_measure_fails():
    plan = stage.sample_plan(stage.SHORT_PER_PATH)
    values = fake_values(plan)
    del values["hres6"]
    with pytest.raises(KeyError):
        stage.samples_from(values, plan, "h", 1.2)


def test_input_steps_before_each_sample():
    plan = stage.sample_plan(2)
    points = stage.input_pwl(plan).split()
    times = [float(t[:-1]) for t in points[0::2]]
    assert times == sorted(times)
    # each level is reached 1 ns after its ramp starts, 3 ns after the previous edge
    assert times[1] == pytest.approx(stage.edge_ns(-1) + 3.0)
    assert float(points[-1]) == pytest.approx(stage.LEVELS_B[1])
