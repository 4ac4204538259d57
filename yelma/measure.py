"""Measurements on simulated waveforms: edges, samples, latency, errors and energy."""

import numpy as np


class MeasurementError(ValueError):
    pass


def crossings(time, value, level, rising=True):
    """Times where value crosses level in one direction, by linear interpolation."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2:
        raise MeasurementError("a waveform needs matching time and value arrays of two points or more")
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def sample(time, value, instants):
    time = np.asarray(time, dtype=float)
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise MeasurementError("a sampling instant lies outside the simulated time")
    return np.interp(instants, time, value)


def logic_levels(values, vdd, band=0.1):
    """Bits from sampled logic voltages; a value within band*vdd of vdd/2 is not a valid level."""
    values = np.asarray(values, dtype=float)
    bits = (values > vdd / 2).astype(np.int8)
    valid = np.abs(values - vdd / 2) > band * vdd
    return bits, valid


def align(received, pattern, window):
    """Latency of received against a periodic pattern, fixed once on the first window symbols.

    Returns the shift s with received[i] == pattern[(i + s) % period] over the window, the
    shift with the fewest mismatches; the polarity is never searched."""
    received = np.asarray(received)
    pattern = np.asarray(pattern)
    period = len(pattern)
    if window > len(received) or window < 7:
        raise MeasurementError(f"alignment needs at least 7 symbols and has {len(received)} for {window}")
    head = received[:window]
    mismatches = [int(np.sum(head != pattern[(np.arange(window) + shift) % period]))
                  for shift in range(period)]
    shift = int(np.argmin(mismatches))
    return shift, mismatches[shift]


def count_errors(received, pattern, shift, start):
    """Errors over every symbol from start on, against the pattern at a fixed shift."""
    received = np.asarray(received)
    period = len(pattern)
    index = np.arange(start, len(received))
    expected = np.asarray(pattern)[(index + shift) % period]
    return int(np.sum(received[start:] != expected)), len(index)


def energy_pj_per_bit(time, current, vdd, start, stop, ui):
    """Supply energy over [start, stop] divided by the bits sent in that time."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasurementError("the energy window lies outside the simulated time")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    i = np.concatenate((np.interp([start], time, current), current[inside], np.interp([stop], time, current)))
    charge = np.sum(0.5 * (i[1:] + i[:-1]) * np.diff(t))
    bits = (stop - start) / ui
    return vdd * charge / bits * 1e12


def transition_window(phases, frame):
    """Transition-free interval around phase 0 of a frame: (width, before, after).

    phases are the times of every output transition folded into [0, frame), with the
    capturing edge at phase 0."""
    phases = np.asarray(phases, dtype=float)
    if phases.size == 0:
        raise MeasurementError("no output transitions to place a capture window")
    if phases.min() < 0 or phases.max() >= frame:
        raise MeasurementError("transition phases must lie in [0, frame)")
    before = frame - phases.max()
    after = phases.min()
    return before + after, before, after


def inner_eye(values, pattern, shift, start):
    """Lowest value sent as a one less the highest sent as a zero, from start on; negative when closed."""
    values = np.asarray(values, dtype=float)
    index = np.arange(start, len(values))
    if index.size == 0:
        raise MeasurementError("no samples to form an eye")
    sent = np.asarray(pattern)[(index + shift) % len(pattern)]
    ones, zeros = values[start:][sent == 1], values[start:][sent == 0]
    if ones.size == 0 or zeros.size == 0:
        raise MeasurementError("an eye needs both ones and zeros")
    return float(ones.min() - zeros.max())
