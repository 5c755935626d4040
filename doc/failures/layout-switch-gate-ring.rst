.. ---------------------------------------------------------------------------
.. layout-switch-gate-ring.rst   bank switch gates shorted to VSS
.. ---------------------------------------------------------------------------

Bank switch gates shorted to VSS
================================

Symptom
-------

When the Metal2 of the switch gate bars was first removed, LVS of the core
failed with G0 and G1 missing from the layout and VSS holding the gates of
both switches, while C0G and C1G had dropped out as caps from VSS to VSS.

Cause
-----

After the Metal2 and Via1 of each gate bar were erased, the bar's Metal1
was painted back to restore it. The painted span ran 0.5 um past the
outermost strips at each end and met the Metal1 of the switch's own guard
ring, which is tied to VSS.

Fix
---

The Metal1 of a bar is painted back only over its own length, out to the
outermost strips (half the finger count times the finger pitch either side
of the axis). G0 and G1 then match, and the gate networks keep their caps.
