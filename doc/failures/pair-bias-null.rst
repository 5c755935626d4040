.. ---------------------------------------------------------------------------
.. pair-bias-null.rst   pair biased on a third-harmonic null
.. ---------------------------------------------------------------------------

Pair biased on a third-harmonic null
====================================

Symptom
-------

With the harmonic pair biased at 0.68 V, as first planned, the joint
pair-and-oscillator deck at typical locked over less than 1 GHz with 0 dBm
applied, against the 5 GHz that the band plan needs.

Cause
-----

A block run of the pair alone (Nx=4, collectors held at 0.45 V, 0 dBm from
100 ohm differential, schematic, typical) gave the third-harmonic collector
current against the bias:

=========  ===============  ================
Bias (V)   I3 at 0 dBm      I3 at -6 dBm
=========  ===============  ================
0.60       1.38 mA          0.07 mA
0.65       1.10 mA          0.25 mA
0.70       0.38 mA          0.49 mA
0.85       2.12 mA          0.69 mA
0.90       2.25 mA          1.34 mA
=========  ===============  ================

At 0 dBm the pair's class-C and class-A contributions to the third harmonic
cancel near 0.70 V. The rectified base current through the 2 kohm feed moves
the operating point onto that null. A class-C bias (0.60 V) gives a strong
third harmonic at 0 dBm but almost none at -6 dBm.

Fix
---

VB_PAIR was raised to about 0.89 V, where the pair conducts over most of the
cycle at 0 dBm. I3 is then about 2.2 mA at 0 dBm and 60% of that at -6 dBm,
and the pair's DC current changes little with drive, so the locked centre
moves little between 0 and -6 dBm. The joint deck then locked from 74.5 to
82.5 GHz with 0 dBm and from 76.5 to 80.5 GHz with -6 dBm before the bank and
buffer were added. The bias replica must now carry a higher current density
than planned (1.0 mA in one Nx=1 device).
