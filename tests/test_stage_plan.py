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


def test_predecessors_are_independent_of_own_level():
    per_path = len(stage.LEVELS_A)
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


def test_every_decision_appears_twice_per_path():
    per_path = len(stage.LEVELS_A)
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


def test_plan_determines_the_fit():
    plan = stage.sample_plan(len(stage.LEVELS_A))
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
    plan = stage.sample_plan(len(stage.LEVELS_A))
    samples = stage.samples_from(fake_values(plan), plan, "h", 1.2)
    assert len(samples) == 2 * len(stage.LEVELS_A)
    assert samples[0].previous == pytest.approx(ideal_residue(stage.WARMUP_LEVEL))
    assert samples[1].previous == pytest.approx(ideal_residue(stage.LEVELS_A[0]))
    assert samples[2].previous == pytest.approx(ideal_residue(stage.LEVELS_B[0]))
    assert samples[1].previous_decision == decision(stage.LEVELS_A[0])
    assert [s.path for s in samples[:2]] == ["a", "b"]


def test_path_label_must_match_pha():
    plan = stage.sample_plan(len(stage.LEVELS_A))
    with pytest.raises(MeasurementError):
        stage.samples_from(fake_values(plan, swap_path_at=5), plan, "h", 1.2)


def test_missing_measure_fails():
    plan = stage.sample_plan(len(stage.LEVELS_A))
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


# Pick and hold in one run
class FakeSession:
    """Answers meas commands with ideal residues of a path gain; records every command."""

    def __init__(self, deck=None, log=None, gain_error_pct=0.0, supply=1.2, drop=None):
        self.gain = 2.0 * (1 + gain_error_pct / 100)
        self.supply = supply
        self.drop = drop
        self.sent = []
        self.levels = {edge: level for edge, _, level, _ in stage.sample_plan(len(stage.LEVELS_A))}

    def command(self, lines):
        self.sent.append(list(lines))
        output = []
        for line in lines:
            if not line.startswith("meas tran "):
                continue
            name = line.split()[2]
            if name == self.drop:
                continue
            quantity = name[1:].rstrip("0123456789")
            if quantity == "power":
                output.append(f"{name} = 1.5e-03")
                continue
            edge = int(name[1 + len(quantity):])
            level = self.levels[edge]
            d = decision(level)
            value = {"res": self.gain * level - 0.4 * d,
                     "dh": self.supply if d == 1 else 0.0,
                     "dl": self.supply if d == -1 else 0.0,
                     "pha": self.supply if edge % 2 == 0 else 0.0}[quantity]
            output.append(f"{name:<20}=  {value:e}")
        return "\n".join(output) + "\n"

    def close(self):
        return 0


def run_with(monkeypatch, tmp_path, gain_error_pct, supply=1.2, temperature=27.0, seeded=False):
    fakes = []

    def session(deck, log):
        fakes.append(FakeSession(gain_error_pct=gain_error_pct, supply=supply))
        return fakes[-1]

    monkeypatch.setattr(stage, "Session", session)
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    stage.run(tmp_path, supply, temperature, seeded)
    return [line for command in fakes[0].sent for line in command]


def tran_count(sent):
    return sum(line.startswith("tran ") for line in sent)


def printed(capsys):
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


def test_pick_at_its_own_codes_and_conditions_is_the_hold(monkeypatch, tmp_path, capsys):
    sent = run_with(monkeypatch, tmp_path, 0.0)
    assert tran_count(sent) == 1
    figures = printed(capsys)
    assert figures["trim_code_a"] == "64"
    assert float(figures["power_mw"]) == pytest.approx(1.5)
    assert len((tmp_path / "samples.txt").read_text().splitlines()) == 32


@pytest.mark.parametrize("gain_error_pct,supply,temperature", [(0.063, 1.2, 27.0), (0.0, 1.14, -20.0)])
def test_hold_starts_from_reset_otherwise(monkeypatch, tmp_path, gain_error_pct, supply, temperature):
    sent = run_with(monkeypatch, tmp_path, gain_error_pct, supply, temperature)
    assert tran_count(sent) == 2
    second = sent[[i for i, line in enumerate(sent) if line.startswith("tran ")][0] + 1:]
    assert "reset" in second
    assert f"alterparam vdd={supply}" in second
    assert stage.transient(stage.sample_plan(len(stage.LEVELS_A))) in second
    if gain_error_pct:
        assert "alterparam ta1=1" in second


def test_seed_at_the_middle_codes_reuses_the_pick(monkeypatch, tmp_path, capsys):
    sent = run_with(monkeypatch, tmp_path, 0.0, seeded=True)
    assert tran_count(sent) == 1
    figures = printed(capsys)
    assert float(figures["gain_mismatch_pct"]) == pytest.approx(0, abs=1e-9)
    assert "power_mw" not in figures


def test_seed_holds_the_whole_plan_at_the_picked_codes(monkeypatch, tmp_path, capsys):
    sent = run_with(monkeypatch, tmp_path, 0.063, seeded=True)
    assert tran_count(sent) == 2
    second = sent[[i for i, line in enumerate(sent) if line.startswith("tran ")][0] + 1:]
    assert stage.transient(stage.sample_plan(len(stage.LEVELS_A))) in second
    assert "alterparam ta1=1" in second
    figures = printed(capsys)
    # the fake stage ignores the codes, so the pick's predicted change of two
    # steps comes back as the pick-hold difference
    assert figures["trim_code_a"] == "66"
    assert float(figures["pick_hold_difference_a_pct"]) == pytest.approx(2 * stage.TRIM_STEP_PCT, abs=1e-4)
    assert len((tmp_path / "samples.txt").read_text().splitlines()) == 32


def test_transient_covers_every_read_and_the_power_window():
    hold = stage.sample_plan(len(stage.LEVELS_A))
    words = stage.transient(hold).split()
    stop = float(words[2][:-1])
    assert words[-2:] == ["1n", "uic"]
    commands, _ = stage.measure_commands(hold, "h")
    times = [float(line.split("at=")[1][:-1]) for line in commands if " at=" in line]
    power_end = float(commands[-1].split("to=")[1][:-1])
    assert power_end == pytest.approx(stage.edge_ns(18))
    assert max(times) < power_end < stop <= power_end + 0.1 + 1e-9


def test_save_list_follows_delete_all_before_every_run(monkeypatch, tmp_path):
    # delete all drops the save list, and a run without it saves every node
    sent = run_with(monkeypatch, tmp_path, 0.063)
    runs = [i for i, line in enumerate(sent) if line.startswith("tran ")]
    assert len(runs) == 2
    for index in runs:
        before = sent[:index]
        assert before[-1] == stage.SAVED
        assert max(i for i, line in enumerate(before) if line == "delete all") < len(before) - 1
