.. ---------------------------------------------------------------------------
.. pair-collector-resonance.rst   pair collector resonant at the input frequency
.. ---------------------------------------------------------------------------

Pair collector resonant at the input frequency
==============================================

Symptom
-------

In the explored tank-injection form (``doc/corner_budget.rst``, Section 5),
with the coupling capacitors on the tank line taps and the 107 pH chokes, the
pair's collector-emitter voltage reached 1.78 V at fast_cold, code 3, with
0 dBm at 78.5 GHz. Its collectors swung from 0.73 to 2.30 V, with 0.59 V of
25.7 GHz on each.

Cause
-----

At 25.7 GHz the coupling branch (0.3 pF, -j21 ohm, in series with the tap's
+j4 ohm) is capacitive, and the 107 pH choke (+j17 ohm) resonates with it,
so the pair's fundamental current met a high impedance at its own
collectors. This is the choke resonance near 28 GHz found in the review of
the emitter-injected core (case C2), now with the tank tap in place of Q1's
low emitter impedance.

Fix
---

The chokes are 55 pH, which moves the resonance well above the input
frequency and shunts the fundamental to VCORE. The collector-emitter peak at
the same point fell to 1.45 V. The tank lines were lengthened from 2 x 26
to 2 x 34 pH to take up the choke's shunt inductance at the tap.

The resonance was also what made the pair's third harmonic. Into a held tap
at tt with 0 dBm the pair gives 4.0 mA of I3 with 107 pH chokes and only
0.4 to 0.7 mA with 55 to 70 pH, so the fix cost the weak input, and the
explored form was not kept (``doc/corner_budget.rst``, Section 5).
