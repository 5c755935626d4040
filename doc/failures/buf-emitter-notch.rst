.. ---------------------------------------------------------------------------
.. buf-emitter-notch.rst   buffer rejection of the input frequency
.. ---------------------------------------------------------------------------

Buffer passed the input frequency
=================================

Symptom
-------

The first cut of ilft_buf had a 6 x 6 um emitter capacitor (55 fF) beside
the 150 pH degeneration line. In the .ac block fixture at tt (schematic, with
estimated wire loads) the gain from the Q1 emitter current to the output was
only 25.9 dB lower at 25.7 GHz than at 77.1 GHz, against the 40 dB that the
fundamental purity budget asks of the buffer.

Cause
-----

With the line and the wire loads, the emitter network resonated at about
46 GHz. The notch in the transconductance sat between the input frequency and
the carrier, and at 25.7 GHz the network was a small inductive degeneration
that hardly reduced the gain.

Fix
---

The emitter capacitor was raised to 12 x 12 um (218 fF), which moves the
resonance with the 150 pH line to about 26 GHz. The notch now falls on the
input frequency and the network stays capacitive at 77 GHz. With that change
alone the ratio rose to 39.5 dB. In the final design (coupling capacitor, load
line and output capacitor retuned) it is 53.0 dB at tt and at least 50.9 dB
at every corner.
