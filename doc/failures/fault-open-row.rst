.. ---------------------------------------------------------------------------
.. fault-open-row.rst   planted fault aimed at an open row
.. ---------------------------------------------------------------------------

Planted fault aimed at an open row
==================================

Symptom
-------

In the clean-clone run of ``.ci/run`` at commit 468e8c5 the fault check of
``signoff/ilft.toml`` failed: ``pair_starved: spec:weak_lock fails without
the fault too, so it can catch nothing``. Every other check of that run
passed or stood open on its pending row.

Cause
-----

The fault was aimed at the specification's weak_lock row, which holds at
every corner. That row is open at slow_hot, where no band code is usable,
so it fails on the clean copy and a fault cannot turn it from passing to
failing. Under the fault the weak run did not lock at tt, slow_cold or
slow_hot, while the clean design locks at tt.

Fix
---

``signoff/ilft.toml`` holds a row of its own, weak_lock_tt, with the weak
bench's lock verdict at tt alone, and the fault is aimed at it. The
specification's weak_lock row is unchanged and stays open at slow_hot. The
clean-clone run at 1c4b7cf caught both planted faults of the macro.

Later, pair_starved was aimed at the row injection_tt, and once the constant
Colpitts tail feed (``osc-tail-weak-lock.rst``) met weak_lock at every
corner, weak_lock_tt only repeated it at tt and was removed.
