import os
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import comparator  # noqa: E402
from yelma.measure import MeasurementError  # noqa: E402

VDD = 1.2
BASE = 0.508 * VDD
CENTRES = comparator.CENTRES


def fake_flash(thresholds, inverted=()):
    """Search source and a 0.8 divider onto the hold nodes, and ideal comparators whose threshold
    moves by 1 mV a trim code and whose decisions are sampled after the held value is read and
    kept for a cycle."""
    low = comparator.LOW_LEVEL / 0.8
    lines = ["* fake flash for the search controller",
             ".subckt fakebias vss", "ra a vss 1k", "rb b vss 1k", "ia vss a 1m", "ib vss b 0.999m", ".ends",
             "xbias 0 fakebias",
             f"vcm cm 0 {BASE}",
             f"vmeasp measp 0 pwl(0 {BASE + low / 2:.6f})", f"vmeasn measn 0 pwl(0 {BASE - low / 2:.6f})",
             "rsp measp hp 50", "rtp hp cm 200", "rsn measn hn 50", "rtn hn cm 200",
             ".model hold sw vt=0.5 vh=0 ron=1 roff=1e12",
             "vdecide decide 0 pulse(0 1 1000p 10p 10p 80p 1562.5p)"]
    for j, threshold in enumerate(thresholds):
        code = "+".join(f"{weight}*v(t{j}_{b})" for b, weight in enumerate((1, 2, 4, 8, 16, -32)))
        sign = -1 if j in inverted else 1
        lines.append(f"b{j} e{j} 0 v={VDD / 2}*(1+{sign}*tanh((v(hp,hn)-{threshold}-1e-3*({code})/{VDD})/1e-6))")
        lines += [f"s{j} e{j} d{j} decide 0 hold", f"c{j} d{j} 0 10f"]
    lines.append(comparator.trim_sources())
    return "\n".join(lines) + "\n.end\n"


def run(tmp_path, thresholds, searches, inverted=()):
    env = dict(os.environ)
    return comparator.run_searches(tmp_path, "fake", fake_flash(thresholds, inverted), env, VDD, searches)


def test_raw_and_trimmed_thresholds_of_a_known_flash(tmp_path):
    true = [c + offset for c, offset in zip(CENTRES, (0.0213, -0.0047, 0.0306, -0.0294, 0.0004, 0.0154, -0.0385))]
    codes = [-9, 5, -12, 14, 0, 3, 11]
    found = run(tmp_path, true, [("raw", CENTRES, comparator.WINDOW, comparator.WIDE_STEPS, [0] * 7),
                                 ("trimmed", [t + 0.0023 for t in true], comparator.NARROW_WINDOW, comparator.NARROW_STEPS, codes)])
    for j in range(7):
        assert found["raw"][j] == pytest.approx(true[j] * 1e3, abs=0.5)
        assert found["trimmed"][j] == pytest.approx(true[j] * 1e3 + codes[j], abs=0.5)
    assert found["raw_cycles"] == 8 * comparator.WIDE_STEPS
    assert found["trimmed_cycles"] == 8 * comparator.NARROW_STEPS + 1
    assert found["front_gain"] == pytest.approx(0.8, rel=1e-3)
    assert found["fingerprint_uv"] == pytest.approx(1000.0, rel=1e-3)
    assert "trimmed_widened" not in found


def test_threshold_outside_the_narrow_window_is_searched_again(tmp_path):
    true = [c + (0.0303 if j == 4 else 0.0002) for j, c in enumerate(CENTRES)]
    found = run(tmp_path, true, [("trimmed", CENTRES, comparator.NARROW_WINDOW, comparator.NARROW_STEPS, [0] * 7)])
    assert found["trimmed"][4] == pytest.approx(true[4] * 1e3, abs=0.5)
    assert found["trimmed_widened"] == 1


def test_inverted_comparator_fails(tmp_path):
    with pytest.raises(MeasurementError):
        run(tmp_path, [c + 0.0002 for c in CENTRES], [("raw", CENTRES, comparator.WINDOW, 2, [0] * 7)],
            inverted=(2,))
