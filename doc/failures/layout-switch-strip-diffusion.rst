.. ---------------------------------------------------------------------------
.. layout-switch-strip-diffusion.rst   Gat.d and Cnt.e at the switch strip ends
.. ---------------------------------------------------------------------------

Gat.d and Cnt.e at the switch strip ends
========================================

Symptom
-------

The first DRC after the switch strips were trimmed at their outer ends gave
140 errors of rule Gat.d (GatPoly space to Activ at least 0.07 um) and 140
of rule Cnt.e (contact on GatPoly space to Activ at least 0.14 um), all
at the outer ends of the strips of M0 and M1, next to the gate bars.

Cause
-----

Where a strip loses its contacts, the generator's contact type is erased
and plain diffusion is painted back. The box for the outer end reached
0.1 um past the end of the strip's Metal1, which is 0.07 um inside the
diffusion edge, so the painted diffusion grew 0.03 um towards the gate bar
and its poly contacts.

Fix
---

Every box that is bared now lies inside the strip's own contact reach
(half the finger width less 0.07 um), so the diffusion keeps the
generator's outline and DRC is clean.
