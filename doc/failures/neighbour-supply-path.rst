.. ---------------------------------------------------------------------------
.. neighbour-supply-path.rst   VIN ripple into the locked phase
.. ---------------------------------------------------------------------------

VIN ripple moved the locked phase
=================================

Symptom
-------

The neighbour row puts 20 mV at 100 MHz on VIN and allows 1 degree of
output phase. With the drawn core at tt the phase moved by 1.34 degrees,
with 1.71 mV of ripple on VCORE (neighbour bench, extracted core with the
schematic bias generator and regulator).

Cause
-----

Three paths carry the ripple, and their effects add nearly in phase. Each
was measured by feeding the ripple to one part only, with the rest on a
clean VIN, over the timeline of the neighbour bench (tt, extracted core).
The results are given in the table below.

==========================================  ===================================  ============
Path                                        Ripple it leaves                     Phase
==========================================  ===================================  ============
Regulator, through the pass device          1.77 mV on VCORE                     0.49 degree
PGATE mirror (MP1 to MP4, MI1, MI2)         0.23 mV on VB_PAIR, 0.74 mV on       0.50 degree
                                            VB_BUF, 0.31 mV on VCORE
PTAT cell (MPA, MPB, MPO)                   0.18 mV on VB_TAIL                   0.34 degree
==========================================  ===================================  ============

The regulator's loop has no gain left at 100 MHz. PG followed VIN to within
18% (k of ``ldo.rst`` section 4.3), and the pass device turned the rest into
current into the decoupling.

The PMOS mirrors of ilft_bias run from VIN with their wells on VIN. Their
gate lines PGATE and NB followed VIN only to within 8%, because the 20 uA
diodes cannot drive the gate capacitance at 100 MHz. Gate capacitors to VIN
alone removed only half of the ripple on VB_TAIL, however. The drain
junctions to the well and the gate overlap of the 10 um output devices
still injected the ripple as a current into the replica diodes QP, QB and
QPT, whose low impedance turns it into a fraction of a millivolt.
Through Q10A and Q10B, 0.18 mV on VB_TAIL moves the Colpitts tail by 0.7%.

Fix
---

The changes below were made.

- CPG and CNB (cap_cmim 50 x 50 um, 3.8 pF) from PGATE and NB to VIN hold
  the gate lines on VIN.
- The PGATE mirror cell is 4 um wide and the PTAT PMOS devices 3 um wide,
  in place of 10 um, so the drain capacitance of the outputs falls with the
  width at the same copy ratios.
- CPV in the regulator grew from 3.0 to 12.3 pF (cap_cmim 64 x 64 um, m=2).

Narrow devices without the gate capacitors helped little, because the gate
lag grew as the gate capacitance to the sources fell. The capacitors
only add AC paths, and the narrower devices change the copy ratios through
channel-length modulation alone, so the DC currents move by less than 0.5%
(table below). The bigger CPV costs about 10 degrees of regulator phase
margin at 1 mA, which leaves 63.1 degrees at worst (ldo_pm, fast_cold).

The phase moved by the ripple before and after the fix is given in the
following table (neighbour bench, extracted core with the schematic bias
generator and regulator).

=========  ====================  ====================  =========================
Corner     Before                After                 VCORE ripple, after
=========  ====================  ====================  =========================
tt         1.34 degree           0.28 degree           0.47 mV
slow_cold  0.45 degree           0.11 degree           0.32 mV
=========  ====================  ====================  =========================

The slow_cold figure before the fix comes from a copy of the bench deck
with the former netlists. The three paths at tt after the fix are given in
the table below, measured as in the first table.

==========================================  ===================================  ============
Path                                        Ripple it leaves                     Phase
==========================================  ===================================  ============
Regulator, through the pass device          0.47 mV on VCORE                     0.12 degree
PGATE mirror (MP1 to MP4, MI1, MI2)         0.05 mV on VB_PAIR, 0.17 mV on       0.12 degree
                                            VB_BUF, 0.06 mV on VCORE
PTAT cell (MPA, MPB, MPO)                   0.02 mV on VB_TAIL                   0.04 degree
==========================================  ===================================  ============

In both states the phase follows about 0.27 degree per mV on VCORE and
1.9 degrees per mV on VB_TAIL.

The shift of the DC operating point of the macro (schematic core) is given
below.

=========  ==============  ====================  ====================
Corner     VCORE           Colpitts tail         Pair tail
=========  ==============  ====================  ====================
tt         below 0.01%     -0.13%                -0.37%
slow_hot   below 0.01%     -0.31%                -0.43%
slow_cold  below 0.01%     -0.14%                -0.39%
fast_cold  below 0.01%     -0.10%                -0.35%
=========  ==============  ====================  ====================

The neighbour bench cannot judge slow_hot and fast_cold, which have no band
code. A copy of the bench deck at fast_cold with code 3, which locks at
77.0 GHz there, gave 1.52 degrees with 2.70 mV on VCORE before the fix and
0.44 degree with 0.91 mV after it (extracted core). Code 2 does not lock
there.

With the schematic core (``--schematic``) the bench does not lock at either
corner, because the leaves netlisted for LVS carry no wire loads and code 1
runs near 84 GHz. Its phase figures there (6.0 degrees before and 4.4 after
at tt, 122 degrees after at slow_cold) measure a beat, not a locked phase,
and only its VCORE ripple (1.71 mV before, 0.47 mV after at tt) can be
compared.
