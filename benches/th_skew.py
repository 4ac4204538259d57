#!/usr/bin/env python3
"""Sampling skew of th_quad's four slices, from the held values that benches/th_skew.sp writes."""

import math
import os
import pathlib
import sys

import numpy as np

UI = 1 / 2.56e9
PERIOD = 4 * UI
FREQUENCY = 2.56e9 * 11 / 24
SLICES = 4
FILE = "held.txt"

# a slice needs more samples than its three unknowns, and the deck gives six
MIN_SAMPLES = 6

# The phase of a fit is only as good as its residual against the amplitude. We stop where the
# residual alone could move a sampling instant by a tenth of the 10 ps limit.
MAX_PHASE_ERROR = 1e-12


class SkewError(Exception):
    pass


def read_held(path):
    """{slice: [(period, held volts)]} from the lines 'slice period nominal_s ckc_rise_s held_v'."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise SkewError(f"{path} does not exist: the deck wrote no held values")
    samples = {k: {} for k in range(SLICES)}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        words = text.split()
        try:
            if len(words) != 5:
                raise ValueError
            k, period = int(words[0]), int(words[1])
            *_, held = [float(word) for word in words[2:]]
        except ValueError:
            raise SkewError(f"{path}:{number}: can't read '{text}'") from None
        if k not in samples:
            raise SkewError(f"{path}:{number}: no slice {k}")
        if not math.isfinite(held):
            raise SkewError(f"{path}:{number}: held value {words[4]}")
        if period in samples[k]:
            raise SkewError(f"{path}:{number}: slice {k} period {period} twice")
        samples[k][period] = held
    for k, found in samples.items():
        if len(found) < MIN_SAMPLES:
            raise SkewError(f"{path}: slice {k} has {len(found)} samples, fewer than {MIN_SAMPLES}")
    return {k: sorted(found.items()) for k, found in samples.items()}


def fit_slice(k, samples):
    """Amplitude, phase (rad), offset and rms residual of held = A sin(wt + phase) + C at the nominal instants."""
    periods = np.array([period for period, _ in samples], dtype=float)
    held = np.array([value for _, value in samples])
    omega = 2 * np.pi * FREQUENCY
    instants = k * UI + periods * PERIOD
    basis = np.column_stack([np.sin(omega * instants), np.cos(omega * instants), np.ones_like(instants)])
    (a, b, offset), *_ = np.linalg.lstsq(basis, held, rcond=None)
    residual = float(np.sqrt(np.mean((held - basis @ [a, b, offset]) ** 2)))
    return float(np.hypot(a, b)), float(np.arctan2(b, a)), float(offset), residual


def skew(samples):
    """Each slice's deviation from its one-UI place (s, late positive), and the largest rms residual (V)."""
    omega = 2 * np.pi * FREQUENCY
    fits = [fit_slice(k, samples[k]) for k in range(SLICES)]
    for k, (amplitude, _, _, residual) in enumerate(fits):
        spread = residual / (amplitude * omega) * math.sqrt(2 / len(samples[k])) if amplitude > 0 else math.inf
        if spread > MAX_PHASE_ERROR:
            raise SkewError(f"slice {k}: fit residual {residual * 1e3:.3g} mV against an amplitude of "
                            f"{amplitude * 1e3:.3g} mV leaves the phase uncertain by {spread * 1e12:.3g} ps")
    phases = np.array([phase for _, phase, _, _ in fits])
    delays = np.angle(np.exp(1j * (phases - phases[0]))) / omega
    deviations = delays - delays.mean()
    return deviations, max(residual for *_, residual in fits)


def main():
    try:
        if "SIGNOFF_DIR" not in os.environ:
            raise SkewError("SIGNOFF_DIR is not set, so there is no run folder to read")
        deviations, residual = skew(read_held(pathlib.Path(os.environ["SIGNOFF_DIR"]) / FILE))
    except SkewError as error:
        print(f"th_skew: {error}", file=sys.stderr)
        return 1
    for k, deviation in enumerate(deviations):
        print(f"skew_slice{k}_ps = {deviation * 1e12:.3f}")
    print(f"fit_residual_mv = {residual * 1e3:.4f}")
    print(f"skew_ps = {np.max(np.abs(deviations)) * 1e12:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
