.. ---------------------------------------------------------------------------
.. bias-cas-startup-overshoot.rst   VB_CAS overshoot at IBIAS turn-on
.. ---------------------------------------------------------------------------

VB_CAS overshoot when IBIAS turns on
====================================

Symptom
-------

In the first cut of ilft_bias, the Miller capacitors CM1 and CM2 were 0.5 pF
(18 x 18 um). With the supplies up and IBIAS stepping to 10 uA in 10 ns, VB_CAS
peaked at 1.560 V at tt, 1.590 V at slow_cold and 1.601 V at fast_cold, above
VCORE, and VB_OSC at up to 1.43 V (schematic, block fixture, ``tranx`` deck).
The limit for VB_CAS is VCORE - 0.04 V.

Cause
-----

MF2 stays off until the output reaches its final value, while MN7 holds the
base of QS2 at VSS. MP4 charges the output at tens of volts per microsecond,
and QS2 turns on only after MF2 has charged its base to a base-emitter
voltage. That takes several nanoseconds, and the output overshoots meanwhile.

Fix
---

CM1 and CM2 were raised to 2 pF (36.5 x 36.5 um). The rising output now
couples enough current into the base to turn the shunt on early, and the
Miller integrator sets the rate of rise. VB_CAS now stays at or below 1.4531 V
at every corner for IBIAS rise times of 10 ns and 1 us, and the output
impedance keeps its phase within plus and minus 90 degrees.
