# ---------------------------------------------------------------
# test_sine.py   known answers for the sine delay fit
# ---------------------------------------------------------------
import math

import numpy as np
import pytest

from thurs.residue import MeasurementError
from thurs.sine import (BACKEND_LSB_V, Sine, SineSample, backend_word, check_record,
                        fit_delay, fit_delays, ideal_decision)

FS = 40e6
POINTS = 64
SINE = Sine(0.4 * 10 ** (-0.5 / 20), FS * 15 / POINTS, 0.83)


def record(delays=(20e-12, 20e-12), gains=(2.0, 2.0), offset=0.0, points=POINTS):
    """Residues of both paths from a sine seen through each path's delay and gain."""
    samples = []
    for edge in range(2, 2 + points):
        path = "a" if edge % 2 == 0 else "b"
        index = 0 if path == "a" else 1
        time = edge / FS
        vin = float(SINE.value(time))
        seen = float(SINE.value(time - delays[index]))
        d = ideal_decision(vin)
        residue = gains[index] * seen - 0.4 * d + offset + (0.3e-3 if d == 0 else 0.0)
        samples.append(SineSample(edge, path, time, vin, d, residue))
    return samples


# Fit
def test_known_delay_and_gain_are_recovered():
    fits = fit_delays(record(delays=(35e-12, 35e-12), gains=(2.003, 1.998), offset=-1.2e-3), SINE)
    assert fits["a"].delay_s == pytest.approx(35e-12, abs=1e-16)
    assert fits["b"].delay_s == pytest.approx(35e-12, abs=1e-16)
    assert fits["a"].gain == pytest.approx(2.003, abs=1e-9)
    assert fits["b"].gain == pytest.approx(1.998, abs=1e-9)
    assert fits["a"].offsets_v[1] - fits["a"].offsets_v[-1] == pytest.approx(-0.8, abs=1e-9)
    assert fits["a"].worst_misfit_v < 1e-12


def test_negative_delay_is_recovered():
    fits = fit_delays(record(delays=(-180e-12, -180e-12)), SINE)
    assert fits["a"].delay_s == pytest.approx(-180e-12, abs=1e-16)


@pytest.mark.parametrize("delays", [(10e-12, 60e-12), (60e-12, 10e-12)])
def test_unequal_delays_stay_with_their_paths(delays):
    fits = fit_delays(record(delays=delays), SINE)
    assert fits["a"].delay_s == pytest.approx(delays[0], abs=1e-16)
    assert fits["b"].delay_s == pytest.approx(delays[1], abs=1e-16)


def test_misfit_holds_a_level_dependent_error():
    samples = record()
    samples[7].residue += 2e-3
    fit = fit_delays(samples, SINE)["b"]
    assert 1e-3 < fit.worst_misfit_v < 2e-3
    assert fit.residue_error_lsb == pytest.approx(fit.worst_misfit_v / 2 / (0.8 / 1024))


# Bad records
def test_missing_sample_fails():
    samples = record()
    with pytest.raises(MeasurementError):
        check_record(samples[:30] + samples[31:], POINTS)
    with pytest.raises(MeasurementError):
        check_record(samples[:-1], POINTS)


def test_garbled_samples_fail():
    check_record(record(), POINTS)
    for change in ({"residue": math.nan}, {"decision": 2}, {"time": math.inf}, {"path": "a"}):
        samples = record()
        for name, value in change.items():
            setattr(samples[5], name, value)
        with pytest.raises(MeasurementError):
            check_record(samples, POINTS)
    with pytest.raises(MeasurementError):
        check_record(record()[:5] + [(7, "b", 0.1)] + record()[6:], POINTS)


def test_fit_needs_every_decision_and_both_paths():
    samples = [s for s in record() if s.path == "a"]
    with pytest.raises(MeasurementError):
        fit_delays(samples, SINE)
    with pytest.raises(MeasurementError):
        fit_delay([s for s in samples if s.decision != 0], SINE)


# Back end
def test_words_follow_the_input():
    # a residue inside one back-end step gives the word of its input
    for vin in np.linspace(-0.39, 0.39, 41):
        d = ideal_decision(vin)
        word = backend_word(2 * vin - 0.4 * d, d)
        assert (word - 512) * 0.8 / 1024 == pytest.approx(vin, abs=0.8 / 1024)


def test_ideal_decision_thresholds():
    assert [ideal_decision(v) for v in (-0.11, -0.09, 0.0, 0.09, 0.11)] == [-1, 0, 0, 0, 1]


def test_words_clamp_and_refuse_bad_input():
    assert backend_word(0.45, 0) == 511 + 256
    assert backend_word(-0.45, -1) == 0
    assert backend_word(0.0, 1) == 256 + 512
    assert backend_word(-BACKEND_LSB_V / 2, 0) == 255 + 256
    with pytest.raises(MeasurementError):
        backend_word(math.nan, 0)
    with pytest.raises(MeasurementError):
        backend_word(0.1, 2)
