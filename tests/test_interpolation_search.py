import math

import pytest

from yelma.measure import MeasurementError
from yelma.threshold_search import EdgeError, Interpolation

CENTRES = [(j - 3) * 0.05 for j in range(7)]
GAIN = -1.1


def comparators(thresholds, gain=GAIN, bend=0.3, memory=0.0, swap=(), skew=0.0):
    """Decisions and imbalances of comparators whose imbalance bends away from linear by bend
    every 50 mV from the threshold and crosses zero skew above it, and whose threshold rises by
    memory after a 1; a comparator in swap gives its imbalance the wrong sign."""
    last = [0] * len(thresholds)

    def decide(level):
        decisions, balances = [], []
        for j, threshold in enumerate(thresholds):
            shifted = threshold + (memory if last[j] else 0.0)
            distance = level - shifted - skew
            balance = gain * distance * (1 + bend * abs(distance) / 0.05)
            decisions.append(int(level > shifted))
            balances.append(-balance if j in swap else balance)
        last[:] = decisions
        return decisions, balances
    return decide


def search(thresholds, centres=CENTRES, window=0.064, hold=lambda level: level, **options):
    found = Interpolation(centres, window, -0.25, -1.1, max_rounds=6)
    decide = comparators(thresholds, **options)
    while (levels := found.round_levels()) is not None:
        held = [hold(level) for level in levels]
        rows = [decide(value) for value in held]
        found.record_round(held, [r[0] for r in rows], [r[1] for r in rows])
    return found.thresholds(), found.rounds


def test_known_thresholds_within_half_a_millivolt():
    true = [c + offset for c, offset in zip(CENTRES, (0.0103, -0.0271, 0.0005, -0.0012, 0.0387, -0.052, 0.0299))]
    found, rounds = search(true, memory=0.003)
    assert all(abs(f - t) <= 0.5e-3 for f, t in zip(found, true)), found
    assert rounds <= 5


def test_imbalance_zero_away_from_the_decisions_still_gives_their_threshold():
    true = [c + 0.0071 for c in CENTRES]
    for skew in (1.5e-3, -1.5e-3):
        found, rounds = search(true, skew=skew)
        assert all(abs(f - t) <= 0.5e-3 for f, t in zip(found, true)), (skew, found)
        assert rounds <= 6


def test_held_values_that_miss_their_levels_are_corrected_for():
    true = [c + 0.0043 for c in CENTRES]
    found, rounds = search(true, hold=lambda level: 1.02 * level - 1.1e-3)
    assert all(abs(f - t) <= 0.501e-3 for f, t in zip(found, true)), found
    assert rounds <= 5


def test_a_gain_off_by_two_still_converges_on_the_threshold():
    true = [c + 0.0121 for c in CENTRES]
    for gain in (GAIN * 2, GAIN / 2):
        found, _ = search(true, gain=gain)
        assert all(abs(f - t) <= 0.5e-3 for f, t in zip(found, true)), (gain, found)


def test_close_start_takes_four_rounds_at_most():
    true = [c + 0.0031 for c in CENTRES]
    found, rounds = search(true, centres=[t + 0.004 for t in true], bend=0.0)
    assert rounds <= 4
    assert all(abs(f - t) <= 0.501e-3 for f, t in zip(found, true))


def test_crossed_thresholds_are_both_found():
    true = [c + 0.0002 for c in CENTRES]
    true[2] = CENTRES[2] + 0.0313
    true[3] = CENTRES[3] - 0.0337
    found, _ = search(true, memory=0.003)
    assert all(abs(f - t) <= 0.5e-3 for f, t in zip(found, true)), found


def test_threshold_outside_the_window_fails_on_either_side():
    with pytest.raises(EdgeError):
        search([c + (0.09 if j == 2 else 0.0) for j, c in enumerate(CENTRES)])
    with pytest.raises(EdgeError):
        search([c - (0.09 if j == 5 else 0.0) for j, c in enumerate(CENTRES)])


def test_imbalance_of_the_wrong_sign_fails():
    with pytest.raises(MeasurementError):
        search([c + 0.03 for c in CENTRES], swap=(4,))


def nearest_pair(trials):
    search = Interpolation(CENTRES, 0.064, -0.25, GAIN)
    search.trials[0] = [trial + (trial[0],) for trial in trials]
    return search._step(0)


def test_nearest_zero_and_one_in_either_order():
    far_zero, near_zero = (-0.170, 0, 0.022), (-0.1503, 0, 0.00066)
    far_one, near_one = (-0.120, 1, -0.033), (-0.1495, 1, -0.0011)
    for trials in ([far_zero, near_zero, far_one, near_one], [near_one, far_one, near_zero, far_zero]):
        threshold, _ = nearest_pair(trials)
        assert threshold == pytest.approx(-0.1499, abs=1e-6)


def test_narrow_bracket_is_halved_whatever_the_imbalance_says():
    threshold, trial = nearest_pair([(-0.152, 0, 0.0011), (-0.148, 1, -0.0209), (-0.160, 0, 0.02)])
    assert threshold is None
    assert trial == pytest.approx(-0.150, abs=1e-6)


def test_wide_bracket_is_closed_from_the_end_nearer_the_imbalance_zero():
    # the zero lies 0.5 mV below the 1 at -148 mV, or 0.5 mV above the 0 at -158 mV
    _, trial = nearest_pair([(-0.140, 1, -0.02), (-0.158, 0, 0.0209), (-0.148, 1, -0.0011)])
    assert trial == pytest.approx(-0.150, abs=1e-6)
    _, trial = nearest_pair([(-0.148, 1, -0.0209), (-0.158, 0, 0.0011), (-0.170, 0, 0.03)])
    assert trial == pytest.approx(-0.156, abs=1e-6)


def test_one_sided_trials_step_past_the_estimate():
    # two zeros below the threshold at -150 mV, with a gain twice the nominal one
    _, trial = nearest_pair([(-0.160, 0, 0.022), (-0.155, 0, 0.011)])
    assert trial == pytest.approx(-0.150 + 1e-3, abs=1e-6)
    _, trial = nearest_pair([(-0.140, 1, -0.022), (-0.145, 1, -0.011)])
    assert trial == pytest.approx(-0.150 - 1e-3, abs=1e-6)


def round_of(levels, decisions=None, balances=None):
    decisions = decisions or [[0] * 7 for _ in levels]
    balances = balances or [[0.001] * 7 for _ in levels]
    return levels, decisions, balances


def test_missing_or_garbled_round_fails():
    search = Interpolation(CENTRES, 0.064, -0.25, GAIN)
    levels = search.round_levels()
    with pytest.raises(MeasurementError):
        search.record_round(*round_of(levels[:-1]))
    held, decisions, balances = round_of(levels)
    balances[3][2] = math.nan
    with pytest.raises(MeasurementError):
        search.record_round(held, decisions, balances)
    held, decisions, balances = round_of(levels)
    decisions[2][1] = 2
    with pytest.raises(MeasurementError):
        search.record_round(held, decisions, balances)
    held, decisions, balances = round_of(levels)
    decisions[0][6] = 1
    with pytest.raises(MeasurementError):
        search.record_round(held, decisions, balances)


def test_bad_settings_fail():
    with pytest.raises(MeasurementError):
        Interpolation(CENTRES[:6], 0.064, -0.25, GAIN)
    with pytest.raises(MeasurementError):
        Interpolation(CENTRES, 0.064, -0.25, -GAIN)
    with pytest.raises(MeasurementError):
        Interpolation(CENTRES, 0.064, -0.2, GAIN)


def test_unfound_threshold_fails_after_the_last_round():
    search = Interpolation(CENTRES, 0.064, -0.25, GAIN, max_rounds=2)
    decide = comparators([c + 0.002 for c in CENTRES], gain=GAIN / 20)
    with pytest.raises(MeasurementError):
        while (levels := search.round_levels()) is not None:
            rows = [decide(level) for level in levels]
            search.record_round(levels, [r[0] for r in rows], [r[1] for r in rows])


def test_held_values_whose_miss_moves_with_the_round_do_not_stall_the_search():
    cycles = {"count": 0}

    def hold(level):
        cycles["count"] += 1
        return level + (-1.3e-3 if cycles["count"] // 8 % 2 else 0.2e-3)

    true = [c + 0.0057 for c in CENTRES]
    found, rounds = search(true, hold=hold)
    assert rounds <= 6
    assert all(abs(f - t) <= 1.5e-3 for f, t in zip(found, true)), found
