# ---------------------------------------------------------------
# test_trim.py   known answers for the trim procedure
# ---------------------------------------------------------------
import math

import numpy as np
import pytest

from thurs.residue import MeasurementError
from thurs.trim import BACKEND_LSB_V, Conversion, backend_records, ramped_record, trim_codes

LEVELS = np.linspace(-0.35, 0.35, 16)
STEPS = 64
STEP_PCT = 0.0315


def ideal_decision(level):
    return 1 if level > 0.1 else (-1 if level < -0.1 else 0)


def path_records(path, gain=2.0, offset=0.0, zero_offset=0.0, dacs=(0.4, 0.4), levels=LEVELS):
    """Back-end codes of one path whose DAC steps down and up may differ."""
    records = []
    for level in levels:
        decision = ideal_decision(level)
        dac = {-1: -dacs[0], 0: 0.0, 1: dacs[1]}[decision]
        residue = gain * level - dac + offset + (zero_offset if decision == 0 else 0.0)
        records += backend_records(path, float(level), decision, residue, STEPS, gain)
    return records


def interleaved_records(gains, memory, levels_b, offsets=(0.0, 0.0)):
    """Record in tester order, A and B alternating, each residue carrying
    memory times the residue converted just before it."""
    records = []
    previous = 0.0
    for level_a, level_b in zip(LEVELS, levels_b):
        for step in range(STEPS):
            for path, level, gain, offset in (("a", level_a, gains[0], offsets[0]),
                                              ("b", level_b, gains[1], offsets[1])):
                decision = ideal_decision(level)
                vin = float(level + step * BACKEND_LSB_V / (gain * STEPS))
                residue = gain * vin - 0.4 * decision + offset + memory * previous
                records += backend_records(path, vin, decision, residue, steps=1, gain=gain)
                previous = residue
    return records


def nearest_code(error_pct):
    """Code whose trimmed gain lands nearest 2, found by trying every code."""
    gain = 2.0 * (1 + error_pct / 100)
    return min(range(128), key=lambda code: abs(gain - 2.0 * (code - 64) * STEP_PCT / 100 - 2.0))


def codes(results):
    return results["a"].code, results["b"].code


# Ideal back end
def test_backend_records_ramp_through_one_lsb():
    records = backend_records("a", 0.2, 1, 0.5 * BACKEND_LSB_V, steps=4)
    assert [record.code for record in records] == [256, 256, 257, 257]
    assert [record.level for record in records] == pytest.approx(
        [0.2 + step * BACKEND_LSB_V / 8 for step in range(4)], abs=1e-15)
    assert {(record.path, record.decision) for record in records} == {("a", 1)}
    assert BACKEND_LSB_V == pytest.approx(1.5625e-3)


def test_backend_records_clamp():
    assert {record.code for record in backend_records("b", 0.3, 1, 0.5)} == {511}
    assert {record.code for record in backend_records("b", -0.3, -1, -0.5)} == {0}
    assert [record.code for record in backend_records("b", 0.0, 0, -0.4 + 1e-9, steps=2)] == [0, 0]


@pytest.mark.parametrize("arguments", [("c", 0.1, 0, 0.0), ("a", 0.1, 2, 0.0), ("a", math.nan, 0, 0.0),
                                       ("a", 0.1, 0, math.inf), ("a", 0.1, 0, "0.1"), ("a", 0.1, 0.5, 0.0)])
def test_backend_records_bad_input_fails(arguments):
    with pytest.raises(MeasurementError):
        backend_records(*arguments)
    with pytest.raises(MeasurementError):
        backend_records("a", 0.1, 0, 0.0, steps=0)


# Gain and code
def test_ideal_stage_keeps_the_middle_code():
    results = trim_codes(path_records("a") + path_records("b"))
    for result in results.values():
        assert result.code == 64
        # the 64-step ramp leaves up to about 0.003 % on the gain
        assert result.gain == pytest.approx(2.0, abs=6e-5)
        assert result.gain_error_pct == pytest.approx(0.0, abs=0.003)
        assert result.jumps_lsb[(-1, 0)] == pytest.approx(256.0, abs=0.02)
        assert result.jumps_lsb[(0, 1)] == pytest.approx(256.0, abs=0.02)
        assert 0.45 < result.worst_misfit_lsb < 0.55


@pytest.mark.parametrize("error_a,error_b", [(0.32, -0.5), (-0.5, 0.32), (0.1, -0.85), (-0.85, 0.1)])
def test_each_path_gets_its_own_code(error_a, error_b):
    gain_a, gain_b = 2 * (1 + error_a / 100), 2 * (1 + error_b / 100)
    results = trim_codes(path_records("a", gain_a) + path_records("b", gain_b))
    assert codes(results) == (nearest_code(error_a), nearest_code(error_b))
    assert results["a"].gain_error_pct == pytest.approx(error_a, abs=0.004)
    assert results["b"].gain_error_pct == pytest.approx(error_b, abs=0.004)


def test_known_codes():
    # +0.32 % is 10.2 steps and -0.5 % is 15.9 steps
    results = trim_codes(path_records("a", 2.0064) + path_records("b", 1.99))
    assert codes(results) == (74, 48)
    results = trim_codes(path_records("a", 1.99) + path_records("b", 2.0064))
    assert codes(results) == (48, 74)


def test_larger_trim_step_picks_a_smaller_offset_from_the_middle():
    results = trim_codes(path_records("a", 2.0064) + path_records("b", 1.99), step_pct=0.05)
    assert codes(results) == (70, 54)


def test_codes_clamp():
    results = trim_codes(path_records("a", 2.1) + path_records("b", 1.9))
    assert codes(results) == (127, 0)
    assert results["a"].gain_error_pct == pytest.approx(5.0, abs=0.004)


def test_jumps_follow_the_dac_steps():
    results = trim_codes(path_records("a", dacs=(0.401, 0.399)) + path_records("b", dacs=(0.39, 0.41)))
    assert results["a"].jumps_lsb[(-1, 0)] == pytest.approx(256.64, abs=0.02)
    assert results["a"].jumps_lsb[(0, 1)] == pytest.approx(255.36, abs=0.02)
    assert results["b"].jumps_lsb[(-1, 0)] == pytest.approx(249.6, abs=0.02)
    assert results["b"].jumps_lsb[(0, 1)] == pytest.approx(262.4, abs=0.02)
    assert codes(results) == (64, 64)


# Offsets and memory
def test_offsets_do_not_move_the_code():
    plain = trim_codes(path_records("a", 2.0064) + path_records("b", 1.99))
    shifted = trim_codes(path_records("a", 2.0064, offset=0.005, zero_offset=0.002)
                         + path_records("b", 1.99, offset=-0.003, zero_offset=-0.0015))
    assert codes(shifted) == codes(plain) == (74, 48)
    assert shifted["a"].gain == pytest.approx(plain["a"].gain, abs=5e-5)


def test_memory_does_not_move_the_code():
    levels_b = LEVELS[[5, 12, 0, 9, 14, 3, 7, 1, 10, 15, 4, 11, 2, 8, 13, 6]]
    for gains, expected in (((2.0064, 1.99), (74, 48)), ((1.99, 2.0064), (48, 74))):
        records = interleaved_records(gains, 0.0006, levels_b, offsets=(0.002, -0.001))
        results = trim_codes(records, memory=True)
        assert codes(results) == expected
        for result in results.values():
            assert result.memory == pytest.approx(0.0006, abs=0.0001)
        without = trim_codes(interleaved_records(gains, 0.0, levels_b), memory=True)
        assert without["a"].memory == pytest.approx(0, abs=1e-4)


def test_memory_following_the_levels_fails():
    records = interleaved_records((2.0064, 1.99), 0.0006, LEVELS)
    with pytest.raises(MeasurementError, match="not determined"):
        trim_codes(records, memory=True)


# Garbled records
def test_missing_transition_fails():
    high = LEVELS[LEVELS > 0.1]
    with pytest.raises(MeasurementError, match="transition is missing"):
        trim_codes(path_records("a", levels=high) + path_records("b"))
    with pytest.raises(MeasurementError, match="transition is missing"):
        trim_codes(path_records("a") + path_records("b", levels=LEVELS[LEVELS > -0.1]))


def test_decision_out_of_input_order_fails():
    swapped = backend_records("a", 0.095, 1, 2 * 0.095 - 0.4) + backend_records("a", 0.105, 0, 0.21)
    with pytest.raises(MeasurementError, match="not monotonic"):
        trim_codes(path_records("a") + swapped + path_records("b"))


def test_half_jump_fails():
    levels = np.linspace(-0.25, 0.25, 12)
    with pytest.raises(MeasurementError, match="jump of 128.0 LSB"):
        trim_codes(path_records("a", levels=levels) + path_records("b", dacs=(0.4, 0.2), levels=levels))


def test_jump_window_edges():
    inside = trim_codes(path_records("a", dacs=(0.49, 0.31)) + path_records("b"))
    assert inside["a"].jumps_lsb[(-1, 0)] == pytest.approx(313.6, abs=0.02)
    with pytest.raises(MeasurementError, match="jump"):
        trim_codes(path_records("a", dacs=(0.51, 0.4)) + path_records("b"))


def test_one_level_per_region_fails():
    levels = np.array([-0.25, 0.0, 0.25])
    with pytest.raises(MeasurementError, match="not determined"):
        trim_codes(path_records("a", levels=levels) + path_records("b"))


@pytest.mark.parametrize("code", [300.5, 300.0, 512, -1, True, "300", None])
def test_bad_code_fails(code):
    records = path_records("a") + path_records("b")
    records[40] = Conversion("a", records[40].level, records[40].decision, code)
    with pytest.raises(MeasurementError, match="code"):
        trim_codes(records)


def test_numpy_codes_are_accepted():
    records = [Conversion(r.path, np.float64(r.level), r.decision, np.int64(r.code))
               for r in path_records("a") + path_records("b")]
    assert codes(trim_codes(records)) == (64, 64)


def test_clipped_code_fails():
    with pytest.raises(MeasurementError, match="clipped"):
        trim_codes(path_records("a", gain=2.0, offset=0.1) + path_records("b"))


@pytest.mark.parametrize("field,value", [("level", math.nan), ("level", math.inf), ("decision", 2),
                                         ("decision", 1.0), ("path", "c"), ("path", None)])
def test_bad_field_fails(field, value):
    records = path_records("a") + path_records("b")
    setattr(records[7], field, value)
    with pytest.raises(MeasurementError):
        trim_codes(records)


def test_missing_path_fails():
    with pytest.raises(MeasurementError, match="path b"):
        trim_codes(path_records("a"))
    with pytest.raises(MeasurementError, match="path a"):
        trim_codes(path_records("b"))


@pytest.mark.parametrize("records", [[], None, "records", [("a", 0.1, 0, 256)]])
def test_empty_or_garbled_record_fails(records):
    with pytest.raises(MeasurementError):
        trim_codes(records)


@pytest.mark.parametrize("step", [0.0, -0.0315, math.nan, "0.0315"])
def test_bad_trim_step_fails(step):
    with pytest.raises(MeasurementError):
        trim_codes(path_records("a") + path_records("b"), step_pct=step)


def test_ramped_record_repeats_the_sequence_once_a_step():
    samples = [("a", 0.2, 0, 0.4, False), ("b", -0.3, -1, -0.2, True), ("a", 0.3, 1, 0.2, True)]
    record = ramped_record(samples, steps=4)
    assert len(record) == 12
    assert [conversion.path for conversion in record[:3]] == ["a", "b", "a"]
    assert [conversion.level for conversion in record[::3]] == pytest.approx(
        [0.2 + step * BACKEND_LSB_V / 8 for step in range(4)])
    assert record[4].decision == -1 and record[4].level > -0.3
    assert [conversion.judged for conversion in record[:3]] == [False, True, True]


def test_unjudged_conversions_are_predecessors_only():
    """A clipped-looking warm-up far off the line moves nothing when it is not judged."""
    records = path_records("a", gain=2.0 * 1.0032) + path_records("b", gain=2.0 * 0.995)
    reference = trim_codes(records)
    warm_up = backend_records("a", 0.3, 1, 0.35, STEPS, judged=False)
    result = trim_codes(warm_up + records)
    assert result["a"].code == reference["a"].code == 74
    assert result["a"].gain == pytest.approx(reference["a"].gain, rel=1e-9)


def test_bad_judged_flag_fails():
    records = path_records("a") + path_records("b")
    records[3] = Conversion("a", records[3].level, records[3].decision, records[3].code, 1)
    with pytest.raises(MeasurementError):
        trim_codes(records)
