.. ---------------------------------------------------------------------------
.. ldo-startup-overshoot.rst   VCORE overshoot while VIN ramps
.. ---------------------------------------------------------------------------

VCORE overshot while VIN ramped
===============================

Symptom
-------

In the first cut of ilft_ldo, with IB and VREF present from the start and
VIN ramped from 0 to 3.3 V in 10 us, VCORE peaked at 1.736 V at VIN = 1.8 V
(start-up transient, tt, schematic, 3 mA load). The HBT collectors at VCORE
are rated to 1.6 V.

Cause
-----

While VIN is below about 1.5 V the loop is in dropout, the pair pulls PG down
to the tail and VCORE follows VIN. The narrow bias and mirror devices of the
first cut (Vsg about 1.2 V at their currents) left the first stage without
headroom until VIN reached about 1.9 V, so VCORE followed VIN past 1.5 V.
Widening them (section 3 of ``doc/ldo.rst``) brought the loop into control
from VIN = 1.6 V, but the peak was still 1.60 V at 1 mA. In dropout PG sits
about 0.4 V below the level that the load needs. The loop can move it only
as fast as its 2 MHz bandwidth allows, and VIN rises by 0.1 V meanwhile.
Changing CC between 8 and 12 pF moved the peak by less than 20 mV.

Fix
---

The pull-up MPU now holds PG at VIN until EN rises, and EN rises only
through MSE (IB flowing) in series with MUV, whose gate is VREF. The pass
device is released only above VIN = VREF + Vth, about 2 V, where the first
stage is fully working, and VCORE then rises under the control of the loop.
The peak is now at most 1.536 V over the four corners and the loads 1, 3,
38 and 60 mA, and at most 1.502 V when IB and VREF arrive 20 us after VIN.
