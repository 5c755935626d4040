.. ---------------------------------------------------------------------------
.. input-match-common-mode.rst   input match made the pair oscillate
.. ---------------------------------------------------------------------------

Input match made the pair oscillate
===================================

Symptom
-------

In the explored tank-injection form (``doc/corner_budget.rst``, Section 6),
with the input matched by a 38 fF series cap_cmim and a 300 pH line from each
input to ground (|Gamma| 0.09 at 25.7 GHz at tt), the core at fast_cold,
code 3, no longer locked at 75.5 or 78.5 GHz with 0 dBm. The output carried
the second harmonic at -36.5 dBc, and the tank showed common-mode components
at the fundamental and the third harmonic, which a symmetric circuit cannot
make.

Cause
-----

In common mode the pair is a common-emitter stage whose emitters sit on the
0.6 pF tail cap. A line from each input to ground makes the bases inductive
in common mode, and with Cbc and the cross-coupled neutralisation caps,
which add to Cbc in common mode, the stage has a negative input
conductance and oscillates.

Fix
---

One 500 pH line runs across the two inputs, after the series caps, so it
resonates the inputs in differential mode only, and 20 kohm rppd bleeds set
the matched nodes' DC level. The run at fast_cold then locked at 75.5 GHz
with 0 dBm and at 77.0 GHz with -6 dBm.
