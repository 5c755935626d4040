# ---------------------------------------------------------------------------
# model/run.py   compile and run the model testbench in Icarus
# ---------------------------------------------------------------------------

import math
import re
import shutil
import subprocess
from pathlib import Path

MODEL   = Path(__file__).resolve().parent
SOURCES = (MODEL / "ilft.sv", MODEL / "ilft_tb.sv")
PROGRAM = "ilft.vvp"
PARAMS  = "params.txt"

FIGURE  = re.compile(r"(\w+) = (\S+)")
FINISH  = "$finish called"
ORDER   = ("corner", "f_free", "amp", "vcore0", "push", "i3", "pin_ref", "kappa", "shift_ref")


class ModelError(Exception):
    """The model could not be compiled or run, or gave no usable figures."""


def text(value):
    if isinstance(value, str):
        return value
    return f"{value:.12g}"


def write_params(path, params):
    """Parameter file of the model from a dict.

    f_free and amp hold one value a band code, i3 holds (dBm, A) pairs.
    Keys outside the usual set and values that are not numbers are written
    as given, so that the model itself rejects them.
    """
    lines = []
    for key in [k for k in ORDER if k in params] + [k for k in params if k not in ORDER]:
        value = params[key]
        if key in ("f_free", "amp"):
            lines += [f"{key:<10} {code} {text(item)}" for code, item in enumerate(value)]
        elif key == "i3":
            lines += [f"{key:<10} {text(pin)} {text(amps)}" for pin, amps in value]
        else:
            lines.append(f"{key:<10} {text(value)}")
    Path(path).write_text("\n".join(lines) + "\n")


def compiled(folder):
    """The testbench compiled into folder, again only when a source is newer."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ModelError(f"{tool} is not on PATH")
    for source in SOURCES:
        if not source.exists():
            raise ModelError(f"{source} is missing")
    program = folder / PROGRAM
    if program.exists() and all(program.stat().st_mtime >= source.stat().st_mtime
                                for source in SOURCES):
        return program
    done = subprocess.run(["iverilog", "-g2012", "-o", str(program), *map(str, SOURCES)],
                          capture_output=True, text=True)
    if done.returncode != 0 or not program.exists():
        program.unlink(missing_ok=True)
        raise ModelError(f"iverilog failed with exit {done.returncode}:\n"
                         f"{done.stdout}{done.stderr}")
    return program


def run(params, mode, folder, **plusargs):
    """Figures of one testbench mode as {name: value}.

    params is a dict for write_params or the path of a parameter file, and
    every keyword becomes a plusarg (code=1 gives +code=1).
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    program = compiled(folder)
    if isinstance(params, (str, Path)):
        path = Path(params).resolve()
        if not path.exists():
            raise ModelError(f"parameter file {path} is missing")
    else:
        path = folder / PARAMS
        write_params(path, params)

    command = ["vvp", "-n", str(program), f"+params={path}", f"+mode={mode}"]
    command += [f"+{name}={text(value)}" for name, value in plusargs.items()]
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    output = done.stdout + done.stderr
    if done.returncode != 0:
        raise ModelError(f"vvp {mode} exited with {done.returncode}:\n{output}")
    if FINISH not in output:
        raise ModelError(f"vvp {mode} ended without $finish:\n{output}")

    # figures
    figures = {}
    for line in done.stdout.splitlines():
        if " = " not in line:
            continue
        match = FIGURE.fullmatch(line.strip())
        if match is None:
            raise ModelError(f"figure line does not parse: {line!r}")
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise ModelError(f"figure line does not parse: {line!r}") from None
        if not math.isfinite(number):
            raise ModelError(f"figure {name} is {value}")
        if name in figures:
            raise ModelError(f"figure {name} printed twice")
        figures[name] = number
    if not figures:
        raise ModelError(f"vvp {mode} printed no figure:\n{output}")
    return figures
