.. ---------------------------------------------------------------------------
.. bench-core-freerun-timeout.rst   core start-up bench over its time-out
.. ---------------------------------------------------------------------------

Core start-up bench over its time-out
=====================================

Symptom
-------

In a clean-clone run of ``.ci/run`` on 8 cores, ``signoff run
signoff/ilft_core.toml`` gave no core_startup figure at any corner, because
ngspice had not finished core_freerun after 30 minutes. The same bench had
passed at every corner when the configuration was run alone.

Cause
-----

The deck runs the four band codes one after another, 4.55 ns each, on the
extracted core, which takes about 15 minutes a corner on an idle core. Both
configurations run at once in ``make signoff``, and the macro's benches run
their codes and frequencies side by side, so about three ngspice runs
shared each core and the deck ran past the sign-off's default 30 minutes.

Fix
---

The bench first got 60 minutes (``minutes = 60`` in
``signoff/ilft_core.toml``), and ``signoff run signoff/ilft_core.toml`` then
ended SIGNOFF PASS in 23 minutes while the macro's run went on beside it.

The deck now holds one code, and ``rf.py core_freerun`` runs it once for
each code, side by side, as the freerun bench of the macro does. With
``signoff sim signoff/ilft_core.toml core_freerun --corner tt`` the corner
took 1 minute 55 seconds (6.8 CPU-minutes) while four other runs shared the
8 cores, with the same figures as the serial deck (start-up 0.388 ns, code 1
at 76.81 GHz). The 60-minute allowance stays as a guard for a loaded machine.
