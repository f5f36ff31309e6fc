# ---------------------------------------------------------------
# test_model_records.py   model parameter files and record reading
# ---------------------------------------------------------------
import math

import numpy as np
import pytest

from thurs.model import level_stimulus, read_record, write_parameters
from thurs.residue import MeasurementError

GOOD = "0 0 0.2 0.2001 0 0.400123456 511 767\n1 1 -0.3 -0.2999 -1 -0.19999 128 128\n"


def test_record_fields(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text(GOOD)
    first, second = read_record(path)
    assert (first.path, first.decision, first.backend, first.code) == ("a", 0, 511, 767)
    assert first.residue == pytest.approx(0.400123456)
    assert (second.path, second.decision, second.code) == ("b", -1, 128)


@pytest.mark.parametrize("text", [
    "",
    "0 0 0.2 0.2 0 0.4 511\n",
    "0 2 0.2 0.2 0 0.4 511 767\n",
    "0 0 0.2 0.2 2 0.4 511 767\n",
    "0 0 nan 0.2 0 0.4 511 767\n",
    "0 0 0.2 0.2 0 0.4 512 767\n",
    "0 0 0.2 0.2 0 0.4 511 1024\n",
    "0 0 0.2 0.2 0 x 511 767\n",
])
def test_garbled_record_fails(tmp_path, text):
    path = tmp_path / "record.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        read_record(path)


def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasurementError):
        read_record(tmp_path / "none.txt")


def test_parameters_written_as_plain_numbers(tmp_path):
    path = tmp_path / "parameters.txt"
    write_parameters(path, {"gain_a": np.float64(2.001), "seed": 3, "levels": np.int64(2)})
    lines = [line.split() for line in path.read_text().splitlines()]
    assert lines == [["gain_a", "2.001"], ["seed", "3"], ["levels", "2"]]


@pytest.mark.parametrize("value", [math.nan, math.inf, "2.0", None, True])
def test_bad_parameter_fails(tmp_path, value):
    with pytest.raises(MeasurementError):
        write_parameters(tmp_path / "parameters.txt", {"gain_a": value})


def test_level_stimulus():
    stimulus = level_stimulus([0.1, -0.2])
    assert stimulus == {"mode": 2, "levels": 2, "level0": 0.1, "level1": -0.2}
