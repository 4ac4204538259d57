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
