"""Equalised eyes of the lane: logic samples on codes, unquantised samples, code sweeps and agreement."""

import numpy as np

from yelma.measure import MeasurementError

# the logic's units: FFE taps in 1/64, DFE tap in 1/8 of a half-LSB, equalised samples in
# 1/64 of a half-LSB
FFE_SCALE = 64
DFE_SCALE = 8
FINE_SCALE = 64
MAX_SPACING = 4


def half_lsb(held_mv, lsb_mv):
    """Held differential voltages in the logic's half-LSB units, where code c stands for 2c - 7."""
    if not lsb_mv > 0:
        raise MeasurementError(f"an LSB of {lsb_mv} mV is not a step")
    return 2.0 * np.asarray(held_mv, dtype=float) / lsb_mv


def equalise(values, sent, pre, post, dfe):
    """FFE and DFE of consecutive samples as the logic forms them, without its quantiser.

    values are in half-LSB, sent holds the transmitted bits of the same symbols, and the DFE
    takes its past symbol from sent, as the eye scope does. The first and last symbols lack a
    neighbour and are dropped, so the result is values[1:-1] equalised."""
    values = np.asarray(values, dtype=float)
    sent = np.asarray(sent)
    if values.ndim != 1 or values.shape != sent.shape:
        raise MeasurementError("samples and sent bits must be two arrays of one length")
    if values.size < 3:
        raise MeasurementError("equalising needs at least three consecutive samples")
    if not set(np.unique(sent)) <= {0, 1}:
        raise MeasurementError("sent bits must be 0 or 1")
    ffe = values[1:-1] + (pre * values[2:] + post * values[:-2]) / FFE_SCALE
    past = 2.0 * sent[:-2] - 1.0
    return ffe - dfe / DFE_SCALE * past


def inner_height(values, sent):
    """Lowest sample of a sent one less the highest of a sent zero; negative when closed."""
    values = np.asarray(values, dtype=float)
    sent = np.asarray(sent)
    if values.shape != sent.shape or values.size == 0:
        raise MeasurementError("an eye needs samples and sent bits of one length")
    ones, zeros = values[sent == 1], values[sent == 0]
    if ones.size == 0 or zeros.size == 0:
        raise MeasurementError("an eye needs both ones and zeros")
    return float(ones.min() - zeros.max())


def align_bits(values, bits, search, window=256):
    """Sent bit of each sample, from a pattern that starts `search` symbols before the first.

    Sample i is taken as symbol i - shift of the pattern, with the shift in 0 .. search - 1 that
    best matches the signs of the first `window` samples. Returns the aligned bits, the shift
    and the sign mismatches over every sample."""
    values = np.asarray(values, dtype=float)
    bits = np.asarray(bits)
    if values.ndim != 1 or bits.ndim != 1 or values.size == 0:
        raise MeasurementError("samples and pattern must be two nonempty arrays")
    if bits.size < values.size + search or search < 1:
        raise MeasurementError(f"{bits.size} pattern bits do not cover {values.size} samples "
                               f"and a search of {search}")
    if not set(np.unique(bits)) <= {0, 1}:
        raise MeasurementError("pattern bits must be 0 or 1")
    signs = values > 0
    span = min(window, values.size)
    misses = [int(np.sum(signs[:span] != bits[search - shift:search - shift + span]))
              for shift in range(search)]
    shift = int(np.argmin(misses))
    sent = bits[search - shift:search - shift + values.size].astype(np.int8)
    return sent, shift, int(np.sum(signs != sent))


def logic_eye_lsb(fine, sent):
    """Inner eye of the logic's equalised samples (1/64 half-LSB) in LSB."""
    return inner_height(np.asarray(fine, dtype=float) / FINE_SCALE, sent) / 2.0


def sweep_edges(codes, heights, centre):
    """Eye edges of a code sweep, (left, right) in codes.

    codes are unwrapped interpolator codes in any order and heights the eye height at each
    (open above zero). Walking out from the centre on each side, the edge lies where the height
    crosses zero between the last open code and the first closed one, interpolated linearly.
    Neighbouring codes must lie at most MAX_SPACING apart up to the edge, and a side that never
    closes fails."""
    codes = np.asarray(codes, dtype=float)
    heights = np.asarray(heights, dtype=float)
    if codes.shape != heights.shape or codes.ndim != 1:
        raise MeasurementError("codes and heights must be two arrays of one length")
    if len(np.unique(codes)) != codes.size:
        raise MeasurementError("a code appears twice in the sweep")
    if not np.all(np.isfinite(heights)):
        raise MeasurementError("an eye height is not a number")
    at_centre = heights[codes == centre]
    if at_centre.size != 1 or at_centre[0] <= 0:
        raise MeasurementError(f"the eye is not open at the centre code {centre}")

    edges = []
    for direction in (-1, 1):
        side = (codes - centre) * direction >= 0
        order = np.argsort((codes[side] - centre) * direction)
        walk_codes, walk_heights = codes[side][order], heights[side][order]
        edge = None
        for index in range(1, walk_codes.size):
            gap = abs(walk_codes[index] - walk_codes[index - 1])
            if gap > MAX_SPACING:
                raise MeasurementError(f"codes {walk_codes[index - 1]:g} and {walk_codes[index]:g} "
                                       f"lie {gap:g} apart, more than {MAX_SPACING}")
            if walk_heights[index] <= 0:
                open_code, closed_code = walk_codes[index - 1], walk_codes[index]
                open_height, closed_height = walk_heights[index - 1], walk_heights[index]
                edge = open_code + (closed_code - open_code) * open_height / (open_height - closed_height)
                break
        if edge is None:
            name = "left" if direction < 0 else "right"
            raise MeasurementError(f"the {name} edge is not bracketed: the eye is still open at "
                                   f"code {walk_codes[-1]:g}")
        edges.append(float(edge))
    return edges[0], edges[1]


def relative_error_pct(model, transistor):
    if transistor == 0 or not np.isfinite(transistor) or not np.isfinite(model):
        raise MeasurementError(f"no relative error of {model} against {transistor}")
    return float(abs(model - transistor) / abs(transistor) * 100.0)


def trim_text(trims):
    """28 trim codes as four rows of seven signed numbers, slice 0 first."""
    trims = np.asarray(trims, dtype=int)
    if trims.shape != (4, 7):
        raise MeasurementError("trim codes must be 4 x 7")
    return " / ".join(" ".join(f"{code:+d}" for code in row) for row in trims)


def symbol_origin(instants, labels, ui):
    """Time of symbol 0's sample, from samples whose symbol labels are known (the locked run)."""
    instants = np.asarray(instants, dtype=float)
    labels = np.asarray(labels)
    if instants.shape != labels.shape or instants.size == 0:
        raise MeasurementError("instants and labels must be two arrays of one length")
    offsets = instants - labels * ui
    if np.ptp(offsets) > 0.25 * ui:
        raise MeasurementError("the labelled samples do not lie one UI apart")
    return float(np.median(offsets))


def symbol_labels(instants, origin, shift, ui):
    """Symbol of each sample taken `shift` later than the locked samples, by its time."""
    return np.rint((np.asarray(instants, dtype=float) - shift - origin) / ui).astype(np.int64)


def absolute_labels(instants, shift, period, ui):
    """Driver symbol of each consecutive sample, from a latency found modulo the pattern period.

    Sample i carries pattern position i + shift; of the symbols at that position, it is the one
    sent less than a period before the sample."""
    instants = np.asarray(instants, dtype=float)
    if instants.size == 0:
        raise MeasurementError("no samples to label")
    labels = np.arange(instants.size) + shift
    turns = np.floor((instants[0] / ui - labels[0]) / period)
    return labels + int(turns) * period
