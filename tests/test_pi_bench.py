import sys

import numpy as np
import pytest

from yelma import pi_code, spice
from yelma.measure import MeasurementError

sys.path.insert(0, str(spice.ROOT / "benches"))
import pi  # noqa: E402

DELAY0 = 560e-12
VDD = 1.2


def test_sweep_reads_every_code_once_and_returns_to_zero():
    schedule = pi.plan(DELAY0)
    assert [code for code, _, _ in schedule.reads] == list(range(pi_code.CODES)) + [0]
    assert len(schedule.toggles) == 2


def test_every_register_edge_is_one_code_step():
    schedule = pi.plan(DELAY0)
    codes = [0] + [code for _, code in schedule.changes]
    for before, after in zip(codes, codes[1:]):
        assert (after - before) % pi_code.CODES in (1, pi_code.CODES - 1)
    times = [time for time, _ in schedule.changes]
    assert np.all(np.diff(times) > pi.REGISTER_EDGE)
    assert times[-1] < schedule.stop


def test_toggles_cross_31_32_and_127_0():
    schedule = pi.plan(DELAY0)
    pairs = set()
    codes = [0] + [code for _, code in schedule.changes]
    times = [0.0] + [time for time, _ in schedule.changes]
    for first, last in schedule.toggles:
        inside = [code for time, code in zip(times, codes) if first <= time <= last]
        assert len(inside) == 2 * pi.TOGGLE_PHASES
        pairs.add(frozenset(inside))
    assert pairs == {frozenset({31, 32}), frozenset({127, 0})}


def test_sweep_edges_keep_an_eighth_of_a_period_from_every_expected_crossing():
    schedule = pi.plan(DELAY0)
    unwrapped = 0
    for time, code in schedule.changes:
        step = 1 if (code - unwrapped) % pi_code.CODES == 1 else -1
        old = schedule.phase(unwrapped)
        unwrapped += step
        if any(first <= time <= last for first, last in schedule.toggles):
            continue
        for crossing in (old, old + pi.PERIOD / 4, old + pi.PERIOD / 2, old + 3 * pi.PERIOD / 4):
            distance = abs(pi_measure_wrap(time - crossing))
            assert distance >= pi.PERIOD / 8 - 1e-15


def pi_measure_wrap(value):
    return (value + pi.PERIOD / 2) % pi.PERIOD - pi.PERIOD / 2


def synthetic(schedule, delay0, swap=False, runt_at=None):
    """Ideal outputs: the delay follows the code with a 200 ps ramp at each register edge."""
    time = np.arange(0, schedule.stop, 2e-12)
    delay = np.full_like(time, delay0)
    current = 0
    for edge, code in schedule.changes:
        step = 1 if (code - current) % pi_code.CODES == 1 else -1
        delay += step * pi.STEP * np.clip((time - edge) / 200e-12, 0, 1)
        current = code
    out_i = np.sin(2 * np.pi * (time - delay) / pi.PERIOD)
    out_q = np.sin(2 * np.pi * (time - delay - pi.PERIOD / 4) / pi.PERIOD)
    if swap:
        out_i, out_q = out_q, out_i
    if runt_at is not None:
        out_i = out_i - 2.5 * np.exp(-((time - runt_at) / 20e-12) ** 2)
    waves = {"time": time,
             "v(iop)": 1 + 0.1 * out_i, "v(ion)": 1 - 0.1 * out_i,
             "v(qop)": 1 + 0.1 * out_q, "v(qon)": 1 - 0.1 * out_q}
    for k, value in enumerate((out_i, out_q, -out_i, -out_q)):
        waves[f"v(ck{k})"] = VDD * (value > 0)
    return waves


@pytest.mark.parametrize("offset", [0.0, 80e-12, -80e-12])
def test_ideal_pair_reads_nominal_steps(offset):
    schedule = pi.plan(DELAY0)
    result = pi.analyse(synthetic(schedule, DELAY0 + offset), schedule, VDD)
    assert result["extremes"] == pytest.approx((1.0, 1.0), abs=0.01)
    assert np.allclose(np.concatenate([result["steps"]["i"], result["steps"]["q"]]), pi.STEP, atol=0.1e-12)
    assert np.allclose(result["delays"]["i"][:3], (DELAY0 + offset + np.arange(3) * pi.STEP), atol=0.05e-12)
    assert np.max(np.abs(result["quadrature"])) < 0.05e-12
    assert result["glitch_edges"] == 0
    assert result["buffer_glitch_edges"] == 0


def test_swapped_pair_shows_half_a_period_of_quadrature_error():
    schedule = pi.plan(DELAY0)
    result = pi.analyse(synthetic(schedule, DELAY0, swap=True), schedule, VDD)
    assert np.allclose(np.abs(result["quadrature"]), pi.PERIOD / 2, atol=0.05e-12)


def test_a_runt_in_a_toggle_is_counted():
    schedule = pi.plan(DELAY0)
    first, _ = schedule.toggles[1]
    peak = first + 5 * pi.PERIOD + pi.PERIOD / 4 + 100e-12
    result = pi.analyse(synthetic(schedule, DELAY0, runt_at=peak), schedule, VDD)
    assert result["glitch_edges"] == 2
    # CK0 and CK2 both come from the I output
    assert result["buffer_glitch_edges"] == 4


def test_a_runt_in_a_read_window_fails():
    schedule = pi.plan(DELAY0)
    _, _, stop = schedule.reads[40]
    with pytest.raises(MeasurementError, match="rising crossings"):
        pi.analyse(synthetic(schedule, DELAY0, runt_at=stop - pi.PERIOD / 8), schedule, VDD)


@pytest.mark.parametrize("delay0", [DELAY0, *pi.DELAY_CODE0.values()])
def test_each_code_is_held_its_planned_cycles_and_no_more(delay0):
    schedule = pi.plan(delay0)
    stops = np.array([stop for _, _, stop in schedule.reads])
    held = np.diff(stops) - pi.STEP
    codes = [code for code, _, _ in schedule.reads][1:]
    planned = [pi.EDGE_CYCLES_PER_CODE if code % pi_code.UNITS in pi.EDGE_STEPS else pi.CYCLES_PER_CODE
               for code in codes]
    toggled = [index for index, code in enumerate(codes) if code == 32]
    for index in range(len(codes)):
        if index not in toggled:
            assert held[index] == pytest.approx(planned[index] * pi.PERIOD, abs=1e-15), codes[index]
    assert schedule.stop < 220 * pi.PERIOD


def test_next_time_waits_no_period_when_already_on_the_phase():
    after = 37 * pi.PERIOD + 0.3 * pi.PERIOD
    assert pi.next_time(after, 0.3 * pi.PERIOD + 5 * pi.STEP - 5 * pi.STEP) == pytest.approx(after, abs=1e-18)
    assert pi.next_time(after, 0.3 * pi.PERIOD - 1e-12) == pytest.approx(after + pi.PERIOD - 1e-12)
    assert pi.next_time(after, 0.3 * pi.PERIOD + 1e-12) == pytest.approx(after + 1e-12)
