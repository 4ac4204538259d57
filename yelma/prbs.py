"""PRBS7 (x^7 + x^6 + 1) and the bench driver's piecewise-linear waveform."""

import numpy as np

PERIOD = 127
UI = 390.625e-12


def prbs7(count, seed=0x7F):
    """Bits of the Fibonacci register, b[n] = b[n-6] ^ b[n-7], first bits = the seed's."""
    if not 0 < seed < 128:
        raise ValueError("PRBS7 seed must be a nonzero 7-bit value")
    state = [(seed >> (6 - i)) & 1 for i in range(7)]
    bits = []
    for n in range(count):
        if n < 7:
            bits.append(state[n])
        else:
            bits.append(bits[n - 6] ^ bits[n - 7])
    return np.array(bits, dtype=np.int8)


def pwl_edges(bits, ui=UI, rise=100e-12, low=-1.0, high=1.0, start=0.0):
    """Time and level points of an NRZ waveform with linear edges centred on the bit boundaries.

    A 100 ps linear ramp is 60 ps from 20 to 80 %. The waveform starts from the middle level, so
    an operating point taken at time 0 charges AC-coupling capacitors to the pattern's mean."""
    levels = np.where(np.asarray(bits) > 0, high, low)
    times = [start, start + rise / 2]
    values = [(low + high) / 2, levels[0]]
    for index in range(1, len(levels)):
        if levels[index] == levels[index - 1]:
            continue
        boundary = start + index * ui
        times += [boundary - rise / 2, boundary + rise / 2]
        values += [levels[index - 1], levels[index]]
    end = start + len(levels) * ui
    times.append(end)
    values.append(levels[-1])
    return np.array(times), np.array(values)


def pwl_text(times, values, scale=1.0, offset=0.0):
    pairs = [f"{t * 1e12:.3f}p {offset + scale * v:.6f}" for t, v in zip(times, values)]
    lines = []
    for index in range(0, len(pairs), 6):
        lines.append("+ " + " ".join(pairs[index:index + 6]))
    return "\n".join(lines)


# Smooth bench waveforms. Corners of PWL and PULSE sources are simulator breakpoints, and a few
# of them every UI cost the lane run more time steps than all its devices, so the bench drives
# tanh edges instead. A tanh edge rises from 20 to 80 % in 2*atanh(0.6)*tau.
EDGE_2080 = 60e-12
TAU = EDGE_2080 / (2 * np.arctanh(0.6))


def nrz_steps(bits, ui=UI, low=-1.0, high=1.0, lead=0.5):
    """(time, step) of every level change, starting from the middle level before the first bit."""
    levels = np.where(np.asarray(bits) > 0, high, low)
    steps = [(lead * ui, levels[0] - (low + high) / 2)]
    for index in range(1, len(levels)):
        change = levels[index] - levels[index - 1]
        if change:
            steps.append((index * ui, change))
    return (low + high) / 2, steps


def smooth_nrz(time, bits, ui=UI, low=-1.0, high=1.0):
    start, steps = nrz_steps(bits, ui, low, high)
    value = np.full_like(np.asarray(time, dtype=float), start)
    for at, change in steps:
        value += change * 0.5 * (1 + np.tanh((time - at) / TAU))
    return value


def smooth_nrz_expression(bits, scale, ui=UI):
    """The same waveform, times scale, as a B-source expression of time."""
    start, steps = nrz_steps(bits, ui)
    terms = [f"{start * scale:g}"]
    for at, change in steps:
        terms.append(f"{0.5 * change * scale:+g}*(1+tanh((time-{at:.6e})/{TAU:.6e}))")
    return " ".join(terms)


def expression_lines(expression, width=100):
    """A long B-source expression cut between its terms into continuation lines."""
    words, line, out = expression.split(" "), "", []
    for word in words:
        if len(line) + len(word) > width and line:
            out.append(line)
            line = ""
        line += word + " "
    out.append(line)
    return out


def clock_expression(frequency, low, high, delay=0.0, edge=EDGE_2080):
    """A square clock with tanh edges: middle + half swing * tanh(k sin(wt))."""
    sharpness = 2 * np.arctanh(0.6) / (2 * np.pi * frequency * edge)
    middle, half = (high + low) / 2, (high - low) / 2
    return f"{middle:g}+({half:g})*tanh({sharpness:.6g}*sin({2 * np.pi * frequency:.9e}*(time-{delay:.6e})))"


def quadrature_clocks(inner="source"):
    """The bench's 640 MHz quadrature clocks at CML levels with 60 ps edges, 50 ohm a side,
    CKIP rising at t = 0, as deck lines."""
    lines = ["* 640 MHz quadrature bench clocks, CML levels, 60 ps edges, 50 ohm a side; CKIP rises at t = 0"]
    for name, delay, low, high in (("ckip", 0.0, 0.7, 1.1), ("ckin", 0.0, 1.1, 0.7),
                                   ("ckqp", UI, 0.7, 1.1), ("ckqn", UI, 1.1, 0.7)):
        lines.append(f"b{name} {name}_{inner} 0 v={clock_expression(1 / (4 * UI), low, high, delay)}")
        lines.append(f"r{name} {name}_{inner} {name.upper()} 50")
    return lines
