.. ---------------------------------------------------------------------------
.. bench-klu-cold-op.rst   operating point lost under KLU at -40 C
.. ---------------------------------------------------------------------------

Operating point lost under KLU at -40 C
=======================================

Symptom
-------

Once the delta-Vbe cell was added to the bias generator, the first run of
the band search at slow_cold stopped with "Timestep too small; initial
timepoint" at the pair replica QP, and exploratory runs at fast_cold and tt
failed the same way. The same decks found their operating point with the
sparse solver.

Cause
-----

The cell adds a second self-biased loop and three more self-heating
networks, and Newton's iterations under KLU again drive an npn13G2 thermal
node into the kit's temperature limiter, as described in
``bench-cold-operating-point.rst``. The nodesets on every thermal node no
longer suffice with KLU.

Fix
---

Every thermal node of the new devices has its nodeset. The free-running
deck no longer asks for KLU. The RF command benches keep KLU for speed and
run a deck whose operating point is lost under it once more with the
sparse solver. The retry is printed on stderr, and a run that fails twice
still fails its bench.
