# ---------------------------------------------------------------------------
# measure/startup.py   oscillator start-up time from the tank envelope
# ---------------------------------------------------------------------------

from collections import namedtuple

import numpy as np

from measure import MeasureError

LEVEL = 0.2    # V peak, differential tank

Startup = namedtuple("Startup", "time_ns amplitude_v")


class StartupFailed(MeasureError):
    """The tank envelope never reached the start-up level."""

    def __init__(self, amplitude_v, level):
        super().__init__(f"tank envelope reaches only {amplitude_v:.3g} V, "
                         f"never {level:g} V")
        self.amplitude_v = amplitude_v


def startup(t, tank, t_kick, level=LEVEL):
    """Time (ns) from the kick until the tank envelope first reaches level.

    The envelope is the peak of each half cycle, interpolated between the
    peaks around the crossing. The final amplitude is the mean of the last
    two whole half cycles. A level never reached raises StartupFailed.
    """
    after = t >= t_kick
    times, values = t[after], tank[after]
    if len(times) < 2:
        raise MeasureError(f"no data after the kick at {t_kick:.4g} s")

    # half-cycle peaks
    edges = np.flatnonzero(np.signbit(values[1:]) != np.signbit(values[:-1])) + 1
    halves = np.split(np.arange(len(values)), edges)
    peaks = np.array([half[np.argmax(np.abs(values[half]))] for half in halves])
    envelope = np.abs(values[peaks])
    final = float(envelope[-3:-1].mean() if len(envelope) >= 4 else envelope.max())

    # first crossing
    reached = np.flatnonzero(envelope >= level)
    if not reached.size:
        raise StartupFailed(final, level)
    first = reached[0]
    crossing = times[peaks[first]]
    if first:
        crossing = np.interp(level, envelope[first - 1:first + 1],
                             times[peaks[first - 1:first + 1]])
    return Startup(float((crossing - t_kick) * 1e9), final)


# ---------------------------------------------------------------------------
# regulator settling after the supply ramp
# ---------------------------------------------------------------------------

STRETCH = 20e-6     # s, settled stretch at the end of a run
STILL   = 0.002     # share of the final value, most movement in the stretch


def supply_settle(t, values, t_cross, share, stretch=STRETCH, still=STILL):
    """Time (s) from t_cross until values stay within share of their final value.

    The final value is the mean over the last stretch of the run, and a run
    still moving there by more than still of it is refused, because its
    final value is not known. Gives the time and the final value.
    """
    t, values = np.asarray(t, float), np.asarray(values, float)
    if len(t) < 2 or len(values) != len(t) or not np.isfinite(values).all():
        raise MeasureError("supply waveform is empty, uneven or not finite")
    if t[-1] - stretch < t_cross:
        raise MeasureError(f"run ends {(t[-1] - t_cross) * 1e6:.3g} us after the crossing, "
                           f"{stretch * 1e6:g} us of settled stretch needed after it")
    end = t >= t[-1] - stretch
    final = float(values[end].mean())
    moving = float(np.ptp(values[end]))
    if moving > still * abs(final):
        raise MeasureError(f"still moving {moving * 1e3:.3g} mV in the last "
                           f"{stretch * 1e6:g} us, so the final value is not known")
    outside = np.flatnonzero((np.abs(values - final) > share * abs(final)) & (t >= t_cross))
    if not outside.size:
        return 0.0, final
    if outside[-1] + 1 >= len(t):
        raise MeasureError("outside the band at the end of the run")
    return max(0.0, float(t[outside[-1] + 1] - t_cross)), final
