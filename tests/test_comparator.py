import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import comparator  # noqa: E402
from yelma import thresholds  # noqa: E402
from yelma.measure import MeasurementError  # noqa: E402


def bits_of(codes):
    found = {}
    for j, code in enumerate(codes):
        word = code & 0x3F
        for b in range(6):
            found[f"trim_bit{j}_{b}"] = float((word >> b) & 1)
    return found


def test_two_complement_codes_round_trip():
    codes = [-32, -1, 0, 1, 8, -5, 31]
    bits = comparator.code_bits(bits_of(codes))
    assert [comparator.two_complement(row) for row in bits] == codes


def test_sign_bit_is_trim5():
    bits = comparator.code_bits(bits_of([0, 0, 0, 0, 0, 0, 32 - 64]))
    assert bits[6] == [0, 0, 0, 0, 0, 1]


def test_missing_or_garbled_bit_fails():
    found = bits_of([0] * 7)
    del found["trim_bit3_2"]
    with pytest.raises(MeasurementError):
        comparator.code_bits(found)
    found = bits_of([0] * 7)
    found["trim_bit0_0"] = 0.5
    with pytest.raises(MeasurementError):
        comparator.code_bits(found)


def test_worst_offset_against_reference_in_both_orders():
    reference = [-150.0, -100.0, -50.0, 0.0, 50.0, 100.0, 150.0]
    trimmed = [-149.0, -104.0, -50.0, 0.0, 52.0, 100.0, 150.0]
    assert thresholds.worst(thresholds.offsets(trimmed, reference)) == pytest.approx(-4.0)
    trimmed = [-149.0, -102.0, -50.0, 0.0, 54.0, 100.0, 150.0]
    assert thresholds.worst(thresholds.offsets(trimmed, reference)) == pytest.approx(4.0)


def test_mismatch_header_uses_the_kit_sections_with_mismatch():
    text, _ = comparator.mismatch_header("slow", 7)
    assert "mos_ss_mismatch" in text and "res_wcs_mismatch" in text
    assert "dio_ss_mismatch" not in text and "dio_ss" in text
    assert ".option seed=7" in text


def test_search_deck_takes_options_before_its_end():
    plain = comparator.search_deck("h.spice", "n.spice", 1.2)
    gear = comparator.search_deck("h.spice", "n.spice", 1.2, "method=gear")
    assert ".options" not in plain and plain.endswith(".end\n")
    assert gear.endswith(".options method=gear\n.end\n")
    assert gear.replace(".options method=gear\n", "") == plain


REFERENCE = [-150.0, -100.0, -50.0, 0.0, 50.0, 100.0, 150.0]


def figures(lines):
    return thresholds.figures("\n".join(lines))


def test_offset_lines_known_answer():
    raw = [-126.0, -100.0, -50.0, 0.0, 50.0, 100.0, 150.0]
    trimmed = [-147.5, -100.0, -50.0, 0.0, 50.0, 100.0, 154.0]
    lines = comparator.offset_lines(REFERENCE, raw, trimmed)
    found = figures(lines)
    assert found["offset_raw_mv"] == pytest.approx(24.0)
    assert found["offset_trimmed_mv"] == pytest.approx(4.0)
    assert found["trimmed_error0_mv"] == pytest.approx(2.5)
    assert found["trimmed_error6_mv"] == pytest.approx(4.0)
    assert [line for line in lines if line.startswith("trimmed_error")] == [
        f"trimmed_error{j}_mv = {value:.3f}" for j, value in enumerate((2.5, 0, 0, 0, 0, 0, 4.0))]


def test_offset_lines_worst_in_both_orders():
    for low, high in ((-6.0, 5.0), (5.0, -6.0)):
        trimmed = list(REFERENCE)
        trimmed[1] += low
        trimmed[5] += high
        assert figures(comparator.offset_lines(REFERENCE, REFERENCE, trimmed))["offset_trimmed_mv"] == pytest.approx(6.0)


def test_offset_lines_missing_or_garbled_threshold_fails():
    with pytest.raises(MeasurementError):
        comparator.offset_lines(REFERENCE, REFERENCE, REFERENCE[:6])
    with pytest.raises(MeasurementError):
        comparator.offset_lines(REFERENCE, REFERENCE[:3] + [float("nan")] + REFERENCE[4:], REFERENCE)


def test_trim_clock_has_two_edges_a_cycle_and_the_run_stops_after_the_last_bit():
    points = comparator.trim_clock(1.2).replace("+", " ").split()
    times = [float(t[:-1]) * 1e-12 if t.endswith("p") else float(t) for t in points[::2]]
    values = [float(v) for v in points[1::2]]
    rises = [times[i] for i in range(1, len(times)) if values[i - 1] == 0 and values[i] > 0.6]
    assert len(rises) == 2 * (comparator.BITS + 1)
    for cycle in range(comparator.BITS + 1):
        first, second = rises[2 * cycle], rises[2 * cycle + 1]
        assert first == pytest.approx(cycle * comparator.PERIOD + comparator.TRIM_CLOCK, abs=11e-12)
        assert second - first == pytest.approx(comparator.TRIM_SECOND, abs=1e-12)
    # the sixth bit is read on the first edge of cycle 6, and the codes settle before the stop
    assert comparator.trim_stop() > rises[2 * comparator.BITS] + 60e-12
    assert comparator.trim_stop() < rises[2 * comparator.BITS + 1] + comparator.PERIOD / 2
