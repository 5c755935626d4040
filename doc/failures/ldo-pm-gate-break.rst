.. ---------------------------------------------------------------------------
.. ldo-pm-gate-break.rst   loop break at the pair gate misread the margin
.. ---------------------------------------------------------------------------

Loop break at the pair gate misread the gain margin
===================================================

Symptom
-------

The first ldo_pm broke the loop at the pair's gate, with a floating current
source across the gate resistor RG. Its phase margin agreed with a double
injection (Tian) through a probe source in a scratch copy of the netlist,
but its gain margin did not. At tt and 1 mA it gave 27.2 dB at 11.5 MHz
against 37.3 dB at 33 MHz, and at 60 mA it gave 24.2 dB against 22.3 dB
(schematic, first cut of the compensation).

Cause
-----

A voltage injection is exact only while the side that drives the break is
of much lower impedance than the side that it drives. At the gate the
driving side is the divider and RG, about 18 kohm, and the gate is a few
tens of fF. Near the phase crossover the loop gain is about -37 dB, so an
error of a few percent in the ratio swamps it. A break with the kit's
elements opened by ``alter`` would need device names inside the cell, and
signoff renumbers them.

Fix
---

The break moved to the top of the divider, where VCORE drives the 50 kohm
divider. The current source now sits across RT, and the voltage on the far
side of the equivalent series source is recovered from the drops across
the equal units RT, RB1 and RG. The testbench now agrees with the double
injection within 0.1 degree of phase margin and 0.5 dB of gain margin at
every corner, at 1 and 60 mA.
