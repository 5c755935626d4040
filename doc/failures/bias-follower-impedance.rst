.. ---------------------------------------------------------------------------
.. bias-follower-impedance.rst   VB_OSC source impedance
.. ---------------------------------------------------------------------------

Simple follower too weak for VB_OSC
===================================

Symptom
-------

VB_OSC must move by less than 10 mV for 70 uA of base current, so its source
resistance must stay below 143 ohm. The first plan for ilft_bias buffered the
VCORE divider with an sg13_hv_pmos source follower. In a device run at tt, an
sg13_hv_pmos of w=100 um, l=0.5 um with its source at 1.35 V carries 0.28 mA
at a source-gate voltage of 0.90 V and 0.37 mA at 0.95 V. Its
transconductance is only 1.9 mS (about 520 ohm).

Cause
-----

The thick-oxide device stays in moderate inversion at practical widths, and
its transconductance per unit current is low. Reaching 7 mS would take
several times the current. A divider alone would need 0.94 mA, and a filter
with 20 dB at 100 MHz behind 143 ohm would need more than 100 pF.

Fix
---

Each output became a flipped voltage follower. The follower MF1 runs at a
fixed 10 uA, and the npn13G2 shunt QS1, driven from the drain of MF1, takes
the load current. The divider and its filter see only the gate of MF1. The
output resistance is now 3.6 to 49 ohm at 1 kHz over the corners, and 70 uA
moves VB_OSC by at most 3.6 mV (schematic, block fixture, ``zout`` and
``sens`` decks).
