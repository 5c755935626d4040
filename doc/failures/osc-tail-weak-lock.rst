.. ---------------------------------------------------------------------------
.. osc-tail-weak-lock.rst   weak input unlocked at slow_hot
.. ---------------------------------------------------------------------------

Weak input unlocked at slow_hot
===============================

Symptom
-------

With -6 dBm at 77.0 GHz, the macro at slow_hot did not lock on its band
code 0, which runs free at 75.62 GHz. The output phase moved 1621 degrees in
the 4 ns window (weak bench, ``signoff sim`` on the extracted core). The same
code locked at 76.2 GHz with -6 dBm but not at 76.6 GHz, and it locked at
77.0 GHz with -3 dBm.

Cause
-----

The pair's third-harmonic current with -6 dBm is 1.40 mA a side at slow_hot,
against 2.59 mA at tt and 2.27 mA at slow_cold. The Colpitts tail was then
a copy of a delta-Vbe cell, so it was largest at 125 C (1.02 mA in QPT,
13.7 mA of tail), and the tank swung 0.665 V at slow_hot, as much as at tt
(0.68 V) and more than at slow_cold (0.46 V). Adler's half-width
I_inj / (4 pi C V) falls with that amplitude, and Q1's capacitances, which
grow with the swing, pull the free-running frequency down. The injection
per volt of swing at slow_hot was 2.1 mA/V, against 3.8 at tt, 4.9 at
slow_cold and 5.8 at fast_cold.

The delta-Vbe tail had been added for the emitter-injected core, whose codes
did not all start at slow_hot (``osc-amplitude-lock-range.rst``). On the tap
core with the 65 fF C2, the heaviest code starts at slow_hot with far less
tail current.

Budget
------

The table below gives runs of the weak deck at slow_hot, code 0, -6 dBm at
77.0 GHz, with the bias netlist edited by hand (extracted core, whole macro).
The feed is the current into QPT, and the tail is about 14 times that.

==============================  ==========  ==============  =============
Tail feed                       Code 0 (V)  Phase in window Code 3 (V)
==============================  ==========  ==============  =============
delta-Vbe copy, 32 units        0.665       1621 degrees    0.472
delta-Vbe copy, 26 units        0.548       729 degrees     not run
constant, 42 units of MP0       0.526       372 degrees     0.329
constant, 40 units of MP0       0.501       0.04 degree     0.301
delta-Vbe copy, 22 units        0.464       0.05 degree     0.256
constant, 37 units of MP0       0.4625      0.05 degree     0.254
constant, 34 units of MP0       0.423       0.05 degree     0.197
==============================  ==========  ==============  =============

The lock at -6 dBm therefore needs the code 0 amplitude at or below about
0.5 V at slow_hot, and code 3, with the most bank capacitance, needs 0.2 V
for the start-up row. With a constant feed the first holds up to 40 units
and fails at 42, and the second holds down to about 34.2 units (0.197 V at
34). With 37 units code 3 reaches 0.2 V from the 1 mV kick in 1.72 ns,
against the 3 ns of the start-up row. A delta-Vbe copy of 22 units would feed slow_cold with
0.45 mA, a third less than before, where code 3 already swung least of the
cold codes, so the feed was made constant instead (slow_cold with 22 units
was not run). At -40 C the constant feed is 13% above the old copy.

Two other levers were run at the same point and were not enough alone:

* The pair's tail raised by 1.4 (RP1 and MP1 at 70 units): 1155 degrees.
* An input match outside the core, a 38 fF cap_cmim in series with each input
  and a 450 pH line across the pair's inputs after them (.ac runs of the
  macro). With a line Q of 15 at 25.7 GHz the pair's base voltage per unit
  of source EMF rose from 0.638 to 0.853 and the run slipped one cycle
  (361 degrees). With the Q of 15 at 77 GHz taken to 25.7 GHz by the
  square root of frequency (8.7), the best of nine sizes gave 0.743, because
  the input's own loss (33.7 ohm of 33.7 - j196 ohm differential) is
  comparable with the line's. The match is not built.

Fix
---

MPO is now 38 units of the PMOS mirror cell (w=4 um, l=1 um, 10 kohm
source resistor) gated from PGATE, the middle of the window from 34.2 to
41 units at slow_hot, about 9% either side. QPT is fed 0.77 mA at every
corner (0.768 mA at slow_hot, 0.785 mA at fast_cold, operating points of the
whole macro). The delta-Vbe cell and its start-up path are removed. The
table below gives the runs at each corner of the first cut with 37 units,
with the band code of that corner (hand-edited netlist as above, extracted
core). The sign-off figures of the built 38 units are in the README.

==========  ====  ==========  ===============  ===============  ============
Corner      Code  Amplitude   76.0, 78.0 GHz   77.0 GHz,        Code 3 free
                              with 0 dBm       -6 dBm           (V)
==========  ====  ==========  ===============  ===============  ============
tt          1     0.565 V     locked, -6.39    locked, -5.96    0.494
                              and -5.13 dBm    dBm
slow_hot    0     0.4625 V    locked, -8.44    locked, -9.17    0.254
                              and -8.54 dBm    dBm
slow_cold   1     0.512 V     locked, -6.07    locked, -6.59    0.394
                              and -5.69 dBm    dBm
fast_cold   3     0.5625 V    locked, -7.20    locked, -6.24    0.5625
                              and -5.43 dBm    dBm              (code 3)
==========  ====  ==========  ===============  ===============  ============

The highest npn13G2 collector-emitter voltage of these runs is 1.484 V and
the highest sg13_lv terminal voltage 1.177 V. The cost is output at
slow_hot, where the lowest of the 0 dBm runs falls from -6.56 to -8.54 dBm
against the -10 dBm of the drive row.
