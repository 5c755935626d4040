# ---------------------------------------------------------------------------
# measure/__main__.py   command line called by the RF benches
# ---------------------------------------------------------------------------

import argparse
import math
import re
import sys

import numpy as np

from measure import MeasureError
from measure.phase import RIPPLE, WINDOW, locked, phase_slices, ripple_phase, whole_periods
from measure.rawfile import read
from measure.spectrum import components, dbc, dbm
from measure.startup import StartupFailed, startup

# A start-up never reached is printed as this time, never as zero, so a
# bench that reads only the figure still fails its limit.
NO_STARTUP_NS = 1e3

VECTOR = r"[^\s()=-]+\([^\s()]+\)"


class Parser(argparse.ArgumentParser):
    def error(self, message):
        self.exit(2, f"measure: {message}\n")


def difference(vectors, plus, minus):
    return vectors[plus] - vectors[minus]


# ---------------------------------------------------------------------------
# subcommands
# ---------------------------------------------------------------------------

def spectrum(args):
    t, vectors = read(args.raw, args.out + args.inp)
    out = difference(vectors, *args.out)
    fund, second, third = components(t, out, args.fin, args.tstart, args.periods, (1, 2, 3))
    return [("pout_dbm", dbm(third)),
            ("fund_dbc", dbc(fund, third)),
            ("h2_dbc",   dbc(second, third))]


def lock(args):
    t, vectors = read(args.raw, args.out + args.inp)
    result = locked(t, difference(vectors, *args.out), difference(vectors, *args.inp),
                    args.fin, args.tstart, args.freerun_amp, args.window, args.tinput,
                    tank_amp=args.tank_amp)
    return [("locked",       int(result.locked)),
            ("phase_pp_deg", result.phase_pp_deg),
            ("amp3_v",       result.amp3_v),
            ("tank_ratio",   result.tank_ratio)]


def tank_startup(args):
    t, vectors = read(args.raw, args.tank)
    result = startup(t, difference(vectors, *args.tank), args.tkick)
    return [("startup_ns", result.time_ns),
            ("amp_v",      result.amplitude_v)]


def neighbour(args):
    n_slices = whole_periods(args.periods / RIPPLE, args.fin)
    runs = []
    for path in (args.plus, args.minus):
        t, vectors = read(path, args.out + args.inp)
        try:
            runs.append(phase_slices(t, difference(vectors, *args.out),
                                     difference(vectors, *args.inp),
                                     args.fin, args.tstart, n_slices))
        except MeasureError as error:
            raise MeasureError(f"{path}: {error}") from None
    result = ripple_phase(*runs)
    return [("phase_pk_deg", result.phase_pk_deg),
            ("drift_deg",    result.drift_deg)]


def extremes(args):
    names = [vector for figure in args.figures for vector in figure[2] if vector]
    vectors = read(args.raw, names)[1]
    figures = []
    for name, pick, (plus, minus) in args.figures:
        values = vectors[plus] - vectors[minus] if minus else vectors[plus]
        figures.append((name, float(pick(values))))
    return figures


# ---------------------------------------------------------------------------
# arguments
# ---------------------------------------------------------------------------

def extreme(pick):
    """Argument type NAME=EXPR, EXPR a vector or a difference of two."""
    def parse(text):
        name, _, expression = text.partition("=")
        match = re.fullmatch(rf"\s*({VECTOR})\s*(?:-\s*({VECTOR}))?\s*", expression.lower())
        if not re.fullmatch(r"\w+", name) or not match:
            raise argparse.ArgumentTypeError(
                f"cannot read {text!r}, expected NAME=v(a)-v(b) or NAME=v(a)")
        return name, pick, match.groups()
    return parse


def parser():
    main = Parser(prog="python3 -m measure",
                  description="Figures of the RF benches from ngspice raw files.")
    commands = main.add_subparsers(dest="command", required=True, parser_class=Parser)

    def command(name, function, help):
        sub = commands.add_parser(name, help=help)
        sub.set_defaults(measure=function)
        return sub

    def pair(sub, option, dest, help):
        sub.add_argument(option, dest=dest, nargs=2, type=str.lower, required=True,
                         metavar=("P", "N"), help=help)

    def rf(sub):
        pair(sub, "--out", "out", "output vectors, measured as P - N")
        pair(sub, "--in", "inp", "input source vectors, measured as P - N")
        sub.add_argument("--fin", type=float, required=True, help="input frequency (Hz)")
        sub.add_argument("--tstart", type=float, required=True, help="window start (s)")

    sub = command("spectrum", spectrum, "output power and harmonic levels")
    sub.add_argument("raw")
    rf(sub)
    sub.add_argument("--periods", type=int, required=True, help="input periods in the FFT")

    sub = command("lock", lock, "lock decision")
    sub.add_argument("raw")
    rf(sub)
    sub.add_argument("--window", type=float, default=WINDOW, help="lock window (s)")
    sub.add_argument("--freerun-amp", type=float, required=True,
                     help="free-running tank amplitude of the code (V peak)")
    sub.add_argument("--tank-amp", type=float, required=True,
                     help="tank amplitude in the lock window (V peak)")
    sub.add_argument("--tinput", type=float, default=0.0, help="input applied (s)")

    sub = command("startup", tank_startup, "start-up time from the kick")
    sub.add_argument("raw")
    pair(sub, "--tank", "tank", "tank vectors, measured as P - N")
    sub.add_argument("--tkick", type=float, required=True, help="kick time (s)")

    sub = command("neighbour", neighbour, "output phase moved by supply ripple")
    sub.add_argument("plus", help="run with the ripple")
    sub.add_argument("minus", help="run with the ripple inverted")
    rf(sub)
    sub.add_argument("--periods", type=int, required=True, help="ripple periods")

    sub = command("extremes", extremes, "maxima and minima of vector differences")
    sub.add_argument("raw")
    sub.add_argument("--max", dest="figures", action="append", default=[],
                     type=extreme(np.max), metavar="NAME=EXPR")
    sub.add_argument("--min", dest="figures", action="append", default=[],
                     type=extreme(np.min), metavar="NAME=EXPR")
    return main


# ---------------------------------------------------------------------------
# main
# ---------------------------------------------------------------------------

def main(argv=None):
    args = parser().parse_args(argv)
    if args.command == "extremes" and not args.figures:
        print("measure extremes: give at least one --max or --min", file=sys.stderr)
        return 2
    try:
        figures = args.measure(args)
        for name, value in figures:
            if not math.isfinite(value):
                raise MeasureError(f"{name} is {value}")
    except StartupFailed as failure:
        print(f"startup_ns = {NO_STARTUP_NS:g}\namp_v = {failure.amplitude_v:.6g}")
        print(f"measure startup: {failure}", file=sys.stderr)
        return 1
    except MeasureError as error:
        print(f"measure {args.command}: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
