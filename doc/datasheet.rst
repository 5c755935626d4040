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

The core runs from a local 1.5 V rail (VCORE), made by an on-macro
regulator from the 3.0 to 3.6 V input, because the npn13G2 collector-emitter
rating is 1.6 V. A 2-bit bank of cap_cmim units switched across the tank
re-centres the free-running frequency at each corner, with the code held on
two static pins. A bias generator derives every core bias from a 10 uA input
current and the chip's 1.2 V reference.

2. Pins
=======

The macro has the following pins.

=========  =========  ======================================================
Pin        Type       Description
=========  =========  ======================================================
VIN        supply     3.0 to 3.6 V, 3.3 V nominal
VSS        ground
VREF       input      1.2 V from the chip's bandgap, drives MOS gates only
IBIAS      input      10 uA sourced into the macro
INP, INN   input      25.33 to 26.00 GHz, 100 ohm differential source,
                      -6 to 0 dBm available, DC-blocked inside
BAND1,     input      static band code, 0 V or the logic level (at most
BAND0                 1.2 V)
OUTP,      output     76 to 78 GHz into 100 ohm differential, DC-blocked
OUTN                  inside
=========  =========  ======================================================

3. Characteristics
==================

DATASHEET_RESULTS

4. Band code
============

BAND_TABLE

5. Changes from the reference design
====================================

The reference design runs from 2.5 V in a 0.18 um SiGe process. The table
below lists what changed here and why.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Change
     - Reason
   * - Local 1.5 V rail from an on-macro regulator
     - The npn13G2 model rating vce_max is 1.6 V. The stack is built down
       from VCORE: the Colpitts bases sit at 0.90 VCORE (1.35 V), their
       emitters near 0.45 V, and the pair's collectors on those emitters.
   * - Pair bias near 0.89 V from an Nx=1 replica at the pair's current
       density, not 0.82 V
     - In SG13G2 the pair's class-C and class-A third-harmonic terms cancel
       near 0.70 V at 0 dBm. At 0.89 V the pair gives 2.2 mA of third
       harmonic a side at 0 dBm and about half that at -6 dBm
       (``doc/failures/pair-bias-null.rst``).
   * - Tank centre tap fed through 300 ohm with no capacitor
     - Damps the common-mode tank, which otherwise won over the
       differential mode (``doc/failures/osc-common-mode.rst``).
   * - 2.4 kohm across the tank
     - Lowers the loaded Q to widen the lock range.
   * - 2-bit switched capacitor bank, not in the reference
     - Re-centres the free-running frequency over process and temperature;
       the reference design used no varactors.
   * - Ground-shielded lines as lumped models outside the drawn core
     - Q of 15 for tank, collector and load lines and 12 for degeneration
       lines at 77 GHz, with 0.28 fF/pH of shunt capacitance.
   * - Buffer emitter network resonant at 26 GHz
     - Places a notch at the input frequency, which the pair's fundamental
       current reaches through Q1 as a common-base stage.
   * - Cascode buffer from 1.5 V
     - The cascode devices are Nx=8 so that their lower base-emitter
       voltage leaves the common-emitter stage 0.3 V at its trough.

6. Behaviour at turn-on
=======================

When the input arrives, the driven pair draws about 3 mA more from VCORE
than the idle core. The regulator's loop crosses over near 2 MHz, so VCORE
falls by about 85 mV over 14 ns and recovers over some 50 ns (neighbour
bench runs, typical, schematic). The locked phase follows VCORE during the
recovery. The benches therefore judge lock from 12 to 16 ns after the input
arrives.

7. Verification
===============

VERIFICATION
