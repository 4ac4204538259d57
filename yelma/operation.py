"""Comparator thresholds and decision timing in operation, from a lane run's own record."""

import dataclasses

import numpy as np

from yelma.measure import MeasurementError


@dataclasses.dataclass(frozen=True)
class Bracket:
    """A threshold between the highest held value decided 0 and the lowest decided 1."""
    highest_zero: float
    lowest_one: float

    @property
    def threshold(self):
        return (self.highest_zero + self.lowest_one) / 2

    @property
    def overlap(self):
        """Positive where the two decisions overlap, negative for a gap between them."""
        return self.highest_zero - self.lowest_one

    def outside(self, value):
        """How far value lies outside the band between the two bounds, 0 within it."""
        low, high = sorted((self.highest_zero, self.lowest_one))
        return max(low - value, value - high, 0.0)


@dataclasses.dataclass(frozen=True)
class Record:
    """One comparator's samples in time order: held value, decision, and whether it ended late."""
    held: np.ndarray
    decisions: np.ndarray
    late: np.ndarray

    def __post_init__(self):
        held = np.asarray(self.held, dtype=float)
        decisions = np.asarray(self.decisions)
        late = np.asarray(self.late, dtype=bool)
        if held.ndim != 1 or held.size < 2 or decisions.shape != held.shape or late.shape != held.shape:
            raise MeasurementError("a comparator record needs two or more samples, each with a decision")
        if not np.all(np.isfinite(held)):
            raise MeasurementError("held values must be finite")
        if not np.all(np.isin(decisions, (0, 1))):
            raise MeasurementError("decisions must be 0 or 1")
        object.__setattr__(self, "held", held)
        object.__setattr__(self, "decisions", decisions.astype(int))
        object.__setattr__(self, "late", late)

    def previous(self):
        """Each sample's previous decision; the first sample has none (-1)."""
        return np.concatenate([[-1], self.decisions[:-1]])


def bracket(held, decisions):
    """The bracket of one set of decisions, or None where they never change."""
    held = np.asarray(held, dtype=float)
    decisions = np.asarray(decisions)
    zeros, ones = held[decisions == 0], held[decisions == 1]
    if zeros.size == 0 or ones.size == 0:
        return None
    return Bracket(float(zeros.max()), float(ones.min()))


def brackets(record, mask=None):
    """Bracket for each previous decision (0 and 1), from the samples where mask is set."""
    previous = record.previous()
    chosen = np.ones(record.held.size, dtype=bool) if mask is None else np.asarray(mask, dtype=bool)
    return {last: bracket(record.held[chosen & (previous == last)], record.decisions[chosen & (previous == last)])
            for last in (0, 1)}


def wrong(record):
    """Late decisions outside the band that the comparator's timely decisions span.

    A late 1 is wrong where a timely 0, after the same previous decision, came at a higher held
    value than it and no timely 1 came as low; a late 0 the other way round. Returns one flag a
    sample."""
    previous = record.previous()
    flags = np.zeros(record.held.size, dtype=bool)
    for last in (0, 1):
        timely = ~record.late & (previous == last)
        zeros = record.held[timely & (record.decisions == 0)]
        ones = record.held[timely & (record.decisions == 1)]
        highest_zero = zeros.max() if zeros.size else -np.inf
        lowest_one = ones.min() if ones.size else np.inf
        judged = record.late & (previous == last)
        flags |= judged & (record.decisions == 1) & (record.held < highest_zero) & (record.held < lowest_one)
        flags |= judged & (record.decisions == 0) & (record.held > lowest_one) & (record.held > highest_zero)
    return flags
