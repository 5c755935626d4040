.. ---------------------------------------------------------------------------
.. corner_budget.rst   band plan against the corners
.. ---------------------------------------------------------------------------

======================
Corner and lock budget
======================

1. Band plan
============

A corner is covered when one band code locks at 76.0 and 78.0 GHz with
0 dBm, gives at least -10 dBm there, and locks at 77.0 GHz with -6 dBm. With
the four codes a step s apart and a half-width h at 0 dBm, a driven centre
within h - 1 GHz of 77 GHz covers the band, and within h - 1.5 GHz covers it
with 0.5 GHz of margin at each edge. The steps must therefore stay under
2 (h - 1) GHz, and the four codes together must reach across the spread of
the corners.

Adler's equation gives the half-width as I_inj / (4 pi C V), for an injected
tank current I_inj, a differential tank capacitance C and a differential
tank amplitude V. The tank's Q drops out, so a lossier tank widens the lock
only through the lower amplitude it settles to. The amplitude in turn
follows the loop gain, which is two to three times larger at fast_cold
than at slow_hot for one bias current.

2. Free-running frequency and amplitude
=======================================

The table below gives the free-running frequency and the differential tank
amplitude of each code. It comes from the freerun bench (whole macro with
the extracted core, 56 pH tank lines, input undriven, a 1 mV kick), run one
corner at a time with ``signoff sim``.

==========  ===================  ===================  ===================  ===================
Code        tt                   slow_hot             slow_cold            fast_cold
==========  ===================  ===================  ===================  ===================
0           79.02 GHz, 0.68 V    74.33 GHz, 0.56 V    77.59 GHz, 0.44 V    83.10 GHz, 0.73 V
1           77.10 GHz, 0.62 V    72.67 GHz, 0.50 V    75.50 GHz, 0.38 V    81.20 GHz, 0.65 V
2           75.19 GHz, 0.56 V    71.08 GHz, 0.43 V    73.57 GHz, 0.33 V    79.21 GHz, 0.58 V
3           73.61 GHz, 0.51 V    69.81 GHz, 0.34 V    72.06 GHz, 0.28 V    77.57 GHz, 0.53 V
Start-up    0.35 ns              1.34 ns              0.85 ns              0.23 ns
==========  ===================  ===================  ===================  ===================

Code 0 spans 11.8% from slow_hot to fast_cold. The bank spans 6.8% at tt,
6.1% at slow_hot, 7.1% at slow_cold and 6.7% at fast_cold, in steps of
1.3 to 2.1 GHz. Code 3 at fast_cold still sits 4.4% above code 0 at
slow_hot, so the lock ranges at those two corners must reach across the
band from opposite sides.

The drawn core adds about 5.8% of tank capacitance against the schematic's
estimated wire loads, most of it the 10.6 fF of the base bus at BP and BN
(``doc/layout.rst``), so the tank lines are 56 pH where the schematic with
estimated loads used 60 pH. The same bench on the schematic with 60 pH
lines gave 79.49, 77.42, 75.20 and 73.44 GHz at tt.

3. Injection
============

The pair bench gives the third-harmonic current that each side of the pair
injects into an oscillator emitter held at 0.45 V, with the tail bias from a
replica at 1 mA as in the bias generator. The pair's DC current stays at
6.2 to 6.6 mA a side at every drive, because the pair runs from a tail
source.

==========  ==========  ==========  ==========
Corner      0 dBm       -3 dBm      -6 dBm
==========  ==========  ==========  ==========
tt          4.01 mA     3.20 mA     1.92 mA
slow_hot    2.64 mA     1.79 mA     0.80 mA
fast_cold   4.06 mA     3.32 mA     1.84 mA
==========  ==========  ==========  ==========

The current pulses reach about 29 mA in each Nx=4 device, above the model's
fitted 3 mA per emitter, so these currents are extrapolated. The pair with
Nx=6 or 8 and its choke retuned gave less I3 at every corner in exploratory
runs, which were not kept.

4. Result
=========

RESULT_PLACEHOLDER
