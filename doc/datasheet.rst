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

The characteristics below come from ``signoff run signoff/ilft.toml`` on
the schematic, with estimated wire loads and lumped lines, and with the band
code of ``benches/band_codes.txt``. No layout is drawn yet, so no figure comes
from an extracted layout. Each figure names its bench. Typical is tt (3.3 V,
27 C); slow_cold is ss with wcs passives and HBTs at 3.0 V and -40 C.

.. list-table::
   :header-rows: 1
   :widths: 40 18 18 24

   * - Parameter
     - tt
     - slow_cold
     - Limit (bench)
   * - Locked at 76.0, 77.1 and 78.0 GHz, 0 dBm
     - yes
     - yes
     - locked (lock)
   * - Output power, lowest of the three
     - -5.45 dBm
     - -9.09 dBm
     - at least -10 dBm (lock)
   * - 25.7 GHz component, worst of the three
     - -52.7 dBc
     - -50.0 dBc
     - at most -20 dBc (lock)
   * - 51.4 GHz component, worst of the three
     - -106.0 dBc
     - -112.7 dBc
     - at most -20 dBc (lock)
   * - 51.4 GHz component at 77.1 GHz, 8 mismatch samples
     - -48.9 dBc
     - not run
     - at most -20 dBc (function)
   * - Locked with -6 dBm at 77.0 GHz, output
     - -5.40 dBm
     - -7.46 dBm
     - at least -13 dBm (weak)
   * - Output phase for 20 mV at 100 MHz on VIN
     - 0.82 degree
     - 0.76 degree
     - at most 1 degree (neighbour)
   * - Total power from VIN, locked at 77.1 GHz
     - 92.5 mW
     - 76.2 mW
     - at most 170 mW at tt (lock)
   * - Highest npn13G2 collector-emitter voltage, locked
     - 1.45 V
     - 1.35 V
     - at most 1.6 V (lock)
   * - Highest sg13_lv terminal voltage, locked
     - 1.13 V
     - 0.25 V
     - at most 1.2 V (lock)
   * - Start-up to 0.2 V peak, worst code
     - 0.49 ns
     - code 3 never
     - at most 3 ns (freerun)
   * - Lock range, 0 dBm
     - 74.80 to 78.27 GHz
     - not run
     - at least 5 GHz, stretch (model)

The regulator's phase margin is at least 72.6 degrees at every corner and
load from 1 to 60 mA (ldo_pm). During the VIN ramp VCORE peaks at 1.526 V
at tt and is within 2% of its final value before VIN reaches 3.0 V
(ldo_startup). The phase noise added above 20log10(3) at 1 MHz offset is
estimated at 4e-6 dB from .noise of the pair and buffer (pn), against an input
of -103 dBc/Hz, the 32 GHz core PLL of the reference design's Section VI.

At slow_hot the oscillator does not start at any code, and at fast_cold code
3 still locks at 76.0 GHz but not at 78.0 GHz. Those corners are open
(``signoff/pending``).

4. Band code
============

The code of each corner is found with 0 dBm applied, by trying every code at
76.0 and 78.0 GHz (``make bands``), and is committed in
``benches/band_codes.txt``. The table below gives the result of the last
search with the free-running frequency and tank amplitude of each code
(freerun bench, input undriven).

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Code
     - tt
     - slow_cold
     - fast_cold
   * - 0
     - 78.88 GHz, 0.42 V
     - 77.43 GHz, 0.34 V (chosen)
     - 83.32 GHz, 0.59 V
   * - 1
     - 77.05 GHz, 0.38 V (chosen)
     - 75.69 GHz, 0.28 V
     - 81.63 GHz, 0.54 V
   * - 2
     - 75.25 GHz, 0.34 V
     - 73.96 GHz, 0.22 V
     - 79.85 GHz, 0.49 V
   * - 3
     - 73.78 GHz, 0.31 V
     - no start, 0.11 V
     - 78.31 GHz, 0.45 V

BAND1 carries the high bit. The locked centre sits about 0.5 GHz below the
undriven frequency at tt, because the pair's driven current adds to Q1's
diffusion capacitance.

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
moves by less than 5 mV when the input arrives, and the locked phase
settles within about 1 ns of the input. The benches judge lock over 4 ns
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
