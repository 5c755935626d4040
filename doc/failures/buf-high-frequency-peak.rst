.. ---------------------------------------------------------------------------
.. buf-high-frequency-peak.rst   buffer gain peaking above the band
.. ---------------------------------------------------------------------------

Buffer gain peaked above the band
=================================

Symptom
-------

In the same first cut the gain from the Q1 emitter current to the output rose
steadily with frequency and peaked at 61.3 dB (V/A) near 114 GHz, 29.5 dB
above its value at 77.1 GHz (.ac block fixture, tt, schematic). The
oscillator collector node CP showed 509 ohm at the peak.

Cause
-----

The 40 pH oscillator collector line resonated with the collector of Q1 and
the buffer input near 114 GHz. The 60 pH load line with a 150 fF series
output capacitor tuned the cascode collector near 100 GHz, and the 50 ohm
load damped it so heavily that it selected nothing. No part of the chain was
tuned to 77 GHz.

Fix
---

The collector line was cut to 25 pH, which holds CP at 16 ohm at 77 GHz and
moves its resonance to 147 to 161 GHz. The output became an L-section of a
78 pH load line and a 16 fF series capacitor, which steps the 50 ohm load up
and peaks near 80 GHz at tt. The response now peaks in the band. The
remaining CP resonance is recorded in the limitations of the buffer note.
