# suklocktripler

suklocktripler is an injection-locked frequency tripler hard macro on IHP SG13G2. It takes a differential 25.33 to 26.00 GHz LO from the radar synthesizer and gives a locked 76 to 78 GHz LO into 100 ohm differential. A class-AB npn13G2 pair on its own tail source injects its third-harmonic current, through choke lines and 0.3 pF coupling capacitors, at the emitters of a common-collector differential Colpitts oscillator, after Section V-A of "W-Band Silicon-Based Frequency Synthesizers Using Injection-Locked and Harmonic Triplers". The oscillator's tail current follows absolute temperature. A 2-bit switched cap_cmim bank across the tank re-centres the free-running frequency at each corner, and a cascode buffer drives the output. The core runs from a local 1.5 V rail made by a Miller-compensated regulator from the 3.0 to 3.6 V input.

```
 VIN 3.0-3.6 V     VREF 1.2 V      IBIAS 10 uA
      |                |                |
 +----v-----+          |        +-------v--------+
 | ilft_ldo |<---------+--IB_LDO| ilft_bias      |
 +----+-----+                   +-------+--------+
      | VCORE 1.5 V                     | VB_PAIR VB_OSC VB_TAIL VB_BUF VB_CAS
      v                                 v
 INP/INN --> ilft_pair --0.3 pF--> ilft_osc + ilft_bank --> ilft_buf --> OUTP/OUTN
 25.3-26.0 GHz  class AB, tail    Colpitts, BAND[1:0]       cascode      76-78 GHz
               <------------------ ilft_core (drawn) ------------------>
               lumped lines outside the core: tank, chokes, loads, degeneration
```

The datasheet is [doc/datasheet.rst](doc/datasheet.rst), the drawn core is described in [doc/layout.rst](doc/layout.rst), the band plan against the corners in [doc/corner_budget.rst](doc/corner_budget.rst), and the review of the plan in [doc/design_review.rst](doc/design_review.rst). Each failure met while designing has a note under [doc/failures/](doc/failures).

## Results

The figures below come from the sign-off run of `.ci/run` in a clean clone (`signoff run signoff/ilft.toml` and `signoff run signoff/ilft_core.toml`), with the band code of `benches/band_codes.txt`. In every bench of the macro the core is the extracted layout (Magic, capacitance only), while the bias generator and the regulator, which are not drawn, are their schematics. Each run's own netlist shows this: `build/signoff/ilft/spec/lock/tt/cells.spice` begins with `* ilft_core, extracted by Magic` and holds no `.subckt ilft_pair`, and the benches include no copy of the core. Rows not met at every corner are listed, with their reasons, in `signoff/pending`.

The table below gives every row of the specification at every corner (extracted core). A figure that a bench withholds from an unlocked run is marked as not measured.

| Row | Limit | tt | slow_hot | slow_cold | fast_cold | Bench |
|---|---|---|---|---|---|---|
| locking: locked at 76.0, 77.1 and 78.0 GHz, 0 dBm | locked | yes, code 1 | no: 77.1 and 78.0 GHz unlocked, code 0 | yes, code 0 | yes, code 3 | lock |
| purity_fundamental: 25.7 GHz, worst of three | ≤ -20 dBc | -52.5 dBc | not measured (unlocked) | -47.1 dBc | -48.2 dBc | lock |
| purity_second: 51.4 GHz, worst of three | ≤ -20 dBc | -71.4 dBc | not measured (unlocked) | -77.8 dBc | -70.6 dBc | lock |
| drive: lowest output of three | ≥ -10 dBm | -6.28 dBm | not measured (unlocked) | -8.90 dBm | -7.76 dBm | lock |
| weak_lock: locked at 77.0 GHz, -6 dBm | locked | yes | no | yes | yes | weak |
| weak_drive: output, -6 dBm | ≥ -13 dBm | -5.83 dBm | not measured (unlocked) | -9.65 dBm | -7.49 dBm | weak |
| neighbour: phase for 20 mV at 100 MHz on VIN | ≤ 1 degree | 0.29 degree | not measured (unlocked) | 0.11 degree | 0.35 degree | neighbour |
| regulator_pm: phase margin, lowest of 1, 10, 30 and 60 mA | ≥ 50 degree | 63.5 degree | 63.6 degree | 65.8 degree | 63.1 degree | ldo_pm |
| power: from VIN, locked at 77.1 GHz | ≤ 170 mW at tt | 133.1 mW | (tt only) | (tt only) | (tt only) | lock |
| vce_peak: npn13G2 collector-emitter, locked | ≤ 1.6 V | 1.477 V | 1.461 V | 1.516 V | 1.577 V | lock |
| vce_peak_freerun | ≤ 1.6 V | 1.450 V | 1.449 V | 1.450 V | 1.451 V | freerun |
| vce_peak_startup | ≤ 1.6 V | 1.476 V | 1.482 V | 1.476 V | 1.473 V | ldo_startup |
| lv_voltage: sg13_lv terminals, locked | ≤ 1.2 V | 1.168 V | 0.249 V | 0.238 V | 1.170 V | lock |
| lv_voltage_freerun | ≤ 1.2 V | 1.166 V | 1.048 V | 1.047 V | 1.166 V | freerun |
| lv_voltage_startup | ≤ 1.2 V | 0.281 V | 0.228 V | 0.187 V | 0.293 V | ldo_startup |
| function, function_tt: locked at 77.1 GHz, 0 dBm | locked | yes | no | yes | yes | function |
| lock time: input to a phase within 10 degrees | none | 0.54 ns | not locked | 0.16 ns | 0.66 ns | function |
| purity_mismatch: 51.4 GHz, 8 samples at 77.1 GHz | ≤ -20 dBc | sample 4 not locked; at most -54.4 dBc in the other 7 and the nominal run | (tt only) | (tt only) | (tt only) | function |
| osc_startup: 1 mV kick to 0.2 V, worst code | ≤ 3 ns | 0.39 ns | 1.87 ns | 1.11 ns | 0.25 ns | freerun |
| core_startup: drawn core alone, worst code | ≤ 3 ns | 0.39 ns | 1.87 ns | 1.11 ns | 0.25 ns | core_freerun (ilft_core) |
| ldo_startup: VCORE within 2% after VIN passes 3.0 V | ≤ 50 us | 0.00 us | 0.04 us | 0.00 us | 0.00 us | ldo_startup |
| model_agreement | ≤ 0.3 GHz | model not built | (tt only) | (tt only) | (tt only) | model |
| phase_noise (stretch): added at 1 MHz, an estimate from .noise | ≤ 1 dB | 4.3e-6 dB | 8.0e-6 dB | 6.7e-6 dB | 5.0e-6 dB | pn |
| lock_range (stretch): 0 dBm | ≥ 5 GHz | 3.71 GHz (75.45 to 79.16 GHz) | (tt only) | (tt only) | (tt only) | model |

No schematic figure is given beside the extracted ones. The core's schematic, netlisted as LVS compares it, carries no wire loads, so its tank runs about 7 GHz higher than the drawn one (83.6 GHz at code 1, tt, freerun with `--schematic`) and no band code applies to it.

### Lock range and band codes

The model bench gives the lock edges at 0 dBm at tt (stretch row lock_range): 75.45 and 79.16 GHz in the clean-clone run, a range of 3.71 GHz against the stretch row's 5 GHz, found to 0.1 GHz in 16 runs. Adler's fit to the locked phases put the centre at 77.12 GHz with a half-width of 1.14 GHz, narrower than the runs found. The band search bounds the range at the other corners: at slow_cold and fast_cold the chosen code locks at 75.5, 76.0, 78.0 and 78.5 GHz, so the range is at least 3 GHz there. At slow_hot, the worst corner, code 0 locks at 76.0 GHz but not at 77.1 GHz.

The band code of each corner is found with 0 dBm applied (`make bands`, record in `doc/records/bands.txt`). The table below gives each code's free-running frequency from that search and the code chosen.

| Code | tt | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| 0 | 78.72 GHz | 74.04 GHz, fallback | 77.27 GHz, chosen | 82.78 GHz |
| 1 | 76.81 GHz, chosen | 72.39 GHz | 75.19 GHz | 80.92 GHz |
| 2 | 74.52 GHz | 70.52 GHz | 72.92 GHz | 78.54 GHz |
| 3 | 72.99 GHz | 69.30 GHz | 71.48 GHz | 76.94 GHz, chosen |

At tt, slow_cold and fast_cold the chosen code also locks at 75.5 and 78.5 GHz, with at least -8.89 dBm out at 76.0 and 78.0 GHz. At slow_hot no code is usable: code 0 locks at 76.0 GHz but not at 78.0 GHz, and codes 1 to 3 lock at both only by swamping the oscillator, with -18.4 to -21.2 dBm out. The corner budget, with the free-running amplitude of every code, is in [doc/corner_budget.rst](doc/corner_budget.rst).

### Layout

The drawn core is 118.68 by 156.95 um (18,627 um2) with 499.7 fF of extracted wiring capacitance (`signoff run signoff/ilft_core.toml`). It passes DRC with the kit's KLayout deck and matches its schematic in netgen, and its planted fault `bank_gate_crossed` is caught by LVS.

### Run time

The whole CI does not fit its 30-minute aim on 8 cores. Every RF bench of the macro simulates the extracted core, whose transients run about three times slower than the schematic's, because Magic gives every bank switch finger and every rppd segment's body as devices and nets of their own (`doc/failures/layout-single-emitter-cells.rst`, `doc/failures/bank-switch-fingers.rst`).

In the clean-clone run of `.ci/run` recorded here (8 cores, an empty HOME), `signoff/ilft_core.toml` stopped core_freerun at the 30-minute time-out at every corner while the macro's benches shared the cores. That bench now allows 60 minutes, and `signoff run signoff/ilft_core.toml` alone then ended SIGNOFF PASS in about 23 minutes, while the macro's run went on beside it. In the macro's run, which ended SIGNOFF OPEN with exactly the rows of `signoff/pending` open and the planted fault osc_starved caught, the model bench ended its 16 edge runs 91 minutes after the start. The whole `.ci/run` took 94 minutes and 473 CPU-minutes. The table below gives each bench's time up to the model bench's end, as the wall time of its ngspice runs summed, with every core busy (about three runs to a core), so the CPU time is about a third of it.

| Bench | Runs | Summed run time |
|---|---|---|
| lock | 12 (three frequencies at every corner, side by side) | 207 min |
| neighbour | 8 (two runs of 15.6 ns at every corner, side by side) | 150 min |
| freerun | 16 (four codes at every corner, side by side) | 125 min |
| core_freerun (ilft_core) | 4 (four codes in one deck a corner) | 109 min, all stopped at the time-out |
| function | 12 (every corner, 8 mismatch samples at tt) | 95 min |
| ldo_startup | 16 (two bias orders, coarse and fine passes, every corner) | 87 min |
| weak | 4 | 65 min |
| model | 16 at tt, the two edges side by side | 42 min from its start to its end |
| pn, ldo_pm | 20 | 2 min |

## Use

Two commands do all the set-up and checking, from a clone:

| Command | What it does |
|---|---|
| `make tt` | netlists the leaves, draws the core and runs the whole macro at typical through `signoff sim`, locked at 77.1 GHz and at the band edges, printing its figures |
| `make check` | the test command: the measurement tests, then `signoff run` on each configuration in `signoff/` |

`.ci/run` installs what is missing, calls `make check` and prints `signoff/pending`. The macro has no logic (the band code is two static pins), so it has no Liberty view, logic bench or logic fault. Further targets run outside the sign-off:

| Target | What it does |
|---|---|
| `make layout` | draws the core (`build/layout/ilft_core.gds`) and netlists the leaves that LVS compares it with |
| `make picture` | the layout plot `doc/ilft_core.png` |
| `make bands` | band code search at every corner, written to `benches/band_codes.txt` and `doc/records/bands.txt` |
| `make mismatch` | the function bench's 8 mismatch samples at tt and at the worst corner, written to `doc/records/mismatch.txt` |
| `make crossed` | block benches at the crossed corners, recorded in `doc/records/crossed.txt` |
| `make halfstep` | one free-running frequency a corner at half the time step |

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

## Layout of the tree

| Path | Contents |
|---|---|
| `xschem/` | leaf schematics: ilft_pair, ilft_osc, ilft_bank, ilft_buf, ilft_bias, ilft_ldo |
| `spice/` | hand-written levels above them (ilft_core, ilft) and the lumped line model |
| `layout/` | the Magic script of the drawn core and its helpers |
| `benches/` | ngspice decks, the command benches (`rf.py`) and the band code table |
| `measure/` | numpy measurement code: raw files, spectra, phase against the input, lock, start-up, Adler fit |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `tests/` | measurement tests, their decks in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | datasheet, design review, block notes, records and failure notes |
