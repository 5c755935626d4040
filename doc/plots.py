#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# doc/plots.py   datasheet plots from a sign-off run
# ---------------------------------------------------------------------------

import argparse
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from records import RecordError, finish, printed                   # noqa: E402
from measure import MeasureError                                    # noqa: E402
from measure.rawfile import read                                    # noqa: E402
from measure.spectrum import dbm, resample                          # noqa: E402

import matplotlib                                                   # noqa: E402
matplotlib.use("Agg")
import matplotlib.pyplot as plt                                     # noqa: E402

plt.rcParams.update({"font.size": 8})

CORNERS = ("tt", "slow_hot", "slow_cold", "fast_cold")
LOCK_POINTS = ((760, 76.0), (771, 77.1), (780, 78.0))
F_FUNCTION = 77.1e9 / 3
T_WINDOW = (8.5e-9, 12.5e-9)    # s, lock window of the function bench


def spectrum(run, picture):
    """Output spectrum of the function bench at tt, locked at 77.1 GHz."""
    t, vectors = read(run / "spec" / "function" / "tt" / "function" / "run.raw")
    out = vectors["v(outp)"] - vectors["v(outn)"]
    periods = int(np.floor((T_WINDOW[1] - T_WINDOW[0]) * F_FUNCTION + 1e-6))
    grid, values = resample(t, out, T_WINDOW[0], 1 / F_FUNCTION, periods)
    window = np.hanning(len(values))
    amplitude = np.abs(np.fft.rfft(values * window)) * 2 / window.sum()
    frequency = np.fft.rfftfreq(len(values), grid[1] - grid[0])
    keep = (frequency > 1e9) & (frequency < 170e9)
    level = 10 * np.log10(np.maximum(amplitude[keep], 1e-9) ** 2 / 200 / 1e-3)

    figure, axes = plt.subplots(figsize=(4.2, 2.6), dpi=120)
    axes.plot(frequency[keep] / 1e9, level, lw=0.8)
    for harmonic in (1, 2, 3):
        line = np.argmin(np.abs(frequency - harmonic * F_FUNCTION))
        axes.annotate(f"{dbm(amplitude[line]):.1f} dBm", (frequency[line] / 1e9, dbm(amplitude[line])),
                      textcoords="offset points", xytext=(3, 3), fontsize=7)
    axes.set_ylim(-90, 5)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("output power (dBm, 100 ohm)")
    axes.set_title("Locked at 77.1 GHz with 0 dBm, tt", fontsize=8)
    figure.tight_layout()
    figure.savefig(picture)


def output_power(run, picture):
    """Output power at 76.0, 77.1 and 78.0 GHz with 0 dBm at every corner (lock bench)."""
    figure, axes = plt.subplots(figsize=(4.2, 2.6), dpi=120)
    for corner in CORNERS:
        found = printed(run / "spec" / "lock" / corner / "command.log")
        points = [(f_out, found[f"f{tag}_pout_dbm"]) for tag, f_out in LOCK_POINTS
                  if found.get(f"f{tag}_locked") == 1 and f"f{tag}_pout_dbm" in found]
        if points:
            axes.plot(*zip(*points), "o-", ms=3, label=corner)
        else:
            axes.plot([], [], "o-", label=f"{corner}, not locked")
    axes.axhline(-10, color="k", lw=0.6, ls="--")
    finish(figure, axes, picture, "output frequency (GHz)", "output power (dBm)",
           "Output power with 0 dBm in, band code of each corner")


def loop_gain(run, picture):
    """The regulator's loop gain at tt, from the ldo_pm deck at each load.

    The dashed line is -130 degrees, where the phase margin is 50 degrees.
    """
    figure, (gain_axes, phase_axes) = plt.subplots(2, 1, figsize=(4.2, 3.2), dpi=120,
                                                   sharex=True)
    found = False
    folders = (run / "spec" / "ldo_pm").glob("tt_iload_*")
    for folder in sorted(folders, key=lambda path: float(path.name.split("_")[-1].rstrip("m"))):
        data = next(folder.rglob("loop_gain.txt"), None)
        if data is None:
            continue
        columns = np.loadtxt(data)
        load = folder.name.split("_")[-1].replace("m", " mA")
        gain_axes.semilogx(columns[:, 0], columns[:, 1], label=load)
        phase_axes.semilogx(columns[:, 0], columns[:, 2], label=load)
        found = True
    if not found:
        raise MeasureError(f"no loop_gain.txt under {run / 'spec' / 'ldo_pm'}/tt_iload_*")
    gain_axes.axhline(0, color="k", lw=0.6)
    gain_axes.set_ylabel("gain (dB)")
    gain_axes.set_title("Regulator loop gain at tt", fontsize=8)
    gain_axes.legend(fontsize=7)
    phase_axes.axhline(-180, color="k", lw=0.6)
    phase_axes.axhline(-130, color="k", lw=0.6, ls="--")
    phase_axes.set_ylabel("phase (deg)")
    phase_axes.set_xlabel("frequency (Hz)")
    figure.tight_layout()
    figure.savefig(picture)


PLOTS = {"spectrum.png": spectrum, "output_power.png": output_power, "loop_gain.png": loop_gain}


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet plots from a sign-off run")
    parser.add_argument("run", type=pathlib.Path, help="e.g. build/signoff/ilft")
    parser.add_argument("--only", choices=sorted(PLOTS), action="append")
    args = parser.parse_args(argv)
    for name in args.only or PLOTS:
        try:
            PLOTS[name](args.run, ROOT / "doc" / name)
        except (MeasureError, RecordError, KeyError, OSError) as error:
            print(f"plots.py {name}: {error}", file=sys.stderr)
            return 1
        print(f"doc/{name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
