.. ---------------------------------------------------------------------------
.. pair-choke-resonance.rst   pair choke resonated far below 77 GHz
.. ---------------------------------------------------------------------------

Pair choke resonated far below 77 GHz
=====================================

Symptom
-------

With 200 pH choke lines on the pair's collectors, code 0 at slow_hot locked
over only about 1 GHz with 0 dBm, against 6 GHz for the same core with
120 pH chokes at tt (exploratory runs, schematic, not kept).

Cause
-----

The lumped line model puts 0.14 fF/pH of shunt capacitance at each end, so
a 200 pH choke adds 28 fF to the collector node, and with the pair's own
25 fF the node resonated near 49 GHz. At 77 GHz the node was capacitive,
about 40 ohm to ground, and took a large share of the third harmonic that
should have gone through the coupling capacitor into the emitter.

Fix
---

The choke is 107 pH, which with its own end capacitance and the pair's
collector resonates near 77 GHz, so the node is high impedance there and
the third harmonic goes to the emitter.
