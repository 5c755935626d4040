.. ---------------------------------------------------------------------------
.. bench-cold-operating-point.rst   whole-macro operating point at -40 C
.. ---------------------------------------------------------------------------

Whole-macro operating point failed at -40 C
===========================================

Symptom
-------

The first band search at slow_cold stopped at its second run: the
operating point failed gmin and source stepping, and the transient aborted
with "timestep too small" at the pair replica QP of the bias generator,
after "the temperature limiting function received NaN". The same deck ran at
the other corners, and KLU made the failure more frequent than Sparse.

Cause
-----

Newton's iterations through the bias generator's followers drive the
npn13G2 self-heating networks to unphysical temperatures at -40 C, and the
kit's temperature limiter then returns NaN. Which band code failed changed
with the solver and the tolerances, so the failure was not tied to a circuit
state.

Fix
---

Every whole-macro run now sets reltol=1e-4 and itl1=500, places a 10 Gohm
shunt on every node (rshunt), and starts every npn13G2 thermal node at
ambient with a nodeset. Operating-point runs of all four codes at all four
corners converged with that set, where each partial set (tolerances alone,
shunt alone, or nodesets on the references) left at least one of the sixteen
failing. The shunt draws at most 0.15 nA a node.
