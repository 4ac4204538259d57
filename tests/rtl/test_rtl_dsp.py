"""Eye monitor and candidate taps of rx_dsp against the equaliser's reference in Python."""

import re

import numpy as np
import pytest

from yelma import icarus, lane_eye

PERIOD_WORDS = 8
SETTLE_WORDS = 16


STEPS = {"taps": 0, "candidate": 1, "clear": 2, "word": 3, "print": 4}


def run(tmp_path, steps):
    tmp_path.mkdir(parents=True, exist_ok=True)
    path = tmp_path / "steps.txt"
    lines = []
    for step in steps:
        name, *numbers = step.split()
        numbers = [int(number) for number in numbers] + [0] * (3 - len(numbers))
        lines.append(" ".join(str(field) for field in [STEPS.get(name, 9), *numbers]))
    path.write_text("\n".join(lines) + "\n")
    output = icarus.run([*icarus.rtl_sources(), icarus.ROOT / "tests/rtl/tb_dsp.sv"], "tb_dsp",
                        tmp_path, plusargs=[f"+steps={path}"])
    found = re.findall(r"^eye (-?\d+) taps (-?\d+) (-?\d+) (-?\d+)$", output, re.M)
    assert len(found) == sum(step == "print" for step in steps), output[-1000:]
    return [tuple(int(field) for field in line) for line in found]


def word_steps(codes):
    words = np.asarray(codes).reshape(-1, 16)
    steps = []
    for word in words:
        value = sum(int(code) << (3 * s) for s, code in enumerate(word))
        steps.append(f"word {value & 0xFFFF} {value >> 16 & 0xFFFF} {value >> 32}")
    return steps


def periodic_steps(codes, taps, candidate):
    """Taps held, a periodic stream, the monitor cleared once the pipeline holds only the stream."""
    steps = [f"taps {taps[0]} {taps[1]} {taps[2]}", f"candidate {candidate}"]
    stream = word_steps(codes)
    steps += (stream * 8)[:SETTLE_WORDS] + ["clear"] + stream * 3 + ["print"]
    return steps


def reference_fine(codes, taps):
    """Inner eye of one period in 1/64 half-LSB, the decisions taken as the signs of the codes."""
    values = np.tile(2 * np.asarray(codes) - 7, 3)
    sent = (values > 0).astype(np.int8)
    equalised = lane_eye.equalise(values, sent, *taps)
    middle = slice(len(codes) - 1, 2 * len(codes) - 1)
    return round(64 * lane_eye.inner_height(equalised[middle], sent[1:-1][middle]))


def open_codes(seed):
    """Raw values -5, -3, 3 and 5 half-LSB, so the raw eye is 6 half-LSB. A weak one always
    comes after a strong zero and before a strong one, and a weak zero the other way round,
    so the pre and post taps move the eye by different amounts."""
    rng = np.random.default_rng(seed)
    blocks = [(1, 5, 6), (6, 2, 1), (6,), (1,), (6, 6), (1, 1)]
    codes = []
    while len(codes) < PERIOD_WORDS * 16:
        codes += blocks[rng.integers(len(blocks))]
    codes = codes[:PERIOD_WORDS * 16]
    codes[-3:] = [1, 1, 1]
    return np.array(codes)


def test_raw_eye_and_a_lower_one(tmp_path):
    codes = open_codes(3)
    assert run(tmp_path / "open", periodic_steps(codes, (0, 0, 0), 0)) == [(6 * 64, 0, 0, 0)]
    one, zero = int(np.argmax(codes == 6)), int(np.argmax(codes == 1))
    codes[one] = 4
    assert run(tmp_path / "low", periodic_steps(codes, (0, 0, 0), 0)) == [(4 * 64, 0, 0, 0)]
    codes[one], codes[zero] = 6, 3
    assert run(tmp_path / "high", periodic_steps(codes, (0, 0, 0), 0)) == [(4 * 64, 0, 0, 0)]


@pytest.mark.parametrize("taps", [(-11, -3, 2), (-3, -11, 2), (9, 0, -6), (0, 12, 0)])
def test_monitor_matches_the_reference(tmp_path, taps):
    codes = open_codes(5)
    expected = reference_fine(codes, taps)
    assert run(tmp_path, periodic_steps(codes, taps, 0)) == [(expected, *taps)]
    # the same taps in the other order move the eye
    assert reference_fine(codes, taps) != reference_fine(codes, (taps[1], taps[0], taps[2]))


@pytest.mark.parametrize("candidate,expected", [(0, (-11, -3, 5)), (1, (-5, -1, 2)), (2, (0, 0, 0)),
                                                (3, (0, 0, 0))])
def test_candidates_scale_toward_zero(tmp_path, candidate, expected):
    codes = open_codes(7)
    found = run(tmp_path, periodic_steps(codes, (-11, -3, 5), candidate))
    assert found == [(reference_fine(codes, expected), *expected)]


def test_window_without_zeros_reads_zero(tmp_path):
    codes = np.full(PERIOD_WORDS * 16, 6)
    assert run(tmp_path, periodic_steps(codes, (0, 0, 0), 0)) == [(0, 0, 0, 0)]


def test_clear_forgets_a_low_sample(tmp_path):
    codes = open_codes(9)
    low = codes.copy()
    low[int(np.argmax(codes == 6))] = 4
    steps = periodic_steps(low, (0, 0, 0), 0) + word_steps(codes) * 4 + ["print", "clear"]
    steps += word_steps(codes) * 4 + ["print"]
    assert run(tmp_path, steps) == [(4 * 64, 0, 0, 0), (4 * 64, 0, 0, 0), (6 * 64, 0, 0, 0)]


def test_unknown_step_fails(tmp_path):
    with pytest.raises(icarus.SimulationError):
        run(tmp_path, ["taps 0 0 0", "jump 3"])


def test_garbled_step_fails(tmp_path):
    path = tmp_path / "steps.txt"
    path.write_text("0 1 2\nx\n")
    with pytest.raises(icarus.SimulationError):
        icarus.run([*icarus.rtl_sources(), icarus.ROOT / "tests/rtl/tb_dsp.sv"], "tb_dsp", tmp_path,
                   plusargs=[f"+steps={path}"])
