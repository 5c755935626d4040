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

The pair bench (``benches/pair.sp``, the pair alone with its collectors held
at 0.45 V, driven from 100 ohm differential, schematic, tt) gives the
third-harmonic collector current a side and the DC current a side against the
bias:

=========  ===========  ===========  ============  ============
Bias (V)   I3, 0 dBm    DC, 0 dBm    I3, -6 dBm    DC, -6 dBm
=========  ===========  ===========  ============  ============
0.60       1.35 mA      2.13 mA      0.07 mA       0.07 mA
0.65       1.11 mA      3.06 mA      0.24 mA       0.30 mA
0.70       0.31 mA      4.16 mA      0.47 mA       0.87 mA
0.75       0.98 mA      4.94 mA      0.52 mA       1.87 mA
0.80       1.60 mA      5.58 mA      0.27 mA       3.24 mA
0.85       2.00 mA      6.17 mA      0.63 mA       4.52 mA
0.89       2.17 mA      6.60 mA      1.15 mA       5.36 mA
0.95       2.22 mA      7.20 mA      1.39 mA       6.86 mA
=========  ===========  ===========  ============  ============

At 0 dBm the pair's class-C and class-A contributions to the third harmonic
cancel near 0.70 V. The rectified base current through the 2 kohm feed moves
the operating point onto that null. A class-C bias (0.60 V) gives a strong
third harmonic at 0 dBm but almost none at -6 dBm.

Fix
---

VB_PAIR was raised to about 0.89 V, where the pair conducts over most of the
cycle at 0 dBm. I3 is then about 2.2 mA at 0 dBm and half of that at -6 dBm,
and the pair's DC current changes by only 1.2 mA between the two drives, so
the locked centre moves little between 0 and -6 dBm. A joint pair-and-oscillator deck with ideal bias sources, not kept, then
locked from 74.5 to 82.5 GHz with 0 dBm and from 76.5 to 80.5 GHz with
-6 dBm before the bank and buffer were added. The bias replica must now carry a higher current density
than planned (1.0 mA in one Nx=1 device).
