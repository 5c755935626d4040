.. ---------------------------------------------------------------------------
.. bank-channel-bias-droop.rst   bank switch over 1.2 V on a code change
.. ---------------------------------------------------------------------------

Bank switch over 1.2 V on a code change
=======================================

Symptom
-------

With the macro locked at 77.0 GHz (0 dBm, tt) and the band code changed
from 1 to 3 at 7 ns and back to 1 at 15 ns, BAND pins driven from 1.2 V
through 1 kohm with 100 ps edges, the bit 0 switch M0, which stays on,
reached 1.223 V from gate to channel 3.4 ns after M1 turned off, against
the 1.2 V sg13_lv rating (``signoff sim signoff/ilft.toml band_change
--corner tt``, extracted core). Steady at code 1 it sat at 1.182 V. No
other bench changes the code on a running macro, so the rating rows never
saw it.

Cause
-----

Both switches take their channel bias from one node, VCH, which was
52 mV from a 135 kohm and 5 kohm rppd divider with 0.5 pF on it. When M1
turns off, its falling gate and its channel charge drive S1P and S1N
negative, and they recover through R1P and R1N by drawing charge from
VCH. VCH fell from 75 mV (code 3, where M1's turn-on had lifted it) to
2.5 mV and took several nanoseconds to recover through the divider's
4.8 kohm. M0's channel followed VCH down while its gate stayed at 0.967
of the 1.2 V driver (2.4 kohm and 100 kohm behind the 1 kohm driver),
1.160 V. With about 73 mV of RF on the switch nodes the on switch was
only 18 mV under its rating when steady, and the droop used it up.

Budget
------

The on switch's gate-to-channel peak is the gate level less VCH plus the
RF on the switch nodes, and its gate-to-bulk peak is the gate level plus
the gate's own ripple. At tt the figures of the failing run are given in
the following table.

=============================  ==========  ==========
Quantity                       0.05 V      0.1 V
=============================  ==========  ==========
Gate level, 1.2 V driver       1.160 V     1.160 V
Gate to bulk, peak             1.171 V     1.171 V
RF on the switch nodes         73 mV       73 mV
Gate to channel, steady        1.182 V     1.137 V
Droop allowed for 1.2 V        18 mV       63 mV
=============================  ==========  ==========

Mismatch added 9 mV to the steady gate-to-channel figure in the
function bench's eight fixed-seed samples (1.191 V against 1.182 V), so
the droop at 0.1 V is held under about 40 mV, which leaves room for twice
that. The gate-to-bulk peak does not move with VCH and stays 29 mV under
the rating. Raising VCH lowers the gate drive of the on switch at the slow
corners by the same 48 mV, from 0.99 V to 0.94 V with a 1.08 V driver,
still above the 0.93 V for which the switch was sized.

Trials
------

Each trial below is the failing run's deck on a copy of the previous
layout's extracted netlist, with only the divider's elements (RD1, RD2,
CD) changed, run by ngspice outside signoff.

===========================================  ===========  ========  ================
Channel bias                                 VCH lowest   Highest   Pair
===========================================  ===========  ========  ================
0.05 V, 0.5 pF (as built)                    2 mV         1.223 V   gate to channel
0.1 V, 0.5 pF                                51 mV        1.178 V   gate to channel
0.1 V, 1 pF                                  72 mV        1.171 V   gate to bulk
0.1 V, 1 pF, divider 28 and 2 kohm           71 mV        1.171 V   gate to bulk
0.05 V, a divider and 0.5 pF for each bit    52 mV        1.181 V   gate to channel
===========================================  ===========  ========  ================

A divider for each bit removes the droop but leaves the steady 1.182 V.
A stiffer divider gains nothing over the larger capacitor, because the
charge comes back through the 10 kohm feeds faster than either divider
recovers.

Fix
---

VCH was raised to 0.1 V (RD1 70 kohm, 131.2 um in 8 segments, RD2
unchanged) and CD was doubled to 1 pF (25.5 um square), which adds 7.5 um
to the height of the core. The same run on the new extracted layout gave
1.171 V (gate to bulk), with VCH at 126 mV in code 3 and at least 73 mV
after M1 turned off, and the macro locked at -4.71 dBm after the change
back. The row ``lv_voltage_band_change`` keeps the case.
In the clean-clone sign-off run of d6677e0 the lock bench's sg13_lv figure
fell from 1.182 to 1.169 V at tt and from 1.181 to 1.179 V at fast_cold,
where the gate-to-bulk peak binds, and the highest of the eight mismatch
samples from 1.191 to 1.170 V. Every row held where it held before, and
the band search chose the same codes.
