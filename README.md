# suklocktripler

suklocktripler is an injection-locked frequency tripler hard macro on IHP SG13G2. It takes a differential 25.33 to 26.00 GHz LO from the radar synthesizer and gives a locked 76 to 78 GHz LO into 100 ohm differential. A class-AB npn13G2 pair on its own tail source, neutralised by cross-coupled 6 fF capacitors, injects its third-harmonic current through 0.3 pF coupling capacitors into taps on the tank lines of a common-collector differential Colpitts oscillator, after Section V-A of "W-Band Silicon-Based Frequency Synthesizers Using Injection-Locked and Harmonic Triplers", which injects at the oscillator's emitters. The taps pass 0.37 of the pair's current into the tank, against 0.13 to 0.21 at the emitters (`doc/corner_budget.rst`). The oscillator's tail current follows absolute temperature. A 2-bit switched cap_cmim bank across the tank re-centres the free-running frequency at each corner, and a cascode buffer drives the output. The core runs from a local 1.5 V rail made by a Miller-compensated regulator from the 3.0 to 3.6 V input.

```
 VIN 3.0-3.6 V     VREF 1.2 V      IBIAS 10 uA
      |                |                |
 +----v-----+          |        +-------v--------+
 | ilft_ldo |<---------+--IB_LDO| ilft_bias      |
 +----+-----+                   +-------+--------+
      | VCORE 1.5 V                     | VB_PAIR VB_OSC VB_TAIL VB_BUF VB_CAS
      v                                 v
 INP/INN --> ilft_pair --0.3 pF--> TP/TN tank line taps
 25.3-26.0 GHz  class AB, tail    ilft_osc + ilft_bank --> ilft_buf --> OUTP/OUTN
                neutralised       Colpitts, BAND[1:0]       cascode      76-78 GHz
               <------------------ ilft_core (drawn) ------------------>
               lumped lines outside the core: tank, chokes, loads, degeneration
```

The datasheet is [doc/datasheet.rst](doc/datasheet.rst), the drawn core is described in [doc/layout.rst](doc/layout.rst), the band plan against the corners in [doc/corner_budget.rst](doc/corner_budget.rst), and the review of the plan in [doc/design_review.rst](doc/design_review.rst). Each failure met while designing has a note under [doc/failures/](doc/failures).

## Results

The figures below come from the sign-off run of `.ci/run` in a clean clone of commit 1c4b7cf, and equal those of the clean-clone runs of 751be11 and bfe410e (`signoff run signoff/ilft.toml` and `signoff run signoff/ilft_core.toml`), with the band code of `benches/band_codes.txt`. In every bench of the macro the core is the extracted layout (Magic, capacitance only), while the bias generator and the regulator, which are not drawn, are their schematics. Each run's own netlist shows this: `build/signoff/ilft/spec/lock/tt/cells.spice` begins with `* ilft_core, extracted by Magic` and holds no `.subckt ilft_pair`, and the benches include no copy of the core. Rows not met at every corner are listed, with their reasons, in `signoff/pending`.

The table below gives every row of the specification at every corner (extracted core). A figure that a bench withholds from an unlocked run is marked as not measured.

| Row | Limit | tt | slow_hot | slow_cold | fast_cold | Bench |
|---|---|---|---|---|---|---|
| locking: locked at 76.0, 77.1 and 78.0 GHz, 0 dBm | locked | yes, code 1 | no: 77.1 and 78.0 GHz unlocked, code 0 | yes, code 0 | yes, code 3 | lock |
| purity_fundamental: 25.7 GHz, worst of three | ≤ -20 dBc | -52.4 dBc | not measured (unlocked) | -47.1 dBc | -48.2 dBc | lock |
| purity_second: 51.4 GHz, worst of three | ≤ -20 dBc | -71.9 dBc | not measured (unlocked) | -77.5 dBc | -72.4 dBc | lock |
| drive: lowest output of three | ≥ -10 dBm | -6.30 dBm | not measured (unlocked) | -8.90 dBm | -7.77 dBm | lock |
| weak_lock: locked at 77.0 GHz, -6 dBm | locked | yes | no | yes | yes | weak |
| weak_lock_tt (the project's row): locked at 77.0 GHz, -6 dBm, at typical | locked | yes | (tt only) | (tt only) | (tt only) | weak |
| weak_drive: output, -6 dBm | ≥ -13 dBm | -5.83 dBm | not measured (unlocked) | -9.65 dBm | -7.49 dBm | weak |
| neighbour: phase for 20 mV at 100 MHz on VIN | ≤ 1 degree | 0.29 degree | not measured (unlocked) | 0.11 degree | 0.35 degree | neighbour |
| regulator_pm: phase margin, lowest of 1, 10, 30 and 60 mA | ≥ 50 degree | 63.5 degree | 63.6 degree | 65.8 degree | 63.1 degree | ldo_pm |
| power: from VIN, locked at 77.1 GHz | ≤ 170 mW at tt | 133.2 mW | (tt only) | (tt only) | (tt only) | lock |
| vce_peak: npn13G2 collector-emitter, free-running and locked | ≤ 1.6 V | 1.476 V | 1.462 V | 1.510 V | 1.552 V | lock |
| vce_peak_freerun | ≤ 1.6 V | 1.450 V | 1.449 V | 1.450 V | 1.451 V | freerun |
| vce_peak_startup | ≤ 1.6 V | 1.476 V | 1.482 V | 1.476 V | 1.473 V | ldo_startup |
| lv_voltage: sg13_lv terminals, free-running and locked | ≤ 1.2 V | 1.168 V | 0.245 V | 0.217 V | 1.170 V | lock |
| lv_voltage_freerun | ≤ 1.2 V | 1.166 V | 1.048 V | 1.047 V | 1.166 V | freerun |
| lv_voltage_startup | ≤ 1.2 V | 0.281 V | 0.228 V | 0.187 V | 0.293 V | ldo_startup |
| function, function_tt: locked at 77.1 GHz, 0 dBm | locked | yes | no | yes | yes | function |
| lock time: input to a phase within 10 degrees | none | 0.54 ns | not locked | 0.16 ns | 0.66 ns | function |
| purity_mismatch: 51.4 GHz, 8 samples at 77.1 GHz | ≤ -20 dBc | sample 4 not locked; at most -54.4 dBc in the other 7 and the nominal run | (tt only) | (tt only) | (tt only) | function |
| osc_startup: 1 mV kick to 0.2 V, worst code | ≤ 3 ns | 0.39 ns | 1.87 ns | 1.11 ns | 0.25 ns | freerun |
| core_startup: drawn core alone, worst code | ≤ 3 ns | 0.39 ns | 1.87 ns | 1.11 ns | 0.25 ns | core_freerun (ilft_core) |
| ldo_startup: VCORE within 2% after VIN passes 3.0 V | ≤ 50 us | 0.00 us | 0.04 us | 0.00 us | 0.00 us | ldo_startup |
| model_agreement: model against transistor lock edges, 0 dBm | ≤ 0.3 GHz | 0.58 GHz (model 76.06 to 78.81 GHz, transistors 75.48 to 79.25 GHz) | (tt only) | (tt only) | (tt only) | model |
| phase_noise (stretch): added at 1 MHz, an estimate from .noise | ≤ 1 dB | 4.3e-6 dB | 8.0e-6 dB | 6.7e-6 dB | 5.0e-6 dB | pn |
| lock_range (stretch): 0 dBm | ≥ 5 GHz | 3.77 GHz (75.48 to 79.25 GHz) | (tt only) | (tt only) | (tt only) | model |

Three faults are planted, each a patch that signoff applies to a copy: `osc_starved` (the PTAT copy MPO with 3 units for 32) must fail osc_startup, `pair_starved` (RP1, the feed of the pair's replica QP, with 5 units for 50) must fail weak_lock_tt, and `bank_gate_crossed` (the bit 1 gate line drawn over bit 0's) must fail LVS of the drawn core. The weak bench prints the pair's third-harmonic current at -6 dBm, the model's injection strength, so the fault's record shows how far it moved.

No schematic figure is given beside the extracted ones. The core's schematic, netlisted as LVS compares it, carries no wire loads, so its tank runs about 7 GHz higher than the drawn one (83.6 GHz at code 1, tt, freerun with `--schematic`) and no band code applies to it.

### Mismatch

The function bench runs 8 fixed-seed mismatch samples at tt in CI, and `make mismatch` gave the same figures for them on the drawn core. Seven lock at 77.1 GHz, with the 51.4 GHz component at most -54.4 dBc. Sample 4 does not lock, because its tail replica QPT, a single npn13G2 whose emitter area the kit varies by 10% sigma, puts VB_TAIL 17.6 mV high and its tank swings 0.89 V against 0.64 V. Sample 8 locks, but draws 156.7 mW and one npn13G2 reaches 1.611 V collector-emitter, which no row reads (`doc/failures/bias-replica-mismatch.rst`). `make mismatch` repeats the 8 samples at tt and runs them at slow_hot, the worst corner for locking, where the nominal run does not lock at 77.1 GHz and one sample of 8 does (`doc/records/mismatch.txt`).

### Lock range and band codes

The model bench gives the lock edges at 0 dBm at tt (stretch row lock_range): 75.48 and 79.25 GHz in the clean-clone run of 1c4b7cf, a range of 3.77 GHz against the stretch row's 5 GHz, found to 0.1 GHz in 18 driven runs. Adler's fit to the locked phases put the centre at 77.12 GHz with a half-width of 1.14 GHz, narrower than the runs found. The edge runs start the input at 0.2 ns with no free-running stretch before it. The earlier form of the bench, whose runs let the oscillator run free for 3.5 ns first, found 75.45 and 79.16 GHz on the same core. The band search bounds the range at the other corners: at slow_cold and fast_cold the chosen code locks at 75.5, 76.0, 78.0 and 78.5 GHz, so the range is at least 3 GHz there. At slow_hot, the worst corner, code 0 locks at 76.0 GHz but not at 77.1 GHz.

The band code of each corner is found with 0 dBm applied (`make bands`, record in `doc/records/bands.txt`). The table below gives each code's free-running frequency from that search and the code chosen.

| Code | tt | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| 0 | 78.72 GHz | 74.04 GHz, fallback | 77.27 GHz, chosen | 82.78 GHz |
| 1 | 76.81 GHz, chosen | 72.39 GHz | 75.19 GHz | 80.92 GHz |
| 2 | 74.52 GHz | 70.52 GHz | 72.92 GHz | 78.54 GHz |
| 3 | 72.99 GHz | 69.30 GHz | 71.48 GHz | 76.94 GHz, chosen |

At tt, slow_cold and fast_cold the chosen code also locks at 75.5 and 78.5 GHz, with at least -8.89 dBm out at 76.0 and 78.0 GHz. At slow_hot no code is usable: code 0 locks at 76.0 GHz but not at 78.0 GHz, and codes 1 to 3 lock at both only by swamping the oscillator, with -18.4 to -21.2 dBm out. The corner budget, with the free-running amplitude of every code, is in [doc/corner_budget.rst](doc/corner_budget.rst).

### Model

`model/ilft.sv` is a phase-domain SystemVerilog model of Adler's equation, run in Icarus Verilog with a fixed step (`model/ilft_tb.sv` finds its lock edges, lock time and response to VCORE ripple). The model bench measures its parameters at tt from block runs in the same run: the macro free-running at every code, the drawn core with VCORE held 50 mV either side of 1.5 V, the pair on its bias generator at six drives from -12 to +3 dBm (`benches/injection.sp`), and two macro runs at 0 dBm 3 GHz either side of the free-running frequency, whose beats give the centre and half-width through Adler's equation. In `signoff sim signoff/ilft.toml model --corner tt` the model put the edges at 76.06 and 78.81 GHz against the transistors' 75.48 and 79.25 GHz, so model_agreement misses by 0.58 GHz against 0.3 GHz. The core's amplitude moves with its locked phase, which a phase-only model does not follow; three attempts are recorded in [doc/failures/model-agreement.rst](doc/failures/model-agreement.rst). Every figure in the datasheet's model section is marked as the model's, with its corner and run.

`make records` runs the model's sweeps that are too long for CI, each with a transistor point beside it: the lock range against input power from -12 to +3 dBm at tt and slow_hot, the lock time against detuning, and the output phase against VCORE ripple from 1 to 500 MHz (`doc/records/`).

### Layout

The drawn core is 118.68 by 156.95 um (18,627 um2) with 499.7 fF of extracted wiring capacitance (`signoff run signoff/ilft_core.toml`). It passes DRC with the kit's KLayout deck and matches its schematic in netgen, and its planted fault `bank_gate_crossed` is caught by LVS.

### Run time

The whole CI does not fit its 30-minute aim on 8 cores. The clean-clone run of `.ci/run` at commit 1c4b7cf (8 cores, an empty HOME, nothing else running) took 80 minutes and exited 0. `signoff/ilft_core.toml` ended SIGNOFF PASS, and `signoff/ilft.toml` SIGNOFF OPEN with exactly the rows of `signoff/pending` open and both planted faults caught. The macro's benches took 71 minutes and its faults 8 more. The sign-off runs about eight benches at a time in the order of the specification's rows, so the model bench, now the longest with its block runs beside the edge search, starts last. The run at bfe410e, before the model's block runs, took 65 minutes (`doc/failures/bench-ci-run-time.rst`). The run at 468e8c5 took 80 minutes too, and failed only its fault check, because pair_starved was then aimed at weak_lock, which stays open at slow_hot (`doc/failures/fault-open-row.rst`).

Each command bench writes the CPU time of every ngspice run (`cpu_s` in the run's folder), and `benches/cpu_table.py` sums them. The table below is its output for the run at 1c4b7cf. The run counts include the first attempts at -40 C that lost their operating point under KLU (about 7 CPU-seconds each). The sign-off's own deck benches (pn, ldo_pm), DRC, LVS and extraction are not in it. Every core was loaded with two to three runs for most of the run, which lengthens each run's CPU time against an idle machine.

| Bench | ngspice runs | CPU time |
|---|---|---|
| model (tt only, three rounds of edge runs and the model's block runs) | 34 | 110.9 min |
| function (every corner, 8 mismatch samples at tt) | 14 | 87.7 min |
| neighbour (two runs of 15.65 ns a corner) | 10 | 86.0 min |
| lock (one undriven and three driven runs a corner) | 20 | 83.2 min |
| ldo_startup (coarse ramp and 9 ns fine pass, two bias orders) | 16 | 53.9 min |
| freerun (four codes a corner) | 21 | 49.4 min |
| core_freerun (ilft_core, four codes a corner) | 16 | 38.0 min |
| weak (with the pair's injection at -6 dBm) | 9 | 32.9 min |
| freerun under the planted fault osc_starved | 19 | 25.5 min |
| weak under the planted fault pair_starved | 2 | 6.3 min |
| all | 161 | 573.8 min |

## Use

Two commands do all the set-up and checking, from a clone:

| Command | What it does |
|---|---|
| `make tt` | netlists the leaves, draws the core and runs the whole macro at typical through `signoff sim`, locked at 77.1 GHz and at the band edges, printing its figures |
| `make check` | the test command: the unit tests, then `signoff run` on each configuration in `signoff/` |

`.ci/run` installs what is missing, calls `make check` and prints `signoff/pending`. The macro has no logic (the band code is two static pins), so it has no Liberty view, logic bench or logic fault. Further targets run outside the sign-off:

| Target | What it does |
|---|---|
| `make layout` | draws the core (`build/layout/ilft_core.gds`) and netlists the leaves that LVS compares it with |
| `make picture` | the layout plot `doc/ilft_core.png` |
| `make bands` | band code search at every corner, written to `benches/band_codes.txt` and `doc/records/bands.txt` |
| `make mismatch` | the function bench's 8 mismatch samples at tt and at the worst corner, written to `doc/records/mismatch.txt` |
| `make crossed` | block benches at the crossed corners, recorded in `doc/records/crossed.txt` |
| `make halfstep` | one free-running frequency a corner at half the time step |
| `make records` | the model's sweeps with their transistor points: `make sensitivity` (lock range against input power, `doc/records/sensitivity.txt`, `doc/sensitivity.png`), `make locktime` and `make ripple` (`doc/records/`, each with its plot) |
| `make plots` | the datasheet's spectrum, output power and loop gain plots from the sign-off run under `build/signoff/ilft` |

## Tools

The project needs these tools on the path:

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off. Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failure is listed in `signoff/pending`. |
| ngspice 45 | every simulation, one thread a run |
| xschem | netlists the leaf schematics with the kit's xschemrc |
| Magic, netgen, KLayout | draw, extract, check and plot the core |
| IHP SG13G2 kit | under `$PDK_ROOT` (default `/opt/pdk`), with its KLayout PyCells for the npn13G2 cells |
| Python 3 with numpy and klayout | the measurement package `measure/`, the command benches and the npn13G2 cells |
| Icarus Verilog 13 (`iverilog -g2012`, `vvp`) | the model `model/ilft.sv` |
| matplotlib | the plots of `make records` and `make plots` only, not CI (`python3 -m pip install matplotlib`) |

## Layout of the tree

| Path | Contents |
|---|---|
| `xschem/` | leaf schematics: ilft_pair, ilft_osc, ilft_bank, ilft_buf, ilft_bias, ilft_ldo, and the macro's symbol `ilft.sym` |
| `spice/` | hand-written levels above them (ilft_core, ilft) and the lumped line model |
| `layout/` | the Magic script of the drawn core and its helpers |
| `benches/` | ngspice decks, the command benches (`rf.py`) and the band code table |
| `measure/` | numpy measurement code: raw files, spectra, phase against the input, lock, start-up, Adler fit and beat |
| `model/` | the phase-domain SystemVerilog model, its testbench and the runner that the benches call |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `tests/` | tests of the measurement code, the model and the symbol, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | datasheet, design review, block notes, records and failure notes |
