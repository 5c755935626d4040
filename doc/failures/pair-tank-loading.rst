.. ---------------------------------------------------------------------------
.. pair-tank-loading.rst   pair coupled onto the tank stopped the oscillator
.. ---------------------------------------------------------------------------

Pair coupled onto the tank stopped the oscillator
=================================================

Symptom
-------

In the explored tank-injection form (``doc/corner_budget.rst``, Section 5),
with the pair's 0.3 pF coupling capacitors moved from the Colpitts emitters
to the tank nodes (BP, BN), no code started at slow_hot or tt. An .ac run of
the core at its operating point put the tank's net conductance at slow_hot
code 0 at +1.8 mS differential, against -1.8 mS with the emitter coupling.
With 7.6 fF capacitors onto the tank and the 107 pH chokes, every code but
code 3 started at slow_hot, and code 0 locked from 73.5 to 79.5 GHz with
0 dBm, but the pair reached 1.71 V collector-emitter at 78.0 GHz. The runs
used the extracted netlist of the emitter-injected core with its nets and
sizes edited.

Cause
-----

The pair's collector admittance at 77 GHz is mainly Cbc's feedback into its
base, which the 50 ohm source holds at a higher impedance than Cbe. An .ac
run gave 4.4 mS differential at slow_hot, of which the choke's loss is
0.64 mS. Coupled straight onto the tank, this loads it beyond the Colpitts'
negative conductance. A small coupling capacitor instead makes the pair's
collector a second resonator, lightly damped once its loss is cancelled,
and the collector then swings further than the tank.

Fix
---

The coupling capacitors go to a tap at half the length of each tank line
(pins TP, TN), which passes half of the pair's current into the tank and
loads it with a quarter of the pair's admittance, and the pair's collector
swing stays near half the tank's. Cross-coupled 6 fF capacitors (CNP, CNN)
cancel most of Cbc. With both, the net conductance at slow_hot code 3 is
-0.83 mS (``doc/corner_budget.rst``, Section 2).
