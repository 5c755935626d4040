.. ---------------------------------------------------------------------------
.. bias.rst   bias generator ilft_bias
.. ---------------------------------------------------------------------------

=========================
Bias generator ilft_bias
=========================

1. Design
=========

ilft_bias takes the 10 uA bench current at IBIAS and derives from it the
regulator's bias current and the four base references of the core. The
schematic is ``xschem/ilft_bias.sch``. It uses sg13_hv MOS devices, npn13G2,
rppd and cap_cmim only. VB_PAIR and VB_BUF come from diode-connected npn13G2
replicas fed from VIN, so they do not depend on VCORE. VB_OSC and VB_CAS are
fixed fractions of VCORE (0.900 and 0.967) taken from a filtered divider and
buffered by a low-impedance follower.

1.1 Mirrors
-----------

IBIAS enters the diode MN0, two units of an sg13_hv_nmos cell (w=5 um,
l=2 um, 5 uA) with a 20 kohm rppd in each source. Every NMOS current of the
block is a whole number of these units, each with its own source resistor.
MN1 sinks IB_LDO (four units, 20 uA). MN2 feeds the PMOS diode MP0 with
20 uA, and the PMOS cell (w=4 um, l=1 um, 10 kohm source resistor, 20 uA)
sources every current that flows out of VIN. The degeneration drops are 0.1 V in the NMOS cells and 0.2 V in the
PMOS cells. The PMOS outputs sit at 1.45 V or lower and need about 0.5 V, so
they keep more than 0.8 V of margin at VIN 3.0 V.

Outputs whose drains sit well above their diode run about 2% high from
channel-length modulation. IB_LDO is 20.5 uA and MP1 delivers 1.020 mA at
tt.

The mirror must hold its currents against the 100 MHz ripple of the
neighbour row. CPG (3.8 pF) from PGATE to VIN keeps the gate line on VIN,
which the 20 uA diode MP0 cannot do alone at that frequency. The cell is
4 um wide because the drain junctions to the VIN well and the gate overlap
of an output inject the ripple as a current into its replica, and a 10 um
cell left 0.16 mV on VB_PAIR even with CPG in place (see section 1.6).

1.2 Replicas
------------

QP is an npn13G2 Nx=1 fed with 1.0 mA by MP1 (fifty units). VB_PAIR drives
the bases of the pair's tail devices Q9A and Q9B (Nx=7 each), which run at
QP's current density, so the pair's tail is 12.8 to 13.2 mA at every corner
(operating points of the whole macro, schematic). QB is an Nx=1 device
with an 839 ohm rppd (w=2 um, l=6.2 um) in its emitter, fed with 0.30 mA by
MP2 (fifteen units). The replica recipe is that of the buffer design. CP
(2 pF) and CB (1 pF) decouple the two outputs, and VB_BUF has no further series
resistor.

1.3 VB_OSC and VB_CAS
---------------------

A plain divider cannot meet the VB_OSC load. Moving by less than 10 mV for
70 uA of base current needs a source resistance below 143 ohm, which costs
0.94 mA in a divider, and a 20 dB filter at 100 MHz behind 143 ohm would need
more than 100 pF. A simple sg13_hv_pmos follower is too weak as well (see
``failures/bias-follower-impedance.rst``). Each of the two outputs therefore
uses a flipped voltage follower, as below for VB_OSC.

- The divider RD1 to RD3 (30.4 kohm, 49 uA from VCORE) gives TAP_OSC at 0.90
  and TAP_CAS at 0.967 of VCORE. CT1 and CT2 (0.5 pF) form the first filter
  pole.
- MR1, four PMOS follower units (w=10 um, l=1 um) at 20 uA, places GATE_OSC
  one source-gate voltage below the tap. CG1 (1 pF) forms the second pole.
- MF1, two of the same units, has its source on VB_OSC and carries the fixed
  10 uA of MN5. At the same current density as MR1 it holds VB_OSC at the tap
  voltage.
- QS1 (Nx=1) sinks from VB_OSC whatever MP3 (0.28 mA) supplies beyond the
  load. Its base is the drain of MF1, so the current of MF1, and with it the
  output voltage, does not change with the load.
- CM1 (2 pF) from the output to the QS1 base sets the loop crossover and
  holds the base up while the output rises at start-up
  (``failures/bias-cas-startup-overshoot.rst``). CO1 (2 pF) decouples the
  output.

MI1 returns the 20 uA of MR1 from VIN into the tap, so the divider carries no
net load and the tap voltage does not depend on the IBIAS level
(``failures/bias-tap-replica-load.rst``). The divider lengths were trimmed in
simulation for the 6 mV drop across the switch MS and for the small offsets
of the followers. MP3 covers 150 uA of base current, which is what Q1 and Q2
draw at 10 mA each with the slow_hot current gain of 134
(``failures/bias-osc-shunt-starved.rst``). VB_CAS is built in the same way with
MP4 (0.16 mA) for up to 55 uA.

1.4 VB_TAIL
-----------

VB_TAIL drives the Colpitts tail devices Q10A and Q10B (Nx=7 each) from QPT,
an Nx=1 replica fed by MPO, 38 units of the PMOS mirror cell on PGATE. The
feed is therefore 0.77 mA at every temperature, and the tail about 14 times
that. A feed that followed absolute temperature, from a delta-Vbe cell, left
slow_hot with 0.665 V of swing and too little lock range for -6 dBm of input
(``failures/osc-tail-weak-lock.rst``), and was removed.

The table below gives the feed at the operating point of the whole macro
(weak deck, code of the corner, extracted core, operating point alone).

=========  ==========  ==========
Corner     QPT         VB_TAIL
=========  ==========  ==========
tt         0.776 mA    0.863 V
slow_hot   0.768 mA    0.795 V
slow_cold  0.767 mA    0.927 V
fast_cold  0.785 mA    0.904 V
=========  ==========  ==========

1.5 Without IBIAS
-----------------

Every current of the block is a copy of IBIAS, so all outputs are off while
IBIAS is absent. The divider is switched by MS, whose gate DIV_EN_N is pulled
to VCORE by the long device MPU (0.2 uA) and held low by MN3 (5 uA) while
IBIAS flows. RL1 and RL2 (103 kohm) hold VB_OSC and VB_CAS at VSS, and the
replica diodes hold VB_PAIR and VB_BUF below 0.45 V. MPO is off with the
rest of the PMOS mirror, so VB_TAIL falls to VSS as well. The highest voltage
across any device in this state is VIN, from drain to source of MI1 and MI2,
whose taps fall to VSS.

1.6 Supply rejection
--------------------

Every PMOS device of the block has its source resistor and its well on VIN,
so ripple on VIN reaches an output in two ways. The gate line lags VIN where
its diode is too weak to follow, and the drain capacitance of the output
(junction to the well and gate overlap) drives the ripple as a current into
the replica diode behind it. CPG removes the first, and the narrow
devices shrink the second. VB_TAIL matters most, because 1 mV on it moves
the Colpitts tail current by 4%. Section 4 gives the rejection of each
output at 100 MHz, and ``failures/neighbour-supply-path.rst`` the effect on
the locked phase.

2. Ports
========

The subcircuit has the following ports, in netlist order.

=======  =========  ==========================================================
Port     Direction  Description
=======  =========  ==========================================================
VIN      supply     3.0 to 3.6 V, feeds the PMOS mirror
VCORE    supply     1.50 V from ilft_ldo, feeds the divider only
IBIAS    input      10 uA sourced into the pin, sits at 0.89 to 1.02 V
IB_LDO   output     20 uA sink for the regulator bias, pin near VIN - 1 V
VB_OSC   output     0.900 x VCORE, oscillator base reference
VB_PAIR  output     QP replica voltage, pair tail reference
VB_BUF   output     QB replica voltage, buffer base reference
VB_CAS   output     0.967 x VCORE, cascode base reference
VB_TAIL  output     QPT replica voltage, Colpitts tail reference
VSS      ground
=======  =========  ==========================================================

3. Devices
==========

The table lists every device. The follower devices of VB_CAS (MI2, RI2, MR2,
MN6, RN6, CG2, MF2, MN7, RN7, QS2, CM2, CO2, RL2) repeat those of VB_OSC with
the next number.

========  ======================================  ============================================
Device    Size                                    Reason
========  ======================================  ============================================
MN0       hv nmos 5/2 um, m=2                     IBIAS diode, 5 uA cell, Vgs 0.82 V (tt)
RN0       rppd 0.5 x 38.6 um, m=2                 20 kohm cell resistor, 0.1 V at 5 uA
MN1, RN1  cell x4                                 IB_LDO sink, 20 uA
MN2, RN2  cell x4                                 20 uA into the PMOS diode
MN3, RN3  cell x1                                 5 uA enable against 0.2 uA of MPU
MP0       hv pmos 4/1 um                          PMOS diode, 20 uA cell, Vsg 1.3 V (tt)
RP0       rppd 0.5 x 19.2 um                      10 kohm cell resistor, 0.2 V at 20 uA
MP1, RP1  PMOS cell x50                           1.0 mA into QP
MP2, RP2  PMOS cell x15                           0.30 mA into QB
MP3, RP3  PMOS cell x14                           0.28 mA, covers 150 uA of VB_OSC load
MP4, RP4  PMOS cell x8                            0.16 mA, covers 55 uA of VB_CAS load
CPG       cap_cmim 50 x 50 um                     3.8 pF, holds PGATE on VIN at 100 MHz
QP        npn13G2 Nx=1                            pair replica at 1.0 mA
CP        cap_cmim 36.5 x 36.5 um                 2 pF decoupling of VB_PAIR
QB        npn13G2 Nx=1                            buffer replica at 0.30 mA
RB        rppd 2 x 6.2 um                         839 ohm, sets the buffer current with R3, R4
CB        cap_cmim 26 x 26 um                     1 pF decoupling of VB_BUF
MPO, RPO  PMOS cell x38                           0.77 mA into QPT at every corner
QPT       npn13G2 Nx=1                            Colpitts tail replica
CTL       cap_cmim 26 x 26 um                     1 pF decoupling of VB_TAIL
MPU       hv pmos 0.5/20 um                       0.2 uA pull-up, turns MS off without IBIAS
MS        hv pmos 100/0.5 um, ng=10               divider switch, 130 ohm (tt)
RD1       rppd 1 x 3.42 um                        954 ohm, divider top
RD2       rppd 1 x 7.88 um                        2.11 kohm, between the taps
RD3       rppd 1 x 105.71 um                      27.4 kohm, divider bottom
CT1, CT2  cap_cmim 18 x 18 um                     0.5 pF, first filter pole
MI1, RI1  PMOS cell x1                            returns the 20 uA of MR1 to the tap
MR1       hv pmos 10/1 um, m=4                    replica of MF1 at 20 uA, Vsg 0.80 V (tt)
MN4, RN4  cell x4                                 MR1 sink, 20 uA
CG1       cap_cmim 26 x 26 um                     1 pF, second filter pole
MF1       hv pmos 10/1 um, m=2                    follower at 10 uA, density of MR1
MN5, RN5  cell x2                                 MF1 sink, 10 uA
QS1       npn13G2 Nx=1                            shunt, 0.11 to 0.25 mA
CM1       cap_cmim 36.5 x 36.5 um                 2 pF Miller capacitor
CO1       cap_cmim 36.5 x 36.5 um                 2 pF output decoupling
RL1       rppd 0.5 x 200 um                       103 kohm, holds VB_OSC low without IBIAS
========  ======================================  ============================================

Every MOS device states its junction areas and perimeters (0.34 um
diffusions). The PMOS devices of the mirror and MI1, MI2
have their bulk on VIN. MR1, MR2, MF1 and MF2 each sit in their own well tied
to their source, so the replica and the follower see no body effect. The
capacitors add up to about 15,000 um2.

4. Performance
==============

The figures below come from the schematic netlist
(``build/xschem/ilft_bias.spice`` from ``make netlist``) in ngspice 45, in
the block fixture of section 5. Each table names the deck that made it.

The DC operating point with the base-current loads of section 5 is given in
the table below (``dc`` deck, operating point).

==================================  =======  ========  =========  =========
Figure                              tt       slow_hot  slow_cold  fast_cold
==================================  =======  ========  =========  =========
VB_OSC (V)                          1.3498   1.3508    1.3504     1.3482
VB_CAS (V)                          1.4499   1.4503    1.4510     1.4496
VB_PAIR (V)                         0.878    0.814     0.942      0.915
VB_BUF (V)                          1.060    0.972     1.144      1.102
IBIAS pin (V)                       0.921    0.929     1.015      0.889
IB_LDO, pin at VIN - 1 V (uA)       20.5     20.3      20.4       20.7
QP current (mA)                     1.008    0.971     0.998      1.029
QB current (mA)                     0.283    0.250     0.281      0.302
VIN current, IBIAS excluded (mA)    2.817    2.977     2.531      2.713
VCORE current (uA)                  49       44        45         54
==================================  =======  ========  =========  =========

The block draws 2.87 mA from VIN and VCORE at tt, of which 2.2 mA is replica
current (QP, QB and QPT), and at most 3.02 mA (slow_hot). The 20 uA of
IB_LDO comes from the regulator's pin and is not included.

The sensitivity of the outputs is given in the next table (``sens`` deck for
the DC sweeps and the 100 MHz .ac points, ``zout`` deck for the output
impedance).

==========================================  =======  ========  =========  =========
Figure                                      tt       slow_hot  slow_cold  fast_cold
==========================================  =======  ========  =========  =========
VB_OSC change, load 0 to 70 uA (mV)         -1.0     -3.6      -0.8       -0.3
VB_OSC change, load 0 to 140 uA (mV)        -2.0     -7.1      -1.7       -0.5
VB_CAS change, load 0 to 60 uA (mV)         -0.7     -2.7      -0.6       -0.2
VB_OSC over VCORE, 1.45 to 1.55 V (V/V)     0.890    0.888     0.889      0.891
VB_CAS over VCORE, 1.45 to 1.55 V (V/V)     0.961    0.957     0.962      0.962
VB_OSC change, VIN 3.0 to 3.6 V (mV)        1.0      1.1       1.1        0.9
VB_CAS change, VIN 3.0 to 3.6 V (mV)        0.5      0.6       0.6        0.5
VB_PAIR change, VIN 3.0 to 3.6 V (mV)       0.6      0.7       0.7        0.5
VB_BUF change, VIN 3.0 to 3.6 V (mV)        3.4      3.5       3.8        3.4
VB_TAIL change, VIN 3.0 to 3.6 V (mV)       0.2      0.3       0.2        0.1
VCORE to VB_OSC at 100 MHz (dB)             -43.7    -51.0     -44.8      -38.3
VCORE to VB_CAS at 100 MHz (dB)             -39.1    -46.6     -38.9      -33.9
VIN to VB_OSC at 100 MHz (dB)               -54.9    -47.1     -55.4      -57.7
VIN to VB_CAS at 100 MHz (dB)               -57.1    -51.5     -58.9      -59.1
VIN to VB_PAIR at 100 MHz (dB)              -51.1    -49.1     -50.6      -52.6
VIN to VB_BUF at 100 MHz (dB)               -39.1    -38.6     -39.0      -39.2
VIN to VB_TAIL at 100 MHz (dB)              -59.0    -56.6     -57.5      -60.6
VB_OSC output impedance at 1 kHz (ohm)      13.8     48.6      11.3       3.6
VB_OSC output impedance peak (ohm)          167      373       159        115
VB_CAS output impedance at 1 kHz (ohm)      12.2     44.5      10.6       2.9
VB_CAS output impedance peak (ohm)          264      481       221        188
==========================================  =======  ========  =========  =========

Thus 20 mV of ripple at 100 MHz on VCORE leaves at most 0.25 mV on VB_OSC
and 0.4 mV on VB_CAS. The same ripple on VIN leaves at most 0.09 mV on
VB_OSC, 0.05 mV on VB_CAS, 0.07 mV on VB_PAIR, 0.03 mV on VB_TAIL and
0.24 mV on VB_BUF. The output impedance peaks between 25 and 50 MHz, where
the loop gain runs out and the 2 pF output capacitor takes over. Its phase
stays between -89 and +77 degrees from 1 kHz to 10 GHz at every corner
(``zphase`` deck), so its real part is positive and the follower loops stay
stable with any passive load.

The transient figures are given in the table below (``tranx`` deck). The
supplies rise in 1 us, IBIAS steps to 10 uA at 5 us in 10 ns or in 1 us, and
the base-current loads step on at 20 us in 10 ns. The maxima are the highest
values over the whole run.

==========================================  =======  ========  =========  =========
Figure                                      tt       slow_hot  slow_cold  fast_cold
==========================================  =======  ========  =========  =========
VB_CAS maximum (V)                          1.4501   1.4528    1.4512     1.4497
VB_OSC maximum (V)                          1.3505   1.3583    1.3513     1.3483
VB_CAS minimum after the load step (V)      1.4466   1.4354    1.4484     1.4490
VB_OSC minimum after the load step (V)      1.3446   1.3261    1.3435     1.3471
VB_TAIL within 1%, after IBIAS (us)         2.0      2.2       2.7        1.8
==========================================  =======  ========  =========  =========

The two IBIAS rise times give the same figures within 0.1 mV. VB_CAS stays at
least 47 mV below VCORE. The settling time of VB_TAIL is counted from the
start of the 10 ns IBIAS step.

With IBIAS at zero, the block and the core stand-ins of section 5 draw the
currents below (``stand`` deck, 17 us after the supplies have risen).

==========================================  =======  ========  =========  =========
Figure                                      tt       slow_hot  slow_cold  fast_cold
==========================================  =======  ========  =========  =========
VIN current (nA)                            7.9      160       0.0        1.3
VCORE current (nA)                          0.1      730       0.0        0.0
IB_LDO (nA)                                 0.0      0.3       0.0        0.0
VB_OSC (mV)                                 0.1      2.9       0.0        0.0
VB_CAS (mV)                                 0.1      1.7       0.0        0.0
VB_PAIR (V)                                 0.349    0.447     0.269      0.360
VB_BUF (V)                                  0.205    0.394     0.156      0.212
Pair stand-in collector current (nA)        0.0      728       0.0        0.0
==========================================  =======  ========  =========  =========

At slow_hot the leakage of MP1 lifts VB_PAIR to 0.45 V, and the pair stand-in
carries 0.73 uA, against 5.7 mA once IBIAS is present. The oscillator and
buffer stand-ins stay below 1 nA at every corner.

The same deck checks the ratings at its last point with IBIAS on and at
17 us with IBIAS off. With IBIAS on, the largest MOS voltage is 2.68 V (MP1
drain to source, fast_cold) and the largest npn13G2 collector-emitter voltage
is 1.451 V (QS2). With IBIAS off, MI1 and MI2 carry the full VIN (3.6 V at
fast_cold) from drain to source, and every npn13G2 stays below 0.45 V.

With IBIAS on, the transistor stand-ins give outputs within 1 mV of the DC
table at tt. At the other corners they draw less base current than the sinks,
and VB_OSC is up to 6.7 mV higher (slow_hot).

The ``stand``, ``zphase`` and ``mc`` figures were made before the mirror
cell was narrowed and CPG was added, and have not been run again. Every
figure of this section was made while VB_TAIL still came from the delta-Vbe
cell, whose 3.8 pF gate capacitor set the settling time of VB_TAIL, and the
VB_TAIL and VIN current rows have not been run again with the constant
feed.

A mismatch run at tt (``mc`` deck, MOS and rppd mismatch of the kit, 40 runs,
seed 11) gives a standard deviation of 2.0 mV on VB_OSC, 1.6 mV on VB_CAS
(highest 1.4543 V), 0.5 mV on VB_PAIR and 2.9 mV on VB_BUF, 0.18 uA on IB_LDO
and 0.9% on the QP current. HBT mismatch was not included.

5. Testbench
============

The fixture holds VIN at the corner voltage and VCORE at 1.5 V with ideal
sources. An ideal 10 uA source from VIN drives IBIAS. IB_LDO is taken to an
ideal VIN - 1 V source through 100 ohm. In the ``dc``, ``sens``, ``zout`` and
``tranx`` decks each base reference is loaded by a DC current sink, whose
values are listed below. They are the base currents of the core devices at
their collector currents with the npn13G2 current gain of each corner (model
run). The buffer currents are those of the buffer design (12.0, 9.3, 12.5 and
13.5 mA). At slow_cold the VB_OSC load is the 70 uA budgeted for the
oscillator, above the 47 uA that the model gives.

=========  =======================================  =====  ========  =========  =========
Output     Load                                     tt     slow_hot  slow_cold  fast_cold
=========  =======================================  =====  ========  =========  =========
VB_OSC     Q1, Q2 Nx=4 at 10 mA each (uA)           49     149       70         14
VB_CAS     Q7, Q8 Nx=8 at 6 mA each (uA)            18     55        17         5
VB_BUF     Q5, Q6 Nx=4 at the buffer current (uA)   22.5   53        22         7.3
VB_PAIR    Q3, Q4 Nx=4 at 4 mA each (uA)            13     40        12         3.7
=========  =======================================  =====  ========  =========  =========

The ``stand`` deck replaces the sinks with npn13G2 stand-ins of the core
behind their own rppd feeds: Q3 and Q4 (Nx=4) through 2 kohm, Q1 and Q2
(Nx=4) through 300 ohm with 140 ohm to VSS at the emitters, Q5 and Q6 (Nx=4)
through 1.17 kohm with 22.5 ohm emitter resistors, and the Nx=8 cascode
through 1 kohm. The supplies rise in 2 us, and IBIAS rises from 20 us to
21 us.

Typical is tt at 27 C with VIN 3.3 V. The slow corners use ss with wcs
resistors, capacitors and HBTs at VIN 3.0 V (slow_hot at 125 C, slow_cold at
-40 C), and fast_cold uses ff with bcs at -40 C and VIN 3.6 V. The transient
decks use the gear method with reltol 1e-4. The fixture decks are not yet in
the repository.

6. Limitations
==============

The figures are schematic figures without wire loads. The layout is not
drawn.

MP2 delivers 0.306 mA at tt, 2% above the 0.30 mA of the buffer fixture,
so VB_BUF is 1.060 V against the 1.056 V of the buffer design. The largest
difference is 8 mV at fast_cold.

The references do not wait for VCORE. While IBIAS flows and VCORE is still
low, for instance while the regulator starts, the core's base-collector
junctions conduct into VCORE. With VCORE held at 0 V the four references sit
between 0.86 and 1.03 V and this current is 1.0 mA in all at tt and
slow_cold, limited by the replica feeds and by MP3 and MP4. With VCORE at
0.5 V the core already draws current in its normal direction (``lowcore``
deck, transistor stand-ins, operating points at VCORE 0, 0.5 and 1.0 V).

At IBIAS off, MI1 and MI2 see the full VIN from drain to source, which
reaches the 3.6 V rating at the highest supply.
