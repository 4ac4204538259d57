import numpy as np
import pytest

from yelma import lane_eye, measure, prbs
from yelma.measure import MeasurementError


def sent_bits(count=300, start=11):
    return np.tile(prbs.prbs7(127), 4)[start:start + count]


def test_half_lsb_units():
    assert np.allclose(lane_eye.half_lsb([25.0, -50.0], 50.0), [1.0, -2.0])
    with pytest.raises(MeasurementError):
        lane_eye.half_lsb([1.0], 0.0)


def test_equalise_removes_known_cursors():
    # main 4, pre-cursor 1, post-cursor 2 (half-LSB); pre tap -16/64 and DFE 16/8 cancel the
    # pre-cursor and post-cursor to first order, the post tap stays 0
    bits = sent_bits()
    symbols = 2.0 * bits - 1.0
    values = 4 * symbols + 1.0 * np.roll(symbols, -1) + 2.0 * np.roll(symbols, 1)
    values, bits = values[1:-1], bits[1:-1]
    raw = lane_eye.inner_height(values[1:-1], bits[1:-1])
    equalised = lane_eye.equalise(values, bits, pre=-16, post=0, dfe=16)
    assert raw == pytest.approx(2 * (4 - 1 - 2))
    # the FFE scales the pre-cursor's own main cursor by 1/4 into the symbol after it
    assert lane_eye.inner_height(equalised, bits[1:-1]) == pytest.approx(2 * (4 - 0.25 - 0.5))


def test_equalise_sign_of_each_tap():
    bits = np.array([0, 1, 0, 1, 1])
    values = np.array([0.0, 0.0, 0.0, 0.0, 0.0])
    assert lane_eye.equalise(values, bits, 0, 0, 8).tolist() == [1.0, -1.0, 1.0]
    values = np.array([0.0, 0.0, 6.4, 0.0, 0.0])
    assert lane_eye.equalise(values, bits, 10, 0, 0).tolist() == [1.0, 6.4, 0.0]
    assert lane_eye.equalise(values, bits, 0, 10, 0).tolist() == [0.0, 6.4, 1.0]


def test_equalise_refuses_garbled_input():
    with pytest.raises(MeasurementError):
        lane_eye.equalise([1.0, 2.0], [1, 0], 0, 0, 0)
    with pytest.raises(MeasurementError):
        lane_eye.equalise([1.0, 2.0, 3.0], [1, 0], 0, 0, 0)
    with pytest.raises(MeasurementError):
        lane_eye.equalise([1.0, 2.0, 3.0], [1, 2, 0], 0, 0, 0)


def test_known_eye_height_in_lsb():
    bits = np.array([1, 0, 1, 1, 0, 0, 1])
    # ones at 3, 5 and 7 half-LSB, zeros at -2 and -9, in 1/64 half-LSB
    fine = 64 * np.array([3, -2, 5, 7, -9, -2, 3])
    assert lane_eye.logic_eye_lsb(fine, bits) == pytest.approx(2.5)
    closed = fine.copy()
    closed[1] = 64 * 4
    assert lane_eye.logic_eye_lsb(closed, bits) == pytest.approx(-0.5)


def test_eye_needs_both_symbols():
    with pytest.raises(MeasurementError):
        lane_eye.inner_height([1.0, 2.0], [1, 1])
    with pytest.raises(MeasurementError):
        lane_eye.inner_height([], [])


def sweep(left, right, centre=40, step=4, span=24):
    codes = np.arange(centre - span, centre + span + 1, step)
    heights = np.minimum(codes - left, right - codes) * 0.5
    return codes, heights


def test_edges_of_a_known_eye():
    codes, heights = sweep(31.5, 50.0)
    assert lane_eye.sweep_edges(codes, heights, 40) == pytest.approx((31.5, 50.0))


def test_edges_do_not_depend_on_order_or_side():
    codes, heights = sweep(33.0, 47.5)
    order = np.random.default_rng(3).permutation(codes.size)
    assert lane_eye.sweep_edges(codes[order], heights[order], 40) == pytest.approx((33.0, 47.5))
    # the mirror image swaps the two edges
    assert lane_eye.sweep_edges(80 - codes, heights, 40) == pytest.approx((32.5, 47.0))


def test_edge_between_unequal_heights():
    codes = np.array([28, 32, 36, 40, 44, 48])
    heights = np.array([-3.0, 1.0, 2.0, 3.0, 1.0, -1.0])
    left, right = lane_eye.sweep_edges(codes, heights, 40)
    assert left == pytest.approx(31.0)
    assert right == pytest.approx(46.0)


def test_edges_across_the_code_wrap():
    codes = np.array([116, 120, 124, 128, 132, 136, 140])
    heights = np.array([-1.0, 1.0, 2.0, 3.0, 2.0, 1.0, -1.0])
    assert lane_eye.sweep_edges(codes, heights, 128) == pytest.approx((118.0, 138.0))


def test_a_sweep_that_never_closes_fails():
    codes = np.array([32, 36, 40, 44, 48])
    heights = np.array([-1.0, 1.0, 2.0, 1.5, 0.5])
    with pytest.raises(MeasurementError, match="right edge is not bracketed"):
        lane_eye.sweep_edges(codes, heights, 40)
    with pytest.raises(MeasurementError, match="left edge is not bracketed"):
        lane_eye.sweep_edges(80 - codes, heights, 40)


def test_a_sweep_with_a_wide_gap_fails():
    codes = np.array([30, 36, 40, 44, 48])
    heights = np.array([-1.0, 1.0, 2.0, 1.0, -1.0])
    with pytest.raises(MeasurementError, match="apart"):
        lane_eye.sweep_edges(codes, heights, 40)


def test_a_closed_centre_fails():
    codes = np.array([36, 40, 44])
    with pytest.raises(MeasurementError):
        lane_eye.sweep_edges(codes, np.array([-1.0, -0.5, -1.0]), 40)
    with pytest.raises(MeasurementError):
        lane_eye.sweep_edges(codes, np.array([1.0, np.nan, -1.0]), 40)


def test_relative_error_both_ways():
    assert lane_eye.relative_error_pct(1.1, 1.0) == pytest.approx(10.0)
    assert lane_eye.relative_error_pct(1.0, 1.1) == pytest.approx(100 / 11)
    assert lane_eye.relative_error_pct(0.5, 1.0) == pytest.approx(50.0)
    with pytest.raises(MeasurementError):
        lane_eye.relative_error_pct(1.0, 0.0)


def test_trim_text():
    trims = np.arange(28).reshape(4, 7) - 14
    text = lane_eye.trim_text(trims)
    assert text.startswith("-14 -13 -12")
    assert text.split(" / ")[3].endswith("+13")
    with pytest.raises(MeasurementError):
        lane_eye.trim_text(np.zeros((4, 6)))


def test_symbol_labels_follow_the_code_shift():
    ui = 390.625e-12
    labels = np.arange(10, 40)
    instants = 2.1e-9 + labels * ui + np.random.default_rng(1).normal(0, 5e-12, labels.size)
    origin = lane_eye.symbol_origin(instants, labels, ui)
    assert origin == pytest.approx(2.1e-9, abs=5e-12)
    # samples taken 0.4 UI later still belong to the same symbols
    assert np.array_equal(lane_eye.symbol_labels(instants + 0.4 * ui, origin, 0.4 * ui, ui), labels)
    assert np.array_equal(lane_eye.symbol_labels(instants - 0.4 * ui, origin, -0.4 * ui, ui), labels)
    with pytest.raises(MeasurementError):
        lane_eye.symbol_origin(instants + np.where(labels > 20, 0.5 * ui, 0), labels, ui)


def test_record_shorter_than_the_alignment_window_fails():
    pattern = prbs.prbs7(127)
    with pytest.raises(MeasurementError):
        measure.count_errors(pattern[:16], pattern, 0, 16)
    with pytest.raises(MeasurementError):
        measure.align(pattern[:12], pattern, 16)


def test_absolute_labels_pick_the_symbol_sent_within_a_period():
    ui = 390.625e-12
    # samples of symbols 140.. taken 13.3 UI after each was sent
    instants = (np.arange(140, 180) + 13.3) * ui
    labels = lane_eye.absolute_labels(instants, 140 % 127, 127, ui)
    assert labels[0] == 140 and labels[-1] == 179
    with pytest.raises(MeasurementError):
        lane_eye.absolute_labels([], 0, 127, ui)


def test_align_bits_finds_a_known_shift():
    pattern = np.tile(prbs.prbs7(127), 3)
    search = 16
    for shift in (0, 5, 15):
        sent = pattern[search - shift:search - shift + 200]
        values = 3.0 * (2 * sent - 1)
        aligned, found, misses = lane_eye.align_bits(values, pattern, search, window=64)
        assert found == shift and misses == 0
        assert np.array_equal(aligned, sent)


def test_align_bits_counts_wrong_signs():
    pattern = np.tile(prbs.prbs7(127), 3)
    values = 2.0 * pattern[9:209] - 1.0
    values[150] = -values[150]
    values[20] = -values[20]
    _, found, misses = lane_eye.align_bits(values, pattern, 16, window=64)
    assert found == 7 and misses == 2


def test_align_bits_refuses_garbled_input():
    pattern = np.tile(prbs.prbs7(127), 2)
    with pytest.raises(MeasurementError):
        lane_eye.align_bits(np.ones(250), pattern, 16)
    with pytest.raises(MeasurementError):
        lane_eye.align_bits(np.ones(10), pattern * 2, 4)
    with pytest.raises(MeasurementError):
        lane_eye.align_bits(np.ones((2, 5)), pattern, 4)
    with pytest.raises(MeasurementError):
        lane_eye.align_bits([], pattern, 4)
