import numpy as np
import pytest

from yelma.measure import MeasurementError
from yelma.operation import Bracket, Record, bracket, brackets, wrong

THRESHOLD = -0.100
MEMORY = 0.002
OVERLAP = {0: 0.003, 1: 0.001}


def sequence(targets):
    """A record in which each target (previous, held, decision) follows a sample that decided its previous."""
    held, decisions, late = [], [], []
    for last, value, decision, is_late in targets:
        held += [0.2 if last else -0.3, value]
        decisions += [last, decision]
        late += [False, is_late]
    return Record(np.array(held), np.array(decisions), np.array(late))


def targets(order=1):
    rows = []
    for last in (0, 1):
        centre = THRESHOLD + MEMORY * last
        half = OVERLAP[last] / 2
        rows += [(last, centre - 0.02, 0, False), (last, centre + 0.02, 1, False),
                 (last, centre + half, 0, False), (last, centre - half, 1, False),
                 (last, centre - 0.005, 0, False), (last, centre + 0.006, 1, False)]
    return rows[::order]


@pytest.mark.parametrize("order", [1, -1])
def test_brackets_give_the_threshold_and_overlap_of_each_history(order):
    found = brackets(sequence(targets(order)))
    assert found[0].threshold == pytest.approx(THRESHOLD, abs=1e-9)
    assert found[0].overlap == pytest.approx(0.003, abs=1e-9)
    assert found[1].threshold == pytest.approx(THRESHOLD + MEMORY, abs=1e-9)
    assert found[1].overlap == pytest.approx(0.001, abs=1e-9)


def test_a_gap_between_the_decisions_is_a_negative_overlap():
    found = bracket([-0.104, -0.101, -0.097, -0.090], [0, 0, 1, 1])
    assert found == Bracket(-0.101, -0.097)
    assert found.threshold == pytest.approx(-0.099)
    assert found.overlap == pytest.approx(-0.004)


def test_a_comparator_that_never_toggles_is_not_bracketed():
    record = Record(np.linspace(-0.2, 0.2, 9), np.zeros(9, dtype=int), np.zeros(9, dtype=bool))
    assert brackets(record) == {0: None, 1: None}
    record = Record(np.linspace(-0.2, 0.2, 9), np.ones(9, dtype=int), np.zeros(9, dtype=bool))
    assert brackets(record) == {0: None, 1: None}


def test_a_late_decision_beyond_the_timely_band_is_wrong_and_one_inside_it_is_not():
    rows = targets() + [(0, THRESHOLD - 0.010, 1, True), (0, THRESHOLD - 0.001, 1, True),
                        (1, THRESHOLD + MEMORY + 0.004, 0, True), (1, THRESHOLD + MEMORY, 0, True),
                        (0, THRESHOLD + 0.030, 1, True)]
    record = sequence(rows)
    flags = wrong(record)
    late = np.nonzero(record.late)[0]
    assert flags[late].tolist() == [True, False, True, False, False]
    assert np.count_nonzero(flags) == 2


def test_timely_decisions_are_never_counted_wrong_and_late_ones_need_a_timely_bound():
    record = sequence([(0, -0.10, 1, True), (0, -0.2, 1, True)])
    assert not wrong(record).any()
    assert not wrong(sequence(targets())).any()


@pytest.mark.parametrize("held, decisions, late", [
    ([0.1], [1], [False]),
    ([0.1, np.nan], [1, 0], [False, False]),
    ([0.1, 0.2], [1, 2], [False, False]),
    ([0.1, 0.2, 0.3], [1, 0], [False, False, False]),
])
def test_a_short_or_garbled_record_is_refused(held, decisions, late):
    with pytest.raises(MeasurementError):
        Record(np.array(held), np.array(decisions), np.array(late))


def test_a_value_outside_the_band_is_measured_from_its_nearer_bound_either_way():
    overlap, gap = Bracket(-0.098, -0.102), Bracket(-0.102, -0.098)
    for found in (overlap, gap):
        assert found.outside(-0.100) == 0.0
        assert found.outside(-0.095) == pytest.approx(0.003)
        assert found.outside(-0.110) == pytest.approx(0.008)
