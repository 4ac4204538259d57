"""Flash thresholds from a deck's printed figures: LSB, deviations and offsets."""

import math
import re

from yelma.measure import MeasurementError

COMPARATORS = 7
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def figures(text):
    """Every `name = number` line; a value that is not a finite number is an error."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise MeasurementError(f"unreadable value in {line.strip()!r}") from None
        if not math.isfinite(number):
            raise MeasurementError(f"value is not finite in {line.strip()!r}")
        found[name] = number
    return found


def thresholds(found, prefix="threshold", suffix="_mv"):
    """t0..t6 in mV from parsed figures; every one must be there."""
    missing = [j for j in range(COMPARATORS) if f"{prefix}{j}{suffix}" not in found]
    if missing:
        raise MeasurementError(f"missing {prefix}N{suffix} for comparators {missing}")
    return [found[f"{prefix}{j}{suffix}"] for j in range(COMPARATORS)]


def lsb(values):
    """Mean step of the thresholds, (t6 - t0) / 6."""
    _check(values)
    step = (values[-1] - values[0]) / (COMPARATORS - 1)
    if step <= 0:
        raise MeasurementError(f"thresholds do not rise: t0 {values[0]}, t6 {values[-1]}")
    return step


def deviations(values, step):
    """Each threshold against (j - 3) times the LSB."""
    _check(values)
    middle = (COMPARATORS - 1) // 2
    return [value - (j - middle) * step for j, value in enumerate(values)]


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = list(values)
    if not values:
        raise MeasurementError("no values")
    return max(values, key=abs)


def offsets(measured, reference):
    """Each comparator's threshold against its mismatch-free threshold."""
    if len(measured) != len(reference):
        raise MeasurementError(f"{len(measured)} thresholds against {len(reference)} references")
    return [m - r for m, r in zip(measured, reference)]


def _check(values):
    if len(values) != COMPARATORS:
        raise MeasurementError(f"expected {COMPARATORS} thresholds, got {len(values)}")
    for value in values:
        if not math.isfinite(value):
            raise MeasurementError(f"threshold is not finite: {value}")
