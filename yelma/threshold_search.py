"""Thresholds of the comparators of one flash, searched in rounds of one transient."""

import math

from yelma.measure import MeasurementError

COMPARATORS = 7
INVERSION = 1e-3


class EdgeError(MeasurementError):
    """A threshold lies outside its search window."""


class Bisection:
    """Binary searches of every comparator at once on a shared held input.

    A round is a low level that every comparator decides as 0, then one trial level for each
    comparator, in rising order, so each comparator approaches its threshold from below after
    a 0. A comparator's threshold moves with its last decision, so only its first 1 in a round
    counts. When that comes at a level below its own trial, which happens where two thresholds
    have crossed, its threshold lies below that level, and the trial would have given 1 as well.
    Every comparator's window is halved in every round, and the threshold is the middle of the
    held values at the two ends of the last bracket."""

    def __init__(self, centres, window, steps, low_level):
        if len(centres) != COMPARATORS:
            raise MeasurementError(f"expected {COMPARATORS} window centres, got {len(centres)}")
        if window <= 0 or steps < 1:
            raise MeasurementError("the window and the number of steps must be positive")
        if low_level >= min(centres) - window:
            raise MeasurementError("the low level must lie below every window")
        self.low = [c - window for c in centres]
        self.high = [c + window for c in centres]
        self.zero = [None] * COMPARATORS
        self.one = [None] * COMPARATORS
        self.low_level = low_level
        self.steps = steps
        self.rounds = 0

    def round_levels(self):
        """Held levels of the next round, or None when every search has taken its steps."""
        if self.rounds == self.steps:
            return None
        trials = [(low + high) / 2 for low, high in zip(self.low, self.high)]
        self.order = sorted(range(COMPARATORS), key=lambda j: trials[j])
        return [self.low_level] + [trials[j] for j in self.order]

    def record_round(self, held, decisions):
        """Held values and the seven decisions of each cycle of the round just run."""
        levels = self.round_levels()
        if levels is None:
            raise MeasurementError("a round was recorded after the last step")
        if len(held) != COMPARATORS + 1 or len(decisions) != COMPARATORS + 1:
            raise MeasurementError(f"a round has {COMPARATORS + 1} cycles, got {len(held)} held values "
                                   f"and {len(decisions)} sets of decisions")
        for cycle in decisions:
            if len(cycle) != COMPARATORS or any(d not in (0, 1) for d in cycle):
                raise MeasurementError(f"expected {COMPARATORS} decisions of 0 or 1, got {cycle}")
        if not all(math.isfinite(value) for value in held):
            raise MeasurementError("a held value is not finite")
        if any(decisions[0]):
            raise MeasurementError(f"a comparator decided 1 at the low level: {decisions[0]}")
        for cycle, j in enumerate(self.order, start=1):
            first_one = next((c for c in range(1, cycle + 1) if decisions[c][j]), None)
            if first_one is None:
                self.low[j] = levels[cycle]
                self.zero[j] = held[cycle]
            else:
                self.high[j] = levels[first_one]
                self.one[j] = held[first_one]
        self.rounds += 1

    def thresholds(self):
        """Middle of each final bracket in held volts; a search that never changed sides fails."""
        if self.rounds < self.steps:
            raise MeasurementError(f"the search took {self.rounds} of its {self.steps} steps")
        values = []
        for j in range(COMPARATORS):
            if self.zero[j] is None:
                raise EdgeError(f"the search of comparator {j} ended at the low edge of its window")
            if self.one[j] is None:
                raise EdgeError(f"the search of comparator {j} ended at the high edge of its window")
            if self.one[j] < self.zero[j] - INVERSION:
                raise MeasurementError(f"comparator {j} decided 1 at {self.one[j] * 1e3:.2f} mV and 0 at "
                                       f"{self.zero[j] * 1e3:.2f} mV, each after a 0")
            values.append((self.zero[j] + self.one[j]) / 2)
        return values
