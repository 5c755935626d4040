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

RESULTS_TABLE

## Use

Two commands do all the set-up and checking, from a clone:

| Command | What it does |
|---|---|
| `make tt` | netlists the leaves and runs the whole macro at typical through `signoff sim`, locked at 77.1 GHz and at the band edges, printing its figures |
| `make check` | the test command: the measurement tests, then `signoff run` whole on each configuration in `signoff/` |

`.ci/run` installs what is missing and calls `make check`. Further targets are `make bands` (band code search at every corner, written to `benches/band_codes.txt`) and `make halfstep` (one free-running frequency a corner at half the time step).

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
