.. ---------------------------------------------------------------------------
.. osc-amplitude-lock-range.rst   lock range lost to oscillation amplitude
.. ---------------------------------------------------------------------------

Lock range lost to oscillation amplitude
========================================

Symptom
-------

With the AC-coupled pair and a Colpitts biased hard enough for every band
code to start at slow_hot (Q1 and Q2 at Nx=5 or 6, 14 to 16 mA of tail),
the tank swung 0.9 to 1.1 V differential at tt and fast_cold. Code 0 at tt
then locked only within about 0.5 GHz of its 76.9 GHz centre with 0 dBm,
and code 3 at fast_cold did not lock at 78.5 GHz or below. The same core at
slow_hot, swinging 0.5 V, locked from 74 to 80 GHz (exploratory runs of the
whole macro on schematic transistors, not kept).

Cause
-----

Adler's equation gives a lock half-width of I_inj / (4 pi C V) for an
injected tank current I_inj, a tank capacitance C and a tank amplitude V.
The loop gain, and with it the amplitude that the oscillator settles to,
is two to three times larger at fast_cold than at slow_hot for the same
tail current, because the npn13G2 is faster there. A tail sized for start-up
at slow_hot therefore leaves the fast corners with too much swing and too
little lock range. A resistor tail (the first cut's RE) is worse, because
its current rises with the swing.

Fix
---

The Colpitts tail is now a current source, Q10A and Q10B, mirrored from a
delta-Vbe cell in the bias generator, so the tail current follows absolute
temperature: about 13 mA at slow_hot and 10 mA at fast_cold. Runs with the
tail set by hand at each corner showed code 3 at fast_cold locking from
77 to 80 GHz at 8 mA, against 79 to 81.5 GHz at 14 mA. The resistor corners
pull the other way (bcs lowers the cell's resistor and raises its current),
so the ratio reached is about 1.3 where 1.7 was wanted.
