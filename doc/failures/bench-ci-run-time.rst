.. ---------------------------------------------------------------------------
.. bench-ci-run-time.rst   whole sign-off over its 30-minute aim
.. ---------------------------------------------------------------------------

Whole sign-off over its 30-minute aim
=====================================

Symptom
-------

The clean-clone run of ``.ci/run`` on 8 cores took 94 minutes and 473
CPU-minutes, against an aim of 30 minutes, with every core busy for most of
the run.

Cause
-----

The run time is set by the nanoseconds of the whole macro that the benches
simulate, not by the step control. Every RF bench integrates at a fixed
0.2 ps largest step (``doc/design_review.rst``, case 4), and a 1 ns stretch
of the freerun bench at tt took 5,025 time points with about 3.3 Newton
iterations each whether reltol was 1e-4 or 1e-3 (1e-3 saved 10%). Device
evaluation is about two thirds of the time. The extracted core costs about
1.6 times the schematic, mostly for the 35 bank switch fingers that the
sign-off's extraction gives one device each
(``doc/failures/layout-single-emitter-cells.rst``).

Counted from the benches' timelines, that run simulated about 1,040 ns of
the whole macro, at about 0.45 CPU-minutes a nanosecond on a loaded machine
(an estimate from its total). Three parts of that were
repeated work: the lock bench ran the free-running part (3.5 ns) once for
every frequency, the model bench searched its two edges one run at a time
in 16 runs, and the start-up bench's fine passes ran 15 ns, 10 ns of them
after the VCORE maximum that they are there to cover.

Fix
---

- The lock bench runs one undriven run of 3.55 ns beside its three driven
  runs, which start the input at 0.2 ns and take the free-running amplitude
  and stress from it. At tt it gave the same figures to within 0.5 dB and
  5 mV, in 13 CPU-minutes for the corner.
- The model bench shares one undriven run in the same way and searches both
  edges in rounds of up to four runs an edge, side by side. At tt the
  search took 18 driven runs (edges 75.48 and 79.25 GHz).
- The start-up bench's fine pass starts 4 ns before the VCORE maximum and
  runs 9 ns, and its two cases run side by side. At tt its stress and
  settling figures (1.476 V, 0.281 V, 0 us) equal those of the 15 ns pass
  to the digits that the README gave.
- The core's start-up bench runs its four codes side by side (1 minute
  55 seconds a corner in place of about 12).

A clean-clone run of ``.ci/run`` with these changes, and a first model
round of three runs an edge, took 69 minutes. The command benches' ngspice runs took 491 CPU-minutes by their
own rusage (``benches/cpu_table.py``), because the sign-off runs about
eight benches at a time, each with its runs side by side, and every run's
CPU time grew by about a quarter on the crowded cores. The sign-off starts
the benches in the order of the specification's rows, so the model bench
started 48 minutes in and ran alone for most of its last 10 minutes.

The model bench's first round after the fit then grew to five runs an edge
(0.05 GHz inside the fitted edge, 0.05, 0.25, 0.55 and 0.95 GHz outside).
Alone on the machine (``signoff sim signoff/ilft.toml model --corner tt``)
it found the same edges in three rounds of 18 driven runs, in 10 minutes
19 seconds. The next clean-clone run took 65 minutes and 484 CPU-minutes,
with every figure of the sign-off equal to the run before. The whole CI
stays over its 30-minute aim.
