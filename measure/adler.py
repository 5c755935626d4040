# ---------------------------------------------------------------------------
# measure/adler.py   lock range from locked phases by Adler's equation
# ---------------------------------------------------------------------------

from collections import namedtuple

import numpy as np

from measure import MeasureError

MAX_CONDITION  = 1e6       # of the fit matrix, phases too close together above it
MAX_RESIDUAL   = 0.1       # rms frequency misfit as a share of the half-width

Adler = namedtuple("Adler", "centre half_width phase0_deg low high")


def adler(frequencies, phases_deg, verdicts):
    """Centre and half-width (Hz) of the lock range from locked points.

    Adler's equation puts the locked phase at sin(phi - phi0) = (f - fc) / h,
    which is linear in h cos(phi0), h sin(phi0) and fc. Three locked points
    give them exactly, more are fitted by least squares. Every point must be
    locked, and all must lie on one branch of the sine, so that the phase
    moves one way with frequency.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    phases = np.radians(np.asarray(phases_deg, dtype=float))
    verdicts = list(verdicts)
    if not len(frequencies) == len(phases) == len(verdicts):
        raise MeasureError(f"{len(frequencies)} frequencies, {len(phases)} phases "
                           f"and {len(verdicts)} lock verdicts")
    if len(frequencies) < 3:
        raise MeasureError(f"{len(frequencies)} locked points, Adler's equation needs three")
    if not (np.isfinite(frequencies).all() and np.isfinite(phases).all()):
        raise MeasureError("a frequency or phase is NaN or inf")
    for frequency, verdict in zip(frequencies, verdicts):
        if verdict != 1:
            raise MeasureError(f"point at {frequency / 1e9:.4g} GHz is not locked, "
                               f"so it lies outside the lock range")

    # linear fit
    matrix = np.column_stack([np.sin(phases), np.cos(phases), np.ones_like(phases)])
    if np.linalg.cond(matrix) > MAX_CONDITION:
        raise MeasureError("locked phases too close together to fit Adler's equation")
    (along, across, centre), *_ = np.linalg.lstsq(matrix, frequencies, rcond=None)
    half_width = float(np.hypot(along, across))
    phase0 = float(np.arctan2(-across, along))

    # checks
    misfit = np.sqrt(np.mean((matrix @ (along, across, centre) - frequencies) ** 2))
    if misfit > MAX_RESIDUAL * half_width:
        raise MeasureError(f"points miss Adler's equation by {misfit / 1e9:.3g} GHz rms, "
                           f"over {MAX_RESIDUAL:g} of the {half_width / 1e9:.3g} GHz half-width")
    branch = np.cos(phases - phase0)
    if not ((branch > 0).all() or (branch < 0).all()):
        raise MeasureError("locked phase does not move one way with frequency")
    return Adler(float(centre), half_width, float(np.degrees(phase0)),
                 float(centre - half_width), float(centre + half_width))
