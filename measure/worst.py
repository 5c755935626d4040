# ---------------------------------------------------------------------------
# measure/worst.py   worst figure over several frequencies
# ---------------------------------------------------------------------------

import math

from measure import MeasureError


def worst_dbc(levels):
    """Highest spurious level (dBc)."""
    return max(points(levels))


def lowest_power(powers):
    """Lowest output power (dBm)."""
    return min(points(powers))


def all_locked(verdicts):
    """1 only if every point locked, else 0."""
    return int(all(points(verdicts)))


def points(values):
    values = list(values)
    if not values:
        raise MeasureError("no points to take the worst of")
    if any(math.isnan(value) for value in values):
        raise MeasureError("a point is NaN")
    return values
