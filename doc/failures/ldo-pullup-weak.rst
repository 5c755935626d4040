.. ---------------------------------------------------------------------------
.. ldo-pullup-weak.rst   start-up pull-up lost against the tail
.. ---------------------------------------------------------------------------

Start-up pull-up lost against the tail
======================================

Symptom
-------

With the first start-up release in place, VCORE still followed VIN up to
1.34 V before the hold took effect (start-up transient, tt, schematic,
1 mA load, IB and VREF present from the start).

Cause
-----

MPU was 2/0.5 um. At VIN below about 1.4 V its drive was smaller than the
40 uA that the pair sinks from PG while VCORE is below its target, so PG
stayed low and the pass device conducted. Had the first stage started later
at some corner, VCORE would have followed VIN further.

Fix
---

MPU was widened to 10/0.5 um. It now holds PG within 0.1 V of VIN from
VIN = 1.2 V, and VCORE stays at or below 0.1 V until the release. Its drain adds
little capacitance to PG, and its leakage once released is negligible,
because EN sits within 0.1 V of VIN.
