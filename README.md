# suklocktripler

suklocktripler is an injection-locked frequency tripler hard macro on IHP SG13G2. It takes a differential 25.33 to 26.00 GHz LO from the radar synthesizer and gives a locked 76 to 78 GHz LO into 100 ohm differential. A class-AB npn13G2 pair, biased from a replica, injects its third-harmonic current at the emitters of a common-collector differential Colpitts oscillator, as in Section V-A of "W-Band Silicon-Based Frequency Synthesizers Using Injection-Locked and Harmonic Triplers". A 2-bit switched cap_cmim bank across the tank re-centres the free-running frequency at each corner, and a cascode buffer drives the output. The core runs from a local 1.5 V rail made by a Miller-compensated regulator from the 3.0 to 3.6 V input.

```
 VIN 3.0-3.6 V     VREF 1.2 V      IBIAS 10 uA
      |                |                |
 +----v-----+          |        +-------v--------+
 | ilft_ldo |<---------+--IB_LDO| ilft_bias      |
 +----+-----+                   +-------+--------+
      | VCORE 1.5 V                     | VB_PAIR VB_OSC VB_BUF VB_CAS
      v                                 v
 INP/INN --> ilft_pair --EP/EN--> ilft_osc + ilft_bank --> ilft_buf --> OUTP/OUTN
 25.3-26.0 GHz  class AB          Colpitts, BAND[1:0]       cascode      76-78 GHz
               <------------------ ilft_core ------------------->
               lumped lines outside the core: tank, loads, degeneration
```

The datasheet is [doc/datasheet.rst](doc/datasheet.rst). The review of the plan is [doc/design_review.rst](doc/design_review.rst), and each failure met while designing has a note under [doc/failures/](doc/failures).

## Results

The figures below come from `signoff run signoff/ilft.toml` on the schematic (estimated wire loads, no layout drawn yet), with the band code of `benches/band_codes.txt`. Each names its bench; `tt` is the typical corner. Rows not met at every corner are listed, with their reasons, in `signoff/pending`.

| Figure | Value | Bench, corner |
|---|---|---|
| Locked at 76.0, 77.1 and 78.0 GHz, 0 dBm | yes at tt (code 1) and slow_cold (code 0); no code at slow_hot or fast_cold | lock |
| Lock range, 0 dBm | 74.80 to 78.27 GHz (3.47 GHz) | model, tt |
| Output power, 76.0 / 77.1 / 78.0 GHz | -5.45 / -5.03 / -5.33 dBm | lock, tt |
| Lowest output power | -9.09 dBm | lock, slow_cold |
| 25.7 GHz component, worst of three | -52.7 dBc (tt), -50.0 dBc (slow_cold) | lock |
| 51.4 GHz component, worst of three | -106.0 dBc (tt); -48.9 dBc worst of 8 mismatch samples at 77.1 GHz | lock, function |
| Locked with -6 dBm at 77.0 GHz, output | yes, -5.40 dBm | weak, tt |
| Output phase moved by 20 mV at 100 MHz on VIN | 0.82 degree peak, with 1.39 mV peak on VCORE | neighbour, tt |
| Regulator phase margin, 1 / 60 mA | 73.1 / 97.8 degrees at tt; at least 72.6 at every corner and load | ldo_pm |
| Total power from VIN, locked at 77.1 GHz | 92.5 mW | lock, tt |
| Highest npn13G2 collector-emitter voltage | 1.45 V (locked, tt), 1.45 V (free-running, fast_cold) | lock, freerun |
| Highest sg13_lv terminal voltage | 1.13 V | lock, freerun |
| Start-up from a 1 mV kick to 0.2 V, worst code | 0.49 ns (tt), 0.21 ns (fast_cold); code 3 fails at slow_cold, every code at slow_hot | freerun |
| VCORE within 2% after VIN crosses 3.0 V | at once; VCORE peaks at 1.526 V during the ramp | ldo_startup, tt |
| Phase noise added above 20log10(3) at 1 MHz | 4e-6 dB, an estimate from .noise of the pair and buffer | pn, tt |

The plan's lock budget does not close on transistors. It asked for a half-width of at least 2.5 GHz at 0 dBm, and the model bench finds 1.73 GHz at tt (3.47 GHz in all), which still covers 76 to 78 GHz with the chosen code. At slow_hot the oscillator does not start, and at fast_cold no code reaches the band. `doc/failures/lock-range-budget.rst` gives the cause.

The free-running frequency of each band code (freerun bench, input undriven) is given in the table below, with the differential tank amplitude. At slow_hot the oscillator does not start at any code.

| Code | tt | slow_cold | fast_cold |
|---|---|---|---|
| 0 | 78.88 GHz, 0.42 V | 77.43 GHz, 0.34 V | 83.32 GHz, 0.59 V |
| 1 | 77.05 GHz, 0.38 V | 75.69 GHz, 0.28 V | 81.63 GHz, 0.54 V |
| 2 | 75.25 GHz, 0.34 V | 73.96 GHz, 0.22 V | 79.85 GHz, 0.49 V |
| 3 | 73.78 GHz, 0.31 V | does not start (0.11 V) | 78.31 GHz, 0.45 V |

Against typical, code 0 runs 1.8% lower at slow_cold and 5.6% higher at fast_cold, where the plan allowed for -6% to +7%. The bank spans 6.5% at typical.

`make halfstep` reran code 0 free-running at 0.1 ps. The 0.2 ps step of every RF bench reads 40 MHz low at tt (78.88 against 78.92 GHz), 45 MHz low at slow_cold and 30 MHz low at fast_cold.

The last whole sign-off run (`.ci/run` in a clean clone) took 39 minutes on 8 cores and 109 CPU-minutes. The table below gives each bench's CPU time summed over its corners and samples. slow_hot and fast_cold have no band code, so their RF benches stopped at once; with codes there, the run would take about 55 CPU-minutes more.

| Bench | CPU time | Runs |
|---|---|---|
| model | 27.6 min | 15 driven runs at tt, one at a time |
| function | 22.2 min | tt with 8 mismatch samples, slow_cold |
| ldo_startup | 14.2 min | every corner, a coarse ramp pass and a fine pass for each of two bias orders |
| lock | 13.5 min | tt, slow_cold, three frequencies each |
| neighbour | 12.3 min | tt, slow_cold, two 25.6 ns runs each |
| freerun | 7.9 min | four codes at every corner |
| weak | 4.2 min | tt, slow_cold |
| pn, ldo_pm | under 1 min | every corner |
| fault osc_starved | 2.6 min | freerun at every corner, patched copy |

## Use

Two commands do all the set-up and checking, from a clone:

| Command | What it does |
|---|---|
| `make tt` | netlists the leaves and runs the whole macro at typical through `signoff sim`, locked at 77.1 GHz and at the band edges, printing its figures |
| `make check` | the test command: the measurement tests, then `signoff run` whole on each configuration in `signoff/` |

`.ci/run` installs what is missing, calls `make check` and prints `signoff/pending`. The macro has no logic (the band code is two static pins), so it has no Liberty view, logic bench or logic fault. Further targets are `make bands` (band code search at every corner, written to `benches/band_codes.txt`) and `make halfstep` (one free-running frequency a corner at half the time step).

## Tools

The project needs these tools on the path:

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off. Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failure is listed in `signoff/pending`. |
| ngspice 45 | every simulation, one thread a run |
| xschem | netlists the leaf schematics with the kit's xschemrc |
| IHP SG13G2 kit | under `$PDK_ROOT` (default `/opt/pdk`) |
| Python 3 with numpy | the measurement package `measure/` and the command benches |

## Layout of the tree

| Path | Contents |
|---|---|
| `xschem/` | leaf schematics: ilft_pair, ilft_osc, ilft_bank, ilft_buf, ilft_bias, ilft_ldo |
| `spice/` | hand-written levels above them (ilft_core, ilft) and the lumped line model |
| `benches/` | ngspice decks, the command benches (`rf.py`) and the band code table |
| `measure/` | numpy measurement code: raw files, spectra, phase against the input, lock, start-up |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | measurement tests, their decks in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | datasheet, design review, block notes and failure notes |
