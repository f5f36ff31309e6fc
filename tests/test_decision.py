# ---------------------------------------------------------------
# test_decision.py   threshold search and shift figures
# ---------------------------------------------------------------
import math

import pytest

from thurs.decision import (BracketSearch, largest_magnitude, latch_high, threshold_shifts,
                            window_extreme)
from thurs.residue import MeasurementError


def search_against(threshold, guess=0.1, stride=0.016, resolution=0.002,
                   lowest=0.0, highest=0.25, max_probes=10):
    """Run a search on an ideal comparator that turns high above threshold."""
    search = BracketSearch(guess, stride, resolution, lowest, highest, max_probes)
    while not search.done:
        level = search.next_level()
        search.record(level, level > threshold)
    return search


# Latch levels
def test_latch_levels():
    assert latch_high(1.19, 1.2) is True
    assert latch_high(0.01, 1.2) is False


@pytest.mark.parametrize("value", [0.6, 0.25 * 1.2, 0.95, math.nan])
def test_latch_level_in_between_fails(value):
    with pytest.raises(MeasurementError):
        latch_high(value, 1.2)


def test_latch_level_garbled_fails():
    with pytest.raises(MeasurementError):
        latch_high("1.2", 1.2)
    with pytest.raises(MeasurementError):
        latch_high(1.2, 0.0)


# Search
@pytest.mark.parametrize("threshold", [0.1413, 0.0587, 0.1005, 0.0311, 0.2207])
def test_search_brackets_the_threshold(threshold):
    search = search_against(threshold)
    below, above = search.bracket()
    assert below < threshold <= above
    assert above - below <= 0.002 + 1e-12
    assert search.threshold() == pytest.approx(threshold, abs=0.001)


def test_search_below_the_guess_for_the_low_comparator():
    search = search_against(-0.1362, guess=-0.1, lowest=-0.25, highest=0.0)
    below, above = search.bracket()
    assert below < -0.1362 <= above
    assert search.threshold() == pytest.approx(-0.1362, abs=0.001)


def test_search_near_a_good_guess_takes_two_probes():
    search = search_against(0.1407, guess=0.1402, stride=0.002)
    assert len(search.probes) == 2
    assert search.bracket() == pytest.approx((0.1402, 0.1422))


def test_search_with_a_shift_of_40_mv_takes_seven_probes():
    search = search_against(0.1412, guess=0.1013)
    assert len(search.probes) == 7
    assert search.threshold() == pytest.approx(0.1412, abs=0.001)


def test_search_outside_the_window_is_undecided():
    with pytest.raises(MeasurementError):
        search_against(0.27)
    with pytest.raises(MeasurementError):
        search_against(-0.01)


def test_search_out_of_probes_is_undecided():
    with pytest.raises(MeasurementError):
        search_against(0.1413, max_probes=4)


def test_open_bracket_has_no_threshold():
    search = BracketSearch(0.1, 0.016, 0.002, 0.0, 0.25, 10)
    search.record(search.next_level(), False)
    with pytest.raises(MeasurementError):
        search.bracket()
    with pytest.raises(MeasurementError):
        search.threshold()


def test_contradicting_decisions_fail():
    search = BracketSearch(0.1, 0.016, 0.002, 0.0, 0.25, 10)
    search.record(0.12, True)
    with pytest.raises(MeasurementError):
        search.record(0.13, False)
    search = BracketSearch(0.1, 0.016, 0.002, 0.0, 0.25, 10)
    search.record(0.12, False)
    with pytest.raises(MeasurementError):
        search.record(0.11, True)


def test_garbled_decision_fails():
    search = BracketSearch(0.1, 0.016, 0.002, 0.0, 0.25, 10)
    with pytest.raises(MeasurementError):
        search.record(0.1, 1)
    with pytest.raises(MeasurementError):
        search.record(math.nan, True)


def test_guess_outside_the_window_fails():
    with pytest.raises(MeasurementError):
        BracketSearch(0.3, 0.016, 0.002, 0.0, 0.25, 10)


# Figures
def test_shift_figures_known_answer():
    figures = threshold_shifts({"high_same": ("high", 0.140, 0.142),
                                "low_same": ("low", -0.125, -0.123)},
                               {"high": 0.102, "low": -0.101})
    assert figures["threshold_high_same_mv"] == pytest.approx(141.0)
    assert figures["shift_high_same_mv"] == pytest.approx(39.0)
    assert figures["shift_low_same_mv"] == pytest.approx(-23.0)
    # the far edge of the high bracket, 142 - 102
    assert figures["threshold_shift_mv"] == pytest.approx(40.0)


def test_worst_shift_in_both_orders():
    statics = {"high": 0.1, "low": -0.1}
    small = ("high", 0.104, 0.106)
    large = ("low", -0.131, -0.129)
    for order in ((("x", small), ("y", large)), (("y", large), ("x", small))):
        assert threshold_shifts(dict(order), statics)["threshold_shift_mv"] == pytest.approx(31.0)


def test_shift_figures_bad_input_fails():
    statics = {"high": 0.1, "low": -0.1}
    with pytest.raises(MeasurementError):
        threshold_shifts({}, statics)
    with pytest.raises(MeasurementError):
        threshold_shifts({"high_same": ("high", 0.142, 0.140)}, statics)
    with pytest.raises(MeasurementError):
        threshold_shifts({"low_same": ("low", -0.12, -0.11)}, {"high": 0.1})
    with pytest.raises(MeasurementError):
        threshold_shifts({"high_same": ("high", math.nan, 0.14)}, statics)


def test_largest_magnitude_in_both_orders():
    assert largest_magnitude([-0.061, 0.012]) == pytest.approx(-0.061)
    assert largest_magnitude([0.012, -0.061]) == pytest.approx(-0.061)
    assert largest_magnitude([0.003, -0.001]) == pytest.approx(0.003)
    assert largest_magnitude([-0.001, 0.003]) == pytest.approx(0.003)


def test_largest_magnitude_bad_input_fails():
    with pytest.raises(MeasurementError):
        largest_magnitude([])
    with pytest.raises(MeasurementError):
        largest_magnitude([0.01, math.inf])


def test_window_extreme():
    assert window_extreme(-0.058, 0.004) == pytest.approx(-0.058)
    assert window_extreme(-0.002, 0.009) == pytest.approx(0.009)
    with pytest.raises(MeasurementError):
        window_extreme(0.01, -0.01)
