# ---------------------------------------------------------------
# test_corners.py   crossing headers
# ---------------------------------------------------------------
from pathlib import Path

import pytest

from thurs.corners import CROSSINGS, Crossing, crossing_header
from thurs.residue import MeasurementError

FIXTURES = Path(__file__).parent / "fixtures"


def header():
    return (FIXTURES / "signoff_header_tt.spice").read_text()


def test_sections_follow_the_crossing():
    text = crossing_header(header(), Crossing("x", "ss", "bcs", 1.14, 85.0))
    assert "cornerMOSlv.lib mos_ss" in text
    assert "cornerMOShv.lib mos_ss" in text
    assert "cornerRES.lib res_bcs" in text
    assert "cornerCAP.lib cap_bcs" in text
    assert "cornerHBT.lib hbt_bcs" in text
    assert "cornerDIO.lib dio_ss" in text
    assert ".temp 85\n" in text
    assert ".param vdd=1.14\n" in text
    assert "mos_tt" not in text and "res_typ" not in text and ".temp 27" not in text


def test_cold_high_supply():
    text = crossing_header(header(), Crossing("x", "ff", "wcs", 1.26, -20.0))
    assert "mos_ff" in text and "res_wcs" in text and ".temp -20\n" in text and ".param vdd=1.26\n" in text


def test_other_lines_kept():
    text = crossing_header(header(), CROSSINGS[0])
    assert "sg13g2_bondpad.lib" in text
    assert ".option seed=1 method=gear reltol=1e-4" in text


def test_missing_section_fails():
    text = "\n".join(line for line in header().splitlines() if "cornerRES" not in line)
    with pytest.raises(MeasurementError):
        crossing_header(text, CROSSINGS[0])


def test_doubled_section_fails():
    with pytest.raises(MeasurementError):
        crossing_header(header() + ".temp 27\n", CROSSINGS[0])


def test_unknown_process_fails():
    with pytest.raises(MeasurementError):
        crossing_header(header(), Crossing("x", "nokit", "bcs", 1.2, 27.0))


def test_every_crossing_is_distinct():
    assert len({(c.process, c.passives, c.vdd, c.temp) for c in CROSSINGS}) == len(CROSSINGS)
