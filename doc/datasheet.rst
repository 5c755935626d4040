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
current is injected at the emitters of a common-collector differential
Colpitts oscillator, Q1 and Q2. The oscillator locks to three times the
input and drives 100 ohm differential through a cascode buffer. The
topology follows Section V-A of "W-Band Silicon-Based Frequency Synthesizers
Using Injection-Locked and Harmonic Triplers" (Wang, Chen and Heydari).

The pair runs from its own 14 mA tail source, with its collectors fed from
VCORE through choke lines and coupled to the oscillator's emitters through
0.3 pF, so its DC current does not change with input power and does not
flow through Q1 and Q2. The oscillator's tail current follows absolute
temperature, from about 8.7 mA at -40 C to 13.7 mA at 125 C, which keeps
its swing, and with it the lock range, nearly the same at every corner.

The core runs from a local 1.5 V rail (VCORE), made by an on-macro
regulator from the 3.0 to 3.6 V input, because the npn13G2 collector-emitter
rating is 1.6 V. A 2-bit bank of cap_cmim units switched across the tank
re-centres the free-running frequency at each corner, with the code held on
two static pins. A bias generator derives every core bias from a 10 uA input
current and the chip's 1.2 V reference.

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
signoff/ilft.toml``), in which the core is its extracted layout and the bias
generator and regulator are their schematics, with lumped lines and the band
code of ``benches/band_codes.txt``. Each figure names its bench. Typical is
tt (3.3 V, 27 C). slow_hot is ss with wcs passives and HBTs at 3.0 V and
125 C, slow_cold the same at -40 C, and fast_cold ff with bcs passives and
HBTs at 3.6 V and -40 C.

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
     - no, code 0 misses 77.1 and 78.0 GHz
     - yes (code 0)
     - yes (code 3)
     - locked (lock)
   * - Output power, lowest of the three
     - -6.30 dBm
     - not measured
     - -8.90 dBm
     - -7.77 dBm
     - at least -10 dBm (lock)
   * - 25.7 GHz component, worst of the three
     - -52.4 dBc
     - not measured
     - -47.1 dBc
     - -48.2 dBc
     - at most -20 dBc (lock)
   * - 51.4 GHz component, worst of the three
     - -71.9 dBc
     - not measured
     - -77.5 dBc
     - -72.4 dBc
     - at most -20 dBc (lock)
   * - Locked with -6 dBm at 77.0 GHz, output
     - -5.83 dBm
     - not locked
     - -9.65 dBm
     - -7.49 dBm
     - at least -13 dBm (weak)
   * - Output phase for 20 mV at 100 MHz on VIN
     - 0.29 degree
     - not locked
     - 0.11 degree
     - 0.35 degree
     - at most 1 degree (neighbour)
   * - Total power from VIN, locked at 77.1 GHz
     - 133.2 mW
     - 116.9 mW
     - 110.5 mW
     - 145.9 mW
     - at most 170 mW at tt (lock)
   * - Highest npn13G2 collector-emitter voltage, free-running and locked
     - 1.476 V
     - 1.462 V
     - 1.510 V
     - 1.552 V
     - at most 1.6 V (lock)
   * - Highest sg13_lv terminal voltage, free-running and locked
     - 1.168 V
     - 0.245 V
     - 0.217 V
     - 1.170 V
     - at most 1.2 V (lock)
   * - Start-up to 0.2 V peak, worst code
     - 0.39 ns
     - 1.87 ns
     - 1.11 ns
     - 0.25 ns
     - at most 3 ns (freerun)
   * - Time from the input to a phase settled within 10 degrees, 77.1 GHz
     - 0.54 ns
     - not locked
     - 0.16 ns
     - 0.66 ns
     - none (function)

Of the 8 mismatch samples of the function bench at tt, 7 lock at
77.1 GHz with the 51.4 GHz component at most -54.4 dBc, and sample 4 does
not lock (its phase moved 2146 degrees in the window). Its tail replica
QPT, a single npn13G2 whose emitter area the kit varies by 10% sigma, puts
VB_TAIL 17.6 mV high, so the tank swings 0.89 V against 0.64 V
(``doc/failures/bias-replica-mismatch.rst``). At slow_hot, where the
nominal run does not lock at 77.1 GHz, one sample of 8 locks
(``make mismatch``, ``doc/records/mismatch.txt``). At tt the lock range at
0 dBm runs from 75.48 to 79.25 GHz (model bench), and at slow_cold and
fast_cold it is at least 3 GHz (75.5 to 78.5 GHz, ``make bands``). The regulator's phase margin is at least
63.1 degrees at every corner and load from 1 to 60 mA (ldo_pm). During
the VIN ramp VCORE is within 2% of its final value before VIN reaches
3.0 V (ldo_startup). The phase noise added above 20log10(3) at 1 MHz
offset is estimated at 8e-6 dB or less from .noise of the pair and buffer (pn),
against an input of -103 dBc/Hz, the 32 GHz core PLL of the reference
design's Section VI.

At slow_hot no band code is usable. Code 0 runs free at 74.04 GHz there,
locks at 76.0 GHz but not at 77.1 or 78.0 GHz with 0 dBm, and does not
lock at 77.0 GHz with -6 dBm. That corner is open (``signoff/pending``).

4. Band code
============

The code of each corner is found with 0 dBm applied (``make bands``), by
trying the codes in order of their free-running frequency's distance from
77 GHz at 76.0 and 78.0 GHz, and is committed in ``benches/band_codes.txt``.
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
     - 78.72 GHz
     - 74.04 GHz (fallback)
     - 77.27 GHz (chosen)
     - 82.78 GHz
   * - 1
     - 76.81 GHz (chosen)
     - 72.39 GHz
     - 75.19 GHz
     - 80.92 GHz
   * - 2
     - 74.52 GHz
     - 70.52 GHz
     - 72.92 GHz
     - 78.54 GHz
   * - 3
     - 72.99 GHz
     - 69.30 GHz
     - 71.48 GHz
     - 76.94 GHz (chosen)

BAND1 carries the high bit. Each chosen code also locks at 75.5 and
78.5 GHz with 0 dBm (``doc/records/bands.txt``).

5. Changes from the reference design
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
   * - Colpitts tail following absolute temperature
     - The loop gain, and with it the swing, is two to three times larger
       at fast_cold than at slow_hot for one current, and the lock range
       falls as the swing rises
       (``doc/failures/osc-amplitude-lock-range.rst``).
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

6. Behaviour at turn-on
=======================

The pair draws the same DC current with and without the input, so VCORE
moves by less than 5 mV when the input arrives. The output phase settles
within 10 degrees of its final value LOCK_TIME ns after the input arrives at
tt (function bench, 77.1 GHz, 0 dBm), and within at most LOCK_TIME_MAX ns at
every corner where the code locks. The benches judge lock over 4 ns
from 5 ns after the input arrives, and every driven run prints how far VCORE
moves in that window (``vcore_move_mv``). When VIN ramps from 0 in 10 us,
VCORE settles within 2% of its final value as VIN passes 3.0 V
(ldo_startup).

7. Verification
===============

Every row of the specification has a bench in ``signoff/ilft.toml``, and
``signoff run`` judges all of them at the four corners, with the drawn core's
extracted netlist in place of its schematic. ``signoff/ilft_core.toml``
judges the drawn core alone: DRC, LVS, capacitance extraction and start-up
of every band code. The measurement code under ``measure/`` has its own tests
(``make test``). Two faults are planted: ``tests/faults/osc_starved.patch``
(the PTAT copy MPO drawn with 3 units for 32) must stop the oscillator at
every corner, and ``tests/faults/bank_gate_crossed.patch`` (the bit 1 gate
line drawn over bit 0's) must fail LVS. The macro contains no logic, so it
has no logic fault. ``signoff/pending`` lists every open item with its
figure.
