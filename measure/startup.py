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
