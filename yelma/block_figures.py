"""Block figures for the model: pulse response, gains, noise, jitter, sampling instants and thresholds."""

import math
import re

import numpy as np

from yelma.measure import MeasurementError


def _checked(time, *waves):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 3 or np.any(np.diff(time) <= 0):
        raise MeasurementError("a waveform needs an increasing time axis of three points or more")
    out = []
    for wave in waves:
        wave = np.asarray(wave, dtype=float)
        if wave.shape != time.shape or not np.all(np.isfinite(wave)):
            raise MeasurementError("a waveform must be finite and match its time axis")
        out.append(wave)
    return [time] + out


def pulse_response(time, wave, launch, rest_window, step, span, lead):
    """The response to one symbol, less its level at rest, on a uniform grid.

    launch is the instant the symbol starts at the driver. The level at rest is the mean over
    rest_window (start, stop), before the pulse arrives, and the peak is sought after it, so the
    settling from the operating point ahead of that window plays no part. The grid starts lead
    before the peak,
    on a whole number of steps from launch, and covers span. Returns (offsets from launch, values)."""
    time, wave = _checked(time, wave)
    rest = (time >= rest_window[0]) & (time <= rest_window[1])
    if np.count_nonzero(rest) < 2:
        raise MeasurementError("no samples in the window at rest")
    response = wave - wave[rest].mean()
    after = time > rest_window[1]
    if np.count_nonzero(after) < 2:
        raise MeasurementError("no samples after the window at rest")
    peak = time[after][np.argmax(np.abs(response[after]))]
    first = launch + math.floor((peak - lead - launch) / step) * step
    grid = first + step * np.arange(int(round(span / step)))
    if grid[0] < time[0] or grid[-1] > time[-1]:
        raise MeasurementError("the pulse response window lies outside the simulated time")
    return grid - launch, np.interp(grid, time, response)


def pulse_from_prbs(time, wave, bits, launch, ui, step, first, last, skip):
    """The response to one symbol, from a record of a known bit pattern, by least squares.

    Symbol n of bits (0 or 1, sent as -1 and +1) starts at launch + n ui. For every offset tau
    on a grid of step within one UI, the samples at launch + n ui + tau for n from skip on are
    fitted with a constant plus the cursors h(tau + j ui), j from first to last - 1. Unlike a
    lone pulse, a pattern keeps the front end in its working range, so a compressing stage is
    linearised where the lane runs it. Returns (offsets from launch, values) on the grid."""
    time, wave = _checked(time, wave)
    bits = np.asarray(bits)
    if bits.ndim != 1 or not np.all(np.isin(bits, (0, 1))):
        raise MeasurementError("the pattern must be bits of 0 and 1")
    per_ui = ui / step
    if abs(per_ui - round(per_ui)) > 1e-6 or per_ui < 1:
        raise MeasurementError("the grid step must divide the UI")
    per_ui = int(round(per_ui))
    cursors = np.arange(first, last)
    if cursors.size < 1 or skip < last - 1:
        raise MeasurementError("every fitted cursor needs its symbol in the pattern")
    symbols = np.arange(skip, bits.size)
    if symbols.size < 2 * (cursors.size + 1):
        raise MeasurementError("too few symbols for the cursors fitted")
    if launch + symbols[-1] * ui + ui > time[-1] or launch + symbols[0] * ui < time[0]:
        raise MeasurementError("the pattern runs outside the simulated time")
    levels = 2.0 * bits - 1.0
    design = np.column_stack([np.ones(symbols.size)] + [levels[symbols - j] for j in cursors])
    if np.linalg.matrix_rank(design) < design.shape[1]:
        raise MeasurementError("the pattern cannot separate the cursors")
    offsets = np.zeros((cursors.size, per_ui))
    values = np.zeros((cursors.size, per_ui))
    for m in range(per_ui):
        tau = m * step
        samples = np.interp(launch + symbols * ui + tau, time, wave)
        solution = np.linalg.lstsq(design, samples, rcond=None)[0]
        values[:, m] = solution[1:]
        offsets[:, m] = tau + cursors * ui
    return offsets.ravel(), values.ravel()


def pulse_window(offsets, values, step, span, lead):
    """The part of a pulse response from lead before its peak over span, on its own grid."""
    offsets = np.asarray(offsets, dtype=float)
    values = np.asarray(values, dtype=float)
    if offsets.shape != values.shape or offsets.size < 2 or np.any(np.diff(offsets) <= 0):
        raise MeasurementError("a pulse needs rising offsets and a value at each")
    peak = offsets[np.argmax(np.abs(values))]
    start = offsets[0] + math.floor((peak - lead - offsets[0]) / step + 1e-9) * step
    grid = start + step * np.arange(int(round(span / step)))
    if grid[0] < offsets[0] - 1e-15 or grid[-1] > offsets[-1] + 1e-15:
        raise MeasurementError("the pulse window lies outside the fitted cursors")
    return grid, np.interp(grid, offsets, values)


def cursor(offsets, values, ui):
    """Main cursor (largest magnitude) and the cursors one UI either side."""
    offsets = np.asarray(offsets, dtype=float)
    values = np.asarray(values, dtype=float)
    index = int(np.argmax(np.abs(values)))
    at = offsets[index]
    if at - ui < offsets[0] or at + ui > offsets[-1]:
        raise MeasurementError("the main cursor lies within one UI of the window's edge")
    pre, post = np.interp([at - ui, at + ui], offsets, values)
    return at, values[index], pre, post


def tone_gain(time, source, response, frequency):
    """|response / source| at one frequency, from one DFT bin of both over the whole record."""
    time, source, response = _checked(time, source, response)
    uniform = np.linspace(time[0], time[-1], max(4 * time.size, 4096))
    phase = np.exp(-2j * np.pi * frequency * uniform)
    a = np.trapezoid(np.interp(uniform, time, source) * phase, uniform)
    b = np.trapezoid(np.interp(uniform, time, response) * phase, uniform)
    if abs(a) == 0:
        raise MeasurementError("the source has no content at that frequency")
    return abs(b / a)


def integrated_noise(frequency, density):
    """RMS of a noise density (V/sqrt(Hz)) over its frequency points, trapezoidal in power."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.size < 2 or frequency.shape != density.shape:
        raise MeasurementError("noise needs matching frequency and density arrays")
    if np.any(np.diff(frequency) <= 0) or not np.all(np.isfinite(density)) or np.any(density < 0):
        raise MeasurementError("noise needs increasing frequencies and finite, non-negative densities")
    return float(math.sqrt(np.trapezoid(density ** 2, frequency)))


def jitter_from_slew(noise_rms, slew):
    """Timing noise of an edge: voltage noise at the crossing over the edge's slope there."""
    if not (noise_rms >= 0 and math.isfinite(noise_rms)):
        raise MeasurementError("noise must be finite and non-negative")
    if not (abs(slew) > 0 and math.isfinite(slew)):
        raise MeasurementError("an edge needs a finite, non-zero slew")
    return noise_rms / abs(slew)


def edge_slew(time, wave, level, rising=True, span=10e-12):
    """Slope of every crossing of level, from a straight line over +-span around it."""
    time, wave = _checked(time, wave)
    above = wave > level
    index = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    if index.size == 0:
        raise MeasurementError("no crossing to take a slew from")
    slopes = []
    for i in index:
        at = time[i] + (level - wave[i]) * (time[i + 1] - time[i]) / (wave[i + 1] - wave[i])
        near = (time >= at - span) & (time <= at + span)
        if np.count_nonzero(near) < 2:
            raise MeasurementError("too few points around a crossing for its slew")
        slopes.append(np.polyfit(time[near], wave[near], 1)[0])
    return np.array(slopes)


def best_delay(held, reference_time, reference, instants, delays):
    """Delay d for which held fits a straight line of reference(instants + d) best.

    Returns (d, gain, offset, rms residue)."""
    held = np.asarray(held, dtype=float)
    instants = np.asarray(instants, dtype=float)
    if held.size < 4 or held.shape != instants.shape:
        raise MeasurementError("a delay fit needs four or more held values, one an instant")
    best = None
    for delay in delays:
        x = np.interp(instants + delay, reference_time, reference)
        if np.ptp(x) == 0:
            continue
        gain, offset = np.polyfit(x, held, 1)
        rms = math.sqrt(np.mean((held - gain * x - offset) ** 2))
        if best is None or rms < best[3]:
            best = (float(delay), float(gain), float(offset), rms)
    if best is None:
        raise MeasurementError("the reference does not move at the held instants")
    if best[0] in (delays[0], delays[-1]):
        raise MeasurementError("the best delay lies on the edge of the searched range")
    return best


def periodic_law(codes, delays, period, count):
    """Delay for every code from delays at some codes, linear between them and round the period.

    The delays must grow with the code by less than a period between measured codes."""
    codes = np.asarray(codes, dtype=float)
    delays = np.asarray(delays, dtype=float)
    if codes.size < 2 or codes.shape != delays.shape or np.any(np.diff(codes) <= 0):
        raise MeasurementError("a code law needs two or more increasing codes")
    if codes[0] < 0 or codes[-1] >= count:
        raise MeasurementError("codes lie outside the code range")
    unwrapped = delays[0] + np.unwrap((delays - delays[0]) * 2 * np.pi / period) * period / (2 * np.pi)
    x = np.concatenate([[codes[-1] - count], codes, [codes[0] + count]])
    y = np.concatenate([[unwrapped[-1] - period], unwrapped, [unwrapped[0] + period]])
    if np.any(np.diff(y) <= 0):
        raise MeasurementError("the measured delays do not grow with the code round one period")
    return np.interp(np.arange(count), x, y)


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def figures(log, names):
    """{name: value} of `name = number` lines; a missing or unreadable figure is an error."""
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", log, re.MULTILINE)
        if not found:
            raise MeasurementError(f"no figure {name}")
        if not re.fullmatch(NUMBER, found[-1]):
            raise MeasurementError(f"figure {name} reads {found[-1]!r}")
        value = float(found[-1])
        if not math.isfinite(value):
            raise MeasurementError(f"figure {name} is {value}")
        values[name] = value
    return values


def ladder_lsb(thresholds):
    """The LSB as the mean step of seven thresholds in rising order, (t6 - t0) / 6."""
    thresholds = np.asarray(thresholds, dtype=float)
    if thresholds.shape != (7,) or not np.all(np.isfinite(thresholds)):
        raise MeasurementError("the LSB needs seven finite thresholds")
    if np.any(np.diff(thresholds) <= 0):
        raise MeasurementError("thresholds must rise from t0 to t6")
    return float((thresholds[6] - thresholds[0]) / 6)


def decision_threshold(held, balance, decisions, one_sign=-1, dither=0.0):
    """Held value at which a comparator's decision changes, from several decisions.

    held are the held inputs, decisions the outputs and balance the drain imbalance late in
    each evaluation, whose sign is one_sign where the output is 1. Where the decisions rise
    from 0 to 1 exactly once with the held value, the threshold lies between the two levels
    either side of that step: where the balance, interpolated, crosses zero, or the middle of
    the two levels when their balances do not straddle zero. A comparator that remembers its
    last decision can answer 1 below and 0 above its threshold within a band as wide as that
    memory: with dither > 0 the decisions may disagree with a single step over at most dither
    volts, from the lowest 1 to the highest 0, and the threshold is the middle of that band."""
    held = np.asarray(held, dtype=float)
    balance = np.asarray(balance, dtype=float)
    decisions = np.asarray(decisions)
    if held.size < 2 or held.shape != balance.shape or held.shape != decisions.shape:
        raise MeasurementError("a threshold needs two or more levels with a balance and a decision each")
    if not (np.all(np.isfinite(held)) and np.all(np.isfinite(balance))):
        raise MeasurementError("held values and balances must be finite")
    if not np.all(np.isin(decisions, (0, 1))):
        raise MeasurementError("decisions must be 0 or 1")
    if not 0 <= dither < np.inf:
        raise MeasurementError("the dither band must be zero or positive")
    order = np.argsort(held)
    held, balance, decisions = held[order], balance[order], decisions[order]
    if np.all(decisions == decisions[0]):
        raise MeasurementError("the decisions do not change over the levels")
    lowest_one = int(np.argmax(decisions == 1))
    highest_zero = int(held.size - 1 - np.argmax(decisions[::-1] == 0))
    if highest_zero > lowest_one:
        band = held[highest_zero] - held[lowest_one]
        if band > dither:
            raise MeasurementError(f"the decisions do not rise from 0 to 1 exactly once over the levels "
                                   f"(they disagree over {band * 1e3:.1f} mV, {dither * 1e3:.1f} mV allowed)")
        return float((held[lowest_one] + held[highest_zero]) / 2)
    i = highest_zero
    low, high = balance[i], balance[i + 1]
    if np.sign(low) == one_sign and np.sign(high) == -one_sign:
        raise MeasurementError("the drain imbalance has the wrong sign for the decisions")
    if np.sign(high) == one_sign and np.sign(low) == -one_sign:
        return float(held[i] - low * (held[i + 1] - held[i]) / (high - low))
    return float((held[i] + held[i + 1]) / 2)


def boundary_blend(at_boundary, at_middle, units, count=128):
    """A figure for every code, linear in the code's distance from the nearest quadrant boundary.

    at_boundary holds at codes that are multiples of units, at_middle half way between."""
    codes = np.arange(count)
    distance = np.abs((codes + units / 2) % units - units / 2) / (units / 2)
    return at_boundary + (at_middle - at_boundary) * distance
