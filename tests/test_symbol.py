# ---------------------------------------------------------------------------
# tests/test_symbol.py   macro symbol placed and run at its operating point
# ---------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCHEMATIC = CASES / "ilft_symbol.sch"
SYMBOL = ROOT / "xschem" / "ilft.sym"
MACRO = ROOT / "spice" / "ilft.spice"
LEAVES = ["ilft_ldo", "ilft_bias", "ilft_pair", "ilft_osc", "ilft_bank", "ilft_buf"]
PDK_ROOT = Path(os.environ.get("PDK_ROOT") or "/opt/pdk")
XSCHEMRC = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "xschem" / "xschemrc"
TOOLS = ["xschem", "ngspice", "patch"]

DIRECTIONS = {"VIN": "inout", "VSS": "inout", "VREF": "in", "IBIAS": "in", "INP": "in",
              "INN": "in", "BAND1": "in", "BAND0": "in", "OUTP": "out", "OUTN": "out"}

# ---------------------------------------------------------------- operating point
# tt, 3.3 V, band code 0, inputs and outputs terminated in 50 ohm
SUPPLY_MA = (36.0, 44.0)    # oscillator 12, pair 13, buffer 12, bias and regulator 3
RETURN_MA = 0.02            # VSS returns the supply current
VCORE_V   = (1.45, 1.55)    # regulator output
IBIAS_V   = (0.80, 1.05)    # hv NMOS diode over 0.1 V of degeneration
OUTPUT_V  = 1e-3            # DC-blocked outputs

FIGURES = ["i(vvin)", "i(vvss)", "v(xdut.vcore)", "v(ibias)", "v(outp)", "v(outn)"]
FIGURE = re.compile(r"^(\S+) = ([-+]?\d+(?:\.\d*)?(?:e[-+]?\d+)?)\s*$", re.M | re.I)
TROUBLE = re.compile(r"^\s*(error|fatal)\b|too (few|many) parameters|simulation interrupted|"
                     r"aborted|singular matrix|source stepping failed|unknown (model|subckt)|"
                     r"unable to open|could not find", re.I)

# ---------------------------------------------------------------- planted bugs
# symbol patches and the checks that must flag each
PLANTED = {
    "ilft_symbol_missing_pin.patch":    {"instance", "simulation"},
    "ilft_symbol_misnamed_pin.patch":   {"instance", "simulation"},
    "ilft_symbol_swapped_inputs.patch": {"instance"},
    "ilft_symbol_swapped_bias.patch":   {"instance", "simulation", "supply", "vcore"},
}


def setUpModule():
    missing = [tool for tool in TOOLS if not shutil.which(tool)]
    if missing:
        raise RuntimeError(f"{', '.join(missing)} not found on PATH")
    needed = [SCHEMATIC, SYMBOL, MACRO, XSCHEMRC, ROOT / "spice" / "ilft_core.spice",
              ROOT / "spice" / "ilft_lines.spice"]
    needed += [ROOT / "build" / "xschem" / f"{leaf}.spice" for leaf in LEAVES]
    absent = [str(path) for path in needed if not path.is_file()]
    if absent:
        raise RuntimeError("missing (build/xschem comes from make netlist): " + ", ".join(absent))


def ports():
    """Port names of the macro's .subckt, in order."""
    text = re.sub(r"\n\+", " ", MACRO.read_text())
    match = re.search(r"^\.subckt\s+ilft\s+(.+)$", text, re.M | re.I)
    if not match:
        raise RuntimeError(f"{MACRO}: no .subckt ilft line")
    return [word for word in match[1].split() if "=" not in word]


def place(folder, patch=None):
    """Failed checks (name to message) and figures of the test schematic with a copy of the symbol."""
    (folder / "xschem").mkdir(parents=True)
    shutil.copy(SYMBOL, folder / "xschem")
    if patch:
        applied = subprocess.run(["patch", "-p1", "--batch", "--quiet", "-d", str(folder),
                                  "-i", str(CASES / patch)], capture_output=True, text=True)
        if applied.returncode:
            raise RuntimeError(f"{patch} does not apply:\n{applied.stdout}{applied.stderr}")

    # Symbols are looked up from the working folder, so xschem reads the copy.
    # ngspice reads no start-up file of the user, because the deck loads its own models.
    environment = dict(os.environ, PDK_ROOT=str(PDK_ROOT), PDK="ihp-sg13g2",
                       SPICE_USERINIT_DIR=str(folder))
    failures = {}

    # netlist
    deck = folder / "ilft_symbol.spice"
    done = subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(XSCHEMRC),
                           "--tcl", "set undo_type memory", "-o", str(folder), "-N", deck.name,
                           str(SCHEMATIC)], cwd=folder, env=environment, capture_output=True,
                          text=True)
    if done.returncode or not deck.is_file():
        failures["netlist"] = f"xschem exit {done.returncode}: {done.stdout}{done.stderr}"
        return failures, {}

    # instance line
    expected = ["xdut", *ports(), "ilft"]
    found = [line.split() for line in deck.read_text().splitlines()
             if line.split()[:1] == ["xdut"]]
    if found != [expected]:
        shown = " | ".join(" ".join(words) for words in found) or "none"
        failures["instance"] = f"instance {shown}, expected {' '.join(expected)}"

    # operating point
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                         capture_output=True, text=True)
    log = run.stdout + run.stderr
    (folder / "ngspice.log").write_text(log)
    trouble = list(dict.fromkeys(line.strip() for line in log.splitlines() if TROUBLE.search(line)))
    figures = {name.lower(): float(value) for name, value in FIGURE.findall(log)}
    absent = [name for name in FIGURES if name not in figures]
    if run.returncode or trouble or absent:
        failures["simulation"] = (f"ngspice exit {run.returncode}; " + "; ".join(trouble[:3])
                                  + (f"; no figure {', '.join(absent)}" if absent else ""))
    # a check without its figure fails
    if absent:
        for check in ("supply", "ground", "vcore", "ibias", "outputs"):
            failures[check] = "not measured: the operating point gave no figures"
        return failures, figures

    # figures
    supply = -figures["i(vvin)"] * 1e3
    ground = figures["i(vvss)"] * 1e3
    vcore, ibias = figures["v(xdut.vcore)"], figures["v(ibias)"]
    outputs = figures["v(outp)"], figures["v(outn)"]
    if not SUPPLY_MA[0] <= supply <= SUPPLY_MA[1]:
        failures["supply"] = f"VIN current {supply:.3f} mA, expected {SUPPLY_MA[0]} to {SUPPLY_MA[1]} mA"
    if not abs(ground - supply) <= RETURN_MA:
        failures["ground"] = f"VSS returns {ground:.3f} mA of the {supply:.3f} mA from VIN"
    if not VCORE_V[0] <= vcore <= VCORE_V[1]:
        failures["vcore"] = f"VCORE {vcore:.4f} V, expected {VCORE_V[0]} to {VCORE_V[1]} V"
    if not IBIAS_V[0] <= ibias <= IBIAS_V[1]:
        failures["ibias"] = f"IBIAS {ibias:.4f} V, expected {IBIAS_V[0]} to {IBIAS_V[1]} V"
    if not all(abs(value) <= OUTPUT_V for value in outputs):
        failures["outputs"] = f"OUTP {outputs[0]:.3g} V, OUTN {outputs[1]:.3g} V, expected 0 V"
    return failures, figures


class SymbolTest(unittest.TestCase):

    def test_pins(self):
        pins = re.findall(r"^B 5 [^{]*\{([^}]*)\}", SYMBOL.read_text(), re.M)
        found = [(re.search(r"\bname=(\S+)", pin)[1], re.search(r"\bdir=(\S+)", pin)[1])
                 for pin in pins]
        self.assertEqual(found, [(port, DIRECTIONS[port]) for port in ports()])

    def test_clean(self):
        with tempfile.TemporaryDirectory() as folder:
            failures, figures = place(Path(folder))
        self.assertEqual(failures, {}, figures)

    def test_planted(self):
        for patch, checks in PLANTED.items():
            with self.subTest(patch=patch), tempfile.TemporaryDirectory() as folder:
                failures, _ = place(Path(folder), patch)
                self.assertTrue(checks <= set(failures),
                                f"flagged {sorted(failures)}, expected {sorted(checks)}")


if __name__ == "__main__":
    unittest.main()
