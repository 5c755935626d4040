.. ---------------------------------------------------------------------------
.. osc-common-mode.rst   oscillator fell into a common-mode mode
.. ---------------------------------------------------------------------------

Oscillator fell into a common-mode mode
=======================================

Symptom
-------

The first joint pair-and-oscillator deck (typical corner, 65 to 100 pH tank
lines, ideal bias sources) started differentially within 0.2 ns and then lost
the differential oscillation after about 1 ns. Both sides went on swinging in
phase at large amplitude, and the differential tank voltage decayed to a few
millivolts.

Cause
-----

The tank's centre tap was decoupled by 2 pF through 50 ohm. The common-mode
half circuit then saw the same tank line to an AC ground as the differential
half circuit, so a common-mode resonance sat at the same frequency with the
same Q. The large differential swing pumped it, and the common-mode mode won.
Section V-A of "W-Band Silicon-Based Frequency Synthesizers Using
Injection-Locked and Harmonic Triplers" warns that every high-Q common-mode
node must be quenched.

Fix
---

The centre tap BT is fed from VB_OSC through RB (300 ohm rppd) with no
capacitor on the tap, and the decoupling moved to the VB_OSC side. The
common-mode tank is now damped by RB, and the emitter centre tap ET is damped
by RE. The same deck then kept a steady differential oscillation for 6 ns.
