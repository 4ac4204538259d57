import sys

import numpy as np
import pytest

from yelma import measure, spice

sys.path.insert(0, str(spice.ROOT / "benches"))
import lane  # noqa: E402

VDD = 1.2
PERIOD = lane.CLOCK_PERIOD
STEP = 1e-12


def pulses(time, rises, width, edge=20e-12):
    """Clock of trapezoids rising at each given time, edge long and width high."""
    wave = np.zeros_like(time)
    for rise in rises:
        up = np.clip((time - rise) / edge, 0, 1)
        down = np.clip((time - rise - width) / edge, 0, 1)
        wave = np.maximum(wave, VDD * (up - down))
    return wave


def record(late_change=None, ckc_raised_at_start=False):
    """Four slices, three samples each; slice k's held value is (k + 1) mV times the sample number.

    Every comparator decides 1 where the held value is above 2 mV. With late_change, comparator 0
    of slice 0 flips its first decision again at that time after its comparator clock."""
    time = np.arange(0, 5 * PERIOD, STEP)
    waves = {"time": time}
    for k in range(4):
        ckc = [(n + 0.5) * PERIOD + k * PERIOD / 4 for n in range(3)]
        waves[f"v(xlane.ckc{k})"] = pulses(time, ckc, PERIOD / 2)
        if ckc_raised_at_start and k == 2:
            early = time < ckc[0] + 20e-12
            waves[f"v(xlane.ckc{k})"][early] = np.maximum(waves[f"v(xlane.ckc{k})"][early], 0.2 * VDD)
        waves[f"v(xlane.ck{k})"] = pulses(time, [c + 300e-12 for c in ckc], PERIOD / 2)
        held = np.zeros_like(time)
        outputs = np.zeros_like(time)
        for n, c in enumerate(ckc):
            level = (k + 1) * (n + 1) * 1e-3
            held[time >= c - 100e-12] = level
            outputs[time >= c + 50e-12] = VDD * (level > 2e-3)
        waves[f"v(xlane.h{k}p)"] = held / 2
        waves[f"v(xlane.h{k}n)"] = -held / 2
        for j in range(7):
            waves[f"v(xlane.d{k}_{j})"] = outputs.copy()
        if late_change is not None and k == 0:
            flip = time >= ckc[0] + late_change
            waves["v(xlane.d0_0)"][flip & (time < ckc[1])] = VDD
    return waves, 3.5 * PERIOD


def test_held_values_decisions_and_no_late_output():
    waves, stop = record()
    records, late = lane.comparator_records(waves, VDD, 0, stop)
    assert np.allclose(records[0, 0].held[:2], [1e-3, 2e-3], atol=1e-6)
    assert np.allclose(records[3, 6].held[:2], [4e-3, 8e-3], atol=1e-6)
    assert list(records[1, 3].decisions[:2]) == [0, 1]
    assert not late.any()


def test_an_output_that_changes_after_the_hold_is_late_in_its_own_sample_only():
    waves, stop = record(late_change=500e-12)
    records, late = lane.comparator_records(waves, VDD, 0, stop)
    assert list(records[0, 0].late[:2]) == [True, False]
    assert not records[0, 1].late.any()
    early, _ = record(late_change=200e-12)
    records, late = lane.comparator_records(early, VDD, 0, stop)
    assert not records[0, 0].late.any()


def test_a_comparator_clock_without_its_start_fails():
    waves, stop = record(ckc_raised_at_start=True)
    with pytest.raises(measure.MeasurementError):
        lane.comparator_records(waves, VDD, 0, stop)


def test_a_missing_probe_fails():
    waves, stop = record()
    del waves["v(xlane.d2_4)"]
    with pytest.raises(KeyError):
        lane.comparator_records(waves, VDD, 0, stop)
