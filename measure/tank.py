# ---------------------------------------------------------------------------
# measure/tank.py   tank resonance and injection share from .ac runs
# ---------------------------------------------------------------------------

from collections import namedtuple

import numpy as np

from measure import MeasureError

Tank = namedtuple("Tank", "f0_hz conductance_s capacitance_f half_band_hz share")


def tank(frequencies, z_tank, z_injected):
    """Resonance of a tank from its driving-point impedance, and the share of an injection.

    z_tank is the tank voltage for a unit current into the tank, z_injected
    the same voltage for a unit current at the injection point. The
    resonance is where the admittance 1/z_tank turns from inductive to
    capacitive as the frequency rises, its conductance is the real part there (negative for a
    tank that oscillates), and the capacitance is half the slope of the
    susceptance against angular frequency, as for a parallel LC. The
    half-band is |G| / (4 pi C). The share is |z_injected / z_tank| at
    the resonance.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    z_tank = np.asarray(z_tank, dtype=complex)
    z_injected = np.asarray(z_injected, dtype=complex)
    if not len(frequencies) == len(z_tank) == len(z_injected) or len(frequencies) < 3:
        raise MeasureError("a tank needs at least three points of frequency and both impedances")
    if not (np.isfinite(frequencies).all() and np.isfinite(z_tank).all()
            and np.isfinite(z_injected).all()):
        raise MeasureError("a frequency or impedance is NaN or inf")
    if (np.abs(z_tank) == 0).any():
        raise MeasureError("the tank impedance is zero at a point")
    order = np.argsort(frequencies)
    frequencies, z_tank, z_injected = frequencies[order], z_tank[order], z_injected[order]

    admittance = 1 / z_tank
    susceptance = admittance.imag
    rising = np.flatnonzero((susceptance[:-1] < 0) & (susceptance[1:] >= 0))
    if not rising.size:
        raise MeasureError(f"no resonance between {frequencies[0] / 1e9:.4g} and "
                           f"{frequencies[-1] / 1e9:.4g} GHz")
    if rising.size > 1:
        raise MeasureError(f"{rising.size} resonances in the sweep, at "
                           + ", ".join(f"{frequencies[i] / 1e9:.4g}" for i in rising) + " GHz")
    i = int(rising[0])
    share = susceptance[i] / (susceptance[i] - susceptance[i + 1])
    f0 = frequencies[i] + share * (frequencies[i + 1] - frequencies[i])
    conductance = admittance.real[i] + share * (admittance.real[i + 1] - admittance.real[i])
    slope = (susceptance[i + 1] - susceptance[i]) / (2 * np.pi * (frequencies[i + 1] - frequencies[i]))
    capacitance = slope / 2
    ratio = np.abs(z_injected / z_tank)
    return Tank(float(f0), float(conductance), float(capacitance),
                float(abs(conductance) / (4 * np.pi * capacitance)),
                float(ratio[i] + share * (ratio[i + 1] - ratio[i])))
