.. ---------------------------------------------------------------------------
.. bench-model-run-time.rst   model bench over the time limit of one bench
.. ---------------------------------------------------------------------------

Model bench over the time limit of one bench
============================================

Symptom
-------

The model bench bisected each transistor lock edge from 6 GHz out to
0.1 GHz, in 15 serial driven runs at tt. It took 27.6 CPU-minutes in the
last whole sign-off run and once went past the 30 minutes that signoff
allows one bench command.

Cause
-----

Every driven run simulates 16.25 ns of the whole macro at 0.2 ps, because
the lock window has to sit 12 ns after the input (see
``bench-turn-on-droop.rst``). Bisection from a 6 GHz bracket spends six of
those runs on each edge whatever the circuit does.

Fix
---

Locked runs at 76.0, 77.1 and 78.0 GHz now fit Adler's equation,
sin(phi - phi0) = (f - fc)/h, in ``measure/adler.py``. Each predicted edge
is confirmed by a locked run 0.05 GHz inside it and an unlocked run 0.05 GHz
outside. Where a confirmation fails, the search steps on by 0.1 GHz, then by
doubling steps, and bisects to a locked and an unlocked run at most 0.1 GHz
apart. A core that follows Adler's equation needs 7 runs.

The core at tt does not follow it closely, so the fix does not yet close the
time limit there. The table below gives the locked output phase of the runs
made by the new search.

=========  ==========  ===========  ============  ==============
f (GHz)    Locked      Phase (deg)  p-p (deg)     Tank (V peak)
=========  ==========  ===========  ============  ==============
74.35      no          (beat)       2835          0.50
75.15      yes         228.3        0.9           0.32
75.35      yes         210.0        9.6           0.39
75.55      yes         146.9        8.8           0.53
76.00      yes         112.5        4.7           0.58
77.10      yes         49.4         3.8           0.57
78.00      yes         -9.7         2.4           0.45
=========  ==========  ===========  ============  ==============

The phase sweeps about 240 degrees between 75.15 and 78.0 GHz, where
Adler's equation allows 180 over the whole range, so the fit gives a
half-width of 1.15 GHz and edges at 75.80 and 78.09 GHz. The bisection
before it found 74.80 and 78.27 GHz on the same circuit. The high edge is
0.18 GHz above its estimate, and the low edge 1 GHz below it. Below about
75.3 GHz the tank amplitude falls from 0.53 to 0.32 V and the phase stands
steadier than at 75.35 GHz, whose 9.6 degrees peak to peak is close to the
10 degree limit, so the lowest part of the range is not the pulled
oscillator that Adler's equation describes.

The search then needs about 15 runs at tt. Two runs of the bench through
``signoff sim`` on a loaded machine (3.3 to 4 CPU-minutes a run) stopped at
the 30 minute limit after nine runs. The bench still needs a shorter run, a
time limit of its own, or its two edges in separate benches.
