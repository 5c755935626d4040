# suklocktripler

suklocktripler is an injection-locked frequency tripler hard macro on IHP SG13G2. It takes a differential 25.33 to 26.00 GHz LO from the radar synthesizer and gives a locked 76 to 78 GHz LO into 100 ohm differential. A class-AB npn13G2 pair on its own tail source, neutralised by cross-coupled 6 fF capacitors, injects its third-harmonic current through 0.3 pF coupling capacitors into taps on the tank lines of a common-collector differential Colpitts oscillator, after Section V-A of "W-Band Silicon-Based Frequency Synthesizers Using Injection-Locked and Harmonic Triplers", which injects at the oscillator's emitters. The taps pass 0.37 of the pair's current into the tank, against 0.13 to 0.21 at the emitters (`doc/corner_budget.rst`). The oscillator's tail is fed a constant current from the bias generator's mirror, so that the swing is smallest at slow_hot, where the pair injects least. A 2-bit switched cap_cmim bank across the tank re-centres the free-running frequency at each corner, and a cascode buffer drives the output. The core runs from a local 1.5 V rail made by a Miller-compensated regulator from the 3.0 to 3.6 V input.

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

The figures below come from the sign-off run of `.ci/run` in a clean clone of commit 22518e8 (`signoff run signoff/ilft.toml` and `signoff run signoff/ilft_core.toml`), with the band code of `benches/band_codes.txt`. In every bench of the macro the core is the extracted layout (Magic, capacitance only), while the bias generator and the regulator, which are not drawn, are their schematics, and the lines are the lumped models of `spice/ilft.spice`. Each run's own netlist shows this: `build/signoff/ilft/spec/lock/tt/cells.spice` begins with `* ilft_core, extracted by Magic` and holds no `.subckt ilft_pair`, and the benches include no copy of the core. Rows not met at every corner are listed, with their reasons, in `signoff/pending`.

A run counts as locked when the output's phase against three times the input's, taken in slices of one input period over a 4 ns window, moves less than 10 degrees, the code's free-running tank amplitude reaches 0.2 V, and the tank's own amplitude in the window is at least half of that free-running amplitude, so that a core quenched by the input does not count. A figure that a bench withholds from an unlocked run is marked as not measured.

The table below gives every row of the specification, and the project's own rows, at every corner (extracted core).

| Row | Limit | tt | slow_hot | slow_cold | fast_cold | Bench |
|---|---|---|---|---|---|---|
| locking: locked at 76.0, 77.1 and 78.0 GHz, 0 dBm | locked | yes, code 1 | yes, code 0 | yes, code 1 | yes, code 3 | lock |
| purity_fundamental: 25.7 GHz, worst of three | ≤ -20 dBc | -72.4 dBc | -70.0 dBc | -74.5 dBc | -60.0 dBc | lock |
| purity_second: 51.4 GHz, worst of three | ≤ -20 dBc | -87.6 dBc | -82.0 dBc | -84.2 dBc | -70.7 dBc | lock |
| purity_high (the project's row): 102.8 and 128.5 GHz, worst of three | ≤ -20 dBc | -35.5 dBc | -23.8 dBc | -25.8 dBc | -25.2 dBc | lock |
| drive: lowest output of three | ≥ -10 dBm | -6.25 dBm | -8.37 dBm | -5.95 dBm | -7.09 dBm | lock |
| weak_lock: locked at 77.0 GHz, -6 dBm | locked | yes | yes | yes | yes | weak |
| weak_drive: output, -6 dBm | ≥ -13 dBm | -5.78 dBm | -8.99 dBm | -6.40 dBm | -6.13 dBm | weak |
| injection_tt (the project's row): the pair's I3 a side, -6 dBm | ≥ 1.5 mA | 2.59 mA | (tt only) | (tt only) | (tt only) | weak |
| neighbour: phase for 20 mV at 100 MHz on VIN | ≤ 1 degree | 0.081 degree | 0.088 degree | 0.114 degree | 0.149 degree | neighbour |
| regulator_pm: phase margin, lowest of 1, 10, 30 and 60 mA | ≥ 50 degree | 63.5 degree | 63.6 degree | 65.8 degree | 63.1 degree | ldo_pm |
| power: from VIN, locked at 77.1 GHz | ≤ 170 mW at tt | 126.3 mW | (tt only) | (tt only) | (tt only) | lock |
| vce_peak: npn13G2 collector-emitter, free-running and locked | ≤ 1.6 V | 1.473 V | 1.449 V | 1.451 V | 1.490 V | lock |
| vce_peak_freerun | ≤ 1.6 V | 1.450 V | 1.449 V | 1.450 V | 1.450 V | freerun |
| vce_peak_startup | ≤ 1.6 V | 1.477 V | 1.483 V | 1.476 V | 1.474 V | ldo_startup |
| lv_voltage: sg13_lv terminals, free-running and locked | ≤ 1.2 V | 1.169 V | 0.291 V | 1.052 V | 1.179 V | lock |
| lv_voltage_freerun | ≤ 1.2 V | 1.168 V | 1.047 V | 1.050 V | 1.173 V | freerun |
| lv_voltage_startup | ≤ 1.2 V | 0.244 V | 0.203 V | 0.239 V | 0.266 V | ldo_startup |
| lv_voltage_band_change (the project's row): code 1 to 3 and back, locked at 77.0 GHz | ≤ 1.2 V | 1.171 V | (tt only) | (tt only) | (tt only) | band_change |
| function, function_tt: locked at 77.1 GHz, 0 dBm | locked | yes | yes | yes | yes | function |
| lock time: input to a phase within 5 degrees of its final value | none | 0.31 ns | 0.12 ns | 0.23 ns | 0.27 ns | function |
| purity_mismatch: 51.4 GHz, 8 samples at 77.1 GHz | ≤ -20 dBc | every sample locked, at most -49.4 dBc | (tt only) | (tt only) | (tt only) | function |
| vce_peak_mismatch (the project's row), 8 samples | ≤ 1.6 V | 1.620 V in sample 8, at most 1.520 V in the others | (tt only) | (tt only) | (tt only) | function |
| lv_voltage_mismatch (the project's row), 8 samples | ≤ 1.2 V | at most 1.170 V | (tt only) | (tt only) | (tt only) | function |
| osc_startup: 1 mV kick to 0.2 V, worst code | ≤ 3 ns | 0.35 ns | 1.56 ns | 0.63 ns | 0.26 ns | freerun |
| core_startup: drawn core alone, worst code | ≤ 3 ns | 0.35 ns | 1.56 ns | 0.63 ns | 0.26 ns | core_freerun (ilft_core) |
| ldo_startup: VCORE within 2% after VIN passes 3.0 V | ≤ 50 us | 0.00 us | 0.03 us | 0.00 us | 0.00 us | ldo_startup |
| model_agreement: model against transistor lock edges, 0 dBm | ≤ 0.3 GHz | 2.78 GHz (model 74.01 to 81.20 GHz, transistors 74.30 to 83.98 GHz) | (tt only) | (tt only) | (tt only) | model |
| phase_noise (stretch): added at 1 MHz, an estimate from .noise | ≤ 1 dB | 4.1e-6 dB | 7.6e-6 dB | 6.6e-6 dB | 5.4e-6 dB | pn |
| lock_range (stretch): 0 dBm | ≥ 5 GHz | 9.68 GHz (74.30 to 83.98 GHz) | (tt only) | (tt only) | (tt only) | model |

Three faults are planted, each a patch that signoff applies to a copy: `osc_starved` (the tail feed MPO with 3 units for 38) must fail osc_startup_tt, `pair_starved` (RP1, the feed of the pair's replica QP, with 5 units for 50) must fail injection_tt, and `bank_gate_crossed` (the bit 1 gate line drawn over bit 0's) must fail LVS of the drawn core. Under pair_starved the pair's third-harmonic current at -6 dBm falls from 2.59 to 0.52 mA, the model's injection strength, and the weak input at tt no longer locks (phase moved 877 degrees in the window). The fault is aimed at the injection row, which the model reads.

No schematic figure is given beside the extracted ones. The core's schematic, netlisted as LVS compares it, carries no wire loads, so its tank runs several GHz higher than the drawn one and no band code applies to it. The rows that name schematic transistors are judged here on the extracted core as well: model_agreement and lock_range compare the model with transistor edges found on the extracted core, and core_startup feeds the core from an ideal 1.5 V source through 0.1 ohm with the regulator's decoupling, not through the regulator itself. phase_noise comes from the schematic pair and buffer (`benches/pn.sp`), an estimate from `.noise`, because ngspice has no periodic noise analysis.

### Tank injection

The pair's 0.3 pF coupling capacitors feed taps on the tank lines, 20 pH from the centre tap and 36 pH from the tank nodes, in place of the oscillator's emitters of the reference design. The tank bench (`signoff sim signoff/ilft.toml tank`, an `.ac` run of the whole macro at its operating point) gives the share of the pair's current that reaches the tank as 0.37 at every corner, against 0.13 to 0.21 at the emitters, where Q1's 1/gm and C2 shunt it. Cross-coupled 6 fF capacitors cancel most of the pair's Cbc, so the pair barely loads the tank, and the two chokes return through one shared 15 ohm rppd, which lowers the pair's collectors 0.2 V and damps their common mode. The budget, the bench's figures and the forms explored on the way are in [doc/corner_budget.rst](doc/corner_budget.rst).

### Mismatch

The function bench runs 8 fixed-seed mismatch samples at tt in CI. Every sample locks at 77.1 GHz, with the 51.4 GHz component at most -49.4 dBc and the sg13_lv terminals at most 1.170 V. Sample 8 reaches 1.620 V collector-emitter at the pair's Q3, over the 1.6 V of the project's row vce_peak_mismatch, which is listed in `signoff/pending`: the single replica QP puts its VB_PAIR high. It was 1.657 V before the bank's channel bias was raised to 0.1 V and 1.60041 V with the earlier tail that followed absolute temperature. QP as four instances at the same density brought every sample to 1.581 V or less, but the sign-off's start-up bench could not start its fine pass at slow_hot on it, so that change was reverted (`doc/failures/bias-replica-mismatch.rst`, two attempts). `doc/records/mismatch.txt` is a record of `make mismatch` on the emitter-injected core before the taps, and was not run again.

### Lock range and band codes

The model bench gives the lock edges at 0 dBm at tt (stretch row lock_range): 74.30 and 83.98 GHz in the clean-clone run of 22518e8, a range of 9.68 GHz against the stretch row's 5 GHz, found to 0.1 GHz in 7 rounds of driven runs. Code 1 runs free at 78.01 GHz there, so the range reaches 3.7 GHz below and 6.0 GHz above it. With the earlier tail that followed absolute temperature it was 75.13 to 83.05 GHz (7.92 GHz), and the emitter-injected core had 75.48 to 79.25 GHz (3.77 GHz). The band search bounds the range at the other corners: the chosen code locks at 75.5, 76.0, 78.0 and 78.5 GHz at every corner, so the range is at least 3 GHz there.

The band code of each corner is found with 0 dBm applied (`make bands`, record in `doc/records/bands.txt`). The table below gives each code's free-running frequency from that search and the code chosen.

| Code | tt | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| 0 | 80.05 GHz | 76.24 GHz, chosen | 78.43 GHz | 83.85 GHz |
| 1 | 78.01 GHz, chosen | 74.64 GHz | 76.51 GHz, chosen | 81.60 GHz |
| 2 | 75.84 GHz | 72.91 GHz | 74.52 GHz | 79.21 GHz |
| 3 | 74.48 GHz | 71.85 GHz | 73.39 GHz | 77.77 GHz, chosen |

At every corner the chosen code also locks at 75.5 and 78.5 GHz, with at least -8.37 dBm out at 76.0 and 78.0 GHz (slow_hot), and locks at 77.0 GHz with -6 dBm. The same search at six crossed corners (`make crossed`, `doc/records/crossed.txt`) finds such a code at each, with at least -9.17 dBm out (ss MOS, wcs HBTs and bcs passives at 125 C and 3.0 V). The corner budget is in [doc/corner_budget.rst](doc/corner_budget.rst).

### Model

`model/ilft.sv` is a phase-domain SystemVerilog model of Adler's equation, run in Icarus Verilog with a fixed step (`model/ilft_tb.sv` finds its lock edges, lock time and response to VCORE ripple). The model bench measures its parameters at tt from block runs in the same run: the macro free-running at every code, the drawn core with VCORE held 50 mV either side of 1.5 V, the pair on its bias generator at six drives from -12 to +3 dBm (`benches/injection.sp`, into taps held at their bias), and two macro runs at 0 dBm outside the lock range, whose beats give the centre and half-width through Adler's equation. The first pulled runs sit 3 GHz either side of the free-running frequency, and one that locks is moved 2 GHz further out, up to twice. In the clean-clone run of 22518e8 the pulled runs sat at 73.01 and 85.01 GHz, and the model put the edges at 74.01 and 81.20 GHz against the transistors' 74.30 and 83.98 GHz, so model_agreement misses by 2.78 GHz against 0.3 GHz (2.37 GHz with the earlier tail). The tap core's lock is lopsided about its free-running frequency, 3.7 GHz below and 6.0 GHz above, which one centre and one half-width cannot follow. On the emitter-injected core the miss was 0.58 GHz, with three attempts recorded in [doc/failures/model-agreement.rst](doc/failures/model-agreement.rst). Every figure in the datasheet's model section is marked as the model's, with its corner and run.

`make records` runs the model's sweeps that are too long for CI, each with a transistor point beside it: the lock range against input power from -12 to +3 dBm at tt and slow_hot, the lock time against detuning, and the output phase against VCORE ripple from 1 to 500 MHz. The records in `doc/records/` of sensitivity, lock time and ripple were made on the emitter-injected core before the taps and were not run again. `doc/records/crossed.txt` was made on the present design.

### Layout

The drawn core is 118.68 by 164.45 um (19,517 um2) with 505.3 fF of extracted wiring capacitance (`signoff run signoff/ilft_core.toml`). It passes DRC with the kit's KLayout deck and matches its schematic in netgen, and its planted fault `bank_gate_crossed` is caught by LVS.

### Run time

The whole CI does not fit its 30-minute aim on 8 cores, but comes close. The clean-clone run of `.ci/run` at commit 22518e8 (8 cores, an empty HOME, nothing else running) took 30.5 minutes and exited 0, the one at b17d1e3, which changed only documents after it, 29.1 minutes, and the one at d6677e0 33 minutes. `signoff/ilft_core.toml` ended SIGNOFF PASS, and `signoff/ilft.toml` SIGNOFF OPEN with exactly the rows of `signoff/pending` open and both planted circuit faults caught. The run at 1c4b7cf on the emitter-injected core took 80 minutes. Against it, the fault run of osc_starved is now aimed at a tt-only row (6 runs in place of 19), and every bench took 2 to 2.6 times less CPU time for about as many runs. That second cause was not traced: the run at 1c4b7cf had 36 to 40 ngspice processes on 8 cores for most of its time. Six looks at the run at 22518e8, 30 s apart while the macro's benches ran, found 18 down to 14 at once, so the benches still start more runs than there are cores.

Each command bench writes the CPU time of every ngspice run (`cpu_s` in the run's folder), and `benches/cpu_table.py` sums them. The table below is its output for the run at 22518e8. The run counts include the first attempts that lost their operating point under KLU (a few CPU-seconds each). The sign-off's own deck benches (pn, ldo_pm), DRC, LVS and extraction are not in it.

| Bench | ngspice runs | CPU time |
|---|---|---|
| model (tt only, seven rounds of edge runs, pulled runs and the model's block runs) | 54 | 67.7 min |
| function (every corner, 8 mismatch samples at tt) | 13 | 26.9 min |
| neighbour (two runs of 15.65 ns a corner) | 8 | 25.5 min |
| lock (one undriven and three driven runs a corner) | 16 | 25.5 min |
| ldo_startup (coarse ramp and 9 ns fine pass, two bias orders) | 17 | 15.1 min |
| freerun (four codes a corner) | 16 | 14.2 min |
| core_freerun (ilft_core, four codes a corner) | 16 | 11.6 min |
| weak (with the pair's injection at -6 dBm) | 8 | 10.0 min |
| band_change (tt only, 23.5 ns) | 1 | 3.9 min |
| weak under the planted fault pair_starved | 2 | 2.0 min |
| freerun under the planted fault osc_starved | 4 | 1.8 min |
| all | 155 | 204.2 min |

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
| `make bands` | band code search at every corner, two corners at a time, with the chosen code's run at -6 dBm, written to `benches/band_codes.txt` and `doc/records/bands.txt` |
| `make mismatch` | the function bench's 8 mismatch samples at tt and at the worst corner, written to `doc/records/mismatch.txt` |
| `make crossed` | block benches and the band search at the crossed corners, recorded in `doc/records/crossed.txt` |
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
