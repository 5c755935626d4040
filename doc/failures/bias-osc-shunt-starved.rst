.. ---------------------------------------------------------------------------
.. bias-osc-shunt-starved.rst   VB_OSC shunt current at slow_hot
.. ---------------------------------------------------------------------------

VB_OSC shunt starved at slow_hot
================================

Symptom
-------

In the first cut of ilft_bias, MP3 supplied 0.2 mA (ten units) and the
pull-down RL1 was 31 kohm (rppd 0.5 x 60 um). At slow_hot with 149 uA of base
current on VB_OSC, the shunt QS1 carried only 5.7 uA and its base sat at
0.60 V, so the follower loop had almost no gain left (schematic, block
fixture, ``dc`` deck).

Cause
-----

The base current had been estimated for the cold corner. The npn13G2 current
gain of Q1 and Q2 at 10 mA is lowest at slow_hot (134 against 424 at
slow_cold, model run), so the load there is 149 uA. RL1 took a further
42 uA.

Fix
---

MP3 was raised to fourteen units (0.28 mA) and RL1 to 103 kohm
(rppd 0.5 x 200 um). QS1 now carries 113 uA at slow_hot, and VB_OSC moves by
3.6 mV for 70 uA and by 7.1 mV for 140 uA at that corner. MP4 of VB_CAS was
sized for the slow_hot load of 55 uA in the same way.
