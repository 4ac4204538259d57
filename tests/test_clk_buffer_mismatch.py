import sys

import numpy as np

from yelma import spice

sys.path.insert(0, str(spice.ROOT / "benches" / "blocks"))
import clk_buffer_mismatch as bench  # noqa: E402

PERIOD = bench.PERIOD
UI = PERIOD / 4


def square(time, fall, high_extra=0.0):
    """1.2 V clock that falls at fall + k PERIOD and rises half a period (plus high_extra) earlier."""
    phase = (time - fall) % PERIOD
    return np.where(phase < PERIOD / 2 - high_extra, 0.0, 1.2)


def test_known_edges_give_known_spacing_and_duty():
    time = np.arange(0, 5 * PERIOD, 0.5e-12)
    offsets = [0, 3e-12, 0, -2e-12]
    waves = {"time": time}
    for k in range(4):
        waves[f"v(ck{k})"] = square(time, 300e-12 + k * UI + offsets[k], 10e-12 if k == 1 else 0.0)
    spacing, duty = bench.analyse(waves, 1.2, 2 * PERIOD)
    assert np.allclose(spacing, [3e-12, -3e-12, -2e-12, 2e-12], atol=1e-12)
    assert np.allclose(duty, [0, 10e-12, 0, 0], atol=1e-12)


def test_deck_names_the_header_and_all_four_inputs():
    text = bench.deck("h.spice", "n.spice", 5 * PERIOD)
    assert ".include h.spice" in text and ".include n.spice" in text
    for name in ("iop", "ion", "qop", "qon"):
        assert f"v{name} {name}_source 0 sin(" in text
