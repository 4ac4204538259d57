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


class Interpolation:
    """Searches of every comparator at once that use an imbalance to place the trials.

    Rounds are laid out as in Bisection: a low level, then one trial for each comparator in
    rising order, and only a comparator's first 1 in a round counts. Each trial gives a held
    value, a decision and an imbalance of the comparator's own (its latch nodes, say) that runs
    close to linear in the distance from the threshold, with the sign of its decision wherever
    it is larger than sign_tolerance. While every trial of a comparator has given the same
    decision, its next trial goes offset past the imbalance's estimated zero. Once a 0 and a 1
    bracket the threshold, a wide bracket is closed from the end that the imbalance puts nearer
    the threshold, two resolutions in, and one of four resolutions or less is halved, because
    near the threshold the imbalance's zero can lie a millivolt or two from where the decisions
    change. The threshold
    is the middle of a 0 and a 1 no more than resolution apart, as in Bisection, and the search
    fails if any comparator is not found after max_rounds."""

    def __init__(self, centres, window, low_level, gain, offset=1e-3, resolution=1e-3, max_rounds=6,
                 one_sign=-1, sign_tolerance=20e-3):
        if len(centres) != COMPARATORS:
            raise MeasurementError(f"expected {COMPARATORS} window centres, got {len(centres)}")
        if window <= 0 or offset <= 0 or resolution <= 0 or max_rounds < 2:
            raise MeasurementError("the window, offset, resolution and rounds must be positive, with two rounds at least")
        if gain == 0 or math.copysign(1, gain) != one_sign:
            raise MeasurementError("the nominal imbalance gain must fall towards the imbalance of a 1")
        if low_level >= min(centres) - window:
            raise MeasurementError("the low level must lie below every window")
        self.centres = list(centres)
        self.window = window
        self.low_level = low_level
        self.gain = gain
        self.offset = offset
        self.resolution = resolution
        self.max_rounds = max_rounds
        self.one_sign = one_sign
        self.sign_tolerance = sign_tolerance
        self.trials = [[] for _ in range(COMPARATORS)]
        self.next = list(centres)
        self.found = [None] * COMPARATORS
        self.rounds = 0

    def done(self):
        return all(value is not None for value in self.found)

    def round_levels(self):
        """Held levels of the next round, or None when every threshold is found."""
        if self.done():
            return None
        if self.rounds == self.max_rounds:
            missing = [j for j in range(COMPARATORS) if self.found[j] is None]
            raise MeasurementError(f"comparators {missing} not found after {self.max_rounds} rounds")
        self.order = sorted(range(COMPARATORS), key=lambda j: self.next[j])
        self.levels = [self.low_level] + [self.next[j] for j in self.order]
        return list(self.levels)

    def record_round(self, held, decisions, balances):
        """Held values, decisions and imbalances of each cycle of the round just run;
        balances[c][j] is comparator j's imbalance in cycle c."""
        if self.done():
            raise MeasurementError("a round was recorded after the last threshold")
        cycles = COMPARATORS + 1
        if len(held) != cycles or len(decisions) != cycles or len(balances) != cycles:
            raise MeasurementError(f"a round has {cycles} cycles, got {len(held)} held values, "
                                   f"{len(decisions)} sets of decisions and {len(balances)} of imbalances")
        for cycle, row in zip(decisions, balances):
            if len(cycle) != COMPARATORS or any(d not in (0, 1) for d in cycle):
                raise MeasurementError(f"expected {COMPARATORS} decisions of 0 or 1, got {cycle}")
            if len(row) != COMPARATORS or not all(math.isfinite(b) for b in row):
                raise MeasurementError(f"expected {COMPARATORS} finite imbalances, got {row}")
        if not all(math.isfinite(value) for value in held):
            raise MeasurementError("a held value is not finite")
        if any(decisions[0]):
            raise MeasurementError(f"a comparator decided 1 at the low level: {decisions[0]}")

        for cycle, j in enumerate(self.order, start=1):
            first_one = next((c for c in range(1, cycle + 1) if decisions[c][j]), cycle)
            decision, balance = decisions[first_one][j], balances[first_one][j]
            if abs(balance) > self.sign_tolerance and (balance * self.one_sign > 0) != bool(decision):
                raise MeasurementError(f"comparator {j} decided {decision} with an imbalance of "
                                       f"{balance * 1e3:.2f} mV")
            self.trials[j].append((held[first_one], decision, balance, self.levels[first_one]))
        self.rounds += 1

        for j in range(COMPARATORS):
            if self.found[j] is None:
                self.found[j], self.next[j] = self._step(j)
                if self.found[j] is not None:
                    # a found comparator keeps a trial at its threshold, so every round has all seven
                    self.next[j] = self.found[j]

    def _step(self, j):
        """The threshold once found, else None and the level of the next trial.

        Brackets are kept and halved in the levels asked for, as in Bisection, because the held
        value misses its level by a millivolt or so, by an amount that moves with the level
        and the search's history, and a bracket kept in held values can stall. A trial placed
        by the imbalance is placed in held value and corrected by the miss of the last trial."""
        zeros = [t for t in self.trials[j] if t[1] == 0]
        ones = [t for t in self.trials[j] if t[1] == 1]
        low = max(zeros, default=None, key=lambda t: t[3])
        high = min(ones, default=None, key=lambda t: t[3])
        last = self.trials[j][-1]
        if low is not None and high is not None:
            if high[0] < max(zeros)[0] - INVERSION:
                raise MeasurementError(f"comparator {j} decided 1 at {high[0] * 1e3:.2f} mV and 0 at "
                                       f"{max(zeros)[0] * 1e3:.2f} mV, each after a 0")
            width = high[3] - low[3]
            if width <= self.resolution * (1 + 1e-9):
                return (low[0] + high[0]) / 2, None
            if width <= 4 * self.resolution:
                return None, (low[3] + high[3]) / 2
            # a wide bracket is closed from the end that the imbalance puts nearer the threshold
            zero = self._zero(low, high)
            if zero is None:
                near, far = (low, high) if abs(low[2]) <= abs(high[2]) else (high, low)
            else:
                near, far = (low, high) if zero - low[0] <= high[0] - zero else (high, low)
                if abs(zero - near[0]) > 2 * self.resolution:
                    return None, self._inside(zero - (last[0] - last[3]), low, high)
            towards = 1 if far is high else -1
            return None, self._inside(near[3] + towards * 2 * self.resolution, low, high)
        side = low if high is None else high
        same = sorted(zeros if high is None else ones, key=lambda t: abs(t[0] - side[0]))
        gain = self.gain
        if len(same) >= 2 and same[0][0] != same[1][0]:
            slope = (same[0][2] - same[1][2]) / (same[0][0] - same[1][0])
            if math.copysign(1, slope) == math.copysign(1, self.gain):
                gain = slope
        towards = 1 if high is None else -1
        estimate = side[0] - side[2] / gain
        estimate = max(estimate, side[0]) if towards > 0 else min(estimate, side[0])
        estimate += towards * self.offset
        centre = self.centres[j]
        if not centre - self.window <= estimate <= centre + self.window:
            edge = "high" if estimate > centre else "low"
            raise EdgeError(f"the search of comparator {j} left the {edge} edge of its window")
        level = estimate - (last[0] - last[3])
        return None, max(level, side[3] + self.offset / 2) if towards > 0 else min(level, side[3] - self.offset / 2)

    def _inside(self, level, low, high):
        margin = self.resolution / 4
        return min(max(level, low[3] + margin), high[3] - margin)

    def _zero(self, low, high):
        """Where the imbalance crosses zero between a 0 and a 1, or None where it does not."""
        (h0, _, b0, _), (h1, _, b1, _) = low, high
        if b0 * self.one_sign <= 0 and b1 * self.one_sign >= 0 and b0 != b1:
            return h0 - b0 * (h1 - h0) / (b1 - b0)
        return None

    def thresholds(self):
        if not self.done():
            raise MeasurementError("the search has not found every threshold")
        return list(self.found)
