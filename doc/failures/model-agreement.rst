.. ---------------------------------------------------------------------------
.. model-agreement.rst   Adler model edges against the transistor edges
.. ---------------------------------------------------------------------------

Adler model edges against the transistor edges
==============================================

Symptom
-------

The specification's model_agreement row asks the model's lock edges at
0 dBm at tt to lie within 0.3 GHz of the transistor edges. The model bench
(``signoff sim signoff/ilft.toml model --corner tt``, extracted core) finds
the transistor edges at 75.48 and 79.25 GHz. The model, with its half-width
and centre from two pulled runs, puts them at 76.06 and 78.81 GHz, so
edge_error_ghz is 0.58 GHz.

Cause
-----

The core does not follow a phase-only Adler equation over its lock range,
because its amplitude moves with the locked phase. Three facts from the
model bench's own runs show it:

- The locked output phase turns by about 265 degrees from the low edge to
  the high edge (-140 degrees at 75.53 GHz to -405 degrees at 79.20 GHz,
  unwrapped), where Adler's equation allows 180 degrees.
- Inverted through Adler's equation, the beat of a pulled run gives a
  half-width that grows as the run nears an edge. On the low side it is
  1.18, 1.28 and 1.41 GHz at 73.81, 74.31 and 75.03 GHz, while the edge
  itself lies 1.89 GHz below the centre.
- The output amplitude falls by 9% between 78.8 and 79.2 GHz, just inside
  the high edge, so the injection grows against the oscillation there.

Attempts
--------

Each attempt took the half-width and centre from runs other than the edge
search, as the specification asks. The table below gives the edges each
predicts against 75.48 and 79.25 GHz.

======================================================  ================  ==========
Attempt                                                 Edges (GHz)       Error
======================================================  ================  ==========
1. Adler fit of the locked phases at 76.0, 77.1, 78.0   75.98, 78.26      0.99 GHz
2. I3 (A_e/A_b) / (2 pi C A) from tank measurements     71.6, 82.1        3.9 GHz
3. Two pulled runs 3 GHz either side of the free run    76.06, 78.81      0.58 GHz
======================================================  ================  ==========

1. The edge search's first round. Its fit gives a centre of 77.12 GHz and a
   half-width of 1.14 GHz, narrower than the core, because the locked
   phase is not a sine of the detuning.
2. Adler's half-width for a current I3 injected at the emitter, with the
   tank capacitance C measured by adding 10 and 20 fF at each tank node of
   the macro (85.5 fF a side, both agree within 0.5%), the emitter-to-base
   swing ratio A_e/A_b of 0.454 and the tank amplitude A of 0.636 V from
   the free run, and I3 of 3.95 mA from the injection deck. It gives
   5.25 GHz about the free-running 76.81 GHz, 2.8 times the core's half-width, so the emitter-to-base swing
   ratio does not describe how the emitter current reaches the tank. The
   runs were made once at tt with the project's benches, outside CI.
3. The model bench as it stands. The pulled runs at 73.81 and 79.81 GHz
   beat at +3.35 and -1.94 GHz, and Adler's equation gives a centre of
   77.44 GHz and a half-width of 1.37 GHz.

Two analyses of the same runs, neither built into the bench, came closer.
Runs 0.45 GHz below the low edge and 0.25 GHz above the high edge give
75.41 and 78.92 GHz (0.33 GHz), but choosing them needs the edges. Fitted
to all seven pulled runs, the strong-injection form of the equation, in
which the pull is B K sin(theta) / (1 + K cos(theta)), gives 75.81 and
79.00 GHz (0.33 GHz).

Status
------

model_agreement stays open with 0.58 GHz (``signoff/pending``). A model that
meets it needs the oscillator's amplitude as a second state, so that the
injection grows against a shrinking swing near the edges. The phase-only
model keeps its place for the sweeps of ``make records``, whose figures are
marked as the model's.
