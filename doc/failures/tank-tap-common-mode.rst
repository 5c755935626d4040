.. ---------------------------------------------------------------------------
.. tank-tap-common-mode.rst   common-mode harmonic of the pair in the tank
.. ---------------------------------------------------------------------------

Common-mode harmonic of the pair in the tank
============================================

Symptom
-------

In the explored tank-injection form (``doc/corner_budget.rst``, Section 5),
with the pair on the tank line taps, the bank switch gate G1 reached 1.2025 V
at fast_cold, code 3, with 0 dBm at 78.0 GHz, over the 1.2 V of the
lv_voltage row. The tank carried 0.21 V of common-mode 51.4 GHz a side. A
150 fF or 600 fF cap_cmim from the tank's centre tap BT to VSS cut that
common mode to 0.02 V, but then code 3 at slow_hot ran in a common-mode
oscillation at 79.3 GHz and the differential tank never started.

Cause
-----

The pair's tail cap lets each side run class C, so the sum of its collector
currents carries a large second harmonic in common mode. Through the 0.3 pF
coupling capacitors it reaches the taps and the tank. It couples into the
switch gates through the switches' gate capacitance, and the gate decoupling
of 100 fF left about 30 mV of ripple on top of the gate's 1.17 V. A
decoupled centre tap gives the common-mode half circuit a tank at the same
frequency as the differential one (``osc-common-mode.rst``).

Fix
---

BT stays fed through RB alone. The gate capacitors C0G and C1G are
200 fF (11.6 x 11.6 um), which brought G1's peak to 1.186 V at the same
point on the edited netlist. On the drawn form G1 still reached 1.206 V at
fast_cold with 0 dBm at 76.0 GHz, so the fix is not complete, and the
common mode at the tap is listed against the next form.
