.. ---------------------------------------------------------------------------
.. pair-fundamental-quench.rst   strong injection quenched the oscillator
.. ---------------------------------------------------------------------------

Strong injection quenched the oscillator
========================================

Symptom
-------

With the pair's tail raised to 18 mA, code 0 at slow_hot "locked" from 71.5
to 77 GHz, but the tank swing fell from 0.55 V free-running to 0.1 to 0.25 V
and the output to -16 to -23 dBm, far under the drive row's -10 dBm
(exploratory runs, schematic, not kept).

Cause
-----

Each side of the pair carries a fundamental current about three times its
third harmonic. A quarter to a half of it reaches the Colpitts emitter
through the coupling capacitor, and 10 mA at 25.7 GHz on the emitter swings
Q1's base-emitter junction hard enough to compress its gain at 77 GHz. The
oscillation then dies, and the output is only the tripled input that passes
through the core. A series trap for 25.7 GHz at the pair collector removed
the quench but also shunted the third harmonic, and the lock range fell
to under 1 GHz.

Fix
---

The pair's tail stays at 14 mA, where its I3 is 4.0 mA a side at 0 dBm
(pair bench, tt) and no corner quenched. The fundamental at the emitter is
set by the choke and the coupling capacitor, and the output's 25.7 GHz
component is checked by the purity row at every corner.
