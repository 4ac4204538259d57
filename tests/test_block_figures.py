import numpy as np
import pytest

from yelma import block_figures as bf
from yelma.measure import MeasurementError

UI = 390.625e-12


def bump(time, centre, width, height):
    return height * np.exp(-0.5 * ((time - centre) / width) ** 2)


def test_pulse_response_removes_the_rest_level_and_keeps_the_grid_on_launch():
    time = np.linspace(0, 12e-9, 12001)
    wave = 0.02 + bump(time, 5e-9, 150e-12, 0.11)
    step = UI / 128
    offsets, values = bf.pulse_response(time, wave, 1e-9, (1.5e-9, 3e-9), step, 16 * UI, 4 * UI)
    assert np.allclose(np.diff(offsets), step)
    assert (offsets[0] / step) == pytest.approx(round(offsets[0] / step), abs=1e-6)
    assert offsets[0] <= 4e-9 - 4 * UI < offsets[0] + step
    assert values.max() == pytest.approx(0.11, rel=1e-3)
    assert offsets[np.argmax(values)] == pytest.approx(4e-9, abs=step)
    assert abs(values[0]) < 1e-6


def test_pulse_response_keeps_a_negative_pulse_negative():
    time = np.linspace(0, 12e-9, 12001)
    _, values = bf.pulse_response(time, -bump(time, 5e-9, 150e-12, 0.05), 1e-9, (1.5e-9, 3e-9),
                                  UI / 128, 8 * UI, 2 * UI)
    assert values.min() == pytest.approx(-0.05, rel=1e-3)


def test_pulse_response_ignores_settling_ahead_of_the_rest_window():
    time = np.linspace(0, 12e-9, 12001)
    wave = bump(time, 0.5e-9, 150e-12, -0.2) + bump(time, 5e-9, 150e-12, 0.1)
    offsets, values = bf.pulse_response(time, wave, 1e-9, (1.5e-9, 3e-9), UI / 128, 8 * UI, 2 * UI)
    assert values.max() == pytest.approx(0.1, rel=1e-3)
    assert offsets[np.argmax(values)] == pytest.approx(4e-9, abs=UI / 128)


def test_pulse_response_refuses_a_window_outside_the_record_or_no_rest():
    time = np.linspace(0, 6e-9, 6001)
    wave = bump(time, 5e-9, 150e-12, 0.1)
    with pytest.raises(MeasurementError):
        bf.pulse_response(time, wave, 1e-9, (1.5e-9, 3e-9), UI / 128, 16 * UI, 4 * UI)
    with pytest.raises(MeasurementError):
        bf.pulse_response(time, wave, 1e-9, (7e-9, 8e-9), UI / 128, 4 * UI, 1 * UI)
    with pytest.raises(MeasurementError):
        bf.pulse_response(time, wave[:-1], 1e-9, (1.5e-9, 3e-9), UI / 128, 4 * UI, 1 * UI)


def prbs_record(pulse, bits, launch, ui, stop, dc=0.3):
    time = np.arange(0, stop, 1e-12)
    wave = np.full_like(time, dc)
    for n, bit in enumerate(bits):
        wave += (2 * bit - 1) * pulse(time - launch - n * ui)
    return time, wave


def test_pulse_from_prbs_recovers_a_known_pulse():
    from yelma import prbs
    bits = prbs.prbs7(130, 0x7F)

    def pulse(t):
        return 0.09 * np.exp(-((t - 5.35e-9) / 150e-12) ** 2) + 0.02 * np.exp(-((t - 5.8e-9) / 300e-12) ** 2)
    launch = UI
    time, wave = prbs_record(pulse, bits, launch, UI, launch + 133 * UI)
    offsets, values = bf.pulse_from_prbs(time, wave, bits, launch, UI, UI / 32, 8, 20, 20)
    assert np.allclose(np.diff(offsets), UI / 32)
    assert offsets[0] == pytest.approx(8 * UI)
    assert np.max(np.abs(values - pulse(offsets))) < 2e-4
    at = offsets[np.argmax(values)]
    assert at == pytest.approx(offsets[np.argmax(pulse(offsets))], abs=1e-15)
    # the pattern inverted gives the pulse inverted, and a launch one UI late moves it one UI early
    _, inverted = bf.pulse_from_prbs(time, wave, 1 - bits, launch, UI, UI / 32, 8, 20, 20)
    assert np.allclose(inverted, -values, atol=1e-9)
    late, moved = bf.pulse_from_prbs(time, wave, bits, launch + UI, UI, UI / 32, 7, 19, 20)
    assert late[np.argmax(moved)] == pytest.approx(at - UI, abs=1e-15)


def test_pulse_from_prbs_refuses_a_short_or_garbled_record():
    from yelma import prbs
    bits = prbs.prbs7(130, 0x7F)
    time, wave = prbs_record(lambda t: 0.09 * np.exp(-((t - 5.35e-9) / 150e-12) ** 2), bits, UI, UI, 20e-9)
    with pytest.raises(MeasurementError):
        bf.pulse_from_prbs(time, wave, bits, UI, UI, UI / 32, 8, 20, 20)
    time, wave = prbs_record(lambda t: 0.09 * np.exp(-((t - 5.35e-9) / 150e-12) ** 2), bits, UI, UI, 132 * UI)
    with pytest.raises(MeasurementError):
        bf.pulse_from_prbs(time, wave, bits * 2, UI, UI, UI / 32, 8, 20, 20)
    with pytest.raises(MeasurementError):
        bf.pulse_from_prbs(time, wave, bits, UI, UI, UI / 31.5, 8, 20, 20)
    with pytest.raises(MeasurementError):
        bf.pulse_from_prbs(time, wave, bits, UI, UI, UI / 32, 8, 20, 10)
    garbled = wave.copy()
    garbled[500] = np.nan
    with pytest.raises(MeasurementError):
        bf.pulse_from_prbs(time, garbled, bits, UI, UI, UI / 32, 8, 20, 20)


def test_pulse_window_starts_lead_before_the_peak_on_the_grid():
    offsets = np.arange(0, 10e-9, 1e-12)
    values = np.exp(-((offsets - 5e-9) / 1e-10) ** 2)
    grid, window = bf.pulse_window(offsets, values, 2e-12, 2e-9, 1e-9)
    assert grid[0] == pytest.approx(4e-9, abs=2e-12) and grid.size == 1000
    assert window.max() == pytest.approx(1.0, abs=1e-6)
    with pytest.raises(MeasurementError):
        bf.pulse_window(offsets, values, 2e-12, 8e-9, 6e-9)


def test_cursors_are_taken_one_ui_either_side_of_the_peak():
    offsets = np.arange(0, 10e-9, 1e-12)
    values = np.interp(offsets, [0, 4e-9 - UI, 4e-9, 4e-9 + UI, 10e-9], [0, 0.01, 0.1, 0.03, 0])
    at, main, pre, post = bf.cursor(offsets, values, UI)
    assert at == pytest.approx(4e-9, abs=1e-12)
    assert (main, pre, post) == pytest.approx((0.1, 0.01, 0.03), abs=1e-4)
    with pytest.raises(MeasurementError):
        bf.cursor(offsets[:3000], values[:3000], UI)


def test_tone_gain_reads_the_ratio_at_one_frequency():
    time = np.linspace(0, 20e-9, 20001)
    source = bump(time, 5e-9, 100e-12, 1.0)
    assert bf.tone_gain(time, source, 0.5 * np.roll(source, 30), 1.28e9) == pytest.approx(0.5, rel=1e-3)
    assert bf.tone_gain(time, 0.5 * source, source, 1.28e9) == pytest.approx(2.0, rel=1e-3)
    # a low-pass response loses more at 2.56 GHz than at 1.28 GHz
    kernel = np.exp(-np.arange(200) * 1e-12 / 60e-12)
    slow = np.convolve(source, kernel / kernel.sum())[:time.size]
    assert bf.tone_gain(time, source, slow, 2.56e9) < bf.tone_gain(time, source, slow, 1.28e9) < 1
    with pytest.raises(MeasurementError):
        bf.tone_gain(time, source, np.full(time.size, np.nan), 1e9)


def test_integrated_noise_of_a_flat_density():
    frequency = np.linspace(0, 1e8, 101)
    assert bf.integrated_noise(frequency, np.full(101, 1e-8)) == pytest.approx(1e-4, rel=1e-9)
    assert bf.integrated_noise(frequency, np.full(101, 2e-8)) == pytest.approx(2e-4, rel=1e-9)
    # a density falling as 1/f over a decade on a log grid: sqrt(S0^2 f0^2 (1/f0 - 1/f1))
    frequency = np.logspace(6, 7, 2001)
    assert bf.integrated_noise(frequency, 1e-8 * 1e6 / frequency) == pytest.approx(
        np.sqrt(1e-16 * 1e12 * (1e-6 - 1e-7)), rel=1e-3)


@pytest.mark.parametrize("frequency, density", [
    ([1.0, 2.0], [1e-9]),
    ([2.0, 1.0], [1e-9, 1e-9]),
    ([1.0, 2.0], [1e-9, np.nan]),
    ([1.0, 2.0], [1e-9, -1e-9]),
    ([1.0], [1e-9]),
])
def test_integrated_noise_refuses_garbled_spectra(frequency, density):
    with pytest.raises(MeasurementError):
        bf.integrated_noise(frequency, density)


def test_jitter_is_noise_over_slew():
    assert bf.jitter_from_slew(1e-3, 1e-3 / 1e-12) == pytest.approx(1e-12)
    assert bf.jitter_from_slew(2e-3, -4e9) == pytest.approx(0.5e-12)
    for noise, slew in ((1e-3, 0.0), (np.nan, 1e9), (-1e-3, 1e9), (1e-3, np.inf)):
        with pytest.raises(MeasurementError):
            bf.jitter_from_slew(noise, slew)


def test_edge_slew_keeps_rising_and_falling_apart():
    time = np.linspace(0, 4e-9, 40001)
    # rises at 2 V/ns, falls at 1 V/ns
    wave = np.interp(time, [0, 1e-9, 1.5e-9, 2.5e-9, 3e-9, 4e-9], [0, 0, 1, 0, 0, 0])
    assert bf.edge_slew(time, wave, 0.5, rising=True) == pytest.approx([2e9], rel=1e-3)
    assert bf.edge_slew(time, wave, 0.5, rising=False) == pytest.approx([-1e9], rel=1e-3)
    with pytest.raises(MeasurementError):
        bf.edge_slew(time, wave, 2.0, rising=True)


def test_best_delay_finds_a_known_delay_and_gain():
    time = np.linspace(0, 40e-9, 40001)
    reference = 0.2 * np.sin(2 * np.pi * 460e6 * time)
    instants = np.arange(1e-9, 35e-9, 1.5625e-9 / 3)
    held = 0.9 * np.interp(instants + 150e-12, time, reference) + 0.01
    delay, gain, offset, rms = bf.best_delay(held, time, reference, instants, np.arange(0, 400e-12, 1e-12))
    assert delay == pytest.approx(150e-12, abs=0.5e-12)
    assert (gain, offset) == pytest.approx((0.9, 0.01), abs=1e-4)
    assert rms < 1e-5
    with pytest.raises(MeasurementError):
        bf.best_delay(held, time, reference, instants, np.arange(0, 100e-12, 1e-12))
    with pytest.raises(MeasurementError):
        bf.best_delay(held[:3], time, reference, instants[:3], np.arange(0, 400e-12, 1e-12))


def test_periodic_law_interpolates_round_the_period():
    period = 1562.5e-12
    codes = np.arange(0, 128, 16)
    law = 300e-12 + np.arange(128) * period / 128 + 5e-12 * np.sin(np.arange(128) * 2 * np.pi / 32)
    measured = law[codes] % period
    result = bf.periodic_law(codes, measured, period, 128)
    assert np.allclose(result[codes], law[codes], atol=1e-15)
    assert np.all(np.diff(result) > 0)
    assert result[127] == pytest.approx(law[112] + (law[0] + period - law[112]) * 15 / 16, abs=1e-15)
    # codes that do not start at zero are filled round the period
    shifted = bf.periodic_law(codes + 8, (law[codes] + 8 * period / 128) % period, period, 128)
    assert shifted[0] == pytest.approx(law[0], abs=1e-12)


def test_periodic_law_refuses_a_reversal_or_bad_codes():
    period = 1562.5e-12
    codes = np.arange(0, 128, 16)
    delays = (codes * period / 128) % period
    reversed_pair = delays.copy()
    reversed_pair[[2, 3]] = reversed_pair[[3, 2]]
    with pytest.raises(MeasurementError):
        bf.periodic_law(codes, reversed_pair, period, 128)
    with pytest.raises(MeasurementError):
        bf.periodic_law(codes[::-1], delays[::-1], period, 128)
    with pytest.raises(MeasurementError):
        bf.periodic_law([0, 130], [0.0, 1e-12], period, 128)


def test_boundary_blend_is_linear_in_the_distance_from_a_quadrant_boundary():
    values = bf.boundary_blend(300.0, 310.0, 32)
    assert values[[0, 32, 64, 96]] == pytest.approx([300.0] * 4)
    assert values[[16, 48, 80, 112]] == pytest.approx([310.0] * 4)
    assert values[8] == pytest.approx(305.0)
    assert values[24] == pytest.approx(305.0)
    assert values[127] == pytest.approx(300.0 + 10.0 / 16)


def test_figures_are_read_and_garbled_ones_refused():
    log = "noise here\nbuffer_trip_v = 6.1e-01\nother = 3\nother = 4\n"
    assert bf.figures(log, ["buffer_trip_v", "other"]) == {"buffer_trip_v": 0.61, "other": 4.0}
    for text in ("buffer_trip_v = nan\n", "buffer_trip_v = abc\n", "buffer_trip = 1\n", ""):
        with pytest.raises(MeasurementError):
            bf.figures(text, ["buffer_trip_v"])


def test_ladder_lsb_is_the_mean_step():
    thresholds = np.array([-150.0, -101.0, -50.0, 0.0, 49.0, 100.0, 156.0]) * 1e-3
    assert bf.ladder_lsb(thresholds) == pytest.approx(0.051)
    for bad in (thresholds[::-1], thresholds[:6], np.append(thresholds[:6], np.nan)):
        with pytest.raises(MeasurementError):
            bf.ladder_lsb(bad)


def comparator(held, threshold, swing=0.3):
    held = np.asarray(held, dtype=float)
    return -swing * np.tanh((held - threshold) / 0.02), (held > threshold).astype(int)


def test_decision_threshold_interpolates_the_balance_between_the_decisions():
    held = np.array([-0.04, -0.01, 0.011, 0.014, 0.03])
    balance, decisions = comparator(held, 0.012)
    assert bf.decision_threshold(held, balance, decisions) == pytest.approx(0.012, abs=2e-5)
    # the same in another order
    order = [3, 0, 4, 2, 1]
    assert bf.decision_threshold(held[order], balance[order], decisions[order]) == pytest.approx(0.012, abs=2e-5)
    # a balance that does not straddle zero leaves the middle of the two levels
    skewed = balance + 0.2
    assert bf.decision_threshold(held, skewed, decisions) == pytest.approx((0.011 + 0.014) / 2)


def test_decision_threshold_takes_the_middle_of_a_dither_band():
    # a comparator that answers 1 at 11 mV and 0 at 15 mV, with its threshold at 13 mV
    held = np.array([-0.04, 0.009, 0.011, 0.015, 0.017, 0.04])
    decisions = np.array([0, 0, 1, 0, 1, 1])
    balance = np.where(decisions == 1, -0.1, 0.1)
    assert bf.decision_threshold(held, balance, decisions, dither=0.006) == pytest.approx(0.013, abs=1e-9)
    order = [5, 2, 0, 4, 1, 3]
    assert bf.decision_threshold(held[order], balance[order], decisions[order], dither=0.006) == pytest.approx(0.013, abs=1e-9)
    # a band wider than allowed, or no band allowed at all, fails
    with pytest.raises(MeasurementError):
        bf.decision_threshold(held, balance, decisions, dither=0.003)
    with pytest.raises(MeasurementError):
        bf.decision_threshold(held, balance, decisions)
    with pytest.raises(MeasurementError):
        bf.decision_threshold(held, balance, decisions, dither=-0.001)


def test_decision_threshold_refuses_inconsistent_decisions():
    held = np.array([-0.04, -0.01, 0.011, 0.014, 0.03])
    balance, decisions = comparator(held, 0.012)
    with pytest.raises(MeasurementError):
        bf.decision_threshold(held, balance, 1 - decisions)
    with pytest.raises(MeasurementError):
        bf.decision_threshold(held, -balance, decisions)
    with pytest.raises(MeasurementError):
        bf.decision_threshold(held, balance, np.array([0, 1, 0, 1, 1]))
    with pytest.raises(MeasurementError):
        bf.decision_threshold(held, balance, np.zeros(5, dtype=int))
    with pytest.raises(MeasurementError):
        bf.decision_threshold(held[:4], balance, decisions)
    with pytest.raises(MeasurementError):
        bf.decision_threshold(held, balance, np.array([0, 0, 2, 1, 1]))
