.. ---------------------------------------------------------------------------
.. datasheet.rst   suklocktripler datasheet
.. ---------------------------------------------------------------------------

==========================================================
suklocktripler: 76 to 78 GHz injection-locked tripler
==========================================================

1. Description
==============

suklocktripler is an injection-locked frequency tripler hard macro on IHP
SG13G2 for an automotive radar LO. A differential 25.33 to 26.00 GHz input
drives a class-AB npn13G2 pair, Q3 and Q4, whose third-harmonic collector
current is injected into the tank of a common-collector differential
Colpitts oscillator, Q1 and Q2. The oscillator locks to three times the
input and drives 100 ohm differential through a cascode buffer. The
topology follows Section V-A of "W-Band Silicon-Based Frequency Synthesizers
Using Injection-Locked and Harmonic Triplers" (Wang, Chen and Heydari),
which injects at the oscillator's emitters.

The pair runs from its own 13 mA tail source, with its collectors fed from
VCORE through 107 pH choke lines that share one 15 ohm return, so its DC
current does not change with input power and does not flow through Q1 and
Q2. Its collectors couple through 0.3 pF into taps on the tank lines, 20 pH
from the centre tap and 36 pH from the tank nodes, which pass 0.37 of its
current into the tank (0.13 to 0.21 at the emitters). Cross-coupled 6 fF
capacitors between each collector and the other base cancel most of the
pair's Cbc, so the pair barely loads the tank. The oscillator's tail is
a mirror of a constant 0.77 mA feed, about 10 mA at every corner, so its
swing is smallest at slow_hot, where the pair injects least, and the lock
range is widest there.

The core runs from a local 1.5 V rail (VCORE), made by an on-macro
regulator from the 3.0 to 3.6 V input, because the npn13G2 collector-emitter
rating is 1.6 V. A 2-bit bank of cap_cmim units switched across the tank
re-centres the free-running frequency at each corner, with the code held on
two static pins. A bias generator derives every core bias from a 10 uA input
current and the chip's 1.2 V reference.

The block diagram below shows the blocks and the signals between them. The
drawn core holds the pair, the oscillator with its bank, and the buffer.
The lines of the tank, collectors, chokes, loads and degeneration are
lumped models outside it.

::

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

An xschem symbol of the macro, ``xschem/ilft.sym``, carries the pins of
Section 2 in their order, netlisted by name against ``spice/ilft.spice``
(``tests/test_symbol.py`` places it and runs an operating point).

2. Pins
=======

The macro has the following pins.

============  =========  ===================================================
Pin           Type       Description
============  =========  ===================================================
VIN           supply     3.0 to 3.6 V, 3.3 V nominal
VSS           ground
VREF          input      1.2 V from the chip's bandgap, drives MOS gates only
IBIAS         input      10 uA sourced into the macro
INP, INN      input      25.33 to 26.00 GHz, 100 ohm differential source,
                         -6 to 0 dBm available, DC-blocked inside
BAND1, BAND0  input      static band code, 0 V or the logic level (at most
                         1.2 V)
OUTP, OUTN    output     76 to 78 GHz into 100 ohm differential, DC-blocked
                         inside
============  =========  ===================================================

3. Characteristics
==================

The characteristics below come from the sign-off run (``signoff run
signoff/ilft.toml``) of ``.ci/run`` in a clean clone of commit 22518e8, in
which the core is its extracted layout and the bias generator and regulator
are their schematics, with lumped lines and the band code of
``benches/band_codes.txt``. Each figure names its bench. Typical is tt
(3.3 V, 27 C). slow_hot is ss with wcs passives and HBTs at 3.0 V and 125 C,
slow_cold the same at -40 C, and fast_cold ff with bcs passives and HBTs at
3.6 V and -40 C. Every figure of the table is from the extracted core. No
schematic figure stands beside it, because the core's schematic netlisted
as LVS compares it carries no wire loads, so its tank runs several GHz
higher and no band code applies to it.

.. list-table::
   :header-rows: 1
   :widths: 32 14 14 14 14 20

   * - Parameter
     - tt
     - slow_hot
     - slow_cold
     - fast_cold
     - Limit (bench)
   * - Locked at 76.0, 77.1 and 78.0 GHz, 0 dBm
     - yes (code 1)
     - yes (code 0)
     - yes (code 1)
     - yes (code 3)
     - locked (lock)
   * - Output power, lowest of the three
     - -6.25 dBm
     - -8.37 dBm
     - -5.95 dBm
     - -7.09 dBm
     - at least -10 dBm (lock)
   * - 25.7 GHz component, worst of the three
     - -72.4 dBc
     - -70.0 dBc
     - -74.5 dBc
     - -60.0 dBc
     - at most -20 dBc (lock)
   * - 51.4 GHz component, worst of the three
     - -87.6 dBc
     - -82.0 dBc
     - -84.2 dBc
     - -70.7 dBc
     - at most -20 dBc (lock)
   * - 102.8 and 128.5 GHz components, worst of the three
     - -35.5 dBc
     - -23.8 dBc
     - -25.8 dBc
     - -25.2 dBc
     - at most -20 dBc, the project's row (lock)
   * - Locked with -6 dBm at 77.0 GHz, output
     - -5.78 dBm
     - -8.99 dBm
     - -6.40 dBm
     - -6.13 dBm
     - at least -13 dBm (weak)
   * - The pair's third harmonic a side, -6 dBm
     - 2.59 mA
     - 1.40 mA
     - 2.27 mA
     - 3.44 mA
     - at least 1.5 mA at tt, the project's row (weak)
   * - Output phase for 20 mV at 100 MHz on VIN
     - 0.081 degree
     - 0.088 degree
     - 0.114 degree
     - 0.149 degree
     - at most 1 degree (neighbour)
   * - Total power from VIN, locked at 77.1 GHz
     - 126.3 mW
     - 104.2 mW
     - 113.8 mW
     - 144.5 mW
     - at most 170 mW at tt (lock)
   * - Highest npn13G2 collector-emitter voltage, free-running and locked
     - 1.473 V
     - 1.449 V
     - 1.451 V
     - 1.490 V
     - at most 1.6 V (lock)
   * - Highest sg13_lv terminal voltage, free-running and locked
     - 1.169 V
     - 0.291 V
     - 1.052 V
     - 1.179 V
     - at most 1.2 V (lock)
   * - Start-up to 0.2 V peak, worst code
     - 0.35 ns
     - 1.56 ns
     - 0.63 ns
     - 0.26 ns
     - at most 3 ns (freerun)
   * - Time from the input to a phase within 5 degrees of its final value, 77.1 GHz
     - 0.31 ns
     - 0.12 ns
     - 0.23 ns
     - 0.27 ns
     - none (function)

Every one of the 8 mismatch samples of the function bench at tt locks at
77.1 GHz, with the 51.4 GHz component at most -49.4 dBc and the sg13_lv
terminals at most 1.170 V. Sample 8 reaches 1.620 V collector-emitter at
the pair's Q3, over the 1.6 V rating, because the single replica QP puts its
VB_PAIR high (``doc/failures/bias-replica-mismatch.rst``), and that row is
open. At tt the lock range at 0 dBm runs from 74.30 to 83.98 GHz (model
bench), and at the other corners it is at least 3 GHz (75.5 to 78.5 GHz,
``make bands``). The regulator's phase margin is at least 63.1 degrees at
every corner and load from 1 to 60 mA (ldo_pm). During the VIN ramp VCORE
is within 2% of its final value 0.03 us or less after VIN reaches 3.0 V
(ldo_startup), with collector-emitter peaks of at most 1.483 V. The phase
noise added above 20log10(3) at 1 MHz offset is estimated at 8e-6 dB or
less from .noise of the pair and buffer (pn), against an input of
-103 dBc/Hz, the 32 GHz core PLL of the reference design's Section VI.

At slow_hot code 0 runs free at 76.24 GHz and swings 0.48 V, the least of
the corners, which gives the weakest injection of the corners (1.40 mA) the
widest lock, so -6 dBm at 77.0 GHz holds there
(``doc/failures/osc-tail-weak-lock.rst``).

The output spectrum below is the function bench's run at tt, locked at
77.1 GHz with 0 dBm, over its 4 ns lock window (``doc/plots.py`` from the
sign-off run of ``.ci/run`` in a clean clone of commit 22518e8). The output
power at the three lock points of every corner follows it, from the lock
bench of the same run.

.. image:: spectrum.png
   :width: 60%

.. image:: output_power.png
   :width: 60%

4. Band code
============

The code of each corner is found with 0 dBm applied (``make bands``), by
trying the codes in order of their free-running frequency's distance from
77 GHz at 76.0 and 78.0 GHz, and is committed in ``benches/band_codes.txt``.
The chosen code is then run with -6 dBm at 77.0 GHz.
The table below gives the free-running frequency of each code from the last
search (extracted core, input undriven), with the code chosen.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Code
     - tt
     - slow_hot
     - slow_cold
     - fast_cold
   * - 0
     - 80.05 GHz
     - 76.24 GHz (chosen)
     - 78.43 GHz
     - 83.85 GHz
   * - 1
     - 78.01 GHz (chosen)
     - 74.64 GHz
     - 76.51 GHz (chosen)
     - 81.60 GHz
   * - 2
     - 75.84 GHz
     - 72.91 GHz
     - 74.52 GHz
     - 79.21 GHz
   * - 3
     - 74.48 GHz
     - 71.85 GHz
     - 73.39 GHz
     - 77.77 GHz (chosen)

BAND1 carries the high bit. The chosen code of every corner also locks at
75.5 and 78.5 GHz with 0 dBm, and at 77.0 GHz with -6 dBm
(``doc/records/bands.txt``). The same search finds such a code at each of
six crossed corners, which cross process, passives, temperature and supply
beyond the four of the sign-off (``make crossed``,
``doc/records/crossed.txt``).

The code can be changed while the macro runs, as a search on the chip
does. Both switches take their channel bias from one 0.1 V node with 1 pF
on it. Changed from code 1 to 3 and back at tt, locked at 77.0 GHz with
0 dBm and the BAND pins driven from 1.2 V through 1 kohm with 100 ps
edges, the macro locks again at -4.71 dBm and its sg13_lv terminals stay
at 1.171 V or less (row lv_voltage_band_change, ``signoff sim`` of the
band_change bench at tt, extracted core).

In a chip the corner is not known, so the code is chosen with the LO
applied, as the band search does. The code to keep is the first that stays
locked at both 76.0 and 78.0 GHz, trying the codes in order of their
free-running frequency's distance from 77 GHz, which at tt is code 1, then
2, 0 and 3. Lock can be judged at chip level from the output phase against
the LO, as the benches do. The output power also tells a usable code from
one that holds the band only by swamping the oscillator, whose output falls
far under the -10 dBm of the drive row. The benches refuse such a run as
unlocked, because the tank's own amplitude in the window falls under half
its free-running amplitude.

5. Start-up and turn-on
=======================

When VIN ramps from 0 in 10 us, VCORE settles within 2% of its final value
as VIN passes 3.0 V, with the bias and reference either present from the
start or switched on 20 us late (ldo_startup). The oscillator then starts
from a 1 mV kick to 0.2 V within 0.35 ns at tt and 1.56 ns at slow_hot, its
slowest corner, where code 3 swings least (freerun, worst code). The pair
draws the same DC current with and without the input, so VCORE moves by
less than 5 mV when the input arrives. The output phase is within 5 degrees
of its final value 0.31 ns after the input arrives at tt (function bench,
77.1 GHz, 0 dBm), and at most that at every corner. The benches judge lock over 4 ns
from 5 ns after the input arrives, and every driven run prints how far
VCORE moves in that window (``vcore_move_mv``).

6. Regulator
============

The regulator is a two-stage Miller-compensated amplifier with an sg13_hv
PMOS pass device, referenced to VREF and loaded by the core's 24 mA with
390 pF of cap_cmim on VCORE (``doc/ldo.rst``). Its loop is broken at the top
of the feedback divider in the ldo_pm deck. The table below gives the lowest
phase margin over loads of 1, 10, 30 and 60 mA at every corner, from the
sign-off run.

==========  ================
Corner      Phase margin
==========  ================
tt          63.5 degrees
slow_hot    63.6 degrees
slow_cold   65.8 degrees
fast_cold   63.1 degrees
==========  ================

The loop gain below is the ldo_pm deck at tt at each load, from the same
sign-off run as the spectrum of Section 3. It crosses 0 dB at 1.7 MHz with
63.5 degrees of margin at 1 mA, and at 1.9 MHz with 96.2 degrees at 60 mA. A 20 mV ripple at 100 MHz on VIN
reaches VCORE as the ripple given by the neighbour bench and moves the
locked output phase by 0.055 degree at tt (Section 3).

.. image:: loop_gain.png
   :width: 60%

7. Layout
=========

The core is drawn as one cell by ``layout/ilft_core.tcl``, its two halves
mirrored about the vertical axis (``doc/layout.rst``). It is 118.68 by
164.45 um (19,517 um2) with 505 fF of extracted wiring capacitance, passes
DRC with the kit's KLayout deck and matches its schematic in netgen
(``signoff run signoff/ilft_core.toml``). The bias generator and the
regulator are not drawn.

.. image:: ilft_core.png
   :width: 50%

8. Model
========

``model/ilft.sv`` is a phase-domain model of the macro in SystemVerilog,
run in Icarus Verilog with a fixed step. It follows Adler's equation as in
Section V-A, equation (16), of the reference design. With theta the output
phase less three times the LO phase,

::

    f_free = f_free[code] + push (VCORE - vcore0)
    f_c    = f_free + shift_ref (i3(P) / i3(0 dBm))^2
    h      = kappa i3(P) / amp[code]
    d theta / dt = 2 pi (f_c - 3 f_LO) - 2 pi h sin(theta)

The model bench measures its parameters at the corner from block runs: the
macro free-running at every code (frequency and tank amplitude), the drawn
core with VCORE held 50 mV either side of 1.5 V (pushing), the pair on its
bias generator into tank taps held at their bias (third-harmonic current
against input power, ``benches/injection.sp``), and two runs of the macro at
0 dBm outside the lock range, 3 GHz either side of the free-running
frequency and moved 2 GHz further out where one locks. Those two runs slip
against the input, and Adler's equation turns their beats into the centre
and half-width at 0 dBm, which set shift_ref and kappa. At 0 dBm the
injection strength and the amplitude cancel in the half-width, so the
compared edges rest on the two pulled runs. The quadratic centre shift is
a fit, in neither Adler's equation nor the reference design. The table
below gives the parameters at tt, code 1, from the model bench of the
clean-clone run of 22518e8. The params bench at slow_hot of
``make records`` was not run on the tap core.

============================  ====================================
Parameter                     tt, code 1
============================  ====================================
f_free, codes 0 to 3 (GHz)    80.05, 78.01, 75.84, 74.48
amp, codes 0 to 3 (V)         0.631, 0.580, 0.533, 0.508
push                          -369 MHz/V
i3 at -12, -6, 0, +3 dBm      0.77, 2.59, 4.19, 4.66 mA
Pulled runs, beat             +2.86 GHz at 73.01 GHz,
                              -6.48 GHz at 85.01 GHz
shift_ref                     -0.41 GHz
kappa (h at 0 dBm)            0.498 GHz V/mA (3.59 GHz)
Model lock range, 0 dBm       74.01 to 81.20 GHz
Model lock range, -6 dBm      75.63 to 80.08 GHz
============================  ====================================

At 0 dBm the model puts the lock edges at 74.01 and 81.20 GHz, against
74.30 and 83.98 GHz found on the extracted transistors to 0.1 GHz by the
same bench. The difference of 2.78 GHz misses the specification's 0.3 GHz
(model_agreement, open). The tap core's lock is lopsided about its
free-running frequency, 3.7 GHz below and 6.0 GHz above, which one centre
and one half-width cannot follow. On the emitter-injected core the miss was
0.58 GHz (``doc/failures/model-agreement.rst``). With -6 dBm the model holds
77.0 GHz at tt, as the weak bench does.

The sweeps of ``make records`` run the model from these parameters, and at
the worst corner from the params bench, with one transistor point beside
each curve. The records and the plot below were made on the emitter-injected
core, before the taps, and were not run again. The lock range against input power follows, with its record in
``doc/records/sensitivity.txt``. The lock time against detuning and the
output phase against supply ripple from 1 to 500 MHz are recorded in
``doc/records/locktime.txt`` and ``doc/records/ripple.txt``.

.. image:: sensitivity.png
   :width: 60%

The table below sums up the three records. Every model figure is the
model's, with the parameters of the emitter-injected core at tt, and the
transistor figure beside it comes from that extracted core at tt.

==================================  ============================  ==========================
Record                              Model, tt                     Transistors, tt
==================================  ============================  ==========================
Lock range at -12, -6, 0, +3 dBm    0.07, 1.32, 2.75, 3.07 GHz    3.77 GHz at 0 dBm (model
                                                                  bench)
Lock time, 0 to 0.9 of h, 0 dBm     0.35 to 0.56 ns               0.54 ns at 77.1 GHz
                                                                  (function)
Output phase, 0.47 mV on VCORE,     0.002 degree at every         0.29 degree at 100 MHz
1 to 500 MHz                        frequency                     (neighbour, 20 mV on VIN)
==================================  ============================  ==========================

The model saw the supply only through the oscillator's pushing of
87 MHz/V (emitter-injected core), and its lock bandwidth of more than 1 GHz passes every ripple
frequency up to 500 MHz unchanged. The transistors move the phase 160 times
more, so most of the ripple reaches the output by other paths, such as the
bias currents and the pair's injection, which the model does not carry.

9. Changes from the reference design
====================================

The reference design runs from 2.5 V in a 0.18 um SiGe process and is
centred at 96 GHz. The table below lists what changed here and why.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Change
     - Reason
   * - Local 1.5 V rail from an on-macro regulator
     - The npn13G2 model rating vce_max is 1.6 V. The Colpitts bases sit at
       0.90 VCORE (1.35 V) and their emitters near 0.45 V.
   * - Pair AC-coupled into the emitters, on its own tail source
     - Stacked on the emitters as in the reference, the pair kept under
       0.2 V collector-emitter at its trough, its drive-dependent current
       moved the locked centre through Q1, and the regulator took 280 ns to
       recover from its step when the input arrived
       (``doc/design_review.rst``, R5 and R6).
   * - Pair injected at taps on the tank lines, neutralised
     - At the emitters only 0.13 to 0.21 of the pair's current reached the
       tank, because Q1's 1/gm and C2 shunt it, and slow_hot had no usable
       band code. The taps pass 0.37 and load the tank with 0.13 of the
       pair's admittance, which cross-coupled 6 fF capacitors mostly cancel
       (``doc/corner_budget.rst``, Section 2).
   * - Pair chokes on a shared 15 ohm return
     - The pair's third harmonic needs its collectors resonant near the
       input frequency, which swings them hard. The shared return lowers
       them 0.2 V and damps their common mode, which the differential
       current never sees (``doc/failures/pair-collector-resonance.rst``).
   * - Colpitts tail from a constant feed
     - The lock range falls as the swing rises. A tail that followed
       absolute temperature held slow_hot's swing as high as tt's, where
       the pair injects least, and -6 dBm did not lock there. The constant
       feed takes slow_hot to about 0.47 V and still starts every code
       (``doc/failures/osc-tail-weak-lock.rst``).
   * - Tank centre tap fed through 300 ohm with no capacitor
     - Damps the common-mode tank, which otherwise won over the
       differential mode (``doc/failures/osc-common-mode.rst``).
   * - 2-bit switched capacitor bank, not in the reference
     - SG13G2's higher fmax leaves room for switch loss. The bank re-centres
       the free-running frequency over process and temperature, where the
       reference design used no varactors.
   * - Ground-shielded lines as lumped models outside the drawn core
     - Q of 15 for tank, collector, choke and load lines and 12 for
       degeneration lines at 77 GHz, with 0.28 fF/pH of shunt capacitance.
   * - Buffer emitter network resonant at 26 GHz
     - Places a notch at the input frequency, which the pair's fundamental
       current reaches through Q1 as a common-base stage.
   * - Cascode buffer from 1.5 V
     - The cascode devices are Nx=8 so that their lower base-emitter
       voltage leaves the common-emitter stage 0.3 V at its trough.
   * - Centred at 77 GHz
     - The automotive radar band, against 96 GHz for imaging in the
       reference.

10. Verification
================

Every row of the specification has a bench in ``signoff/ilft.toml``, and
``signoff run`` judges all of them at the four corners, with the drawn core's
extracted netlist in place of its schematic. ``signoff/ilft_core.toml``
judges the drawn core alone: DRC, LVS, capacitance extraction and start-up
of every band code. The measurement code under ``measure/``, the model and
the macro symbol have their own tests (``make test``). Three faults are
planted, each a patch applied to a copy of the project, and each must fail
its check:

=====================================  =========================================  ===============
Patch                                  Slip                                       Caught by
=====================================  =========================================  ===============
``tests/faults/osc_starved.patch``     the tail feed MPO with 3 units for 38      osc_startup_tt
``tests/faults/pair_starved.patch``    RP1, the feed of the pair's replica QP,    injection_tt
                                       with 5 units for 50
``tests/faults/bank_gate_crossed``     the bit 1 gate line drawn over bit 0's     LVS of the
``.patch``                                                                        drawn core
=====================================  =========================================  ===============

Under pair_starved the pair's tail falls from 13.2 to about 2.9 mA at tt,
and the weak bench prints the pair's third-harmonic current at -6 dBm, the
model's injection strength. In the clean-clone run at 22518e8 it fell from
2.59 to 0.52 mA at tt, under the 1.5 mA of the project's row injection_tt,
and the weak run at tt did not lock (877 degrees in the window). The fault
is aimed at the injection row, which the model reads. The macro contains no
logic, so it has no logic fault. ``signoff/pending`` lists every open item
with its figure.
