.. ---------------------------------------------------------------------------
.. layout-topvia1-enclosure.rst   TopVia1 too near the edge of TopMetal1
.. ---------------------------------------------------------------------------

TopVia1 too near the edge of TopMetal1
======================================

Symptom
-------

When the pair's emitters (TAIL) were first joined across the axis on
TopMetal2, DRC gave 16 errors of rule TV1.d (TopMetal1 enclosure of
TopVia1 at least 0.42 um) at the two stacks from Metal3 up to TopMetal2.

Cause
-----

The stack proc painted every via of a stack with the box it was given,
here 2 um square. Magic fills a TopVia1 box with cuts 0.1 um from its
edge, and the TopMetal1 of a 2 um TopVia2 box then encloses them by only
0.1 um.

Fix
---

The stack proc keeps TopVia1 to one 0.9 um box (a single cut) whatever the
size of the others, and draws TopVia2 at 2 um at least. TopMetal1 then
encloses the cut by 0.79 um, and DRC is clean.
