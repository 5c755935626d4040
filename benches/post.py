#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# benches/post.py   figures of the plain RF decks
# ---------------------------------------------------------------------------

import argparse
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

from rf import BenchError, difference, frequency, injected, report, stress  # noqa: E402
from measure import MeasureError                                  # noqa: E402
from measure.rawfile import read                                  # noqa: E402
from measure.spectrum import components                            # noqa: E402
from measure.startup import StartupFailed, startup                # noqa: E402

KICK = 0.1e-9         # s, as in rf.py
NEVER = 1e3           # ns, printed for a code that never starts
CODES = 4


def freerun(folder):
    figures, startups, vce, lv = {}, [], [], []
    for code in range(CODES):
        t, vectors = read(folder / f"freerun{code}.raw")
        tank = difference(vectors, "xdut.bp", "xdut.bn")
        try:
            result = startup(t, tank, KICK)
            startups.append(result.time_ns)
            figures[f"amp_c{code}_v"] = result.amplitude_v
            figures[f"f0_c{code}_ghz"] = frequency(t, tank) / 1e9
        except StartupFailed as failure:
            print(f"post.py: code {code}: {failure}", file=sys.stderr)
            startups.append(NEVER)
            figures[f"amp_c{code}_v"] = failure.amplitude_v
        device_vce, device_lv, _, _ = stress(t, vectors)
        vce.append(device_vce)
        lv.append(device_lv)
    figures["startup_ns"] = max(startups)
    figures["vce_peak_v"] = max(vce)
    figures["lv_vmax_v"] = max(lv)
    report(figures)


def core_freerun(folder):
    """Start-up of the drawn core alone, worst code, with each code's tank."""
    figures, startups = {}, []
    for code in range(CODES):
        t, vectors = read(folder / f"core_freerun{code}.raw")
        tank = difference(vectors, "bp", "bn")
        try:
            result = startup(t, tank, KICK)
            startups.append(result.time_ns)
            figures[f"amp_c{code}_v"] = result.amplitude_v
            figures[f"f0_c{code}_ghz"] = frequency(t, tank) / 1e9
        except StartupFailed as failure:
            print(f"post.py: code {code}: {failure}", file=sys.stderr)
            startups.append(NEVER)
            figures[f"amp_c{code}_v"] = failure.amplitude_v
    figures["startup_ns"] = max(startups)
    report(figures)


# Input LO phase noise at 1 MHz, taken as the 32 GHz core PLL of Section VI
# of "W-Band Silicon-Based Frequency Synthesizers Using Injection-Locked and
# Harmonic Triplers"; the estimate compares the pair and buffer against it.
INPUT_DBCHZ = -103.0
F_IN = 25.7e9


def density(path):
    """Noise density (V or A per root Hz) at the one frequency of a wrdata file."""
    try:
        fields = path.read_text().split()
        value = float(fields[1])
    except (OSError, IndexError, ValueError) as error:
        raise MeasureError(f"cannot read a noise density from {path}: {error}") from None
    if not np.isfinite(value) or value <= 0:
        raise MeasureError(f"{path} holds a noise density of {value}")
    return value


def settled(t):
    """Start and count of the whole input periods after the first nanosecond."""
    periods = int((t[-1] - 1e-9) * F_IN)
    return t[-1] - periods / F_IN, periods


def pn(folder):
    t, vectors = read(folder / "pn_carrier.raw")
    start, periods = settled(t)
    pair = components(t, vectors["v(ipair)"] - vectors["v(ipairn)"], F_IN,
                      start, periods, (3,))[0]
    buffer = components(t, vectors["v(outp)"] - vectors["v(outn)"], F_IN,
                        start, periods, (3,))[0]
    harm = density(folder / "pn_pair.txt") ** 2 / abs(pair) ** 2
    buf = density(folder / "pn_buffer.txt") ** 2 / abs(buffer) ** 2
    tripled = 10 ** ((INPUT_DBCHZ + 20 * np.log10(3)) / 10)
    report({"i3_ma": abs(pair) / 2 * 1e3, "vout_v": abs(buffer),
            "harm_dbchz": 10 * np.log10(harm), "buf_dbchz": 10 * np.log10(buf),
            "added_db": 10 * np.log10(1 + (harm + buf) / tripled)})


def pair(folder):
    """I3 into each oscillator emitter and DC current a side of the pair at each drive."""
    runs = sorted(folder.glob("pair+*"))
    if not runs:
        raise MeasureError(f"no pair+EMF runs in {folder}")
    figures = {}
    for path in runs:
        emf = float(path.name[len("pair+"):])
        t, vectors = read(path)
        third, start = injected(t, vectors, F_IN)
        keep = t >= start
        dc = np.mean(vectors["v(idc)"][keep]) / 2
        level = round(10 * np.log10(emf ** 2 / (2 * 100 * 1e-3)))
        name = f"{'p' if level >= 0 else 'm'}{abs(level)}dbm"
        figures[f"i3_{name}_ma"] = third * 1e3
        figures[f"idc_{name}_ma"] = dc * 1e3
    report(figures)


POSTS = {"freerun": freerun, "pn": pn, "pair": pair}


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures of the plain RF decks")
    parser.add_argument("bench", choices=sorted(POSTS))
    args = parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("post.py: SIGNOFF_DIR is not set; run through signoff", file=sys.stderr)
        return 1
    try:
        POSTS[args.bench](pathlib.Path(folder))
    except (BenchError, MeasureError) as error:
        print(f"post.py {args.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
