import pathlib
import re
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import comparator  # noqa: E402
from yelma.measure import MeasurementError  # noqa: E402
from yelma.threshold_search import Bisection, Interpolation  # noqa: E402

VDD = 1.2
BASE = 0.508 * VDD
PERIOD = comparator.PERIOD
CENTRES = comparator.CENTRES
HOLD_GAIN = 0.8


class FakeFlash:
    """Answers the controller's commands as ngspice would for a flash behind a hold of gain 0.8,
    whose comparators move their threshold by 1 mV a trim code and show a latch imbalance of
    -2 V/V about it."""

    def __init__(self, thresholds, drop=(), middle=()):
        self.thresholds = thresholds
        self.drop = drop
        self.middle = middle
        self.source = {"p": [(0.0, BASE + comparator.LOW_LEVEL / HOLD_GAIN / 2)],
                       "n": [(0.0, BASE - comparator.LOW_LEVEL / HOLD_GAIN / 2)]}
        self.bits = {}
        self.now = 0.0

    def level(self, side, at):
        return [value for time, value in self.source[side] if time <= at][-1]

    def held(self, cycle):
        at = cycle * PERIOD + 800e-12
        return HOLD_GAIN * (self.level("p", at) - self.level("n", at))

    def code(self, j, cycle):
        word = 0
        for bit in range(6):
            switches = [(time, value) for time, value in self.bits.get((j, bit), []) if time < cycle * PERIOD + 1e-9]
            if switches and switches[-1][1] > VDD / 2:
                word |= 1 << bit
        return word - 64 if word & 32 else word

    def threshold(self, j, cycle):
        return self.thresholds[j] + 1e-3 * self.code(j, cycle)

    def command(self, lines):
        reply = []
        for line in lines:
            if match := re.match(r"alter vmeas([pn]) pwl = \[ (.*) \]", line):
                points = match[2].split()
                pairs = [(float(t[:-1]) * 1e-12, float(v)) for t, v in zip(points[::2], points[1::2])]
                side = match[1]
                self.source[side] = [p for p in self.source[side] if p[0] < pairs[0][0]] + pairs
            elif match := re.match(r"alter vt(\d)_(\d) pwl = \[ \S+ \S+ (\S+)p (\S+) \]", line):
                self.bits.setdefault((int(match[1]), int(match[2])), []).append((float(match[3]) * 1e-12, float(match[4])))
            elif match := re.match(r"stop when time > (\S+)p", line):
                self.now = float(match[1]) + 1
            elif line.startswith('echo "now_ps'):
                reply.append(f"now_ps = {self.now}")
            elif line.startswith('echo "fingerprint_uv'):
                reply.append("fingerprint_uv = 1000.0")
            elif match := re.match(r"meas tran (h[pn])_(\d+) ", line):
                held = self.held(int(match[2]))
                value = BASE + (held / 2 if match[1] == "hp" else -held / 2)
                reply.append(f"{match[1]}_{match[2]} = {value:.9e}")
            elif match := re.match(r"meas tran b(\d)_(\d+) ", line):
                j, cycle = int(match[1]), int(match[2])
                reply.append(f"b{j}_{cycle} = {-2.0 * (self.held(cycle) - self.threshold(j, cycle)):.9e}")
            elif match := re.match(r"meas tran d(\d)_(\d+) ", line):
                j, cycle = int(match[1]), int(match[2])
                if j in self.drop:
                    continue
                level = VDD if self.held(cycle) > self.threshold(j, cycle) else 0.0
                reply.append(f"d{j}_{cycle} = {VDD / 2 if j in self.middle else level:.6e}")
        return reply


def controller(flash):
    control = comparator.Controller(flash, VDD, 1e-6)
    control.start()
    return control


TRUE = [c + offset for c, offset in zip(CENTRES, (0.0213, -0.0047, 0.0306, -0.0294, 0.0004, 0.0154, -0.0385))]
CODES = [-9, 5, -12, 14, 0, 3, 11]


def test_raw_and_trimmed_thresholds_of_a_known_flash_by_interpolation():
    control = controller(FakeFlash(TRUE))
    assert control.gain == pytest.approx(HOLD_GAIN, rel=1e-6)
    raw, raw_cycles = control.search(comparator.searcher(CENTRES, False, False), [0] * 7)
    trimmed, trimmed_cycles = control.search(comparator.searcher(raw, False, True), CODES)
    for j in range(7):
        assert raw[j] == pytest.approx(TRUE[j], abs=0.5e-3)
        assert trimmed[j] == pytest.approx(TRUE[j] + 1e-3 * CODES[j], abs=0.5e-3)
    assert raw_cycles % 8 == 0 and raw_cycles <= 8 * 5
    # the new codes take one extra cycle at the low level
    assert trimmed_cycles % 8 == 1 and trimmed_cycles <= 8 * 4 + 1


def test_raw_thresholds_by_bisection_within_half_a_millivolt():
    control = controller(FakeFlash(TRUE))
    raw, cycles = control.search(comparator.searcher(CENTRES, True, False), [0] * 7)
    assert all(abs(f - t) <= 0.5e-3 for f, t in zip(raw, TRUE))
    assert cycles == 8 * comparator.WIDE_STEPS


def test_searcher_kinds():
    assert isinstance(comparator.searcher(CENTRES, False, True), Interpolation)
    assert isinstance(comparator.searcher(CENTRES, True, True), Bisection)


def test_missing_decision_fails():
    with pytest.raises(MeasurementError, match="d3_0"):
        controller(FakeFlash(TRUE, drop=(3,)))


def test_output_between_the_rails_fails():
    with pytest.raises(MeasurementError, match="comparator 5"):
        controller(FakeFlash(TRUE, middle=(5,)))
