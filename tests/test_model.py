# ---------------------------------------------------------------------------
# tests/test_model.py   known-answer tests of the phase-domain model
# ---------------------------------------------------------------------------

import bisect
import copy
import math
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
import model.run as runner  # noqa: E402
from model.run import ModelError, run, write_params  # noqa: E402

CASES = ROOT / "tests" / "cases"

# one compiled testbench for the whole module
RUNS = tempfile.TemporaryDirectory()
FOLDER = Path(RUNS.name)


def tearDownModule():
    RUNS.cleanup()


# the same parameters as tests/cases/model_tt.txt
BASE = {
    "corner":    "tt",
    "f_free":    [79.2e9, 78.0e9, 76.9e9, 75.8e9],
    "amp":       [0.62, 0.58, 0.55, 0.52],
    "vcore0":    1.5,
    "push":      -1.5e9,
    "i3":        [(-12, 0.13e-3), (-6, 0.5e-3), (0, 1.6e-3), (3, 2.2e-3)],
    "pin_ref":   0,
    "kappa":     4.35e11,
    "shift_ref": -0.15e9,
}
CODE = 1
EDGE_TOLERANCE = 20e6       # Hz


def changed(**entries):
    params = copy.deepcopy(BASE)
    params.update(entries)
    return params


def current(params, pin):
    """i3 (A) at pin, linear in dB between table points and beyond the ends."""
    table = sorted(params["i3"])
    powers = [power for power, _ in table]
    db = [20 * math.log10(amps) for _, amps in table]
    k = min(max(bisect.bisect_left(powers, pin) - 1, 0), len(table) - 2)
    slope = (db[k + 1] - db[k]) / (powers[k + 1] - powers[k])
    return 10 ** ((db[k] + slope * (pin - powers[k])) / 20)


def lock_range(params, code=CODE, pin=0.0):
    """Centre and half-width (Hz) of the lock range at the output, at vcore0."""
    i3 = current(params, pin)
    i3_ref = dict(params["i3"])[params["pin_ref"]]
    centre = params["f_free"][code] + params["shift_ref"] * (i3 / i3_ref) ** 2
    return centre, params["kappa"] * i3 / params["amp"][code]


def edges(params, **plusargs):
    figures = run(params, "edges", FOLDER, code=CODE, **plusargs)
    return figures["model_low_ghz"] * 1e9, figures["model_high_ghz"] * 1e9


# ---------------------------------------------------------------------------
# lock edges
# ---------------------------------------------------------------------------

class EdgesTest(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.low, cls.high = edges(BASE)

    def test_edges_between_table_points(self):
        figures = run(BASE, "edges", FOLDER, code=CODE, pin=-3)
        centre, half = lock_range(BASE, pin=-3)
        self.assertAlmostEqual(figures["model_i3_ma"], math.sqrt(0.5 * 1.6), delta=1e-6)
        self.assertAlmostEqual(figures["model_centre_ghz"] * 1e9, centre, delta=1e3)
        self.assertAlmostEqual(figures["model_half_ghz"] * 1e9, half, delta=1e3)
        self.assertAlmostEqual(figures["model_low_ghz"] * 1e9, centre - half, delta=EDGE_TOLERANCE)
        self.assertAlmostEqual(figures["model_high_ghz"] * 1e9, centre + half, delta=EDGE_TOLERANCE)

    def test_edges_at_reference_drive(self):
        centre, half = lock_range(BASE)
        self.assertLess(self.low, self.high)
        self.assertAlmostEqual(self.low, centre - half, delta=EDGE_TOLERANCE)
        self.assertAlmostEqual(self.high, centre + half, delta=EDGE_TOLERANCE)

    def test_double_current_doubles_range(self):
        doubled = changed(i3=[(pin, 2 * amps) for pin, amps in BASE["i3"]])
        low, high = edges(doubled)
        self.assertAlmostEqual((high - low) / (self.high - self.low), 2.0, delta=0.02)
        self.assertAlmostEqual(low + high, self.low + self.high, delta=2 * EDGE_TOLERANCE)

    def test_shift_sign(self):
        low, high = edges(changed(shift_ref=0.0))
        up_low, up_high = edges(changed(shift_ref=0.3e9))
        down_low, down_high = edges(changed(shift_ref=-0.3e9))
        for moved, still, shift in ((up_low, low, 0.3e9), (up_high, high, 0.3e9),
                                    (down_low, low, -0.3e9), (down_high, high, -0.3e9)):
            self.assertAlmostEqual(moved - still, shift, delta=10e6)

    def test_push(self):
        low, high = edges(BASE, vcore=1.55)
        self.assertAlmostEqual(low - self.low, BASE["push"] * 0.05, delta=10e6)
        self.assertAlmostEqual(high - self.high, BASE["push"] * 0.05, delta=10e6)

    def test_file_and_dict_agree(self):
        self.assertEqual(edges(CASES / "model_tt.txt"), (self.low, self.high))


# ---------------------------------------------------------------------------
# lock time
# ---------------------------------------------------------------------------

class LockTimeTest(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.figures = run(BASE, "locktime", FOLDER, code=CODE)
        _, cls.half = lock_range(BASE)

    def test_adler_settling(self):
        """Zero detuning, theta from 90 degrees to within 5 of zero.

        There d theta/dt = -2 pi h sin(theta), so tan(theta / 2) falls as
        exp(-2 pi h t) and reaches tan(2.5 deg) after ln(tan 45 / tan 2.5) / (2 pi h).
        Linearised, theta relaxes with 1 / (2 pi h cos theta0) and takes
        ln(90 / 5) of that, 10 % less, because sin(theta) < theta on the way.
        """
        settle = self.figures["locktime_p000_ns"] * 1e-9
        exact = math.log(1 / math.tan(math.radians(2.5))) / (2 * math.pi * self.half)
        linear = math.log(18) / (2 * math.pi * self.half)
        self.assertAlmostEqual(settle, exact, delta=0.01 * exact)
        self.assertAlmostEqual(settle, linear, delta=0.15 * linear)

    def test_detuned(self):
        for side in "mp":
            self.assertGreater(self.figures[f"locktime_{side}090_ns"],
                               self.figures["locktime_p000_ns"])
        for fraction in ("025", "050", "075", "090"):
            self.assertAlmostEqual(self.figures[f"locktime_m{fraction}_ns"],
                                   self.figures[f"locktime_p{fraction}_ns"], delta=1e-4)

    def test_locked_phase(self):
        """3 f_lo above the centre by a share of h settles at -asin(share)."""
        for fraction in (0.25, 0.5, 0.75, 0.9):
            name = f"{round(fraction * 100):03d}"
            expected = math.degrees(math.asin(fraction))
            self.assertAlmostEqual(self.figures[f"phase_p{name}_deg"], -expected, delta=0.01)
            self.assertAlmostEqual(self.figures[f"phase_m{name}_deg"], expected, delta=0.01)
        self.assertAlmostEqual(self.figures["phase_p000_deg"], 0.0, delta=0.01)


# ---------------------------------------------------------------------------
# VCORE ripple
# ---------------------------------------------------------------------------

class RippleTest(unittest.TestCase):

    def test_ripple_phase(self):
        """A 12 MHz half-width, so that 200 and 500 MHz lie far above the lock bandwidth."""
        params = changed(kappa=4.35e9)
        centre, half = lock_range(params)
        f_out = centre - 0.5 * half
        figures = run(params, "ripple", FOLDER, code=CODE, ripple_mv=0.5, f_out_ghz=f_out / 1e9)
        phase0 = math.asin(0.5)
        self.assertAlmostEqual(figures["model_phase0_deg"], math.degrees(phase0), delta=1e-3)
        static = math.degrees(abs(BASE["push"]) * 0.5e-3 / (half * math.cos(phase0)))
        self.assertAlmostEqual(figures["phase_pk_1mhz_deg"], static, delta=0.02 * static)
        self.assertAlmostEqual(figures["phase_pk_100mhz_deg"] / figures["phase_pk_200mhz_deg"],
                               2.0, delta=0.02)
        self.assertAlmostEqual(figures["phase_pk_200mhz_deg"] / figures["phase_pk_500mhz_deg"],
                               2.5, delta=0.02)


# ---------------------------------------------------------------------------
# garbled input
# ---------------------------------------------------------------------------

class GarbledInputTest(unittest.TestCase):

    def test_parameters(self):
        missing = copy.deepcopy(BASE)
        del missing["kappa"]
        cases = [
            ("missing key", missing, "no kappa"),
            ("missing code", changed(amp=[0.62, 0.58, 0.55]), "no amp for code 3"),
            ("unknown key", changed(gain=3.0), "unknown key 'gain'"),
            ("not a number", changed(kappa="4.35e11x"), "expected 'kappa VALUE'"),
            ("one i3 point", changed(i3=[(0, 1.6e-3)]), "at least two"),
            ("zero amplitude", changed(amp=[0.62, 0.0, 0.55, 0.52]), "amp of code 1 must be positive"),
            ("negative current", changed(i3=[(-6, 0.5e-3), (0, -1.6e-3)]), "must be positive"),
            ("zero kappa", changed(kappa=0.0), "kappa must be positive"),
            ("reference off the table", changed(pin_ref=-3), "not an i3 power"),
        ]
        for name, params, message in cases:
            with self.subTest(name), self.assertRaisesRegex(ModelError, message):
                run(params, "edges", FOLDER, code=CODE)

    def test_lines(self):
        text = (CASES / "model_tt.txt").read_text()
        cases = [
            ("extra field", "vcore0      1.5", "vcore0 1.5 V", "expected 'vcore0 VALUE'"),
            ("no value", "vcore0      1.5", "vcore0", "expected 'vcore0 VALUE'"),
            ("code 4", "f_free      3", "f_free      4", "CODE 0 to 3"),
            ("twice", "pin_ref     0", "pin_ref 0\npin_ref 3", "pin_ref given twice"),
            ("trailing letters", "kappa       4.35e11", "kappa 4.35e11Hz", "expected 'kappa VALUE'"),
        ]
        for name, old, new, message in cases:
            with self.subTest(name):
                self.assertIn(old, text)
                path = FOLDER / "garbled.txt"
                path.write_text(text.replace(old, new, 1))
                with self.assertRaisesRegex(ModelError, message):
                    run(path, "edges", FOLDER, code=CODE)

    def test_plusargs(self):
        cases = [
            ("no code", {}, "code is needed"),
            ("code 5", {"code": 5}, "not a band code"),
            ("pin not a number", {"code": CODE, "pin": "low"}, "not a number"),
        ]
        for name, plusargs, message in cases:
            with self.subTest(name), self.assertRaisesRegex(ModelError, message):
                run(BASE, "edges", FOLDER, **plusargs)
        with self.assertRaisesRegex(ModelError, "unknown"):
            run(BASE, "spectrum", FOLDER, code=CODE)
        with self.assertRaisesRegex(ModelError, "ripple_mv is needed"):
            run(BASE, "ripple", FOLDER, code=CODE)
        with self.assertRaisesRegex(ModelError, "outside the lock range"):
            run(BASE, "ripple", FOLDER, code=CODE, ripple_mv=1, f_out_ghz=70)
        with self.assertRaisesRegex(ModelError, "parameter file .* is missing"):
            run(CASES / "model_nothere.txt", "edges", FOLDER, code=CODE)


# ---------------------------------------------------------------------------
# runner
# ---------------------------------------------------------------------------

class RunnerTest(unittest.TestCase):

    def test_write_params(self):
        path = FOLDER / "written.txt"
        write_params(path, BASE)
        lines = [line.split() for line in path.read_text().splitlines()]
        self.assertEqual(lines[0], ["corner", "tt"])
        self.assertEqual(lines[1:5], [["f_free", str(code), f"{value:.12g}"]
                                      for code, value in enumerate(BASE["f_free"])])
        self.assertIn(["i3", "-12", "0.00013"], lines)
        self.assertEqual(lines[-1], ["shift_ref", "-150000000"])

    def fake(self, stdout, returncode=0):
        done = subprocess.CompletedProcess([], returncode, stdout, "")
        return mock.patch.object(runner.subprocess, "run", return_value=done)

    def test_output_checks(self):
        finish = "ilft_tb.sv:1: $finish called at 10 (1fs)\n"
        cases = [
            ("exit", "model_low_ghz = 76.6\n" + finish, 1, "exited with 1"),
            ("no finish", "model_low_ghz = 76.6\n", 0, "without \\$finish"),
            ("no figure", "corner tt\n" + finish, 0, "no figure"),
            ("not a number", "model_low_ghz = many\n" + finish, 0, "does not parse"),
            ("two words", "model low = 76.6\n" + finish, 0, "does not parse"),
            ("nan", "model_low_ghz = nan\n" + finish, 0, "is nan"),
            ("twice", "edge_probes = 3\nedge_probes = 4\n" + finish, 0, "printed twice"),
        ]
        runner.compiled(FOLDER)
        for name, stdout, returncode, message in cases:
            with self.subTest(name), self.fake(stdout, returncode):
                with self.assertRaisesRegex(ModelError, message):
                    run(BASE, "edges", FOLDER, code=CODE)
        with self.fake("model_low_ghz = 76.6\nedge_probes = 25\n" + finish):
            self.assertEqual(run(BASE, "edges", FOLDER, code=CODE),
                             {"model_low_ghz": 76.6, "edge_probes": 25.0})

    def test_missing_tool(self):
        with mock.patch.object(runner.shutil, "which", return_value=None):
            with self.assertRaisesRegex(ModelError, "iverilog is not on PATH"):
                run(BASE, "edges", FOLDER, code=CODE)


if __name__ == "__main__":
    unittest.main()
