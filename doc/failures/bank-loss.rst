.. ---------------------------------------------------------------------------
.. bank-loss.rst   highest band code did not start
.. ---------------------------------------------------------------------------

Highest band code did not start
===============================

Symptom
-------

With a 1 kohm rppd across the tank and the first bank (6 and 12 fF units), the
band steps were only about 0.8 GHz, and with the larger bank (10 and 20 fF
units) code 3 did not oscillate at all (joint deck, typical, schematic,
ideal bias).

Cause
-----

The tank capacitance is only about 30 fF differential, most of it the
oscillator's own diffusion capacitance, so a useful step needs several
femtofarads switched by an sg13_lv switch with tens of ohms on. Each switched
branch adds loss, and the 1 kohm spoiler left too little loop gain for the
most heavily loaded code.

Fix
---

The spoiler RT was raised to 2.4 kohm and the tail resistor RE lowered to
140 ohm (3 mA a side), and the tank lines were shortened to 65 pH. The
undriven codes then ran at 83.3, 80.1, 76.9 and 74.7 GHz with differential
amplitudes of 0.52 to 0.21 V at typical. Code 3 stays the weakest and is the
first to watch at the slow corners.
