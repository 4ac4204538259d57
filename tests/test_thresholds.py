import pathlib

import pytest

from yelma import thresholds
from yelma.measure import MeasurementError

CASES = pathlib.Path(__file__).parent / "cases"


def test_parse_and_lsb_of_a_deck_log():
    found = thresholds.figures((CASES / "thresholds_typical.log").read_text())
    values = thresholds.thresholds(found)
    assert values[0] == -151.2 and values[6] == 149.4
    assert thresholds.lsb(values) == pytest.approx(50.1)


def test_lsb_is_the_mean_step_not_twice_it():
    values = [-150.0, -100.0, -50.0, 0.0, 50.0, 100.0, 150.0]
    assert thresholds.lsb(values) == pytest.approx(50.0)


def test_deviation_keeps_its_sign_and_uses_the_centre_comparator():
    values = [-150.0, -100.0, -50.0, 0.0, 53.0, 100.0, 150.0]
    assert thresholds.deviations(values, 50.0) == pytest.approx([0, 0, 0, 0, 3.0, 0, 0])
    values = [-150.0, -100.0, -50.0, 0.0, 47.0, 100.0, 150.0]
    assert thresholds.worst(thresholds.deviations(values, 50.0)) == pytest.approx(-3.0)


def test_worst_in_both_orders():
    assert thresholds.worst([1.0, -4.0, 3.0]) == -4.0
    assert thresholds.worst([3.0, -4.0, 1.0]) == -4.0
    assert thresholds.worst([-1.0, 4.0]) == 4.0
    assert thresholds.worst([4.0, -1.0]) == 4.0


def test_offsets_against_reference():
    assert thresholds.offsets([1.0, 52.0], [0.0, 50.0]) == [1.0, 2.0]
    with pytest.raises(MeasurementError):
        thresholds.offsets([1.0], [0.0, 50.0])


def test_missing_threshold_fails():
    text = (CASES / "thresholds_typical.log").read_text().replace("threshold4_mv = 49.6\n", "")
    with pytest.raises(MeasurementError):
        thresholds.thresholds(thresholds.figures(text))


def test_garbled_value_fails():
    with pytest.raises(MeasurementError):
        thresholds.figures("threshold0_mv = -15x.2\n")
    with pytest.raises(MeasurementError):
        thresholds.figures("threshold0_mv = nan\n")


def test_falling_or_short_thresholds_fail():
    with pytest.raises(MeasurementError):
        thresholds.lsb([150.0, 100.0, 50.0, 0.0, -50.0, -100.0, -150.0])
    with pytest.raises(MeasurementError):
        thresholds.lsb([-150.0, 0.0, 150.0])
    with pytest.raises(MeasurementError):
        thresholds.worst([])


def test_signoff_deck_gets_the_run_folder_includes_once():
    from yelma.run_deck import with_includes
    deck = "* title\nvdd vdd 0 1.2\n.end\n"
    text = with_includes(deck)
    assert text.splitlines()[:3] == ["* title", ".include header.spice", ".include cells.spice"]
    assert with_includes(text).count(".include header.spice") == 1
