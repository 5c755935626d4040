# ---------------------------------------------------------------------------
# measure/adler.py   lock range from locked phases by Adler's equation
# ---------------------------------------------------------------------------

from collections import namedtuple

import numpy as np

from measure import MeasureError

MAX_CONDITION  = 1e6       # of the fit matrix, phases too close together above it
MAX_RESIDUAL   = 0.1       # rms frequency misfit as a share of the half-width

Adler = namedtuple("Adler", "centre half_width phase0_deg low high")
Pulled = namedtuple("Pulled", "centre half_width")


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


def pulled_range(frequencies, beats):
    """Centre and half-width (Hz) of the lock range from two pulled runs.

    Outside the lock range Adler's equation slips the output against the
    input with a mean beat of sqrt((f - fc)^2 - h^2), so one run below the
    range and one above it give fc and h. Below the range the output runs
    above the input (positive beat) and above it below (negative beat).
    """
    if len(frequencies) != 2 or len(beats) != 2:
        raise MeasureError(f"{len(frequencies)} frequencies and {len(beats)} beats, "
                           f"two pulled runs are needed")
    values = np.asarray(list(frequencies) + list(beats), dtype=float)
    if not np.isfinite(values).all():
        raise MeasureError("a frequency or beat is NaN or inf")
    (low, beat_low), (high, beat_high) = sorted(zip(map(float, frequencies), map(float, beats)))
    if low == high:
        raise MeasureError(f"both pulled runs are at {low / 1e9:.4g} GHz")
    if not (beat_low > 0 > beat_high):
        raise MeasureError(f"beats of {beat_low / 1e9:.3g} GHz at {low / 1e9:.4g} GHz and "
                           f"{beat_high / 1e9:.3g} GHz at {high / 1e9:.4g} GHz do not lie "
                           f"either side of a lock range")

    # (fc - low)^2 - beat_low^2 = (high - fc)^2 - beat_high^2
    centre = ((high ** 2 - beat_high ** 2) - (low ** 2 - beat_low ** 2)) / (2 * (high - low))
    square = (centre - low) ** 2 - beat_low ** 2
    if not low < centre < high or square <= 0:
        raise MeasureError(f"the beats give no lock range (centre {centre / 1e9:.4g} GHz, "
                           f"h^2 {square / 1e18:.3g} GHz^2)")
    return Pulled(float(centre), float(np.sqrt(square)))
