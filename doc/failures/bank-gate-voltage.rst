.. ---------------------------------------------------------------------------
.. bank-gate-voltage.rst   bank switch gate above the 1.2 V rating
.. ---------------------------------------------------------------------------

Bank switch gate above the 1.2 V rating
=======================================

Symptom
-------

The first whole-core function run at typical (schematic, band code 2) gave a
highest sg13_lv terminal voltage of 1.224 V against the 1.2 V limit.

Cause
-----

The switch gate was fed from the BAND pin through 20 kohm alone, so its DC
level was the full 1.2 V logic level and its gate-to-bulk voltage had no
margin. The gate follows the channel's RF through the gate capacitance, which
added about 24 mV on top.

Fix
---

Each gate now sits on a 5 kohm and 100 kohm rppd divider (0.95 of the BAND
level) with 100 fF of cap_cmim to VSS, which holds the gate at RF. The same
run then gave 1.135 V. The gate drive at the slow corners falls to about
0.88 V above the 0.15 V channel bias.

Later changes
-------------

The values above are no longer those of the circuit. Each gate now sits on
2.4 kohm and 100 kohm (0.977 of the BAND pin, 0.967 of a driver with
1 kohm behind it) with 200 fF to VSS, and the channel is held at 0.1 V,
after ``bank-channel-bias-droop.rst``.
