# ---------------------------------------------------------------
# test_residue.py   known answers for the residue figures
# ---------------------------------------------------------------
import numpy as np
import pytest

from thurs.residue import (LSB_V, MeasurementError, PathFit, Sample, decision_from_bits,
                           fit_path, fit_paths, pair_figures, pick_code, pick_hold_difference_pct,
                           pick_hold_differences, residue_errors, stage_figures)

LEVELS = np.linspace(-0.375, 0.375, 16)


def ideal_decision(vin):
    return 1 if vin > 0.1 else (-1 if vin < -0.1 else 0)


def path_samples(path, gain=2.0, dac=0.4, offset=0.0, zero_offset=0.0, memory=0.0,
                 decision_memory=0.0, levels=LEVELS):
    """Residues of a path whose predecessors alternate in sign, size and decision."""
    samples = []
    for index, vin in enumerate(levels):
        decision = ideal_decision(vin)
        previous = 0.3 * np.cos(2.1 * index + 0.4)
        previous_decision = (2 * index + index // 3) % 3 - 1
        residue = (gain * vin - dac * decision + offset + memory * previous
                   + decision_memory * previous_decision + (zero_offset if decision == 0 else 0.0))
        samples.append(Sample(path, vin, decision, residue, previous, previous_decision))
    return samples


def fit(gain=2.0, dac=0.4, zero=0.0, memory=0.0):
    return PathFit(gain, memory, {-1: dac, 0: zero, 1: -dac})


# Fits
def test_fit_recovers_gain_dac_offset_and_memory():
    result = fit_path(path_samples("a", gain=2.004, dac=0.401, offset=0.0012, memory=-0.0015))
    assert result.gain == pytest.approx(2.004, abs=1e-9)
    assert result.dac_step_v == pytest.approx(0.401, abs=1e-9)
    assert result.offset_v == pytest.approx(0.0012, abs=1e-9)
    assert result.memory_pct == pytest.approx(-0.15, abs=1e-7)
    assert result.gain_error_pct == pytest.approx(0.2, abs=1e-6)
    assert result.input_offset_mv == pytest.approx(1.2 / 2.004, abs=1e-6)
    assert result.worst_misfit_v == pytest.approx(0, abs=1e-12)


def test_zero_decision_offset_stays_out_of_gain():
    # CS halves on opposite references move only the D = 0 residues
    result = fit_path(path_samples("a", gain=1.999, zero_offset=0.0007))
    assert result.gain == pytest.approx(1.999, abs=1e-9)
    assert result.zero_offset_v == pytest.approx(0.0007, abs=1e-9)
    assert fit_path(path_samples("a", zero_offset=-0.0007)).zero_offset_v == pytest.approx(-0.0007, abs=1e-9)
    assert result.input_offset_mv == pytest.approx(0.7 / 1.999, abs=1e-6)


def test_decision_memory_stays_out_of_gain_and_memory():
    # the previous path's decision leaves +0.2 mV per step of D
    result = fit_path(path_samples("a", gain=2.001, memory=0.0003, decision_memory=0.0002))
    assert result.decision_memory_v == pytest.approx(0.0002, abs=1e-10)
    assert result.memory == pytest.approx(0.0003, abs=1e-9)
    assert result.gain == pytest.approx(2.001, abs=1e-9)
    flipped = fit_path(path_samples("a", decision_memory=-0.0002))
    assert flipped.decision_memory_v == pytest.approx(-0.0002, abs=1e-10)


def test_memory_stays_out_of_gain():
    result = fit_path(path_samples("a", gain=2.0, memory=0.002))
    assert result.gain_error_pct == pytest.approx(0, abs=1e-7)
    assert result.memory == pytest.approx(0.002, abs=1e-9)


def test_gain_error_sign_follows_gain():
    assert fit_path(path_samples("a", gain=1.99)).gain_error_pct == pytest.approx(-0.5)


def test_stage_figures_known_answer():
    samples = (path_samples("a", gain=2.002, offset=0.0004)
               + path_samples("b", gain=1.998, offset=-0.0002))
    figures, _ = stage_figures(samples)
    assert figures["gain_error_pct"] == pytest.approx(0.1, abs=1e-6)
    assert figures["gain_mismatch_pct"] == pytest.approx(0.2, abs=1e-6)
    assert figures["offset_difference_mv"] == pytest.approx(0.4 / 2.002 + 0.2 / 1.998, abs=1e-6)


def test_pair_figures_match_stage_figures():
    samples = (path_samples("a", gain=2.001, offset=0.0003)
               + path_samples("b", gain=2.0, offset=0.0001))
    figures, _ = stage_figures(samples)
    pair = pair_figures(fit_paths(samples))
    assert pair["gain_mismatch_pct"] == pytest.approx(figures["gain_mismatch_pct"])
    assert pair["offset_difference_mv"] == pytest.approx(figures["offset_difference_mv"])
    assert pair["gain_mismatch_pct"] == pytest.approx(0.05, abs=1e-6)


@pytest.mark.parametrize("first,second", [(2.003, 2.0005), (2.0005, 2.003)])
def test_worst_gain_error_either_order(first, second):
    figures, _ = stage_figures(path_samples("a", gain=first) + path_samples("b", gain=second))
    assert figures["gain_error_pct"] == pytest.approx(0.15, abs=1e-6)


@pytest.mark.parametrize("first,second", [(0.0005, -0.0003), (-0.0003, 0.0005)])
def test_offset_difference_either_order(first, second):
    figures, _ = stage_figures(path_samples("a", offset=first) + path_samples("b", offset=second))
    assert figures["offset_difference_mv"] == pytest.approx(0.4, abs=1e-6)


@pytest.mark.parametrize("bad_path", ["a", "b"])
def test_worst_residue_error_either_path(bad_path):
    samples = path_samples("a") + path_samples("b")
    index = [i for i, s in enumerate(samples) if s.path == bad_path][5]
    samples[index].residue += 2 * LSB_V
    figures, _ = stage_figures(samples)
    # one of 16 errors is 2 LSB at the output; the path mean shifts by 1/16 of it
    assert figures["residue_error_lsb"] == pytest.approx(1.0 * 15 / 16, abs=1e-9)


def test_residue_error_ignores_offset_but_not_gain():
    assert np.max(np.abs(residue_errors(path_samples("a", offset=0.01)))) == pytest.approx(0, abs=1e-12)
    assert np.max(np.abs(residue_errors(path_samples("a", gain=2.01)))) > 1e-3


def test_residue_error_uses_the_decision_taken():
    # redundancy: a late decision at 0.12 V (D = 0) gives residue 0.24 V and no error
    samples = path_samples("a")
    samples.append(Sample("a", 0.12, 0, 0.24, 0.1, 1))
    assert np.max(np.abs(residue_errors(samples))) == pytest.approx(0, abs=1e-12)


# Decisions
def test_decision_bits():
    assert decision_from_bits(True, False) == 1
    assert decision_from_bits(False, True) == -1
    assert decision_from_bits(False, False) == 0
    with pytest.raises(MeasurementError):
        decision_from_bits(True, True)


# Trim pick
def test_pick_code_direction():
    assert pick_code(fit(gain=2.0012), 0.03) == 66
    assert pick_code(fit(gain=1.9988), 0.03) == 62
    assert pick_code(fit(gain=2.0), 0.03) == 64


def test_pick_code_clamps():
    assert pick_code(fit(gain=2.2), 0.03) == 127
    assert pick_code(fit(gain=1.8), 0.03) == 0
    with pytest.raises(MeasurementError):
        pick_code(fit(), 0.0)


def test_pick_hold_difference_known_answer():
    # pick reads +0.06 %, code 66 should take 0.06 % off, hold reads +0.01 %
    pick, hold = fit(gain=2.0012), fit(gain=2.0002)
    assert pick_hold_difference_pct(pick, hold, 66, 0.03) == pytest.approx(0.01, abs=1e-9)
    # the same hold below the prediction gives the opposite sign
    assert pick_hold_difference_pct(pick, fit(gain=1.9998), 66, 0.03) == pytest.approx(-0.01, abs=1e-9)
    with pytest.raises(MeasurementError):
        pick_hold_difference_pct(pick, hold, 66, 0.0)


@pytest.mark.parametrize("hold_a,hold_b", [(2.0002, 1.9996), (1.9996, 2.0002)])
def test_worst_pick_hold_difference_either_order(hold_a, hold_b):
    picks = {"a": fit(gain=2.0012), "b": fit(gain=2.0012)}
    holds = {"a": fit(gain=hold_a), "b": fit(gain=hold_b)}
    differences = pick_hold_differences(picks, holds, (66, 66), 0.03)
    # predicted hold is 0 %; the holds read +0.01 % and -0.02 %
    assert differences["worst"] == pytest.approx(0.02, abs=1e-9)
    assert differences["a"] == pytest.approx(50 * (hold_a - 2.0), abs=1e-9)


# Bad input
def test_missing_path_fails():
    with pytest.raises(MeasurementError):
        stage_figures(path_samples("a"))


def test_non_finite_sample_fails():
    samples = path_samples("a")
    samples[3].residue = float("nan")
    with pytest.raises(MeasurementError):
        fit_path(samples)
    samples = path_samples("a")
    samples[4].previous = float("inf")
    with pytest.raises(MeasurementError):
        fit_path(samples)


def test_missing_decision_fails():
    levels = [v for v in LEVELS if abs(v) > 0.1]
    with pytest.raises(MeasurementError):
        fit_path(path_samples("a", levels=levels))


def test_empty_and_degenerate_inputs_fail():
    with pytest.raises(MeasurementError):
        fit_path([])
    with pytest.raises(MeasurementError):
        fit_path([Sample("a", 0.2, 1, 0.0, 0.1, 1)] * 5)
    # predecessors all equal: memory and offsets cannot be told apart
    samples = [Sample("a", s.vin, s.decision, s.residue, 0.1, s.previous_decision) for s in path_samples("a")]
    with pytest.raises(MeasurementError):
        fit_path(samples)
    samples = [Sample("a", s.vin, s.decision, s.residue, s.previous, 1) for s in path_samples("a")]
    with pytest.raises(MeasurementError):
        fit_path(samples)


def test_bad_previous_decision_fails():
    samples = path_samples("a")
    samples[2].previous_decision = 2
    with pytest.raises(MeasurementError):
        fit_path(samples)
