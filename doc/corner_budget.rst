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
amplitude of each code. It comes from the freerun bench of the sign-off run
(whole macro with the extracted core, 57 pH tank lines, input undriven, a
1 mV kick).

.. list-table::
   :header-rows: 1
   :widths: 12 22 22 22 22

   * - Code
     - tt
     - slow_hot
     - slow_cold
     - fast_cold
   * - 0
     - 78.73 GHz, 0.71 V
     - 74.05 GHz, 0.58 V
     - 77.27 GHz, 0.45 V
     - 82.79 GHz, 0.76 V
   * - 1
     - 76.81 GHz, 0.64 V
     - 72.40 GHz, 0.51 V
     - 75.19 GHz, 0.39 V
     - 80.93 GHz, 0.67 V
   * - 2
     - 74.52 GHz, 0.56 V
     - 70.52 GHz, 0.42 V
     - 72.92 GHz, 0.32 V
     - 78.55 GHz, 0.59 V
   * - 3
     - 72.99 GHz, 0.51 V
     - 69.30 GHz, 0.32 V
     - 71.48 GHz, 0.26 V
     - 76.94 GHz, 0.53 V
   * - Start-up
     - 0.39 ns
     - 1.87 ns
     - 1.11 ns
     - 0.25 ns

Code 0 spans 11.8% from slow_hot to fast_cold, and the bank spans 6.4%
(slow_hot) to 7.5% (slow_cold), in steps of 1.2 to 2.4 GHz. Code 3 at fast_cold
still sits 3.9% above code 0 at slow_hot, so the lock ranges at those two
corners must reach across the band from opposite sides.

The drawn core with one multi-emitter cell a device carries less tank
capacitance than the schematic's estimated wire loads, so the tank lines
are 57 pH. Bit 1 of the bank is 27 fF, which brings code 3 at fast_cold to
76.9 GHz.

3. Injection
============

The pair bench (``signoff sim signoff/ilft.toml pair``, one corner a run,
the pair's schematic with its estimated wire loads, before the bias
mirrors were narrowed) gives the third-harmonic current that each side of
the pair injects into an oscillator emitter held at 0.45 V, with the tail bias from a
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

The band search (``make bands``, record in ``doc/records/bands.txt``) tries
the codes in order of their free-running frequency's distance from 77 GHz,
with 0 dBm applied. The table below gives the code chosen at each corner,
the lowest output at 76.0 and 78.0 GHz, and whether the code also holds
75.5 and 78.5 GHz.

==========  ======  ==================  ===================  ========================================
Corner      Code    Lowest output       75.5 and 78.5 GHz    Note
==========  ======  ==================  ===================  ========================================
tt          1       -6.29 dBm           locked
slow_hot    0       none                not run              locks at 76.0 GHz, not at 78.0 GHz
slow_cold   0       -8.89 dBm           locked
fast_cold   3       -7.77 dBm           locked
==========  ======  ==================  ===================  ========================================

Three corners are covered with 0.5 GHz of margin at each band edge, so the
lock range at 0 dBm is at least 3 GHz wide there. At slow_hot the highest
code runs free at 74.04 GHz, 3 GHz below the band's centre, and codes 1 to
3 lock at 76.0 and 78.0 GHz only by swamping the oscillator, with -18.4 to
-21.2 dBm out. That corner needs about 2 GHz more at code 0 without moving
fast_cold, and stays open (``signoff/pending``).
