#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# benches/rf.py   RF command benches of the whole macro
# ---------------------------------------------------------------------------

import argparse
import collections
import concurrent.futures
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import MeasureError                                    # noqa: E402
from measure.adler import adler, pulled_range                       # noqa: E402
from measure.phase import (beat, held, lockin, locked, phase_slices,  # noqa: E402
                           ripple_phase, settle_time, whole_periods)
from measure.rawfile import read                                    # noqa: E402
from measure.spectrum import components, dbc, dbm                   # noqa: E402
from measure.startup import supply_settle                            # noqa: E402
from measure.tank import tank                                       # noqa: E402
from measure.worst import all_locked, lowest_power, withhold, worst_dbc  # noqa: E402
from model import run as model                                      # noqa: E402

CODES = ROOT / "benches" / "band_codes.txt"

# ---------------------------------------------------------------- timeline
# The pair runs from a tail source, so the supply current moves by only a few
# tenths of a milliamp when the input arrives, and the lock window opens 5 ns
# later. Each run prints how far VCORE moves in the window.
STEP      = 0.2e-12     # s, largest step, trapezoidal
RUNOUT    = 50e-12      # s, run past the last measured point
KICK      = 0.1e-9      # s, differential kick into the tank
FREERUN   = (2.5e-9, 3.5e-9)   # s, free-running amplitude before the input
T_INPUT   = 3.5e-9      # s, input switched on
T_LOCK    = 8.5e-9      # s, lock window start, 5 ns after the input
T_STOP    = 12.5e-9     # s, end of the 4 ns lock window
FREERUN_STOP = 4.5e-9   # s, end of a free-running start-up run

# 40 aC into the tank's 40 fF gives about 1 mV
KICK_AMP  = 20e-6       # A
KICK_LEN  = 1.5e-12     # s

DRIVE_DBM = -10.0       # dBm, least output of a usable band code

TANK_SPAN   = (60e9, 95e9)   # Hz, .ac sweep of the tank bench
TANK_POINTS = 141

RIPPLE_V  = 20e-3       # V peak on VIN
RIPPLE_F  = 100e6       # Hz
T_SETTLE  = 5e-9        # s, lock settling before the ripple window

# ---------------------------------------------------------------- probes
# collector, emitter of every npn13G2
NPN = {
    "q1": ("xdut.cp", "xdut.ep"),
    "q2": ("xdut.cn", "xdut.en"),
    "q3": ("xdut.pcp", "xdut.xcore.xpair.tail"),
    "q4": ("xdut.pcn", "xdut.xcore.xpair.tail"),
    "q9a": ("xdut.xcore.xpair.tail", "0"),
    "q9b": ("xdut.xcore.xpair.tail", "0"),
    "q10a": ("xdut.et", "0"),
    "q10b": ("xdut.et", "0"),
    "q5": ("xdut.xcore.xbuf.midp", "xdut.xcore.xbuf.emitterp"),
    "q6": ("xdut.xcore.xbuf.midn", "xdut.xcore.xbuf.emittern"),
    "q7": ("xdut.blp", "xdut.xcore.xbuf.midp"),
    "q8": ("xdut.bln", "xdut.xcore.xbuf.midn"),
    "qp": ("xdut.vb_pair", "0"),
    "qb": ("xdut.vb_buf", "xdut.xbias.ebuf"),
    "qs1": ("xdut.vb_osc", "0"),
    "qs2": ("xdut.vb_cas", "0"),
    "qpt": ("xdut.vb_tail", "0"),
}
# self-heating nodes of every npn13G2, started at ambient for the operating point
THERMAL = ["xdut.xcore.xpair.xq3", "xdut.xcore.xpair.xq4", "xdut.xcore.xpair.xq9a",
           "xdut.xcore.xpair.xq9b", "xdut.xcore.xosc.xq1", "xdut.xcore.xosc.xq2",
           "xdut.xcore.xosc.xq10a", "xdut.xcore.xosc.xq10b", "xdut.xcore.xbuf.xq5",
           "xdut.xcore.xbuf.xq6", "xdut.xcore.xbuf.xq7", "xdut.xcore.xbuf.xq8",
           "xdut.xbias.xqp", "xdut.xbias.xqb", "xdut.xbias.xqs1", "xdut.xbias.xqs2",
           "xdut.xbias.xqpt"]
# bias levels that the -40 C operating point is started from
REFERENCES = {"xdut.vcore": 1.5, "xdut.vb_osc": 1.35, "xdut.vb_cas": 1.3, "xdut.vb_buf": 1.0,
              "xdut.vb_pair": 0.93, "xdut.vb_tail": 0.92}
# drain, gate, source of every sg13_lv device, bulk on VSS
LV_MOS = {
    "m0": ("xdut.xcore.xbank.s0p", "xdut.xcore.xbank.g0", "xdut.xcore.xbank.s0n"),
    "m1": ("xdut.xcore.xbank.s1p", "xdut.xcore.xbank.g1", "xdut.xcore.xbank.s1n"),
}


def core_is_flat():
    """True where the sign-off supplies the extracted core, one flat subcircuit."""
    text = pathlib.Path(environment("SIGNOFF_NETLIST")).read_text(errors="replace").lower()
    return ".subckt ilft_core" in text and ".subckt ilft_pair" not in text


def node(name, flat):
    """A core net under its schematic name, or as the flat extracted core names it."""
    if flat and name.startswith("xdut.xcore."):
        return "xdut.xcore." + name[len("xdut.xcore."):].replace(".", "_")
    return name


def thermal_nodes(flat):
    """Self-heating nodes of every npn13G2, to start at ambient."""
    if not flat:
        return [f"{device}.t" for device in THERMAL]
    # The extracted core keeps the name of a device alone on its nets and
    # numbers the split tail devices, which share theirs, so its own npn13G2
    # lines are read from the netlist.
    text = pathlib.Path(environment("SIGNOFF_NETLIST")).read_text(errors="replace")
    body = text[text.lower().index(".subckt ilft_core"):]
    body = body[:body.lower().index(".ends")]
    core = [f"xdut.xcore.{line.split()[0].lower()}.t" for line in body.splitlines()
            if line.strip() and not line.startswith(("*", "+")) and "npn13g2" in line.lower()]
    return core + [f"{device}.t" for device in THERMAL if not device.startswith("xdut.xcore.")]


def npn_pins(flat):
    return {name: tuple(node(pin, flat) for pin in pins) for name, pins in NPN.items()}


def lv_pins(flat):
    return {name: tuple(node(pin, flat) for pin in pins) for name, pins in LV_MOS.items()}


class BenchError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; run through signoff")
    return value


def band_code(corner):
    """Band code of a corner from the committed table."""
    if not CODES.exists():
        raise BenchError(f"{CODES} is missing; run make bands")
    for line in CODES.read_text().splitlines():
        fields = line.split("#")[0].split()
        if len(fields) == 2 and fields[0] == corner:
            return int(fields[1])
    raise BenchError(f"{CODES.name} has no code for corner {corner}")


# ---------------------------------------------------------------------------
# deck
# ---------------------------------------------------------------------------

def source_amplitude(pin_dbm):
    """EMF peak per side of a 100 ohm differential source with pin_dbm available."""
    return np.sqrt(2 * 100 * 1e-3 * 10 ** (pin_dbm / 10))


def deck(title, code, f_in, pin_dbm, t_input, t_stop, ripple=0, kick=True,
         supply=None, reference="{vref}", bias="10u", step=STEP, extra=(), saved=None,
         klu=True, band=None, also=()):
    vdd = float(environment("SIGNOFF_VDD"))
    vdig = float(environment("SIGNOFF_VDIG"))
    emf = source_amplitude(pin_dbm) if f_in else 0.0
    if band is None:
        band = [vdig if code >> bit & 1 else 0.0 for bit in (1, 0)]
    steady = supply is None
    if supply is None:
        supply = (f"dc {vdd} sin({vdd} {ripple * RIPPLE_V:g} {RIPPLE_F:g} 0 0 0)" if ripple
                  else f"dc {vdd}")
    flat = core_is_flat()
    probes = sorted({pin for pins in list(npn_pins(flat).values()) + list(lv_pins(flat).values())
                     for pin in pins if pin != "0"})

    lines = [
        f"* ilft {title}",
        f".include {environment('SIGNOFF_HEADER')}",
        f".include {environment('SIGNOFF_NETLIST')}",
        f".include {ROOT}/spice/ilft_lines.spice",
        f".include {ROOT}/spice/ilft.spice",
        "",
        "* supply, reference and bias current",
        f"vvin   vins   0      {supply}",
        "rvin   vins   vin    0.1",
        f"vref   vrefs  0      {reference}",
        "rref   vrefs  vref   1k",
        f"iibias vin    ibias  {bias}",
        "",
        "* band code from a logic driver",
        f"vband1 band1s 0      {band[0]}",
        "rband1 band1s band1  1k",
        f"vband0 band0s 0      {band[1]}",
        "rband0 band0s band0  1k",
        "",
        "* 100 ohm differential source",
        f"vsp    srcp   0      dc 0 sin(0 {emf:.6g} {f_in:.9g} {t_input:g} 0 0)",
        f"vsn    srcn   0      dc 0 sin(0 {emf:.6g} {f_in:.9g} {t_input:g} 0 180)",
        "rsp    srcp   inp    50",
        "rsn    srcn   inn    50",
        "",
        "* 100 ohm differential load",
        "rlp    outp   0      50",
        "rln    outn   0      50",
        "",
        "xdut   vin 0 vref ibias inp inn band1 band0 outp outn  ilft",
    ]
    # The operating point at -40 C stalls in the self-heating network unless
    # every thermal node starts at ambient and every node has a 10 Gohm shunt.
    lines.append(".nodeset " + " ".join(f"v({thermal})=0" for thermal in thermal_nodes(flat)))
    if steady:
        lines.append(".nodeset " + " ".join(f"v({node})={level}" for node, level in REFERENCES.items()))
    if kick:
        lines.append(f"ikick  xdut.bp xdut.bn pulse(0 {KICK_AMP:g} {KICK:g} 0.5p 0.5p {KICK_LEN:g} 1)")
    lines += list(extra)
    if saved is None:
        saved = " ".join(f"v({node})" for node in
                         ["outp", "outn", "srcp", "srcn", "xdut.bp", "xdut.bn", "xdut.vcore"]
                         + probes + list(also)) + " i(vvin)"
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "option method=trap",
        "option reltol=1e-4 itl1=500 rshunt=1e10",
        # KLU cannot place the .ic of the ramp's state, so that pass keeps Sparse
        "option klu" if klu else "",
        # ngspice can give up on the very last step, so the run goes 50 ps past
        # the end of what is measured
        f"tran {step:g} {t_stop + RUNOUT:g} 0 {step:g}",
        f"write run.raw {saved}",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(name, text, t_stop):
    """Runs one deck in its own folder under SIGNOFF_DIR; returns t and vectors.

    KLU sometimes loses the operating point at -40 C, where the sparse
    solver finds it, so a run whose operating point fails under KLU is run
    once more without it, and stderr says so.
    """
    folder = pathlib.Path(environment("SIGNOFF_DIR")) / name
    folder.mkdir(parents=True, exist_ok=True)
    raw = folder / "run.raw"
    for attempt in ("klu", "sparse"):
        (folder / "run.sp").write_text(text)
        raw.unlink(missing_ok=True)
        with open(folder / "run.log", "w") as log:
            process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                       stderr=subprocess.STDOUT)
            # the run's own CPU time, for the run-time table
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = exit_code = os.waitstatus_to_exitcode(status)
        with open(folder / "cpu_s", "a") as cpu:
            cpu.write(f"{usage.ru_utime + usage.ru_stime:.1f}\n")
        lost = "initial timepoint" in (folder / "run.log").read_text(errors="replace")
        if attempt == "klu" and lost and "\noption klu\n" in text:
            print(f"rf.py {name}: operating point lost under KLU, run again without it",
                  file=sys.stderr)
            text = text.replace("\noption klu\n", "\n")
            continue
        break
    if exit_code != 0 or not raw.exists():
        raise BenchError(f"ngspice failed in {folder} (exit {exit_code})")
    t, vectors = read(raw)
    if t[-1] < t_stop:
        raise BenchError(f"transient in {folder} stopped at {t[-1]:.4g} s, before {t_stop:.4g} s")
    return t, vectors


# ---------------------------------------------------------------------------
# figures of one run
# ---------------------------------------------------------------------------

def difference(vectors, plus, minus):
    return vectors[f"v({plus})"] - (0.0 if minus == "0" else vectors[f"v({minus})"])


def envelope(t, values, start, stop):
    window = (t >= start) & (t <= stop)
    if not window.any():
        raise MeasureError(f"no samples between {start:g} and {stop:g} s")
    return float(np.max(np.abs(values[window])))


def stress(t, vectors, start=0.0):
    """Highest npn13G2 Vce, highest sg13_lv terminal voltage, Q1 forward Vbc, pair's lowest Vce."""
    keep = t >= start
    flat = core_is_flat()
    npn = npn_pins(flat)
    vce = max(difference(vectors, c, e)[keep].max() for c, e in npn.values())
    lv = 0.0
    for pins in lv_pins(flat).values():
        nodes = [vectors[f"v({pin})"][keep] for pin in pins] + [np.zeros(keep.sum())]
        for i in range(len(nodes)):
            for j in range(i + 1, len(nodes)):
                lv = max(lv, float(np.abs(nodes[i] - nodes[j]).max()))
    vbc = max(difference(vectors, "xdut.bp", "xdut.cp")[keep].max(),
              difference(vectors, "xdut.bn", "xdut.cn")[keep].max())
    pair_vce = min(difference(vectors, c, e)[keep].min() for c, e in (npn["q3"], npn["q4"]))
    return float(vce), lv, float(vbc), float(pair_vce)


def driven(name, code, f_in, pin_dbm, freerun=None, settle=False, slip=False):
    """One run: free-running before the input, then locked; its figures.

    Given the free-running amplitude of the code from another run (a value
    or a future), the run starts the input at once and is 3.3 ns shorter.
    With settle, a locked run also gives the time from the input to a
    settled phase, and with slip an unlocked run gives its beat.
    """
    t_input = T_INPUT if freerun is None else 0.2e-9
    t_lock = t_input + (T_LOCK - T_INPUT)
    t_stop = t_lock + (T_STOP - T_LOCK)
    t, v = simulate(name, deck(name, code, f_in, pin_dbm, t_input, t_stop,
                               kick=freerun is None), t_stop)
    if freerun is None:
        freerun = envelope(t, difference(v, "xdut.bp", "xdut.bn"), *FREERUN)
    else:
        if isinstance(freerun, concurrent.futures.Future):
            freerun = freerun.result()
        freerun = getattr(freerun, "amplitude_v", freerun)
    out = difference(v, "outp", "outn")
    src = difference(v, "srcp", "srcn")
    tank = envelope(t, difference(v, "xdut.bp", "xdut.bn"), t_lock, t_stop)
    verdict = locked(t, out, src, f_in, t_lock, freerun, t_stop - t_lock, t_input, tank_amp=tank)
    periods = whole_periods(t_stop - t_lock, f_in)
    fund, second, third, fourth, fifth = components(t, out, f_in, t_lock, periods, (1, 2, 3, 4, 5))
    window = t >= t_lock
    power = float(-np.mean(v["i(vvin)"][window]) * float(environment("SIGNOFF_VDD")) * 1e3)
    vce, lv, vbc, pair_vce = stress(t, v)
    figures = dict(locked=int(verdict.locked), phase_pp_deg=verdict.phase_pp_deg,
                   phase_deg=verdict.phase_deg, freerun_v=freerun, tank_ratio=verdict.tank_ratio,
                   pout_dbm=dbm(third),
                   fund_dbc=dbc(fund, third), h2_dbc=dbc(second, third),
                   h4_dbc=dbc(fourth, third), h5_dbc=dbc(fifth, third), power_mw=power,
                   vce_peak_v=vce, lv_vmax_v=lv, q1_vbc_fwd_v=vbc, pair_vce_min_v=pair_vce,
                   vcore_move_mv=float(np.ptp(v["v(xdut.vcore)"][window])) * 1e3)
    if slip and not verdict.locked:
        figures["beat_hz"] = beat(phase_slices(t, out, src, f_in, t_lock, periods))
    if settle and verdict.locked:
        # no row reads the lock time, so one that can't be measured is left out
        # rather than voiding the lock verdict
        slices = phase_slices(t, out, src, f_in, t_input, whole_periods(t_stop - t_input, f_in))
        try:
            figures["lock_time_ns"] = settle_time(slices, t_input) * 1e9
        except MeasureError as error:
            print(f"rf.py {name}: lock_time_ns left out: {error}", file=sys.stderr)
    return figures


def report(figures, prefix=""):
    for name, value in figures.items():
        if not np.isfinite(value):
            raise MeasureError(f"{prefix}{name} is {value}")
        print(f"{prefix}{name} = {value:.6g}")


def report_locked(bench, figures, prefix=""):
    """Prints a run's figures, holding back those that need lock when it did not lock."""
    shown, held = withhold(figures)
    if held:
        print(f"rf.py {bench}: {prefix}locked = 0 (phase moved {figures['phase_pp_deg']:.0f} "
              f"degrees in the window), so {', '.join(prefix + name for name in held)} "
              f"left out", file=sys.stderr)
    report(shown, prefix)


# ---------------------------------------------------------------------------
# benches
# ---------------------------------------------------------------------------

def free_run(name, code):
    """One code's start-up from a 1 mV kick, input undriven; t and vectors."""
    return simulate(name, deck(name, code, 0.0, 0.0, 0.0, FREERUN_STOP), FREERUN_STOP)


FreeRun = collections.namedtuple("FreeRun",
                                 "amplitude_v vce_peak_v lv_vmax_v frequency_hz vcore_v")


def free_amplitude(name, code):
    """Free-running tank amplitude of one code (V peak), its frequency and device stress."""
    t, v = simulate(name, deck(name, code, 0.0, 0.0, 0.0, FREERUN[1]), FREERUN[1])
    vce, lv, _, _ = stress(t, v)
    tank = difference(v, "xdut.bp", "xdut.bn")
    window = (t >= FREERUN[0]) & (t <= FREERUN[1])
    return FreeRun(envelope(t, tank, *FREERUN), vce, lv, frequency(t, tank),
                   float(np.mean(v["v(xdut.vcore)"][window])))


def every_code(prefix, one):
    """Runs one(code) for the four codes side by side; links each run as PREFIX<code>.raw."""
    folder = pathlib.Path(environment("SIGNOFF_DIR"))
    with concurrent.futures.ThreadPoolExecutor(4) as pool:
        list(pool.map(one, range(4)))
    for code in range(4):
        (folder / f"{prefix}{code}.raw").unlink(missing_ok=True)
        (folder / f"{prefix}{code}.raw").symlink_to(folder / f"{prefix}_c{code}" / "run.raw")
    return folder


def core_deck(title, code, vcore=1.5):
    """The drawn core's start-up deck at one code, with VCORE held at vcore."""
    first, body = (ROOT / "benches" / "core_freerun.sp").read_text().split("\n", 1)
    body = body.replace("$ROOT", str(ROOT))
    for line in (".param band1=0 band0=0\n", ".param vcore_level=1.5\n"):
        if line not in body:
            raise BenchError(f"core_freerun.sp has no line {line.strip()}")
    body = body.replace(".param band1=0 band0=0",
                        f".param band1={code >> 1 & 1} band0={code & 1}")
    body = body.replace(".param vcore_level=1.5", f".param vcore_level={vcore:g}")
    return "\n".join([f"{first} {title}", f".include {environment('SIGNOFF_HEADER')}",
                      f".include {environment('SIGNOFF_NETLIST')}", body])


def injection(name, pin_dbm):
    """Third-harmonic current (A) that each side of the pair injects, on its bias generator."""
    text = (ROOT / "benches" / "injection.sp").read_text()
    if ".param pin=0\n" not in text:
        raise BenchError("injection.sp has no line .param pin=0")
    first, body = text.replace(".param pin=0", f".param pin={pin_dbm:g}").split("\n", 1)
    body = body.replace("$ROOT", str(ROOT))
    t_stop = 2e-9
    t, v = simulate(name, "\n".join([first, f".include {environment('SIGNOFF_HEADER')}",
                                     f".include {environment('SIGNOFF_NETLIST')}", body]), t_stop)
    return injected(t, v)[0]


def injected(t, vectors, f_in=25.7e9):
    """I3 a side (A) into the held emitters after the first nanosecond, and that window's start."""
    periods = whole_periods(t[-1] - 1e-9, f_in)
    start = t[-1] - periods / f_in
    third = components(t, vectors["v(ipair)"] - vectors["v(ipairn)"], f_in, start, periods,
                       (3,))[0]
    return abs(third) / 2, start


def freerun_bench(corner):
    """Free-running start-up of every band code from a 1 mV kick, input undriven.

    Each code is a deck of its own, run side by side, so that a lost
    operating point at -40 C can be retried, and the figures come from
    post.py as for a plain deck.
    """
    from post import freerun

    freerun(every_code("freerun", lambda code: free_run(f"freerun_c{code}", code)))


def core_freerun_bench(corner):
    """Start-up of the drawn core alone at every code, one run of the deck each, side by side."""
    from post import core_freerun

    def one(code):
        simulate(f"core_freerun_c{code}", core_deck(f"code {code}", code), FREERUN_STOP)

    core_freerun(every_code("core_freerun", one))


def function_bench(corner):
    """Locked at 77.1 GHz with 0 dBm, whole macro from VIN."""
    figures = driven("function", band_code(corner), 77.1e9 / 3, 0.0, settle=True)
    report_locked("function", figures)


def lock_bench(corner):
    """0 dBm at 76.0, 77.1 and 78.0 GHz with the table code, run side by side.

    The three driven runs start with the input, and one undriven run beside
    them gives the free-running amplitude and stress. The worst purity and
    lowest power are printed only when all three points lock, so their rows
    fail when any point does not.
    """
    code = band_code(corner)
    frequencies = (76.0e9, 77.1e9, 78.0e9)
    with concurrent.futures.ThreadPoolExecutor(4) as pool:
        freerun = pool.submit(free_amplitude, "lock_free", code)
        points = dict(zip(frequencies, pool.map(
            lambda f_out: driven(f"lock_{f_out / 1e9:.1f}", code, f_out / 3, 0.0, freerun),
            frequencies)))
    for f_out, point in points.items():
        report_locked("lock", point, prefix=f"f{f_out / 1e8:.0f}_")
    every = all_locked(p["locked"] for p in points.values())
    figures = {"locked": every}
    if every:
        figures.update({
            "fund_dbc":     worst_dbc(p["fund_dbc"] for p in points.values()),
            "h2_dbc":       worst_dbc(p["h2_dbc"] for p in points.values()),
            "h45_dbc":      worst_dbc(p[name] for p in points.values() for name in ("h4_dbc", "h5_dbc")),
            "pout_min_dbm": lowest_power(p["pout_dbm"] for p in points.values()),
        })
    else:
        missed = ", ".join(f"{f_out / 1e9:.1f}" for f_out, p in points.items() if not p["locked"])
        print(f"rf.py lock: not locked at {missed} GHz, so fund_dbc, h2_dbc, h45_dbc "
              f"and pout_min_dbm left out", file=sys.stderr)
    figures.update({
        "power_mw":     points[77.1e9]["power_mw"],
        "vce_peak_v":   max([p["vce_peak_v"] for p in points.values()]
                            + [freerun.result().vce_peak_v]),
        "lv_vmax_v":    max([p["lv_vmax_v"] for p in points.values()]
                            + [freerun.result().lv_vmax_v]),
        "q1_vbc_fwd_v": max(p["q1_vbc_fwd_v"] for p in points.values()),
        "pair_vce_min_v": min(p["pair_vce_min_v"] for p in points.values()),
    })
    report(figures)


def weak_bench(corner):
    """-6 dBm at 77.0 GHz with the table code.

    The pair's third-harmonic current at the same drive, the model's
    injection strength, runs beside it and is printed as i3_ma.
    """
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        current = pool.submit(injection, "weak_i3", WEAK_DBM)
        figures = driven("weak", band_code(corner), 77.0e9 / 3, WEAK_DBM)
        current = current.result()
    report_locked("weak", figures)
    report({"i3_ma": current * 1e3})


def neighbour_bench(corner):
    """Output phase moved by 20 mV at 100 MHz on VIN, locked at 77.0 GHz.

    The regulator takes longer than the run to recover from the pair's load
    step at turn-on, so the two runs carry opposite ripple and half their
    difference is the ripple's effect.
    """
    code = band_code(corner)
    f_in = 77.0e9 / 3
    t_input = 0.5e-9
    t_start = t_input + T_SETTLE
    t_stop = t_start + 1 / RIPPLE_F + 0.1e-9
    n_slices = whole_periods(1 / RIPPLE_F, f_in)
    grid = t_start + np.arange(10000) * (1 / RIPPLE_F) / 10000

    # the two runs are independent, so they run side by side, a thread each
    def one(name, sign):
        t, v = simulate(f"neighbour_{name}",
                        deck(f"neighbour {name}", code, f_in, 0.0, t_input, t_stop,
                             ripple=sign, kick=False), t_stop)
        return (phase_slices(t, difference(v, "outp", "outn"),
                             difference(v, "srcp", "srcn"), f_in, t_start, n_slices),
                np.interp(grid, t, v["v(xdut.vcore)"]))

    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        done = [pool.submit(one, name, sign) for name, sign in (("plus", 1), ("minus", -1))]
        runs, vcore = zip(*(future.result() for future in done))
    # a phase that slips in the window belongs to no lock, so its ripple
    # figure is held back and the row fails
    steady, swing = all(held(run)[0] for run in runs), max(held(run)[1] for run in runs)
    print(f"locked = {int(steady)}")
    print(f"phase_pp_deg = {swing:.6g}")
    figures = {"vcore_ripple_mv": lockin(grid, (vcore[0] - vcore[1]) / 2, RIPPLE_F) * 1e3}
    if steady:
        moved = ripple_phase(*runs)
        figures.update({"phase_pk_deg": moved.phase_pk_deg, "drift_deg": moved.drift_deg})
    else:
        print(f"rf.py neighbour: not locked at 77.0 GHz (phase moved {swing:.0f} degrees "
              f"in the window), so phase_pk_deg and drift_deg left out", file=sys.stderr)
    report(figures)


# band code changed on a running macro, as the band search on a chip does
BAND_FIRST  = 1         # code before and after the change
BAND_SECOND = 3         # code between the edges
BAND_UP     = 7e-9      # s, BAND1 starts to rise
BAND_DOWN   = 15e-9     # s, BAND1 starts to fall
BAND_EDGE   = 100e-12   # s, logic driver's edge
BAND_STOP   = 23.5e-9   # s, 8.5 ns after the fall, for the channel bias to recover


def band_wave(first, second, vdig):
    """Source of one BAND pin that goes from its level in code first to that of second and back."""
    low, high = (vdig if code else 0.0 for code in (first, second))
    if low == high:
        return f"{low:g}"
    corners = [(0, low), (BAND_UP, low), (BAND_UP + BAND_EDGE, high), (BAND_DOWN, high),
               (BAND_DOWN + BAND_EDGE, low)]
    return "pwl(" + " ".join(f"{time:g} {level:g}" for time, level in corners) + ")"


def band_change_bench(corner):
    """Code 1 to 3 and back to 1, locked at 77.0 GHz with 0 dBm, BAND pins through 1 kohm.

    The rating row takes the highest sg13_lv terminal voltage over the whole
    run, edges and recovery included. The input starts 3.5 ns before the
    first edge. The lock after the change back is judged in the last 4 ns
    against code 1's free-running amplitude before the input, and code 3's
    phase is printed over the 4 ns before the second edge.
    """
    vdig = float(environment("SIGNOFF_VDIG"))
    f_in = 77.0e9 / 3
    band = [band_wave(BAND_FIRST >> bit & 1, BAND_SECOND >> bit & 1, vdig) for bit in (1, 0)]
    vch = node("xdut.xcore.xbank.vch", core_is_flat())
    t_lock = BAND_STOP - (T_STOP - T_LOCK)
    t, v = simulate("band_change", deck("band_change", BAND_FIRST, f_in, 0.0, T_INPUT, BAND_STOP,
                                        band=band, also=(vch,)), BAND_STOP)
    out = difference(v, "outp", "outn")
    src = difference(v, "srcp", "srcn")
    tank = difference(v, "xdut.bp", "xdut.bn")
    freerun = envelope(t, tank, *FREERUN)
    verdict = locked(t, out, src, f_in, t_lock, freerun, BAND_STOP - t_lock, T_INPUT,
                     tank_amp=envelope(t, tank, t_lock, BAND_STOP))
    second = phase_slices(t, out, src, f_in, BAND_DOWN - (T_STOP - T_LOCK),
                          whole_periods(T_STOP - T_LOCK, f_in))
    periods = whole_periods(BAND_STOP - t_lock, f_in)
    third = components(t, out, f_in, t_lock, periods, (3,))[0]
    vce, lv, _, _ = stress(t, v)
    figures = dict(locked=int(verdict.locked), phase_pp_deg=verdict.phase_pp_deg,
                   pout_dbm=dbm(third), c3_phase_pp_deg=held(second)[1],
                   vce_peak_v=vce, lv_vmax_v=lv,
                   vch_min_v=float(v[f"v({vch})"].min()),
                   vch_before_v=float(np.interp(BAND_DOWN, t, v[f"v({vch})"])))
    report_locked("band_change", figures)


def bands_bench(corner):
    """Band code search with the input applied, printed as code and usable.

    A code is usable where it locks at 76.0 and 78.0 GHz with 0 dBm and
    gives the drive row's -10 dBm at both, because a code that locks only by
    swamping the oscillator gives too little output. The codes are tried in
    order of their free-running frequency's distance from 77 GHz, and the
    first usable code that also locks at 75.5 and 78.5 GHz wins, else the
    first usable one. Where none is usable, usable = 0 and the code printed
    is the fallback. The code printed is then run with -6 dBm at 77.0 GHz,
    the weak-input point, which does not change the choice.
    """
    def start(code):
        t, v = free_run(f"bands_c{code}_free", code)
        tank = difference(v, "xdut.bp", "xdut.bn")
        return frequency(t, tank), envelope(t, tank, *FREERUN)

    def pair(code, frequencies):
        with concurrent.futures.ThreadPoolExecutor(2) as pool:
            return list(pool.map(lambda f_out: driven(f"bands_c{code}_{f_out / 1e9:.1f}", code,
                                                      f_out / 3, 0.0, free[code][1]),
                                 frequencies))

    with concurrent.futures.ThreadPoolExecutor(4) as pool:
        free = dict(zip(range(4), pool.map(start, range(4))))
    for code in range(4):
        print(f"c{code}_f0_ghz = {free[code][0] / 1e9:.6g}")

    usable, scores, chosen = [], {}, None
    for code in sorted(range(4), key=lambda code: abs(free[code][0] - 77.0e9)):
        runs = pair(code, (76.0e9, 78.0e9))
        locked_both = all_locked(run["locked"] for run in runs)
        print(f"c{code}_locked = {locked_both}")
        weakest = lowest_power(run["pout_dbm"] for run in runs)
        # a run that both locks and drives counts towards the fallback
        scores[code] = (sum(bool(run["locked"]) and run["pout_dbm"] >= DRIVE_DBM
                            for run in runs), weakest)
        if not locked_both:
            continue
        print(f"c{code}_pout_min_dbm = {weakest:.6g}")
        if weakest < DRIVE_DBM:
            continue
        usable.append(code)
        margin = all_locked(run["locked"] for run in pair(code, (75.5e9, 78.5e9)))
        print(f"c{code}_margin_locked = {margin}")
        if margin:
            chosen = code
            break

    if not usable:
        # no code is usable: the benches still run the code that meets most
        # of the two runs (then the higher output), and its rows fail
        code = max(scores, key=lambda code: scores[code])
        print("usable = 0")
    else:
        code = usable[0] if chosen is None else chosen
        print("usable = 1")
    print(f"code = {code}")

    weak = driven(f"bands_c{code}_weak", code, 77.0e9 / 3, WEAK_DBM, free[code][1])
    print(f"weak_locked = {weak['locked']}")
    if weak["locked"]:
        print(f"weak_pout_dbm = {weak['pout_dbm']:.6g}")


def tank_bench(corner):
    """Small-signal resonance of the tank at the table code, and the share of the pair's current.

    Two .ac sweeps at the operating point drive a unit differential current
    into the tank (BP, BN) and then into the pair's collectors (PCP, PCN),
    and read the tank voltage. No row reads the figures.
    """
    code = band_code(corner)
    text = deck("tank", code, 0.0, 0.0, 0.0, 1e-9, kick=False)
    text = text[:text.index(".control")] + "\n".join([
        "* unit currents into BP and PCP, out of BN and PCN",
        "itank  xdut.bn  xdut.bp  dc 0 ac 0",
        "ipair  xdut.pcn xdut.pcp dc 0 ac 0",
        "",
        ".control",
        "set num_threads=1",
        "option reltol=1e-4 itl1=500 rshunt=1e10",
        "op",
        "alter itank acmag=1",
        f"ac lin {TANK_POINTS} {TANK_SPAN[0]:g} {TANK_SPAN[1]:g}",
        "wrdata tank.txt v(xdut.bp,xdut.bn)",
        "alter itank acmag=0",
        "alter ipair acmag=1",
        f"ac lin {TANK_POINTS} {TANK_SPAN[0]:g} {TANK_SPAN[1]:g}",
        "wrdata pair.txt v(xdut.bp,xdut.bn)",
        "quit",
        ".endc",
        ".end",
    ]) + "\n"
    folder = pathlib.Path(environment("SIGNOFF_DIR")) / "tank"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)
    for name in ("tank.txt", "pair.txt"):
        (folder / name).unlink(missing_ok=True)
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                              stderr=subprocess.STDOUT)
    sweeps = []
    for name in ("tank.txt", "pair.txt"):
        path = folder / name
        if done.returncode or not path.exists():
            raise BenchError(f"ngspice failed in {folder} (exit {done.returncode}, no {name})")
        table = np.loadtxt(path, ndmin=2)
        if table.shape != (TANK_POINTS, 3):
            raise BenchError(f"{path} holds {table.shape}, not {TANK_POINTS} rows of 3 columns")
        sweeps.append(table)
    result = tank(sweeps[0][:, 0], sweeps[0][:, 1] + 1j * sweeps[0][:, 2],
                  sweeps[1][:, 1] + 1j * sweeps[1][:, 2])
    report({"code": code, "f0_ghz": result.f0_hz / 1e9, "g_ms": result.conductance_s * 1e3,
            "c_ff": result.capacitance_f * 1e15, "half_band_ghz": result.half_band_hz / 1e9,
            "share": result.share})


def halfstep_bench(corner):
    """Free-running frequency of code 0 at 0.2 ps and at 0.1 ps."""
    code = 0
    t_stop = 4.5e-9
    figures = {}
    for name, step in (("f0_ghz", STEP), ("f0_half_ghz", STEP / 2)):
        t, v = simulate(name, deck(name, code, 0.0, 0.0, 0.0, t_stop, step=step), t_stop)
        figures[name] = frequency(t, difference(v, "xdut.bp", "xdut.bn")) / 1e9
    figures["shift_ghz"] = figures["f0_ghz"] - figures["f0_half_ghz"]
    report(figures)


def frequency(t, values, span=1e-9):
    """Mean frequency from the rising zero crossings of the last span."""
    keep = t >= t[-1] - span
    times, wave = t[keep], values[keep] - values[keep].mean()
    rising = np.flatnonzero((wave[:-1] < 0) & (wave[1:] >= 0))
    if len(rising) < 3:
        raise MeasureError("fewer than three cycles to time")
    crossings = times[rising] - wave[rising] * (times[rising + 1] - times[rising]) \
        / (wave[rising + 1] - wave[rising])
    return (len(crossings) - 1) / (crossings[-1] - crossings[0])


def probes(locked_at, unlocked_at, side, resolution):
    """Frequencies for the next round of an edge search, at most four.

    Unbracketed, the round steps out 1, 3, 7 and 15 resolutions past the
    locked run. Bracketed, it splits the bracket evenly into parts of at
    most the resolution, or into five.
    """
    if unlocked_at is None:
        return [locked_at + side * step * resolution for step in (1, 3, 7, 15)]
    width = abs(unlocked_at - locked_at)
    count = min(4, int(np.ceil(width / resolution - 1e-6)) - 1)
    return [locked_at + side * width * (k + 1) / (count + 1) for k in range(count)]


def bracket(runs, known, side):
    """Last locked run and first unlocked run met walking out from known."""
    locked_at, unlocked_at = known, None
    for f_out in sorted((f for f in runs if side * (f - known) > 0), key=lambda f: side * f):
        if not runs[f_out]["locked"]:
            unlocked_at = f_out
            break
        locked_at = f_out
    return locked_at, unlocked_at


def edge_search(code, pool, freerun):
    """Transistor lock edges with 0 dBm, to 0.1 GHz, and the figures of the search.

    Locked runs at 76.0, 77.1 and 78.0 GHz fit Adler's equation, and each
    edge it predicts is tried with a run 0.05 GHz inside it and runs 0.05,
    0.25, 0.55 and 0.95 GHz outside, because the core's edges lie outside
    the fitted ones at tt. Rounds of up to four runs an edge then step out
    or split the bracket until the last locked and first unlocked run,
    walking out from the centre, lie at most 0.1 GHz apart. An edge is
    printed as the middle of that pair. Where the locked phases do not fit Adler's equation, the
    rounds start from the outer locked runs. Every round runs side by side,
    and all runs share the free-running amplitude of one undriven run.
    """
    centre, outer, span = 77.1e9, (76.0e9, 78.0e9), 10.0e9
    resolution, margin = 0.1e9, 0.05e9
    runs, rounds = {}, []

    def grid(f_out):
        return round(f_out / 10e6) * 10e6

    def round_of(frequencies, pool, freerun):
        wanted = sorted({grid(f) for f in frequencies} - set(runs))
        for f_out in wanted:
            if abs(f_out - centre) > span:
                raise BenchError(f"edge search reached {f_out / 1e9:.3f} GHz; widen the search")
        results = pool.map(lambda f_out: driven(f"edge_{f_out / 1e9:.3f}", code, f_out / 3,
                                                0.0, freerun), wanted)
        runs.update(zip(wanted, results))
        rounds.append(len(wanted))

    round_of((centre,) + outer, pool, freerun)
    if not runs[centre]["locked"]:
        raise BenchError(f"not locked at {centre / 1e9:g} GHz with code {code}")
    # an outer point that misses is moved halfway to the centre once
    missed = [f for f in outer if not runs[f]["locked"]]
    round_of([(f + centre) / 2 for f in missed], pool, freerun)
    points = sorted(f for f in runs if runs[f]["locked"])
    if len(points) < 3:
        raise BenchError("too few locked points for Adler's equation")

    figures = {}
    try:
        fit = adler(points, [runs[f]["phase_deg"] for f in points],
                    [runs[f]["locked"] for f in points])
        figures = {"adler_centre_ghz": fit.centre / 1e9,
                   "adler_half_ghz": fit.half_width / 1e9}
        first = [(edge + side * step * margin, side)
                 for edge, side in ((fit.low, -1), (fit.high, 1))
                 for step in (-1, 1, 5, 11, 19)]
        round_of([f for f, side in first if side * (f - (points[0] if side < 0 else
                                                         points[-1])) > 0], pool, freerun)
    except MeasureError as error:
        print(f"rf.py model: no Adler fit ({error}); the search steps out from "
              f"{points[0] / 1e9:g} and {points[-1] / 1e9:g} GHz", file=sys.stderr)

    # rounds until both edges are bracketed to the resolution
    while True:
        edges = {side: bracket(runs, centre, side) for side in (-1, 1)}
        wanted = [f for side, (locked_at, unlocked_at) in edges.items()
                  if unlocked_at is None or abs(unlocked_at - locked_at) > resolution + 1e3
                  for f in probes(locked_at, unlocked_at, side, resolution)]
        if not wanted:
            break
        round_of(wanted, pool, freerun)

    low, high = (sum(edges[side]) / 2 for side in (-1, 1))
    return {"tr_low_ghz": low / 1e9, "tr_high_ghz": high / 1e9,
            "tr_range_ghz": (high - low) / 1e9, **figures, "edge_runs": len(runs),
            "edge_rounds": sum(1 for count in rounds if count)}


# ---------------------------------------------------------------- model
PULL      = 3.0e9       # Hz, first pulled runs either side of the free-running frequency
PULL_STEP = 2.0e9       # Hz, further out for a pulled run that locked
PULL_RUNS = 3           # pulled runs a side at most
PUSH_STEP = 0.05        # V, VCORE either side of 1.5 V in the pushing runs
DRIVES    = (-12.0, -9.0, -6.0, -3.0, 0.0, 3.0)   # dBm, the pair's injection table
REFERENCE = 0.0         # dBm, drive of the pulled runs
WEAK_DBM  = -6.0        # dBm, drive of the weak-input row


def drive_name(pin_dbm):
    return f"{'p' if pin_dbm >= 0 else 'm'}{abs(pin_dbm):g}"


def pushed(name, code, vcore):
    """Free-running frequency (Hz) of the drawn core with VCORE held at vcore."""
    t, v = simulate(name, core_deck(name, code, vcore), FREERUN_STOP)
    return frequency(t, difference(v, "bp", "bn"))


def model_parameters(corner, code, pool, freerun):
    """The model's parameters from block runs at one corner, and the figures behind them.

    The macro runs free at every code (frequency and tank amplitude), the
    drawn core runs free with VCORE held 50 mV either side of 1.5 V
    (pushing), and the pair runs on its bias generator into held taps at
    each drive (third-harmonic current). Two runs of the macro at 0 dBm,
    3 GHz or further either side of the free-running frequency and so
    outside the lock range, slip against the input, and Adler's equation turns their beats
    into the centre and half-width at 0 dBm. The half-width then scales
    with the injected current against the tank amplitude.
    """
    free = {code: freerun}
    free.update({other: pool.submit(free_amplitude, f"param_free_c{other}", other)
                 for other in range(4) if other != code})

    push = {vcore: pool.submit(pushed, f"param_push_{vcore:.2f}", code, vcore)
            for vcore in (1.5 - PUSH_STEP, 1.5 + PUSH_STEP)}
    currents = {pin: pool.submit(injection, f"param_i3_{drive_name(pin)}", pin) for pin in DRIVES}
    f_free = freerun.result().frequency_hz
    def pulled(side):
        # a run that locks gives no beat, so the next one goes further out
        for step in range(PULL_RUNS):
            f_out = f_free + side * (PULL + step * PULL_STEP)
            run = driven(f"param_pull_{f_out / 1e9:.2f}", code, f_out / 3, REFERENCE, freerun,
                         slip=True)
            if not run["locked"]:
                return f_out, run
        raise BenchError(f"the pulled run at {f_out / 1e9:.3f} GHz locked, so it gives "
                         f"no beat; widen PULL")

    pulls = [pool.submit(pulled, side) for side in (-1, 1)]

    # Adler's equation from the two pulled runs
    beats = dict((f_out, run["beat_hz"]) for f_out, run in (pull.result() for pull in pulls))
    fit = pulled_range(list(beats), list(beats.values()))

    free = {other: run.result() for other, run in free.items()}
    currents = {pin: run.result() for pin, run in currents.items()}
    (low_vcore, low_f), (high_vcore, high_f) = sorted((v, run.result()) for v, run in push.items())
    amplitude = free[code].amplitude_v
    params = {
        "corner":    corner,
        "f_free":    [free[other].frequency_hz for other in range(4)],
        "amp":       [free[other].amplitude_v for other in range(4)],
        "vcore0":    free[code].vcore_v,
        "push":      (high_f - low_f) / (high_vcore - low_vcore),
        "i3":        [(pin, currents[pin]) for pin in DRIVES],
        "pin_ref":   REFERENCE,
        "kappa":     fit.half_width * amplitude / currents[REFERENCE],
        "shift_ref": fit.centre - f_free,
    }

    figures = {}
    for other in range(4):
        figures[f"f_free_c{other}_ghz"] = free[other].frequency_hz / 1e9
        figures[f"amp_c{other}_v"] = free[other].amplitude_v
    figures["vcore0_v"] = params["vcore0"]
    figures["push_mhz_per_mv"] = params["push"] / 1e9
    for pin in DRIVES:
        figures[f"i3_{drive_name(pin)}_ma"] = currents[pin] * 1e3
    for side, f_out in zip(("low", "high"), sorted(beats)):
        figures[f"pull_{side}_ghz"] = f_out / 1e9
        figures[f"beat_{side}_ghz"] = beats[f_out] / 1e9
    figures["pull_centre_ghz"] = fit.centre / 1e9
    figures["pull_half_ghz"] = fit.half_width / 1e9
    figures["shift_ghz"] = params["shift_ref"] / 1e9
    figures["kappa_ghz_v_per_ma"] = params["kappa"] / 1e9 / 1e3
    return params, figures


def model_edges(params, code, pin_dbm):
    """The model's lock edges (Hz) at one drive, from Icarus."""
    folder = pathlib.Path(environment("SIGNOFF_DIR")) / "model_run"
    try:
        figures = model.run(params, "edges", folder, code=code, pin=pin_dbm)
    except model.ModelError as error:
        raise BenchError(f"the model did not run: {error}") from None
    for name in ("model_low_ghz", "model_high_ghz"):
        if name not in figures:
            raise BenchError(f"the model printed no {name}")
    return figures["model_low_ghz"] * 1e9, figures["model_high_ghz"] * 1e9


def model_bench(corner):
    """The model's lock edges against the transistors' at 0 dBm.

    The edge search and the block runs for the model's parameters go side
    by side, and share the free run of the table code. The model then runs
    in Icarus at 0 dBm and at the weak-input drive.
    """
    code = band_code(corner)
    with concurrent.futures.ThreadPoolExecutor(10) as edge_pool, \
            concurrent.futures.ThreadPoolExecutor(8) as block_pool, \
            concurrent.futures.ThreadPoolExecutor(1) as search:
        freerun = block_pool.submit(free_amplitude, "edge_free", code)
        edges = search.submit(edge_search, code, edge_pool, freerun)
        params, parameters = model_parameters(corner, code, block_pool, freerun)
        figures = edges.result()

    low, high = model_edges(params, code, REFERENCE)
    weak_low, weak_high = model_edges(params, code, WEAK_DBM)
    figures.update({
        "model_low_ghz":   low / 1e9,
        "model_high_ghz":  high / 1e9,
        "edge_error_ghz":  max(abs(low / 1e9 - figures["tr_low_ghz"]),
                               abs(high / 1e9 - figures["tr_high_ghz"])),
        "model_weak_low_ghz":  weak_low / 1e9,
        "model_weak_high_ghz": weak_high / 1e9,
    })
    report({**figures, **parameters})


def params_bench(corner):
    """The model's parameters at one corner, and its edges at 0 dBm and the weak drive."""
    code = band_code(corner)
    with concurrent.futures.ThreadPoolExecutor(8) as pool:
        freerun = pool.submit(free_amplitude, "param_free", code)
        params, figures = model_parameters(corner, code, pool, freerun)
    low, high = model_edges(params, code, REFERENCE)
    weak_low, weak_high = model_edges(params, code, WEAK_DBM)
    report({"model_low_ghz": low / 1e9, "model_high_ghz": high / 1e9,
            "model_weak_low_ghz": weak_low / 1e9, "model_weak_high_ghz": weak_high / 1e9,
            **figures})


RAMP      = 10e-6       # s, VIN from 0 to its corner value
T_LATE    = 30e-6       # s, IBIAS and VREF switched on in the late case
COARSE    = 10e-9       # s, largest step of the ramp pass
LEAD      = 4e-9        # s, fine pass from its kick to the VCORE maximum
RETRY_LEADS = (5e-9, 6e-9)   # s, earlier kicks of a fine pass that stalled
FINE      = 9e-9        # s, length of the fine pass
SETTLE    = 0.02        # share of the final VCORE


def ramp_pass(name, code, vdd, vref, late):
    """Coarse pass of the VIN ramp; returns t and every vector."""
    on = f"{T_LATE:g} 0 {T_LATE + 1e-6:g}"
    reference = f"pwl(0 0 {on} {vref})" if late else "{vref}"
    bias = f"pwl(0 0 {on} 10u)" if late else "10u"
    stop = T_LATE + 30e-6 if late else RAMP + 80e-6
    return simulate(name, deck(name, code, 0.0, 0.0, 0.0, stop, kick=False,
                               supply=f"pwl(0 0 {RAMP:g} {vdd})", reference=reference,
                               bias=bias, step=COARSE, saved=""), stop)


def shifted(points, t_shift):
    """A PWL from (time, value) corners, seen from t_shift on."""
    times = [time - t_shift for time, _ in points]
    values = [value for _, value in points]
    corners = [(0.0, float(np.interp(0.0, times, values)))]
    corners += [(time, value) for time, value in zip(times, values) if time > 0]
    return "pwl(" + " ".join(f"{time:g} {value:g}" for time, value in corners) + ")"


def rf_pass(name, code, vdd, vref, late, t, vectors, lead=LEAD):
    """Fine pass kicked lead before the VCORE maximum, FINE long."""
    t_kick = t[np.argmax(vectors["v(xdut.vcore)"])] - lead
    on = [(0, 0), (T_LATE, 0), (T_LATE + 1e-6, 1)] if late else [(0, 1), (1, 1)]
    ic = [f".ic {node}={float(np.interp(t_kick, t, values)):.6g}"
          for node, values in vectors.items() if node.startswith("v(") and "#" not in node]
    return simulate(name, deck(
        name, code, 0.0, 0.0, 0.0, FINE,
        supply=shifted([(0, 0), (RAMP, vdd), (1, vdd)], t_kick),
        reference=shifted([(time, level * vref) for time, level in on], t_kick),
        bias=shifted([(time, level * 10e-6) for time, level in on], t_kick),
        extra=ic, klu=False), FINE), t_kick


def ldo_startup_bench(corner):
    """VIN ramped from 0 in 10 us, bias and reference with it or 20 us late.

    Code 0 has the least tank capacitance and the largest swing, so it
    stresses the devices most and needs no entry in the code table. The two
    cases run side by side.
    """
    code = 0
    vdd = float(environment("SIGNOFF_VDD"))
    vref = float(environment("SIGNOFF_VREF"))

    def one(case, late):
        figures = {}
        t, vectors = ramp_pass(f"ramp_{case}", code, vdd, vref, late)
        vcore = vectors["v(xdut.vcore)"]
        figures[f"{case}_vcore_peak_v"] = float(vcore.max())
        if not late:
            # a VCORE still creeping at the end has no final value, so its row fails
            try:
                settle, _ = supply_settle(t, vcore, RAMP * 3.0 / vdd, SETTLE)
                figures["settle_us"] = settle * 1e6
            except MeasureError as error:
                print(f"rf.py ldo_startup: settle_us left out: {error}", file=sys.stderr)
        ramp_vce, ramp_lv, _, _ = stress(t, vectors)
        # At -40 C the solver can stall at or just after the first time point
        # from the coarse pass's state, so a stalled fine pass is kicked again
        # from another point of the same ramp, up to 2 ns earlier.
        for lead in (LEAD, *RETRY_LEADS):
            try:
                (t_rf, rf_vectors), t_kick = rf_pass(f"rf_{case}_{lead * 1e9:g}ns", code, vdd,
                                                     vref, late, t, vectors, lead)
                break
            except (BenchError, MeasureError) as error:
                if lead == RETRY_LEADS[-1] or not re.search(r"stopped at|1 points", str(error)):
                    raise
                print(f"rf.py ldo_startup: {error}; kicked again earlier", file=sys.stderr)
        figures[f"{case}_kick_us"] = t_kick * 1e6
        figures[f"{case}_tank_v"] = envelope(t_rf, difference(rf_vectors, "xdut.bp", "xdut.bn"),
                                             lead, FINE)
        rf_vce, rf_lv, _, _ = stress(t_rf, rf_vectors)
        return figures, max(ramp_vce, rf_vce), max(ramp_lv, rf_lv)

    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        cases = list(pool.map(one, ("together", "late"), (False, True)))
    figures = {}
    for part, _, _ in cases:
        figures.update(part)
    figures["vce_peak_v"] = max(vce for _, vce, _ in cases)
    figures["lv_vmax_v"] = max(lv for _, _, lv in cases)
    report(figures)


BENCHES = {"freerun": freerun_bench, "core_freerun": core_freerun_bench, "function": function_bench, "lock": lock_bench, "weak": weak_bench,
           "neighbour": neighbour_bench, "ldo_startup": ldo_startup_bench,
           "bands": bands_bench, "halfstep": halfstep_bench, "model": model_bench,
           "params": params_bench, "tank": tank_bench, "band_change": band_change_bench}


def main(argv=None):
    parser = argparse.ArgumentParser(description="RF command benches of ilft")
    parser.add_argument("bench", choices=sorted(BENCHES))
    args = parser.parse_args(argv)
    try:
        BENCHES[args.bench](environment("SIGNOFF_CORNER"))
    except (BenchError, MeasureError) as error:
        print(f"rf.py {args.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
