.. ---------------------------------------------------------------------------
.. layout-tail-collector-short.rst   PCP and PCN shorted through TAIL
.. ---------------------------------------------------------------------------

PCP and PCN shorted through TAIL
================================

Symptom
-------

When C2P, CCP and the CT halves were moved about 4 um down to clear the BP line,
LVS of the core reported the ports PCP and PCN shorted. DRC was not run.

Cause
-----

The TopMetal1 link from the pair's collector stack to the top plate of CCP
ran at the height of the cap's centre. With CCP lower, that link crossed
the TopMetal1 riser that takes TAIL from the tail source collectors down to
the CT half, and TAIL is joined across the axis.

Fix
---

The collector stack now stops at the upper edge of CCP's top plate, 0.82 um
inside it, and the link runs there, about 6 um above the TAIL riser's
upper end. PCP and PCN match again.
