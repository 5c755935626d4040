# ---------------------------------------------------------------------------
# measure/spectrum.py   harmonic components over whole periods
# ---------------------------------------------------------------------------

import numpy as np

from measure import MeasureError

# Linear interpolation holds a 77 GHz tone to about 0.01 dB only while the
# simulator's step is at most 0.2 ps, so a coarser window is refused.
MAX_STEP  = 0.2e-12    # s
LOAD      = 100.0      # ohm, differential


def resample(t, v, t_start, period, n_periods):
    """Times and values of v on a uniform grid over n_periods from t_start.

    Every period holds the same whole number of points, at most MAX_STEP
    apart, and the values are interpolated linearly.
    """
    if n_periods < 1:
        raise MeasureError("window holds no whole period")
    per_period = int(np.ceil(period / MAX_STEP - 1e-6))
    grid = t_start + np.arange(n_periods * per_period) * (period / per_period)
    t_stop = t_start + n_periods * period
    if grid[0] < t[0] or grid[-1] > t[-1]:
        raise MeasureError(f"window {t_start:.4g} to {t_stop:.4g} s lies beyond "
                           f"the data ({t[0]:.4g} to {t[-1]:.4g} s)")

    first = np.searchsorted(t, grid[0], "right") - 1
    last = np.searchsorted(t, grid[-1], "left")
    step = np.diff(t[first:last + 1]).max()
    if step > 1.001 * MAX_STEP:
        raise MeasureError(f"simulator step of {step * 1e12:.3g} ps in the window, "
                           f"above the {MAX_STEP * 1e12:g} ps that interpolation allows")
    return grid, np.interp(grid, t, v)


def components(t, v, f_ref, t_start, n_periods, harmonics):
    """Complex peak amplitudes of v at k f_ref, one for each k in harmonics.

    The FFT is Hann-windowed over n_periods whole periods of f_ref from
    t_start and corrected for the window's coherent gain of 1/2. Phases are
    those of a cosine at t_start.
    """
    if n_periods < 2:
        raise MeasureError("a Hann window needs at least two periods to "
                           "separate the harmonics")
    values = resample(t, v, t_start, 1 / f_ref, n_periods)[1]
    window = np.hanning(len(values) + 1)[:-1]
    spectrum = np.fft.rfft(values * window) * 2 / window.sum()
    return np.array([spectrum[k * n_periods] for k in harmonics])


def dbc(component, carrier):
    """Level of a component against the carrier (dBc)."""
    return float(20 * np.log10(abs(component) / abs(carrier)))


def dbm(amplitude, load=LOAD):
    """Power (dBm) of a differential peak voltage across the load."""
    return float(10 * np.log10(abs(amplitude) ** 2 / (2 * load) / 1e-3))
