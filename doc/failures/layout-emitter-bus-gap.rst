.. ---------------------------------------------------------------------------
.. layout-emitter-bus-gap.rst   EP and EN open beside the oscillator row
.. ---------------------------------------------------------------------------

EP and EN open beside the oscillator row
========================================

Symptom
-------

After the oscillator's emitters were given their own route to the
degeneration caps, LVS of the core reported that EP and EN each lacked one
npn13G2 emitter and one collector, with extra nets named after single
emitters. DRC was clean.

Cause
-----

The Metal3 strap from the emitter bus to the stack beside the row started
at the outer end of the collector and base buses (0.975 um past the last
emitter), while the emitter bus itself ends 0.5 um past it. The 0.475 um
gap met the Metal3 spacing rule, so nothing but LVS saw the open, and the
EP and EN pins, the degeneration caps and the emitter bus were left as
separate nets.

Fix
---

The strap now starts at the end of the emitter bus. The extraction then
matches, with all four emitters of Q1 and Q2 and all four collectors of Q3
and Q4 on EP and EN.
