.. ---------------------------------------------------------------------------
.. layout-switch-strip-overlap.rst   switch strips still facing at the middle
.. ---------------------------------------------------------------------------

Switch strips still facing at the middle
========================================

Symptom
-------

After the strips of the bank switches were first given contacts on one
half only, the extraction still put 1.9 fF between S1P and S1N and 1.0 fF
between S0P and S0N, about twice the estimate for the Metal2 buses alone.

Cause
-----

The bared half of each strip was cut from 0.1 um beyond the middle rather
than from 0.1 um short of it. Every P strip therefore kept its Metal1 up
to 0.1 um above the middle and every N strip down to 0.1 um below it, and
the two faced each other over 0.2 um across every source and drain gap
(0.25 um of Metal1 space), about 0.03 fF each.

Fix
---

A P strip keeps its contacts from its lower end up to 0.1 um below the
middle, and an N strip from 0.1 um above the middle up, so no two strips
of opposite sides overlap in height. The extraction then gave 1.2 fF and
0.6 fF across the two switches.
