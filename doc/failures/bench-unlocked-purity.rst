.. ---------------------------------------------------------------------------
.. bench-unlocked-purity.rst   purity figure passed from an unlocked run
.. ---------------------------------------------------------------------------

Purity figure passed from an unlocked run
=========================================

Symptom
-------

In the mismatch runs of the function bench at tt, sample 2 did not lock. Its
output phase moved 2670 degrees over the lock window and its output at 77.1
GHz was -16.3 dBm, yet the bench printed ``h2_dbc = -48.9``, which met the
purity_mismatch row (at most -20 dBc). The run failed only the function row.

Cause
-----

``driven()`` in ``benches/rf.py`` took the harmonic levels and the output
power from every run, locked or not. In an unlocked run the output holds a
beat and its sidebands rather than a tone at three times the input, so a
level measured against the 77.1 GHz bin compares two arbitrary parts of that
spectrum. The lock bench took its worst of three over such figures as well.

Fix
---

A run that does not lock now prints ``locked = 0`` and holds back its output
power, harmonic levels, locked phase and lock time, with a line on stderr
naming them. signoff reports a row whose figure a run did not print as not
measured, which is never a pass. The mismatch runs at tt now give
``purity_mismatch, not measured: 1 of 8 runs gave no value: at tt sample 2``.
The lock bench prints its worst-of-three levels and lowest power only when
all three points lock. The held-back set is ``LOCKED_ONLY`` in
``measure/worst.py``.
