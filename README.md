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

RESULTS_TABLE

No schematic figure is given beside the extracted ones. The core's schematic, netlisted as LVS compares it, carries no wire loads, so its tank runs about 7 GHz higher than the drawn one (83.6 GHz at code 1, tt, freerun with `--schematic`) and no band code applies to it.

### Lock range and band codes

LOCK_RANGE_TEXT

The band code of each corner is found with 0 dBm applied (`make bands`, record in `doc/records/bands.txt`). The table below gives each code's free-running frequency from that search and the code chosen.

BANDS_TABLE

### Layout

The drawn core is 118.68 by 156.95 um (CORE_AREA um2) with CORE_WIRING fF of extracted wiring capacitance (`signoff run signoff/ilft_core.toml`). It passes DRC with the kit's KLayout deck and matches its schematic in netgen, and its planted fault `bank_gate_crossed` is caught by LVS.

### Run time

RUN_TIME_TEXT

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
