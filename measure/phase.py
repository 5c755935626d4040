# ---------------------------------------------------------------------------
# measure/phase.py   output phase against the input, lock and ripple
# ---------------------------------------------------------------------------

from collections import namedtuple

import numpy as np

from measure import MeasureError
from measure.spectrum import resample

SETTLE         = 5e-9      # s, from the input to the lock window
WINDOW         = 4e-9      # s, lock window
MIN_FREERUN    = 0.2       # V peak, free-running differential tank
MIN_OWN        = 0.5       # of the free-running tank amplitude, in the window
MAX_PHASE_PP   = 10.0      # deg, locked phase peak to peak
SETTLED        = 5.0       # deg, either side of the final phase
HOLD           = 1e-9      # s, least settled stretch at the end of a run
RIPPLE         = 100e6     # Hz, supply ripple

Slices = namedtuple("Slices", "centre phase_deg amplitude")
Lock = namedtuple("Lock", "locked phase_pp_deg amp3_v phase_deg tank_ratio")
Ripple = namedtuple("Ripple", "phase_pk_deg drift_deg")


def whole_periods(duration, frequency):
    """Number of whole periods of frequency in duration."""
    return int(np.floor(duration * frequency + 1e-6))


# ---------------------------------------------------------------------------
# phase in slices of one input period
# ---------------------------------------------------------------------------

def phase_slices(t, out, inp, f_in, t_start, n_slices):
    """Phase of out at 3 f_in less three times the phase of inp at f_in.

    Each of n_slices is exactly one input period from t_start, so it holds
    three cycles of a locked output and a plain DFT over it is exact. Gives
    the slice centres (s), the phase unwrapped along the slices (deg) and
    the amplitude of out at 3 f_in (V peak).
    """
    period = 1 / f_in
    grid, out_values = resample(t, out, t_start, period, n_slices)
    inp_values = resample(t, inp, t_start, period, n_slices)[1]

    per_slice = len(grid) // n_slices
    turn = np.exp(-2j * np.pi * np.arange(per_slice) / per_slice)
    out_third = (out_values.reshape(n_slices, per_slice) * turn ** 3).sum(axis=1) * 2 / per_slice
    inp_first = (inp_values.reshape(n_slices, per_slice) * turn).sum(axis=1) * 2 / per_slice
    if np.abs(inp_first).min() < 1e-6:
        raise MeasureError(f"input has no component at {f_in:.4g} Hz in the window")

    phase = np.unwrap(np.angle(out_third * np.conj(inp_first) ** 3))
    centre = t_start + (np.arange(n_slices) + 0.5) * period
    return Slices(centre, np.degrees(phase), np.abs(out_third))


# ---------------------------------------------------------------------------
# lock decision
# ---------------------------------------------------------------------------

def held(slices):
    """Whether the phase of the slices stays within MAX_PHASE_PP, and its swing (deg)."""
    phase_pp = float(np.ptp(slices.phase_deg))
    return phase_pp < MAX_PHASE_PP, phase_pp


def locked(t, out, inp, f_in, t_start, freerun_amp, window=WINDOW, t_input=0.0, *, tank_amp):
    """Lock decision over window from t_start, with the figures behind it.

    Locked needs a free-running tank amplitude (freerun_amp, V peak, from
    its own run) of at least MIN_FREERUN, a tank amplitude in the window
    (tank_amp, V peak) of at least MIN_OWN of it, and a phase that moves
    less than MAX_PHASE_PP peak to peak. A core driven far from its own
    frequency can hold the output's phase while its oscillation is quenched,
    which the second condition refuses. Slices longer than one input period
    would hide a pulled oscillator whose beat period equals the slice. The
    phase given is the circular mean over the window, from -180 to 180
    degrees.
    """
    if not (np.isfinite(freerun_amp) and freerun_amp > 0):
        raise MeasureError(f"free-running tank amplitude is {freerun_amp}")
    if not (np.isfinite(tank_amp) and tank_amp >= 0):
        raise MeasureError(f"tank amplitude in the window is {tank_amp}")
    if t_start < t_input + SETTLE - 1e-15:
        raise MeasureError(f"lock window starts {(t_start - t_input) * 1e9:.3g} ns "
                           f"after the input, at least {SETTLE * 1e9:g} ns needed")
    slices = phase_slices(t, out, inp, f_in, t_start, whole_periods(window, f_in))
    steady, phase_pp = held(slices)
    ratio = tank_amp / freerun_amp
    verdict = freerun_amp >= MIN_FREERUN and ratio >= MIN_OWN and steady
    mean = np.degrees(np.angle(np.exp(1j * np.radians(slices.phase_deg)).mean()))
    return Lock(bool(verdict), phase_pp, float(slices.amplitude.mean()), float(mean), float(ratio))


def beat(slices):
    """Mean beat (Hz) of an output that slips against the input, over whole turns.

    The phase is unwrapped along the slices, and the beat is timed between
    the first and the last time that it has moved a whole number of turns
    from the first slice, so a part turn at either end does not bias it. A
    pulled oscillator slips fast and then dwells, so a line fitted over a
    window that holds part of a turn would not do. Positive when the output
    runs above three times the input.
    """
    centre, phase = np.asarray(slices.centre), np.asarray(slices.phase_deg)
    if len(centre) < 2 or len(phase) != len(centre):
        raise MeasureError("a beat needs at least two slices of phase")
    if not (np.isfinite(centre).all() and np.isfinite(phase).all()):
        raise MeasureError("phase or slice time is NaN or inf")
    turns = (phase - phase[0]) / 360.0
    sign = 1.0 if turns[-1] >= 0 else -1.0
    turns = sign * turns
    whole = int(np.floor(turns.max() + 1e-9))
    if whole < 2:
        raise MeasureError(f"the phase slips {turns.max():.2f} turns, two are needed for a beat")

    # first crossing of each whole turn
    times = []
    for turn in (1, whole):
        after = int(np.flatnonzero(turns >= turn - 1e-9)[0])
        share = (turn - turns[after - 1]) / (turns[after] - turns[after - 1])
        times.append(centre[after - 1] + share * (centre[after] - centre[after - 1]))
    return float(sign * (whole - 1) / (times[1] - times[0]))


# ---------------------------------------------------------------------------
# settling after the input arrives
# ---------------------------------------------------------------------------

def settle_time(slices, t_input, band=SETTLED, hold=HOLD):
    """Time (s) from t_input until the output phase stays within band of its final value.

    The final value is the phase of the last slice, and the time runs to the
    start of the first slice from which every later slice lies within band
    (deg) of it. The phase is unwrapped along the slices, so a cycle slipped
    before lock counts as unsettled. A settled stretch shorter than hold is
    no evidence of lock and is refused.
    """
    centre, phase = np.asarray(slices.centre), np.asarray(slices.phase_deg)
    if len(centre) < 2 or len(phase) != len(centre):
        raise MeasureError("settling needs at least two slices of phase")
    if not (np.isfinite(centre).all() and np.isfinite(phase).all()):
        raise MeasureError("phase or slice time is NaN or inf")
    length = centre[1] - centre[0]
    if length <= 0 or not np.allclose(np.diff(centre), length, rtol=1e-6, atol=0):
        raise MeasureError("slices are not evenly spaced in time")
    starts = centre - length / 2
    if t_input > starts[0] + 1e-3 * length:
        raise MeasureError(f"slices start {(t_input - starts[0]) * 1e9:.3g} ns "
                           f"before the input at {t_input:.4g} s")

    outside = np.flatnonzero(np.abs(phase - phase[-1]) > band)
    first = outside[-1] + 1 if outside.size else 0
    settled = starts[-1] + length - starts[first]
    if settled < hold - 1e-3 * length:
        raise MeasureError(f"phase holds within {band:g} degrees for only "
                           f"{settled * 1e9:.3g} ns at the end, {hold * 1e9:g} ns needed")
    return float(starts[first] - t_input)


# ---------------------------------------------------------------------------
# phase moved by supply ripple
# ---------------------------------------------------------------------------

def lockin(times, series, frequency=RIPPLE):
    """Peak amplitude of series at frequency, by I/Q projection with the mean removed."""
    angle = 2 * np.pi * frequency * times
    deviation = series - series.mean()
    return float(np.hypot(2 * np.mean(deviation * np.cos(angle)),
                          2 * np.mean(deviation * np.sin(angle))))


def ripple_phase(plus, minus, frequency=RIPPLE):
    """Peak phase (deg) that the ripple moves, from two runs of opposite ripple.

    Both runs share the input's turn-on and the regulator's slow recovery
    from its load step, so half their difference holds the ripple's effect
    alone. Half their sum is the common trajectory, and its own lock-in
    amplitude is given as the drift that the difference removed. The runs
    are sliced on one grid that spans a whole number of ripple periods.
    """
    centre = plus.centre
    if len(centre) != len(minus.centre) or not np.allclose(centre, minus.centre,
                                                           rtol=0, atol=1e-15):
        raise MeasureError("the runs of opposite ripple are sliced differently")
    slice_length = centre[1] - centre[0]
    cycles = (centre[-1] - centre[0] + slice_length) * frequency
    if round(cycles) < 1 or abs(cycles - round(cycles)) > slice_length * frequency:
        raise MeasureError(f"slices span {cycles:.3g} ripple periods, not a whole number")

    return Ripple(lockin(centre, (plus.phase_deg - minus.phase_deg) / 2, frequency),
                  lockin(centre, (plus.phase_deg + minus.phase_deg) / 2, frequency))
