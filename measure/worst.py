# ---------------------------------------------------------------------------
# measure/worst.py   worst figure over several frequencies
# ---------------------------------------------------------------------------

import math

from measure import MeasureError

# figures of a run that mean something only when its output locked
LOCKED_ONLY = ("pout_dbm", "fund_dbc", "h2_dbc", "h4_dbc", "h5_dbc", "phase_deg",
               "lock_time_ns")


def worst_dbc(levels):
    """Highest spurious level (dBc)."""
    return max(points(levels))


def lowest_power(powers):
    """Lowest output power (dBm)."""
    return min(points(powers))


def all_locked(verdicts):
    """1 only if every point locked, else 0."""
    return int(all(points(verdicts)))


def withhold(figures, names=LOCKED_ONLY):
    """Figures of one run, less names unless it locked, and the names held back.

    A purity or drive figure from an unlocked run would be judged against
    its row as if the output were locked, so it is left out and its row
    fails for want of a figure.
    """
    verdict = figures.get("locked")
    if verdict is None:
        raise MeasureError("run has no lock verdict")
    if verdict not in (0, 1):
        raise MeasureError(f"lock verdict is {verdict}, not 0 or 1")
    if verdict:
        return dict(figures), []
    held = [name for name in figures if name in names]
    return {name: value for name, value in figures.items() if name not in held}, held


def points(values):
    values = list(values)
    if not values:
        raise MeasureError("no points to take the worst of")
    if any(math.isnan(value) for value in values):
        raise MeasureError("a point is NaN")
    return values
