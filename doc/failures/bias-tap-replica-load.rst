.. ---------------------------------------------------------------------------
.. bias-tap-replica-load.rst   divider taps loaded by the replicas
.. ---------------------------------------------------------------------------

VB_CAS followed the IBIAS level
===============================

Symptom
-------

In an early cut of ilft_bias the replicas MR1 and MR2 drew their 5 uA from the
divider taps, and the divider was trimmed for the loaded taps. With IBIAS
rising in 1 us instead of 10 ns, VB_CAS reached 1.462 V at tt and 1.468 V at
slow_hot during the rise, above the VCORE - 0.04 V limit (schematic, block
fixture, ``tranx`` deck).

Cause
-----

The replica currents dropped about 11 mV at TAP_CAS and 19 mV at TAP_OSC
across the divider (tt). That drop scales with IBIAS, so at a low IBIAS the
taps returned towards their unloaded values, and the outputs with them. The
same offset would also have followed any error in the IBIAS current.

Fix
---

MI1 and MI2, one PMOS mirror unit each, return the replica current into the
taps from VIN, so the divider carries no net load. The replicas now run at
20 uA, and the divider was trimmed again for unloaded taps. VB_CAS stays at
or below 1.4531 V at every corner for both IBIAS rise times, and the tap
voltages no longer depend on IBIAS.
