.. ---------------------------------------------------------------------------
.. bench-sim-samples.rst   one function run started nine simulators
.. ---------------------------------------------------------------------------

One function run started nine simulators
========================================

Symptom
-------

``signoff sim signoff/ilft.toml function --corner tt``, meant as one run at
typical, started eight ngspice processes at once on a shared machine and
would have run a ninth after them.

Cause
-----

The purity_mismatch row reads ``function.h2_dbc`` with ``samples = 8``, so
``signoff sim`` runs the nominal run and eight mismatch samples of every bench
that such a row reads, on every core unless told otherwise. The function
bench is one ngspice process a run, so each sample is a whole 16 ns
transient of the macro.

Fix
---

A single run of the function bench is asked for with ``--samples 0 -j 1``.
``make mismatch`` asks for the samples on purpose, with ``-j $(JOBS)``
(2 by default). Note that ``make tt`` still runs the samples.
