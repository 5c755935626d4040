#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# benches/records.py   model sweeps too long for CI, with transistor points
# ---------------------------------------------------------------------------

import argparse
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

sys.path.insert(0, str(ROOT / "benches"))

from model import run as model                                      # noqa: E402
from rf import BenchError, band_code                                # noqa: E402

RULE = "# " + "-" * 75
FIGURE = re.compile(r"^([a-z0-9_]+) = (\S+)$")
DRIVES = range(-12, 4)
RIPPLE_MHZ = (1, 2, 5, 10, 20, 50, 100, 200, 500)
LOCK_FRACTIONS = ("m090", "m075", "m050", "m025", "p000", "p025", "p050", "p075", "p090")


class RecordError(Exception):
    """A run that the record needs is missing or incomplete."""


def printed(log):
    """Figures that a bench printed as 'name = number' lines, from its log."""
    if not log.exists():
        raise RecordError(f"{log} is missing")
    found = {}
    for line in log.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    if not found:
        raise RecordError(f"{log} holds no figure")
    return found


def figures(run, bench, corner):
    """Figures of a signoff sim run, from its command.log."""
    return printed(run / "spec" / bench / corner / "command.log")


def params_file(run, bench, corner):
    path = run / "spec" / bench / corner / "model_run" / "params.txt"
    if not path.exists():
        raise RecordError(f"{path} is missing; the {bench} bench did not reach the model")
    return path


def need(found, name, where):
    if name not in found:
        raise RecordError(f"{where} printed no {name}")
    return found[name]


def code_of(path):
    """The corner of a parameter file and its band code from the committed table."""
    corner = None
    for line in path.read_text().splitlines():
        fields = line.split("#")[0].split()
        if fields[:1] == ["corner"] and len(fields) == 2:
            corner = fields[1]
    if corner is None:
        raise RecordError(f"{path} names no corner")
    try:
        return corner, band_code(corner)
    except BenchError as error:
        raise RecordError(str(error)) from None


def pick(runs, wanted):
    """The folder of the run of one bench at tt."""
    for run, bench, corner in runs:
        if bench == wanted and corner == "tt":
            return run
    raise RecordError(f"no run of the {wanted} bench at tt was given")


def header(name, what, lines):
    return "\n".join([RULE, f"# {name}   {what}", RULE, *[f"# {line}" for line in lines], ""])


def plotter():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8})
    return plt


def finish(figure, axes, picture, xlabel, ylabel, title):
    """Labels, legend and the PNG of a one-panel plot."""
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.set_title(title, fontsize=8)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(picture)


# ---------------------------------------------------------------------------
# records
# ---------------------------------------------------------------------------

def sensitivity(runs, record, picture, work):
    """Lock edges against input power, model at tt and the worst corner."""
    rows, curves = [], {}
    for run, bench, corner in runs:
        path = params_file(run, bench, corner)
        corner, code = code_of(path)
        swept = model.run(path, "sensitivity", work / f"sensitivity_{corner}", code=code)
        edges = []
        for pin in DRIVES:
            tag = f"{'m' if pin < 0 else 'p'}{abs(pin)}"
            low = need(swept, f"low_{tag}_ghz", "the model")
            high = need(swept, f"high_{tag}_ghz", "the model")
            edges.append((pin, low, high))
            rows.append(f"{corner:<10} {code:>4} {pin:>6} {low:>10.3f} {high:>10.3f} "
                        f"{high - low:>10.3f}    model")
        curves[corner] = edges

    # transistor edges at 0 dBm, from the model bench at tt
    tt_run = pick(runs, "model")
    found = figures(tt_run, "model", "tt")
    low, high = need(found, "tr_low_ghz", "model"), need(found, "tr_high_ghz", "model")
    rows.append(f"{'tt':<10} {code_of(params_file(tt_run, 'model', 'tt'))[1]:>4} {0:>6} "
                f"{low:>10.3f} {high:>10.3f} {high - low:>10.3f}    transistors (extracted core)")

    text = header(record.name, "lock range against input power", [
        "Written by make records. Model rows come from the model in Icarus with the",
        "parameters that the model and params benches measured at that corner; the",
        "transistor row is the edge search of the model bench at tt, to 0.1 GHz.",
        "",
        f"{'corner':<8} {'code':>4} {'pin_dbm':>6} {'low_ghz':>10} {'high_ghz':>10} "
        f"{'range_ghz':>10}    source"])
    record.write_text(text + "\n".join(rows) + "\n")

    plt = plotter()
    figure, axes = plt.subplots(figsize=(4.2, 2.8), dpi=120)
    for corner, edges in curves.items():
        pins = [pin for pin, _, _ in edges]
        line, = axes.plot([low for _, low, _ in edges], pins, label=f"model, {corner}")
        axes.plot([high for _, _, high in edges], pins, color=line.get_color())
    axes.plot([low, high], [0, 0], "kx", label="transistors, tt")
    axes.axvspan(76.0, 78.0, color="0.9", zorder=0)
    axes.set_xlabel("output frequency (GHz)")
    axes.set_ylabel("input power (dBm)")
    axes.set_title("Lock range against input power", fontsize=8)
    axes.legend(fontsize=7, loc="lower right")
    figure.tight_layout()
    figure.savefig(picture)


def locktime(runs, record, picture, work):
    """Lock time against detuning at tt, model, with the function bench's run beside it."""
    path = params_file(pick(runs, "model"), "model", "tt")
    corner, code = code_of(path)
    swept = model.run(path, "locktime", work / "locktime", code=code)
    centre, half = need(swept, "model_centre_ghz", "the model"), need(swept, "model_half_ghz",
                                                                      "the model")
    points = []
    for name in LOCK_FRACTIONS:
        fraction = (-1 if name[0] == "m" else 1) * int(name[1:]) / 100
        points.append((centre + fraction * half, need(swept, f"locktime_{name}_ns", "the model")))

    function = figures(pick(runs, "function"), "function", "tt")
    measured = need(function, "lock_time_ns", "function")
    rows = [f"{corner:<10} {f_out:>10.3f} {time:>10.3f}    model" for f_out, time in points]
    rows.append(f"{'tt':<10} {77.1:>10.3f} {measured:>10.3f}    transistors (extracted core)")
    text = header(record.name, "lock time against detuning", [
        "Written by make records. The time runs from the LO's arrival to an output",
        "phase that stays within 5 degrees of its final value. The model starts a",
        "quarter turn from its locked phase; the transistor run starts free-running,",
        "from whatever phase the oscillator has when the LO arrives (function bench).",
        f"Model: centre {centre:.3f} GHz, half-width {half:.3f} GHz at 0 dBm.",
        "",
        f"{'corner':<8} {'f_out_ghz':>10} {'time_ns':>10}    source"])
    record.write_text(text + "\n".join(rows) + "\n")

    plt = plotter()
    figure, axes = plt.subplots(figsize=(4.2, 2.6), dpi=120)
    axes.plot([f for f, _ in points], [t for _, t in points], "o-", label="model, tt")
    axes.plot([77.1], [measured], "kx", label="transistors, tt")
    finish(figure, axes, picture, "output frequency (GHz)", "lock time (ns)", "Lock time at 0 dBm")


def ripple(runs, record, picture, work):
    """Output phase against VCORE ripple frequency at tt, with the neighbour bench beside it."""
    path = params_file(pick(runs, "model"), "model", "tt")
    corner, code = code_of(path)
    neighbour = figures(pick(runs, "neighbour"), "neighbour", "tt")
    ripple_mv = need(neighbour, "vcore_ripple_mv", "neighbour")
    measured = need(neighbour, "phase_pk_deg", "neighbour")
    swept = model.run(path, "ripple", work / "ripple", code=code, ripple_mv=ripple_mv,
                      f_out_ghz=77.0)
    points = [(mhz, need(swept, f"phase_pk_{mhz}mhz_deg", "the model")) for mhz in RIPPLE_MHZ]
    rows = [f"{corner:<10} {mhz:>10} {ripple_mv:>10.4f} {phase:>12.4f}    model"
            for mhz, phase in points]
    rows.append(f"{'tt':<10} {100:>10} {ripple_mv:>10.4f} {measured:>12.4f}    "
                f"transistors (neighbour bench, 20 mV on VIN)")
    text = header(record.name, "output phase against VCORE ripple", [
        "Written by make records. The model holds 77.0 GHz at 0 dBm with a sine of",
        "the VCORE ripple that the neighbour bench measured (20 mV at 100 MHz on",
        "VIN, through the regulator) at every ripple frequency, and gives the peak",
        "output phase. The model sees VCORE only through its pushing, so the",
        "transistor figure also holds what reaches the core by other paths.",
        "",
        f"{'corner':<8} {'ripple_mhz':>10} {'vcore_mv':>10} {'phase_pk_deg':>12}    source"])
    record.write_text(text + "\n".join(rows) + "\n")

    plt = plotter()
    figure, axes = plt.subplots(figsize=(4.2, 2.6), dpi=120)
    axes.loglog([m for m, _ in points], [p for _, p in points], "o-",
                label=f"model, {ripple_mv:.2f} mV on VCORE")
    axes.loglog([100], [measured], "kx", label="transistors, 20 mV on VIN")
    finish(figure, axes, picture, "ripple frequency (MHz)", "output phase (deg peak)",
           "Output phase against supply ripple, tt")


RECORDS = {"sensitivity": sensitivity, "locktime": locktime, "ripple": ripple}


def main(argv=None):
    parser = argparse.ArgumentParser(description="model records too long for CI")
    parser.add_argument("record", choices=sorted(RECORDS))
    parser.add_argument("--run", action="append", required=True, metavar="FOLDER:BENCH:CORNER",
                        help="a signoff sim output folder, its bench and corner, e.g. "
                             "build/signoff/records_model:model:tt")
    parser.add_argument("--out", required=True, type=pathlib.Path)
    parser.add_argument("--png", required=True, type=pathlib.Path)
    args = parser.parse_args(argv)
    runs = []
    for item in args.run:
        fields = item.split(":")
        if len(fields) != 3:
            parser.error(f"--run {item}: FOLDER:BENCH:CORNER expected")
        runs.append((pathlib.Path(fields[0]), fields[1], fields[2]))
    try:
        RECORDS[args.record](runs, args.out, args.png, ROOT / "build" / "records")
    except (RecordError, model.ModelError) as error:
        print(f"records.py {args.record}: {error}", file=sys.stderr)
        return 1
    print(args.out.read_text(), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
