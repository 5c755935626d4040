# ---------------------------------------------------------------------------
# tests/test_measure.py   known-answer tests of the measure package
# ---------------------------------------------------------------------------

import concurrent.futures
import contextlib
import io
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

import numpy as np

from measure import (MeasureError, StartupFailed, adler, all_locked, beat,
                     components, dbc, dbm, locked, lowest_power, phase_slices, pulled_range, read,
                     resample, ripple_phase, settle_time, startup, supply_settle, tank,
                     withhold, worst_dbc)
from measure.phase import Slices, held, whole_periods

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import cpu_table  # noqa: E402
import rf  # noqa: E402
CASES = ROOT / "tests" / "cases"
DECKS = ("measure_tone", "measure_tone_ascii", "measure_startup")

# raw files of the decks in tests/cases, made by ngspice in setUpModule
RUNS = tempfile.TemporaryDirectory()
TONE = Path(RUNS.name) / "measure_tone.raw"
TONE_ASCII = Path(RUNS.name) / "measure_tone_ascii.raw"
STARTUP = Path(RUNS.name) / "measure_startup.raw"


def setUpModule():
    for deck in DECKS:
        (Path(RUNS.name) / f"{deck}.sp").write_text((CASES / f"{deck}.sp").read_text())
        done = subprocess.run(["ngspice", "-b", f"{deck}.sp"], cwd=RUNS.name,
                              capture_output=True, text=True)
        if done.returncode != 0 or not (Path(RUNS.name) / f"{deck}.raw").exists():
            raise RuntimeError(f"ngspice could not run tests/cases/{deck}.sp:\n{done.stdout}")


def tearDownModule():
    RUNS.cleanup()

F_IN = 25.7e9
OMEGA = 2 * np.pi * F_IN


# ---------------------------------------------------------------------------
# synthetic runs
# ---------------------------------------------------------------------------

def simulator_times(t_stop, seed=1):
    """Uneven time points 0.08 to 0.2 ps apart, as ngspice gives them."""
    steps = np.random.default_rng(seed).uniform(0.08e-12, 0.2e-12, int(t_stop / 0.08e-12) + 2)
    t = np.concatenate([[0.0], np.cumsum(steps)])
    return t[:np.searchsorted(t, t_stop) + 1]


def tripler(t, extra_phase=0.0, amplitude=0.3):
    """Output at 3 f_in with extra phase (rad) and stray f_in and 2 f_in, and its input."""
    out = (amplitude * np.cos(3 * OMEGA * t + 0.4 + extra_phase)
           + 0.03 * np.cos(OMEGA * t + 1.0) + 0.01 * np.cos(2 * OMEGA * t - 0.5))
    return out, 0.6 * np.cos(OMEGA * t)


def pulled(t, beat, detune):
    """Phase (rad) of an oscillator pulled by Adler's equation, beating at beat."""
    offset, beat = 2 * np.pi * detune, 2 * np.pi * beat
    pull = np.sqrt(offset ** 2 - beat ** 2)
    return 2 * np.arctan((pull + beat * np.tan(beat * t / 2)) / offset)


def growing(t, t_kick, start, saturation, rate, frequency=77e9):
    """Tank kicked at t_kick whose envelope grows from start and saturates."""
    age = np.clip(t - t_kick, 0, None)
    growth = (saturation ** 2 / start ** 2 - 1) * np.exp(-2 * rate * age)
    envelope = saturation / np.sqrt(1 + growth)
    return np.where(t >= t_kick, envelope * np.sin(2 * np.pi * frequency * age), 0.0)


def write_raw(path, t, vectors):
    """Binary raw file laid out as ngspice writes it."""
    names = ["time", *vectors]
    lines = ["Title: synthetic run", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(t)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    table = np.column_stack([t, *vectors.values()]).astype("<f8")
    Path(path).write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + table.tobytes())


def tripler_raw(path, t, extra_phase=0.0):
    out, inp = tripler(t, extra_phase)
    write_raw(path, t, {"v(outp)": out / 2, "v(outn)": -out / 2,
                        "v(insp)": inp / 2, "v(insn)": -inp / 2})


RF = ["--out", "V(OUTP)", "V(OUTN)", "--in", "V(INSP)", "V(INSN)", "--fin", str(F_IN)]


def command(*args):
    """Exit code, figures and stderr of python3 -m measure."""
    run = subprocess.run([sys.executable, "-m", "measure", *map(str, args)],
                         cwd=ROOT, capture_output=True, text=True, timeout=60)
    figures = dict(line.split(" = ") for line in run.stdout.splitlines())
    return run.returncode, {name: float(value) for name, value in figures.items()}, run.stderr


# ---------------------------------------------------------------------------
# raw files
# ---------------------------------------------------------------------------

class RawFileTest(unittest.TestCase):

    def test_binary(self):
        t, vectors = read(TONE, ["v(outp)", "v(insn)"])
        self.assertEqual(list(vectors), ["v(outp)", "v(outn)", "v(insp)", "v(insn)"])
        self.assertEqual(len(t), 409)
        self.assertAlmostEqual(t[-1], 80e-12, delta=1e-18)
        np.testing.assert_allclose(vectors["v(insp)"], 0.316 * np.sin(OMEGA * t), atol=1e-9)
        np.testing.assert_array_equal(vectors["v(outn)"], -vectors["v(outp)"])

    def test_ascii(self):
        t, vectors = read(TONE_ASCII)
        self.assertEqual(list(vectors), ["v(outp)", "v(insp)"])
        self.assertAlmostEqual(t[-1], 40e-12, delta=1e-18)
        x = np.sin(OMEGA * t)
        np.testing.assert_allclose(vectors["v(insp)"], 0.316 * x, atol=1e-9)
        tones = 0.125 * (4 * x ** 3 - 3 * x) + 7.0293e-3 * x + 3.5230e-3 * (2 * x ** 2 - 1)
        np.testing.assert_allclose(vectors["v(outp)"], tones, atol=2e-4)

    def test_missing_vector(self):
        with self.assertRaisesRegex(MeasureError, r"no vector v\(nothere\)"):
            read(TONE, ["v(outp)", "v(nothere)"])

    def test_missing_file(self):
        with self.assertRaisesRegex(MeasureError, "cannot read"):
            read(CASES / "measure_nothere.raw")

    def test_broken_files(self):
        binary = TONE.read_bytes()
        ascii = TONE_ASCII.read_bytes()
        start = binary.index(b"Binary:\n") + 8

        def poke(point, column, value):
            table = np.frombuffer(binary[start:], "<f8").copy().reshape(409, 5)
            table[point, column] = value
            return binary[:start] + table.tobytes()

        time = np.frombuffer(binary[start:], "<f8")[::5]

        cases = [
            ("empty", b"", "empty file"),
            ("header only", binary[:200], "no Binary: or Values:"),
            ("garbled count", binary.replace(b"No. Points: 409", b"No. Points: many"),
             "garbled variable or point count"),
            ("garbled line", binary.replace(b"Flags: real", b"Flags real"), "garbled header line"),
            ("garbled list", binary.replace(b"\t2\tv(outn)", b"\t7\tv(outn)"),
             "garbled Variables"),
            ("not ascii", binary[:20] + b"\xff" + binary[21:], "garbled header"),
            ("truncated", binary[:-100], "truncated, 406 of 409 points"),
            ("count too low", binary.replace(b"No. Points: 409", b"No. Points: 408"),
             "40 bytes beyond"),
            ("count too high", binary.replace(b"No. Points: 409", b"No. Points: 410"),
             "truncated"),
            ("complex", binary.replace(b"Flags: real", b"Flags: complex"), "not a real"),
            ("time falls", poke(100, 0, 1e-12), "time does not increase at point 100"),
            ("time repeats", poke(200, 0, time[199]), "time does not increase at point 200"),
            ("nan", poke(50, 2, np.nan), r"v\(outn\) is NaN or inf at point 50"),
            ("inf", poke(60, 3, np.inf), r"v\(insp\) is NaN or inf at point 60"),
            ("ascii truncated", ascii[:-300], "numbers in Values:"),
            ("ascii garbled", ascii.replace(b"e-03", b"x-03", 1), "garbled number"),
            ("ascii renumbered", ascii.replace(b"\n 5\t", b"\n 9\t"), "garbled point numbers"),
        ]
        with tempfile.TemporaryDirectory() as folder:
            for name, data, message in cases:
                with self.subTest(name):
                    path = Path(folder) / "broken.raw"
                    path.write_bytes(data)
                    with self.assertRaisesRegex(MeasureError, message):
                        read(path)


# ---------------------------------------------------------------------------
# spectrum
# ---------------------------------------------------------------------------

class SpectrumTest(unittest.TestCase):

    def setUp(self):
        self.t = simulator_times(1e-9)

    def test_power_77ghz(self):
        out = 0.4 * np.cos(3 * OMEGA * self.t + 1.1)
        third, = components(self.t, out, F_IN, 0.2e-9, 20, (3,))
        self.assertAlmostEqual(dbm(third), 10 * np.log10(0.4 ** 2 / 200 / 1e-3), delta=0.01)

    def test_harmonic_levels(self):
        out = (0.3 * np.cos(3 * OMEGA * self.t + 0.3)
               + 0.3 * 10 ** (-25 / 20) * np.cos(OMEGA * self.t + 2.0)
               + 0.3 * 10 ** (-31 / 20) * np.cos(2 * OMEGA * self.t - 1.0))
        fund, second, third = components(self.t, out, F_IN, 0.1e-9, 20, (1, 2, 3))
        self.assertAlmostEqual(dbc(fund, third), -25, delta=0.1)
        self.assertAlmostEqual(dbc(second, third), -31, delta=0.1)

    def test_phase_at_window_start(self):
        t_start = 0.3e-9
        out = 0.2 * np.cos(OMEGA * (self.t - t_start) + 0.7)
        fund, = components(self.t, out, F_IN, t_start, 10, (1,))
        self.assertAlmostEqual(abs(fund), 0.2, delta=1e-4)
        self.assertAlmostEqual(np.angle(fund), 0.7, delta=1e-3)

    def test_resample_grid(self):
        grid, values = resample(self.t, np.sin(OMEGA * self.t), 0.1e-9, 1 / F_IN, 4)
        self.assertEqual(len(grid), 4 * 195)
        self.assertAlmostEqual(grid[195] - grid[0], 1 / F_IN, delta=1e-20)
        np.testing.assert_allclose(values, np.sin(OMEGA * grid), atol=2e-3)

    def test_refusals(self):
        coarse = np.arange(0, 1e-9, 0.5e-12)
        cases = [
            ("beyond", self.t, 0.9e-9, 10, "beyond the data"),
            ("before", self.t, -0.1e-9, 2, "beyond the data"),
            ("one period", self.t, 0.1e-9, 1, "at least two periods"),
            ("coarse step", coarse, 0.1e-9, 4, "simulator step of 0.5 ps"),
        ]
        for name, t, t_start, n_periods, message in cases:
            with self.subTest(name), self.assertRaisesRegex(MeasureError, message):
                components(t, np.sin(OMEGA * t), F_IN, t_start, n_periods, (1,))


# ---------------------------------------------------------------------------
# phase and lock
# ---------------------------------------------------------------------------

class PhaseTest(unittest.TestCase):

    def test_held_phase_against_a_slip(self):
        centre = np.arange(6) * 1e-10
        steady = Slices(centre, np.array([10.0, 12.0, 9.0, 14.0, 11.0, 10.0]), np.ones(6))
        slipping = Slices(centre, np.array([10.0, 80.0, 150.0, 220.0, 290.0, 360.0]), np.ones(6))
        self.assertEqual(held(steady), (True, 5.0))
        self.assertEqual(held(slipping), (False, 350.0))

    @classmethod
    def setUpClass(cls):
        cls.t = simulator_times(9.2e-9)

    def lock(self, out, inp, freerun_amp=0.35):
        return locked(self.t, out, inp, F_IN, 5e-9, freerun_amp, tank_amp=freerun_amp)

    def slices(self, out, inp, n_slices=100):
        return phase_slices(self.t, out, inp, F_IN, 5e-9, n_slices)

    def test_constant_delay(self):
        delay = 13.7e-12
        inp = np.cos(OMEGA * (self.t - delay))
        out = 0.3 * np.cos(3 * OMEGA * (self.t - delay))
        slices = self.slices(out, inp)
        self.assertLess(np.ptp(slices.phase_deg), 0.01)
        self.assertAlmostEqual(slices.phase_deg.mean(), 0.0, delta=0.05)

        out = 0.3 * np.cos(3 * OMEGA * (self.t - 1e-12))
        slices = self.slices(out, np.cos(OMEGA * self.t))
        self.assertLess(np.ptp(slices.phase_deg), 0.01)
        self.assertAlmostEqual(slices.phase_deg.mean(), -3 * 360 * F_IN * 1e-12, delta=0.05)

    def test_swapped_outputs(self):
        out, inp = tripler(self.t)
        straight, swapped = self.slices(out, inp), self.slices(-out, inp)
        shift = (swapped.phase_deg - straight.phase_deg) % 360
        np.testing.assert_allclose(shift, 180, atol=1e-9)
        straight, swapped = self.lock(out, inp), self.lock(-out, inp)
        self.assertEqual(straight.locked, swapped.locked)
        self.assertAlmostEqual(straight.phase_pp_deg, swapped.phase_pp_deg, delta=1e-9)

    def test_beat_slope(self):
        out = 0.3 * np.cos(3 * OMEGA * self.t + 2 * np.pi * 0.3e9 * self.t)
        slices = self.slices(out, np.cos(OMEGA * self.t))
        slope = np.polyfit(slices.centre, slices.phase_deg, 1)[0]
        self.assertAlmostEqual(slope / (360 * 0.3e9), 1, delta=1e-3)

    def test_amplitude(self):
        out, inp = tripler(self.t)
        result = self.lock(out, inp)
        self.assertTrue(result.locked)
        self.assertAlmostEqual(result.amp3_v, 0.3, delta=1e-3)
        self.assertLess(result.phase_pp_deg, 0.05)

    def test_pulled_unlocked(self):
        for beat, detune in ((2.0e9, 2.5e9), (4.0e9, 5.0e9)):
            with self.subTest(beat=beat):
                out, inp = tripler(self.t, pulled(self.t, beat, detune))
                result = self.lock(out, inp)
                self.assertFalse(result.locked)
                self.assertGreater(result.phase_pp_deg, 90)

                # slices of 0.5 ns would see a steady phase here
                grid, out_grid = resample(self.t, out, 5e-9, 0.5e-9, 8)
                inp_grid = resample(self.t, inp, 5e-9, 0.5e-9, 8)[1]
                turn = np.exp(-1j * OMEGA * grid)
                out_third = (out_grid * turn ** 3).reshape(8, -1).sum(axis=1)
                inp_first = (inp_grid * turn).reshape(8, -1).sum(axis=1)
                long_phase = np.unwrap(np.angle(out_third * np.conj(inp_first) ** 3))
                self.assertLess(np.ptp(np.degrees(long_phase)), 10)

    def test_wobble(self):
        for peak, verdict in ((3, True), (8, False)):
            with self.subTest(peak=peak):
                wobble = np.radians(peak) * np.sin(2 * np.pi * 0.5e9 * self.t)
                result = self.lock(*tripler(self.t, wobble))
                self.assertEqual(result.locked, verdict)
                self.assertAlmostEqual(result.phase_pp_deg, 2 * peak, delta=0.02 * peak)

    def test_freerun_amplitude(self):
        out, inp = tripler(self.t)
        self.assertFalse(self.lock(out, inp, freerun_amp=0.19).locked)
        self.assertTrue(self.lock(out, inp, freerun_amp=0.2).locked)

    def test_swamped(self):
        # a quenched tank holds the output's phase but is not locked
        out, inp = tripler(self.t)
        for tank, verdict in ((0.174, False), (0.176, True), (0.35, True)):
            with self.subTest(tank=tank):
                result = locked(self.t, out, inp, F_IN, 5e-9, 0.35, tank_amp=tank)
                self.assertEqual(result.locked, verdict)
                self.assertAlmostEqual(result.tank_ratio, tank / 0.35, delta=1e-9)
        for freerun, tank in ((0.0, 0.3), (float("nan"), 0.3), (0.35, -0.1), (0.35, float("nan"))):
            with self.subTest(freerun=freerun, tank=tank), \
                    self.assertRaisesRegex(MeasureError, "amplitude"):
                locked(self.t, out, inp, F_IN, 5e-9, freerun, tank_amp=tank)

    def test_locked_phase(self):
        out, inp = tripler(self.t)
        self.assertAlmostEqual(self.lock(out, inp).phase_deg, np.degrees(0.4), delta=0.05)
        self.assertAlmostEqual(self.lock(-out, inp).phase_deg, np.degrees(0.4) - 180, delta=0.05)

        # a mean across the wrap at 180 degrees, where a plain mean reads near 0
        wobble = np.radians(179.0) - 0.4 + np.radians(3) * np.sin(2 * np.pi * 0.5e9 * self.t)
        result = self.lock(*tripler(self.t, wobble))
        self.assertTrue(result.locked)
        self.assertAlmostEqual(abs(result.phase_deg), 179.0, delta=0.1)

    def test_refusals(self):
        out, inp = tripler(self.t)
        with self.assertRaisesRegex(MeasureError, "3 ns after the input"):
            locked(self.t, out, inp, F_IN, 3e-9, 0.35, tank_amp=0.35)
        with self.assertRaisesRegex(MeasureError, "beyond the data"):
            locked(self.t, out, inp, F_IN, 6e-9, 0.35, tank_amp=0.35)
        with self.assertRaisesRegex(MeasureError, "input has no component"):
            self.slices(out, 0 * inp)


# ---------------------------------------------------------------------------
# settling after the input arrives
# ---------------------------------------------------------------------------

class SettleTest(unittest.TestCase):

    T_INPUT = 1e-9

    @classmethod
    def setUpClass(cls):
        cls.t = simulator_times(9.2e-9)
        cls.n_slices = whole_periods(8e-9, F_IN)

    def settle(self, extra_phase, out_sign=1):
        out, inp = tripler(self.t, extra_phase)
        slices = phase_slices(self.t, out_sign * out, inp, F_IN, self.T_INPUT, self.n_slices)
        return settle_time(slices, self.T_INPUT)

    def even(self, phase):
        centre = self.T_INPUT + (np.arange(len(phase)) + 0.5) / F_IN
        return Slices(centre, np.asarray(phase, dtype=float), None)

    def test_exponential(self):
        # 60 degrees decaying in 1 ns crosses 5 degrees at ln(12) ns
        age = np.clip(self.t - self.T_INPUT, 0, None)
        expected = np.log(12) * 1e-9
        for name, sign, out_sign in (("from above", 1, 1), ("from below", -1, 1),
                                     ("swapped outputs", 1, -1)):
            with self.subTest(name):
                phase = sign * np.radians(60) * np.exp(-age / 1e-9)
                self.assertAlmostEqual(self.settle(phase, out_sign), expected,
                                       delta=0.6 / F_IN)

    def test_slipped_cycles(self):
        # free-running 1 GHz away for 2 ns, then locked at once
        age = np.clip(self.t - self.T_INPUT, 0, 2e-9)
        self.assertAlmostEqual(self.settle(2 * np.pi * 1e9 * age), 2e-9, delta=1.5 / F_IN)

    def test_stays_not_enters(self):
        # inside the band early, out again at slice 50, settled from slice 51 on
        phase = np.zeros(300)
        phase[:10] = 40.0
        phase[50] = -6.0
        phase[120] = 4.9
        self.assertAlmostEqual(settle_time(self.even(phase), self.T_INPUT), 51 / F_IN,
                               delta=1e-15)
        phase[50] = 6.0
        self.assertAlmostEqual(settle_time(self.even(phase), self.T_INPUT), 51 / F_IN,
                               delta=1e-15)

    def test_final_value(self):
        # settled at 100 degrees, with an early dwell near 0 that must not count
        phase = np.full(300, 100.0)
        phase[:80] = 2.0
        self.assertAlmostEqual(settle_time(self.even(phase), self.T_INPUT), 80 / F_IN,
                               delta=1e-15)
        self.assertAlmostEqual(settle_time(self.even(np.full(300, 7.0)), self.T_INPUT), 0.0,
                               delta=1e-15)

    def test_refusals(self):
        beat = 360 * 0.5e9 * np.arange(300) / F_IN
        late = np.zeros(300)
        late[:280] = 30.0
        broken = np.zeros(300)
        broken[7] = np.nan
        uneven = self.even(np.zeros(300))
        uneven = Slices(uneven.centre * np.linspace(1, 1.01, 300), uneven.phase_deg, None)
        cases = [
            ("beat", self.even(beat), self.T_INPUT, "for only"),
            ("settled late", self.even(late), self.T_INPUT, "for only 0.778 ns"),
            ("one slice", self.even([0.0]), self.T_INPUT, "at least two slices"),
            ("nan", self.even(broken), self.T_INPUT, "NaN"),
            ("uneven", uneven, self.T_INPUT, "not evenly spaced"),
            ("input late", self.even(np.zeros(300)), self.T_INPUT + 0.5e-9, "before the input"),
        ]
        for name, slices, t_input, message in cases:
            with self.subTest(name), self.assertRaisesRegex(MeasureError, message):
                settle_time(slices, t_input)


# ---------------------------------------------------------------------------
# supply ripple
# ---------------------------------------------------------------------------

class RippleTest(unittest.TestCase):

    def setUp(self):
        self.centre = 5e-9 + (np.arange(whole_periods(20e-9, F_IN)) + 0.5) / F_IN
        # turn-on drift shared by both runs, 7 deg peak to peak
        self.common = 40 + 7 * ((self.centre - 15e-9) / 10e-9) ** 2

    def ripple(self, phase):
        return np.sin(2 * np.pi * 100e6 * self.centre + phase)

    def test_lockin(self):
        for sign in (1, -1):
            with self.subTest(sign=sign):
                plus = self.common + 360 + sign * 0.7 * self.ripple(1.2)
                minus = self.common - sign * 0.7 * self.ripple(1.2)
                result = ripple_phase(Slices(self.centre, plus, None),
                                      Slices(self.centre, minus, None))
                self.assertAlmostEqual(result.phase_pk_deg, 0.7, delta=0.02)
                self.assertGreater(result.drift_deg, 0.5)

    def test_order_of_runs(self):
        plus = self.common + 0.3 * self.ripple(0.4)
        minus = self.common - 0.3 * self.ripple(0.4)
        forward = ripple_phase(Slices(self.centre, plus, None), Slices(self.centre, minus, None))
        backward = ripple_phase(Slices(self.centre, minus, None), Slices(self.centre, plus, None))
        self.assertAlmostEqual(forward.phase_pk_deg, 0.3, delta=0.01)
        self.assertAlmostEqual(backward.phase_pk_deg, forward.phase_pk_deg, delta=1e-9)

    def test_no_ripple(self):
        result = ripple_phase(Slices(self.centre, self.common, None),
                              Slices(self.centre, self.common, None))
        self.assertLess(result.phase_pk_deg, 1e-9)

    def test_different_grids(self):
        shifted = Slices(self.centre + 1e-12, self.common, None)
        with self.assertRaisesRegex(MeasureError, "sliced differently"):
            ripple_phase(Slices(self.centre, self.common, None), shifted)

    def test_not_whole_periods(self):
        part = slice(0, 400)
        series = Slices(self.centre[part], self.common[part], None)
        with self.assertRaisesRegex(MeasureError, "not a whole number"):
            ripple_phase(series, series)


# ---------------------------------------------------------------------------
# start-up
# ---------------------------------------------------------------------------

class StartupTest(unittest.TestCase):

    def setUp(self):
        self.t = simulator_times(3e-9)
        self.t_kick = 0.1e-9

    def test_crossing(self):
        start, saturation, rate = 1e-3, 0.35, 4e9
        expected = np.log((saturation ** 2 / start ** 2 - 1)
                          / (saturation ** 2 / 0.2 ** 2 - 1)) / (2 * rate)
        tank = growing(self.t, self.t_kick, start, saturation, rate)
        ringing = np.where(self.t < self.t_kick, 0.5 * np.sin(OMEGA * self.t), 0)
        half_cycle = 1 / (2 * 77e9) * 1e9
        for name, wave in (("straight", tank), ("swapped", -tank),
                           ("ringing before the kick", tank + ringing)):
            with self.subTest(name):
                result = startup(self.t, wave, self.t_kick)
                self.assertAlmostEqual(result.time_ns, expected * 1e9, delta=half_cycle)
                self.assertAlmostEqual(result.amplitude_v, saturation, delta=0.003)

    def test_never_reached(self):
        tank = growing(self.t, self.t_kick, 1e-3, 0.15, 4e9)
        with self.assertRaises(StartupFailed) as caught:
            startup(self.t, tank, self.t_kick)
        self.assertIsInstance(caught.exception, MeasureError)
        self.assertAlmostEqual(caught.exception.amplitude_v, 0.15, delta=0.002)


class SupplySettleTest(unittest.TestCase):

    def ramp(self, tau, creep=0.0):
        # 1.5 V reached through a first-order tail from 3 us on, with an optional creep
        t = np.linspace(0, 90e-6, 9001)
        values = np.where(t < 3e-6, 0.5 * t / 3e-6, 1.5 - 1.0 * np.exp(-(t - 3e-6) / tau))
        return t, values + creep * t

    def test_first_order(self):
        for tau in (1e-6, 4e-6):
            with self.subTest(tau=tau):
                t, values = self.ramp(tau)
                settle, final = supply_settle(t, values, 3e-6, 0.02)
                # 1.0 V falls to 2% of 1.5 V after tau ln(1 / 0.03)
                self.assertAlmostEqual(settle, tau * np.log(1 / 0.03), delta=2e-8)
                self.assertAlmostEqual(final, 1.5, delta=1e-6)

    def test_overshoot_counts(self):
        t, values = self.ramp(1e-6)
        values = values + 0.1 * np.exp(-((t - 30e-6) / 1e-6) ** 2)
        settle, _ = supply_settle(t, values, 3e-6, 0.02)
        self.assertGreater(settle, 27e-6)

    def test_creeping_refused(self):
        # 1 mV/us keeps moving 20 mV over the last 20 us, more than 0.2% of 1.5 V
        t, values = self.ramp(1e-6, creep=1e3)
        with self.assertRaisesRegex(MeasureError, "still moving"):
            supply_settle(t, values, 3e-6, 0.02)

    def test_refusals(self):
        t, values = self.ramp(1e-6)
        with self.assertRaisesRegex(MeasureError, "settled stretch"):
            supply_settle(t[t < 20e-6], values[t < 20e-6], 3e-6, 0.02)
        with self.assertRaisesRegex(MeasureError, "not finite"):
            supply_settle(t, np.where(t > 50e-6, np.nan, values), 3e-6, 0.02)
        with self.assertRaisesRegex(MeasureError, "empty"):
            supply_settle([], [], 3e-6, 0.02)


class TankTest(unittest.TestCase):

    @staticmethod
    def rlc(frequencies, conductance, capacitance, inductance):
        omega = 2 * np.pi * np.asarray(frequencies)
        return 1 / (conductance + 1j * omega * capacitance + 1 / (1j * omega * inductance))

    def test_parallel_rlc(self):
        # 40 fF and 100 pH resonate at 79.577 GHz
        frequencies = np.linspace(60e9, 90e9, 301)
        f0 = 1 / (2 * np.pi * np.sqrt(40e-15 * 100e-12))
        for conductance, share, order in ((1e-3, 0.37, 1), (-0.9e-3, 0.2, -1)):
            with self.subTest(conductance=conductance, order=order):
                z_tank = self.rlc(frequencies, conductance, 40e-15, 100e-12)
                result = tank(frequencies[::order], z_tank[::order], (share * z_tank)[::order])
                self.assertAlmostEqual(result.f0_hz / f0, 1, delta=1e-4)
                self.assertAlmostEqual(result.conductance_s, conductance, delta=1e-7)
                self.assertAlmostEqual(result.capacitance_f / 40e-15, 1, delta=2e-3)
                self.assertAlmostEqual(result.half_band_hz / (abs(conductance) / (4 * np.pi * 40e-15)),
                                       1, delta=2e-3)
                self.assertAlmostEqual(result.share, share, delta=1e-6)

    def test_refusals(self):
        frequencies = np.linspace(60e9, 90e9, 31)
        z_tank = self.rlc(frequencies, 1e-3, 40e-15, 100e-12)
        far = self.rlc(frequencies, 1e-3, 40e-15, 20e-12)
        # a susceptance that rises through zero twice
        twice = 1 / (1e-3 + 1j * np.sin(2 * np.pi * (frequencies - 61e9) / 20e9))
        cases = [
            ("no resonance", frequencies, far, far, "no resonance"),
            ("two resonances", frequencies, twice, twice, "2 resonances"),
            ("NaN", frequencies, np.where(frequencies > 70e9, np.nan, z_tank), z_tank, "NaN"),
            ("short", frequencies[:2], z_tank[:2], z_tank[:2], "at least three"),
            ("uneven", frequencies, z_tank, z_tank[:-1], "at least three"),
        ]
        for name, f, zt, ze, message in cases:
            with self.subTest(name), self.assertRaisesRegex(MeasureError, message):
                tank(f, zt, ze)


# ---------------------------------------------------------------------------
# worst of several points
# ---------------------------------------------------------------------------

class WorstTest(unittest.TestCase):

    def test_both_orders(self):
        self.assertEqual(worst_dbc([-25.0, -31.0]), -25.0)
        self.assertEqual(worst_dbc([-31.0, -25.0]), -25.0)
        self.assertEqual(lowest_power([-3.0, -1.0]), -3.0)
        self.assertEqual(lowest_power([-1.0, -3.0]), -3.0)
        self.assertEqual(all_locked([1, 0]), 0)
        self.assertEqual(all_locked([0, 1]), 0)
        self.assertEqual(all_locked([True, True]), 1)

    def test_refusals(self):
        for helper in (worst_dbc, lowest_power, all_locked):
            with self.subTest(helper.__name__):
                with self.assertRaisesRegex(MeasureError, "no points"):
                    helper([])
                with self.assertRaisesRegex(MeasureError, "NaN"):
                    helper([1.0, float("nan")])

    def test_withhold(self):
        run = {"locked": 1, "phase_pp_deg": 2.0, "phase_deg": 30.0, "pout_dbm": -5.0,
               "fund_dbc": -50.0, "h2_dbc": -48.9, "lock_time_ns": 11.0, "vce_peak_v": 1.4}
        shown, held = withhold(run)
        self.assertEqual(shown, run)
        self.assertEqual(held, [])

        run["locked"] = 0
        shown, held = withhold(run)
        self.assertEqual(list(shown), ["locked", "phase_pp_deg", "vce_peak_v"])
        self.assertEqual(held, ["phase_deg", "pout_dbm", "fund_dbc", "h2_dbc", "lock_time_ns"])
        self.assertEqual(run["h2_dbc"], -48.9)

    def test_withhold_refusals(self):
        for name, run, message in (("no verdict", {"h2_dbc": -48.9}, "no lock verdict"),
                                   ("nan", {"locked": float("nan")}, "not 0 or 1"),
                                   ("two", {"locked": 2}, "not 0 or 1")):
            with self.subTest(name), self.assertRaisesRegex(MeasureError, message):
                withhold(run)


# ---------------------------------------------------------------------------
# lock range by Adler's equation
# ---------------------------------------------------------------------------

def adler_phases(frequencies, centre, half_width, phase0_deg, branch=1):
    """Locked phases (deg) on one branch of sin(phi - phi0) = (f - fc) / h."""
    turn = np.degrees(np.arcsin((np.asarray(frequencies) - centre) / half_width))
    return phase0_deg + (turn if branch > 0 else 180 - turn)


class AdlerTest(unittest.TestCase):

    POINTS = np.array([76.0e9, 77.1e9, 78.0e9])

    def test_three_points(self):
        for branch in (1, -1):
            for phase0 in (40.0, -170.0):
                with self.subTest(branch=branch, phase0=phase0):
                    phases = adler_phases(self.POINTS, 76.55e9, 1.73e9, phase0, branch)
                    wrapped = (phases + 180) % 360 - 180
                    fit = adler(self.POINTS, wrapped, [1, 1, 1])
                    self.assertAlmostEqual(fit.centre, 76.55e9, delta=1e6)
                    self.assertAlmostEqual(fit.half_width, 1.73e9, delta=1e6)
                    self.assertAlmostEqual(fit.low, 74.82e9, delta=1e6)
                    self.assertAlmostEqual(fit.high, 78.28e9, delta=1e6)
                    turn = np.sin(np.radians(wrapped - fit.phase0_deg))
                    np.testing.assert_allclose(turn, (self.POINTS - 76.55e9) / 1.73e9,
                                               atol=1e-6)

    def test_order_of_points(self):
        phases = adler_phases(self.POINTS, 77.0e9, 1.2e9, 10.0)
        forward = adler(self.POINTS, phases, [1, 1, 1])
        backward = adler(self.POINTS[::-1], phases[::-1], [1, 1, 1])
        self.assertAlmostEqual(forward.centre, 77.0e9, delta=1e6)
        self.assertAlmostEqual(forward.half_width, 1.2e9, delta=1e6)
        self.assertAlmostEqual(backward.centre, forward.centre, delta=1e3)
        self.assertAlmostEqual(backward.half_width, forward.half_width, delta=1e3)

    def test_least_squares(self):
        frequencies = np.linspace(75.5e9, 78.0e9, 6)
        noise = np.random.default_rng(3).uniform(-0.3, 0.3, 6)
        phases = adler_phases(frequencies, 76.55e9, 1.73e9, 40.0) + noise
        fit = adler(frequencies, phases, [1] * 6)
        self.assertAlmostEqual(fit.centre, 76.55e9, delta=30e6)
        self.assertAlmostEqual(fit.half_width, 1.73e9, delta=30e6)

    def test_refusals(self):
        phases = adler_phases(self.POINTS, 76.55e9, 1.73e9, 40.0)
        four = np.append(self.POINTS, 76.5e9)
        cases = [
            ("two points", self.POINTS[:2], phases[:2], [1, 1], "needs three"),
            ("lengths", self.POINTS, phases[:2], [1, 1, 1], "2 phases"),
            ("nan phase", self.POINTS, [phases[0], np.nan, phases[2]], [1, 1, 1], "NaN"),
            ("nan frequency", [76.0e9, np.nan, 78.0e9], phases, [1, 1, 1], "NaN"),
            ("unlocked", self.POINTS, phases, [1, 1, 0], "78 GHz is not locked"),
            ("one way", self.POINTS, phases[[0, 2, 1]], [1, 1, 1], "one way"),
            ("same phase", self.POINTS, [40.0, 40.0, 40.0], [1, 1, 1], "too close"),
            ("misfit", four, np.append(phases, 90.0), [1] * 4, "miss Adler"),
        ]
        for name, frequencies, values, verdicts, message in cases:
            with self.subTest(name), self.assertRaisesRegex(MeasureError, message):
                adler(frequencies, values, verdicts)


def adler_slip(detune, half_width, duration=4e-9, slice_length=1 / F_IN, step=0.1e-12):
    """Slices of a phase that follows Adler's equation outside the lock range."""
    count = int(round(duration / step))
    theta = np.empty(count + 1)
    theta[0] = 0.3
    for k in range(count):
        rate = 2 * np.pi * (detune - half_width * np.sin(theta[k]))
        middle = theta[k] + 0.5 * step * rate
        theta[k + 1] = theta[k] + step * 2 * np.pi * (detune - half_width * np.sin(middle))
    times = np.arange(count + 1) * step
    centre = np.arange(0.5, duration / slice_length - 0.5) * slice_length
    return Slices(centre, np.degrees(np.interp(centre, times, theta)), np.ones(len(centre)))


class BeatTest(unittest.TestCase):

    def test_adler_beat(self):
        for detune, half_width in ((3.0e9, 1.5e9), (-2.2e9, 1.9e9), (1.2e9, 0.0)):
            with self.subTest(detune=detune):
                expected = np.sign(detune) * np.sqrt(detune ** 2 - half_width ** 2)
                self.assertAlmostEqual(beat(adler_slip(detune, half_width)) / expected, 1,
                                       delta=0.005)

    def test_part_turn(self):
        expected = np.sqrt(2.0e9 ** 2 - 1.8e9 ** 2)
        for duration in (3.0e-9, 3.3e-9, 3.6e-9, 4.0e-9):
            with self.subTest(duration=duration):
                self.assertAlmostEqual(beat(adler_slip(2.0e9, 1.8e9, duration)) / expected, 1,
                                       delta=0.005)

    def test_refusals(self):
        centre = np.arange(20) * 1e-10
        cases = [
            ("locked", Slices(centre, np.full(20, 30.0), np.ones(20)), "two are needed"),
            ("one turn", Slices(centre, np.linspace(0, 500, 20), np.ones(20)), "two are needed"),
            ("nan", Slices(centre, np.where(centre > 1e-9, np.nan, 0.0), np.ones(20)), "NaN"),
            ("short", Slices(centre[:1], np.zeros(1), np.ones(1)), "two slices"),
        ]
        for name, slices, message in cases:
            with self.subTest(name), self.assertRaisesRegex(MeasureError, message):
                beat(slices)


class PulledTest(unittest.TestCase):

    def beats(self, frequencies, centre, half_width):
        return [np.sign(centre - f) * np.sqrt((f - centre) ** 2 - half_width ** 2)
                for f in frequencies]

    def test_two_runs(self):
        for frequencies in ((74.0e9, 80.5e9), (80.5e9, 74.0e9)):
            with self.subTest(frequencies=frequencies):
                fit = pulled_range(frequencies, self.beats(frequencies, 77.4e9, 1.9e9))
                self.assertAlmostEqual(fit.centre, 77.4e9, delta=1e3)
                self.assertAlmostEqual(fit.half_width, 1.9e9, delta=1e3)

    def test_off_centre(self):
        fit = pulled_range((73.8e9, 79.8e9), self.beats((73.8e9, 79.8e9), 76.3e9, 0.9e9))
        self.assertAlmostEqual(fit.centre, 76.3e9, delta=1e3)
        self.assertAlmostEqual(fit.half_width, 0.9e9, delta=1e3)

    def test_refusals(self):
        beats = self.beats((74.0e9, 80.5e9), 77.4e9, 1.9e9)
        cases = [
            ("swapped signs", (74.0e9, 80.5e9), [-b for b in beats], "either side"),
            ("same sign", (74.0e9, 80.5e9), [beats[0], -beats[1]], "either side"),
            ("one run", (74.0e9,), beats[:1], "two pulled runs"),
            ("nan", (74.0e9, 80.5e9), [beats[0], np.nan], "NaN"),
            ("same frequency", (74.0e9, 74.0e9), [1e9, -1e9], "both pulled runs"),
            ("no range", (74.0e9, 80.5e9), [3.6e9, -3.1e9], "no lock range"),
        ]
        for name, frequencies, values, message in cases:
            with self.subTest(name), self.assertRaisesRegex(MeasureError, message):
                pulled_range(frequencies, values)


# ---------------------------------------------------------------------------
# benches on stand-in runs
# ---------------------------------------------------------------------------

def stand_in(f_out, locked=1, h2_dbc=-48.9, pout_dbm=-5.0, vce=1.4, phase=30.0):
    return {"locked": locked, "phase_pp_deg": 2.0 if locked else 2670.0, "phase_deg": phase,
            "freerun_v": 0.38, "tank_ratio": 1.1, "pout_dbm": pout_dbm, "fund_dbc": h2_dbc - 3,
            "h2_dbc": h2_dbc, "h4_dbc": h2_dbc + 7, "h5_dbc": h2_dbc + 5, "power_mw": 92.5, "vce_peak_v": vce, "lv_vmax_v": 1.1,
            "q1_vbc_fwd_v": 0.2, "pair_vce_min_v": 0.6}


class AdlerCore:
    """Lock and phase of an oscillator that follows Adler's equation, in output GHz."""

    def __init__(self, centre, half_width, bend=0.0):
        self.centre, self.half_width, self.bend = centre, half_width, bend
        self.runs = []

    def __call__(self, name, code, f_in, pin_dbm, freerun=None, settle=False, slip=False):
        f_out = 3 * f_in
        self.runs.append(f_out)
        detune = (f_out - self.centre) / self.half_width
        if abs(detune) >= 1:
            figures = stand_in(f_out, locked=0, phase=0.0)
            if slip:
                figures["beat_hz"] = np.sign(self.centre - f_out) * np.sqrt(
                    (f_out - self.centre) ** 2 - self.half_width ** 2)
            return figures
        # bend pulls the phase off the sine, so the fit misses the edges
        return stand_in(f_out, phase=40 + np.degrees(np.arcsin(detune)) + self.bend * detune ** 2)


class BenchTest(unittest.TestCase):

    # a found edge is the middle of a locked and an unlocked run at most 0.1 GHz apart
    EDGE = 0.05 + 1e-9
    FREE_VCE = 1.2

    def bench(self, function, driven):
        stdout, stderr = io.StringIO(), io.StringIO()
        with mock.patch.object(rf, "driven", driven), \
                mock.patch.object(rf, "free_amplitude",
                                  lambda name, code: rf.FreeRun(0.38, self.FREE_VCE, 1.0,
                                                                76.8e9 + 1.5e9 * (1 - code), 1.4986)), \
                mock.patch.object(rf, "injection", lambda name, pin: 4e-3 * 10 ** (pin / 20)), \
                mock.patch.object(rf, "band_code", lambda corner: 1), \
                contextlib.redirect_stdout(stdout), contextlib.redirect_stderr(stderr):
            function("tt")
        figures = dict(line.split(" = ") for line in stdout.getvalue().splitlines())
        return {name: float(value) for name, value in figures.items()}, stderr.getvalue()

    def test_function_unlocked(self):
        figures, error = self.bench(rf.function_bench,
                                    lambda *args, **kwargs: stand_in(77.1e9, locked=0))
        self.assertEqual(figures["locked"], 0)
        for name in ("h2_dbc", "fund_dbc", "pout_dbm", "lock_time_ns"):
            self.assertNotIn(name, figures)
        self.assertIn("vce_peak_v", figures)
        self.assertRegex(error, r"locked = 0 \(phase moved 2670 degrees.*h2_dbc")

    def test_weak_unlocked(self):
        figures, _ = self.bench(rf.weak_bench, lambda *args, **kwargs: stand_in(77e9, locked=0))
        self.assertEqual(figures["locked"], 0)
        self.assertNotIn("pout_dbm", figures)

    def test_lock_worst_of_three(self):
        levels = {76.0e9: (-40.0, -6.0, 1.3), 77.1e9: (-50.0, -5.0, 1.5), 78.0e9: (-45.0, -7.0, 1.4)}
        for order in (1, -1):
            with self.subTest(order=order):
                table = dict(zip(levels, list(levels.values())[::order]))

                def driven(name, code, f_in, pin_dbm, freerun=None, settle=False):
                    h2, pout, vce = table[round(3 * f_in / 1e8) * 1e8]
                    return stand_in(3 * f_in, h2_dbc=h2, pout_dbm=pout, vce=vce)

                figures, _ = self.bench(rf.lock_bench, driven)
                self.assertEqual(figures["locked"], 1)
                self.assertEqual(figures["h2_dbc"], -40.0)
                self.assertEqual(figures["fund_dbc"], -43.0)
                self.assertEqual(figures["h45_dbc"], -33.0)
                self.assertEqual(figures["pout_min_dbm"], -7.0)
                self.assertEqual(figures["vce_peak_v"], 1.5)

    def test_lock_free_run_stress(self):
        with mock.patch.object(self, "FREE_VCE", 1.55):
            figures, _ = self.bench(rf.lock_bench, lambda *args, **kwargs: stand_in(77.1e9))
        self.assertEqual(figures["vce_peak_v"], 1.55)

    def test_lock_one_unlocked(self):
        for missed in (76.0e9, 78.0e9):
            with self.subTest(missed=missed):
                def driven(name, code, f_in, pin_dbm, freerun=None, settle=False):
                    return stand_in(3 * f_in, locked=int(abs(3 * f_in - missed) > 1e6))

                figures, error = self.bench(rf.lock_bench, driven)
                self.assertEqual(figures["locked"], 0)
                for name in ("h2_dbc", "fund_dbc", "h45_dbc", "pout_min_dbm"):
                    self.assertNotIn(name, figures)
                prefix = f"f{missed / 1e8:.0f}_"
                self.assertNotIn(prefix + "h2_dbc", figures)
                self.assertEqual(figures[prefix + "locked"], 0)
                self.assertIn("f771_h2_dbc", figures)
                self.assertIn("vce_peak_v", figures)
                self.assertIn(f"not locked at {missed / 1e9:.1f} GHz", error)

    def search(self, core):
        with mock.patch.object(rf, "driven", core), \
                concurrent.futures.ThreadPoolExecutor(10) as pool, \
                contextlib.redirect_stderr(io.StringIO()):
            return rf.edge_search(1, pool, 0.38)

    def test_model_edges(self):
        core = AdlerCore(76.55e9, 1.73e9)
        figures = self.search(core)
        self.assertAlmostEqual(figures["adler_centre_ghz"], 76.55, delta=0.001)
        self.assertAlmostEqual(figures["adler_half_ghz"], 1.73, delta=0.001)
        self.assertAlmostEqual(figures["tr_low_ghz"], 74.82, delta=self.EDGE)
        self.assertAlmostEqual(figures["tr_high_ghz"], 78.28, delta=self.EDGE)
        self.assertEqual(figures["edge_runs"], 13)
        self.assertEqual(figures["edge_rounds"], 2)

    def test_model_edges_off_fit(self):
        for bend, runs, rounds in ((10.0, 20, 4), (-10.0, 20, 4), (-25.0, 24, 4)):
            with self.subTest(bend=bend):
                core = AdlerCore(76.55e9, 1.73e9, bend)
                figures = self.search(core)
                self.assertGreater(abs(figures["adler_centre_ghz"] - 76.55), 0.15)
                self.assertAlmostEqual(figures["tr_low_ghz"], 74.82, delta=self.EDGE)
                self.assertAlmostEqual(figures["tr_high_ghz"], 78.28, delta=self.EDGE)
                self.assertLessEqual(figures["edge_runs"], runs)
                self.assertLessEqual(figures["edge_rounds"], rounds)
                self.assertEqual(figures["edge_runs"], len(set(core.runs)))

    def model(self, core):
        """The model bench on a stand-in core whose blocks follow Adler's equation."""
        with tempfile.TemporaryDirectory() as folder, \
                mock.patch.dict("os.environ", {"SIGNOFF_DIR": folder}), \
                mock.patch.object(rf, "pushed",
                                  lambda name, code, vcore: 76.8e9 + 2e9 * (vcore - 1.5)):
            return self.bench(rf.model_bench, core)

    def test_model_agrees_with_adler_core(self):
        # the widest needs a second pulled run above, 5 GHz out
        for centre, half_width in ((77.4e9, 1.9e9), (76.9e9, 1.2e9), (77.4e9, 3.5e9)):
            with self.subTest(centre=centre, half_width=half_width):
                figures, _ = self.model(AdlerCore(centre, half_width))
                self.assertAlmostEqual(figures["pull_centre_ghz"], centre / 1e9, delta=1e-6)
                self.assertAlmostEqual(figures["pull_half_ghz"], half_width / 1e9, delta=1e-6)
                self.assertAlmostEqual(figures["shift_ghz"], centre / 1e9 - 76.8, delta=1e-6)
                self.assertAlmostEqual(figures["kappa_ghz_v_per_ma"],
                                       half_width / 1e9 * 0.38 / 4.0, delta=1e-6)
                self.assertAlmostEqual(figures["push_mhz_per_mv"], 2.0, delta=1e-5)
                self.assertAlmostEqual(figures["i3_m6_ma"], 4.0 * 10 ** (-6 / 20), delta=1e-5)
                self.assertAlmostEqual(figures["model_low_ghz"], (centre - half_width) / 1e9,
                                       delta=0.01)
                self.assertAlmostEqual(figures["model_high_ghz"], (centre + half_width) / 1e9,
                                       delta=0.01)
                self.assertLess(figures["edge_error_ghz"], self.EDGE + 0.01)
                # half the current at -6 dBm halves the range, less the shift
                self.assertAlmostEqual(figures["model_weak_high_ghz"]
                                       - figures["model_weak_low_ghz"],
                                       10 ** (-6 / 20) * 2 * half_width / 1e9, delta=0.02)

    def test_model_pulled_run_locks(self):
        with self.assertRaisesRegex(rf.BenchError, "widen PULL"):
            self.model(AdlerCore(77.4e9, 7.5e9))

    def test_probes(self):
        cases = [
            ("unbracketed low", (76.0e9, None, -1), [75.9e9, 75.7e9, 75.3e9, 74.5e9]),
            ("unbracketed high", (78.0e9, None, 1), [78.1e9, 78.3e9, 78.7e9, 79.5e9]),
            ("wide", (78.0e9, 79.0e9, 1), [78.2e9, 78.4e9, 78.6e9, 78.8e9]),
            ("four parts", (78.0e9, 78.4e9, 1), [78.1e9, 78.2e9, 78.3e9]),
            ("two parts", (76.0e9, 75.8e9, -1), [75.9e9]),
            ("three parts", (78.0e9, 78.3e9, 1), [78.1e9, 78.2e9]),
            ("done", (78.0e9, 78.1e9, 1), []),
        ]
        for name, (locked_at, unlocked_at, side), expected in cases:
            with self.subTest(name):
                np.testing.assert_allclose(rf.probes(locked_at, unlocked_at, side, 0.1e9),
                                           expected, rtol=0, atol=1e3)

    def test_bracket(self):
        runs = {f * 1e9: {"locked": locked} for f, locked in
                ((75.0, 0), (75.5, 1), (75.8, 0), (76.0, 1), (77.1, 1), (78.0, 1), (78.4, 0))}
        self.assertEqual(rf.bracket(runs, 77.1e9, -1), (76.0e9, 75.8e9))
        self.assertEqual(rf.bracket(runs, 77.1e9, 1), (78.0e9, 78.4e9))
        del runs[78.4e9]
        self.assertEqual(rf.bracket(runs, 77.1e9, 1), (78.0e9, None))

    def test_model_never_unlocks(self):
        with self.assertRaisesRegex(rf.BenchError, "widen the search"):
            self.search(AdlerCore(77.0e9, 20e9))


# ---------------------------------------------------------------------------
# command line
# ---------------------------------------------------------------------------

class CommandLineTest(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        cls.work = Path(cls.folder.name)
        t = simulator_times(25.1e-9)
        ripple = np.radians(0.7) * np.sin(2 * np.pi * 100e6 * t + 0.5)
        tripler_raw(cls.work / "clean.raw", t)
        tripler_raw(cls.work / "ripple.raw", t, ripple)
        tripler_raw(cls.work / "inverted.raw", t, -ripple)
        t = t[t < 9.1e-9]
        tripler_raw(cls.work / "pulled.raw", t, pulled(t, 2.0e9, 2.5e9))
        t = simulator_times(3e-9)
        tank = growing(t, 0.1e-9, 1e-3, 0.15, 4e9)
        write_raw(cls.work / "dead.raw", t, {"v(bp)": tank / 2, "v(bn)": -tank / 2})

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def test_spectrum(self):
        code, figures, _ = command("spectrum", TONE, *RF, "--tstart", 0, "--periods", 2)
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["pout_dbm"], 10 * np.log10(0.25 ** 2 / 200 / 1e-3),
                               delta=0.02)
        self.assertAlmostEqual(figures["fund_dbc"], -25, delta=0.1)
        self.assertAlmostEqual(figures["h2_dbc"], -31, delta=0.1)

    def test_lock(self):
        for name, verdict in (("clean", 1), ("pulled", 0)):
            with self.subTest(name):
                code, figures, _ = command("lock", self.work / f"{name}.raw", *RF,
                                           "--tstart", 5e-9, "--window", 4e-9,
                                           "--freerun-amp", 0.35, "--tank-amp", 0.35)
                self.assertEqual(code, 0)
                self.assertEqual(figures["locked"], verdict)
                self.assertAlmostEqual(figures["amp3_v"], 0.3, delta=0.01)

    def test_startup(self):
        code, figures, _ = command("startup", STARTUP, "--tank", "V(BP)", "V(BN)",
                                   "--tkick", 0.1e-9)
        self.assertEqual(code, 0)
        # van der Pol envelope from 5 mV, growing at 5e9 1/s, limited at 0.3 V
        expected = np.log((0.3 ** 2 / 5e-3 ** 2 - 1) / (0.3 ** 2 / 0.2 ** 2 - 1)) / 1e10 * 1e9
        self.assertAlmostEqual(figures["startup_ns"], expected, delta=0.05 * expected)
        self.assertAlmostEqual(figures["amp_v"], 0.3, delta=0.006)

    def test_startup_never_reached(self):
        code, figures, error = command("startup", self.work / "dead.raw",
                                       "--tank", "v(bp)", "v(bn)", "--tkick", 0.1e-9)
        self.assertEqual(code, 1)
        self.assertEqual(figures["startup_ns"], 1000)
        self.assertAlmostEqual(figures["amp_v"], 0.15, delta=0.002)
        self.assertRegex(error, r"^measure startup: .*never 0.2 V\n$")

    def test_neighbour(self):
        code, figures, _ = command("neighbour", self.work / "ripple.raw",
                                   self.work / "inverted.raw", *RF, "--tstart", 5e-9,
                                   "--periods", 2)
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["phase_pk_deg"], 0.7, delta=0.02)
        self.assertLess(figures["drift_deg"], 0.001)

        code, figures, _ = command("neighbour", self.work / "ripple.raw", self.work / "clean.raw",
                                   *RF, "--tstart", 5e-9, "--periods", 2)
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["phase_pk_deg"], 0.35, delta=0.01)

    def test_extremes(self):
        code, figures, _ = command("extremes", TONE, "--max", "out_v=v(outp)-V(OUTN)",
                                   "--min", "in_v=v(insp) - v(insn)", "--max", "outp_v=v(outp)")
        self.assertEqual(code, 0)
        self.assertEqual(list(figures), ["out_v", "in_v", "outp_v"])
        x = np.sin(np.linspace(0, 2 * np.pi, 100001))
        tones = 0.125 * (4 * x ** 3 - 3 * x) + 7.0293e-3 * x + 3.5230e-3 * (2 * x ** 2 - 1)
        self.assertAlmostEqual(figures["out_v"], 2 * tones.max(), delta=1e-3)
        self.assertAlmostEqual(figures["in_v"], -0.632, delta=1e-3)
        self.assertAlmostEqual(figures["outp_v"], tones.max(), delta=1e-3)

    def test_failures(self):
        empty = self.work / "empty.raw"
        empty.write_bytes(b"")
        garbled = self.work / "garbled.raw"
        garbled.write_bytes(TONE.read_bytes().replace(b"No. Variables: 5", b"No. Variables: five"))
        truncated = self.work / "truncated.raw"
        truncated.write_bytes(TONE.read_bytes()[:-8])
        spectrum = ["--tstart", 0, "--periods", 2]
        cases = [
            ("missing", ["spectrum", self.work / "none.raw", *RF, *spectrum], "cannot read"),
            ("empty", ["spectrum", empty, *RF, *spectrum], "empty file"),
            ("garbled", ["spectrum", garbled, *RF, *spectrum], "garbled"),
            ("truncated", ["spectrum", truncated, *RF, *spectrum], "truncated"),
            ("missing vector", ["spectrum", TONE, *RF[:2], "v(x)", *RF[3:], *spectrum],
             r"no vector v\(x\)"),
            ("window", ["spectrum", TONE, *RF, "--tstart", 0, "--periods", 3], "beyond the data"),
            ("lock window", ["lock", self.work / "pulled.raw", *RF, "--tstart", 6e-9,
                             "--freerun-amp", 0.35, "--tank-amp", 0.35], "beyond the data"),
            ("neighbour run", ["neighbour", self.work / "ripple.raw", self.work / "pulled.raw",
                               *RF, "--tstart", 5e-9, "--periods", 2], "pulled.raw: window"),
            ("unknown vector", ["extremes", TONE, "--max", "vce_v=v(xdut.c1)-v(xdut.e1)"],
             r"no vector v\(xdut.c1\), v\(xdut.e1\)"),
            ("expression", ["extremes", TONE, "--max", "vce_v=v(outp)+v(outn)"], "cannot read"),
            ("no figure", ["extremes", TONE], "at least one"),
            ("no option", ["lock", TONE, *RF, "--tstart", 5e-9], "freerun-amp"),
        ]
        for name, args, message in cases:
            with self.subTest(name):
                code, figures, error = command(*args)
                self.assertNotEqual(code, 0)
                self.assertEqual(figures, {})
                self.assertRegex(error, rf"^measure[^\n]*{message}[^\n]*\n$")


class CpuTableTest(unittest.TestCase):

    def test_sums(self):
        with tempfile.TemporaryDirectory() as work:
            root = Path(work) / "ilft"
            for part, text in (("spec/lock/tt/lock_76.0", "60.0\n"),
                               ("spec/lock/tt/lock_free", "30.0\n90.0\n"),
                               ("faults/osc_starved/spec/freerun/tt/freerun_c0", "6.0\n")):
                (root / part).mkdir(parents=True)
                (root / part / "cpu_s").write_text(text)
            stdout = io.StringIO()
            with contextlib.redirect_stdout(stdout):
                self.assertEqual(cpu_table.main([str(root)]), 0)
        rows = stdout.getvalue().splitlines()
        self.assertIn("| ilft: lock | 3 | 3.0 min |", rows)
        self.assertIn("| ilft: freerun (fault run) | 1 | 0.1 min |", rows)
        self.assertEqual(rows[-1], "| all | 4 | 3.1 min |")

    def test_refusals(self):
        with tempfile.TemporaryDirectory() as work:
            with contextlib.redirect_stderr(io.StringIO()):
                self.assertEqual(cpu_table.main([work]), 1)
            (Path(work) / "run").mkdir()
            (Path(work) / "run" / "cpu_s").write_text("1.0\n")
            with self.assertRaisesRegex(ValueError, "no spec folder"):
                cpu_table.main([work])
            (Path(work) / "run" / "cpu_s").unlink()
            (Path(work) / "spec" / "lock").mkdir(parents=True)
            (Path(work) / "spec" / "lock" / "cpu_s").write_text("1.0 s\n")
            with self.assertRaisesRegex(ValueError, "could not convert"):
                cpu_table.main([work])


if __name__ == "__main__":
    unittest.main()
