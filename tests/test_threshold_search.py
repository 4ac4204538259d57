import math

import pytest

from yelma.measure import MeasurementError
from yelma.threshold_search import Bisection, EdgeError

CENTRES = [(j - 3) * 0.05 for j in range(7)]


def comparators(thresholds, memory=0.0, inverted=()):
    """Decisions of ideal comparators whose threshold rises by memory after a 1."""
    last = [0] * len(thresholds)

    def decide(level):
        row = []
        for j, threshold in enumerate(thresholds):
            decision = int(level > threshold + (memory if last[j] else 0.0))
            row.append(1 - decision if j in inverted else decision)
        last[:] = row
        return row
    return decide


def search(thresholds, window=0.064, steps=7, **options):
    bisection = Bisection(CENTRES, window, steps, -0.25)
    decide = comparators(thresholds, **options)
    while (levels := bisection.round_levels()) is not None:
        bisection.record_round(levels, [decide(level) for level in levels])
    return bisection.thresholds()


def test_known_thresholds_within_half_a_millivolt():
    true = [c + offset for c, offset in zip(CENTRES, (0.0103, -0.0271, 0.0005, -0.0012, 0.0387, -0.052, 0.0299))]
    found = search(true, memory=0.003)
    assert all(abs(f - t) <= 0.5e-3 for f, t in zip(found, true)), found


def test_narrow_window_and_fewer_steps():
    true = [c + 0.0061 for c in CENTRES]
    found = search(true, window=0.016, steps=5)
    assert all(abs(f - t) <= 0.5e-3 for f, t in zip(found, true))
    # one step short leaves a 2 mV bracket, so a factor of 2 in resolution shows
    coarse = search(true, window=0.016, steps=4)
    assert max(abs(f - t) for f, t in zip(coarse, true)) > 0.5e-3


def test_threshold_outside_the_window_fails_on_either_side():
    with pytest.raises(EdgeError):
        search([c + (0.07 if j == 2 else 0.0) for j, c in enumerate(CENTRES)])
    with pytest.raises(EdgeError):
        search([c - (0.07 if j == 5 else 0.0) for j, c in enumerate(CENTRES)])


def test_inverted_decision_fails():
    with pytest.raises(MeasurementError):
        search(CENTRES, inverted=(4,))


def test_crossed_thresholds_are_both_found():
    # comparator 3 decides 1 at some of comparator 2's trial levels, before its own trial
    true = [c + 0.0002 for c in CENTRES]
    true[2] = CENTRES[2] + 0.0313
    true[3] = CENTRES[3] - 0.0337
    found = search(true, memory=0.003)
    assert all(abs(f - t) <= 0.5e-3 for f, t in zip(found, true)), found


def test_ones_below_zeros_fail():
    # a comparator that answers 0 above the level where it answered 1, each after a 0
    bisection = Bisection(CENTRES, 0.016, 2, -0.25)
    levels = bisection.round_levels()
    rows = [[0] * 7 for _ in levels]
    for cycle in range(2, 8):
        rows[cycle][0] = 1
    bisection.record_round(levels, rows)
    levels = bisection.round_levels()
    rows = [[0] * 7 for _ in levels]
    bisection.record_round([level + (0.01 if cycle == 1 else 0.0) for cycle, level in enumerate(levels)], rows)
    with pytest.raises(MeasurementError):
        bisection.thresholds()


def test_garbled_rounds_fail():
    bisection = Bisection(CENTRES, 0.064, 7, -0.25)
    levels = bisection.round_levels()
    zeros = [[0] * 7 for _ in levels]
    with pytest.raises(MeasurementError):
        bisection.record_round(levels[:-1], zeros)
    with pytest.raises(MeasurementError):
        bisection.record_round(levels, zeros[:-1])
    with pytest.raises(MeasurementError):
        bisection.record_round(levels, [[0] * 6] + zeros[1:])
    with pytest.raises(MeasurementError):
        bisection.record_round(levels, [[2] + [0] * 6] + zeros[1:])
    with pytest.raises(MeasurementError):
        bisection.record_round([math.nan] + levels[1:], zeros)
    with pytest.raises(MeasurementError):
        bisection.thresholds()


def test_bad_set_up_fails():
    with pytest.raises(MeasurementError):
        Bisection(CENTRES[:6], 0.064, 7, -0.25)
    with pytest.raises(MeasurementError):
        Bisection(CENTRES, 0.064, 7, -0.2)
    with pytest.raises(MeasurementError):
        Bisection(CENTRES, 0.064, 0, -0.25)


def test_no_round_after_the_last_step():
    bisection = Bisection(CENTRES, 0.016, 1, -0.25)
    levels = bisection.round_levels()
    decide = comparators([c + 0.001 for c in CENTRES])
    bisection.record_round(levels, [decide(level) for level in levels])
    assert bisection.round_levels() is None
    with pytest.raises(MeasurementError):
        bisection.record_round(levels, [decide(level) for level in levels])
