.. ---------------------------------------------------------------------------
.. layout.rst   drawn core ilft_core
.. ---------------------------------------------------------------------------

======================
Drawn core ilft_core
======================

1. Design
=========

The harmonic pair, the oscillator, the switched bank and the output buffer
are drawn as one cell, ``ilft_core``, by the Magic script
``layout/ilft_core.tcl`` (``make layout``). The cell is 118.68 by
164.45 um. Its two halves are mirror images about the vertical axis at
x = 0, with the P devices at negative x and the N devices at positive x.
Devices that have no partner (RT, RB, the bank switches, the VCH divider
and the decoupling caps) sit on the axis, or in mirrored places two by
two. The split tail sources (Q9A and Q9B, Q10A and Q10B) are drawn one on
each half, and the pair's tail cap CT as two caps of half its area, one on
each side, which LVS merges. The origin is the centre of the oscillator
row.

.. image:: ilft_core.png
   :width: 60%

Every size is given once, in the table at the top of the script, under
the instance names of the leaf schematics. The rows and columns of the
floorplan are computed from that table, so that a changed Nx, W, cap side
or resistor length is a one-line edit. The pair is drawn last, in its own
section, so that it can be replaced alone.

The pair's coupling caps CCP and CCN leave on Metal5 to the tank line taps
(TP, TN). Its neutralisation caps CNP and CNN sit under the inner emitter
columns, just below the bank feed pads, as mirror images. Each top rises on
TopMetal1 to its own collector bus, and each bottom crosses the axis on
Metal4 under the VSS spine to the far base bus (CNP to B4, CNN to B3). The
two crossings are 1.2 um apart in y, so the halves differ there and in one
0.6 by 0.6 um overlap of Metal4 and Metal5 between the two base nets.

The wire-load capacitors of the leaf schematics (``devices/capa`` with
``lvs_ignore``) are not drawn. LVS compares the layout with
``spice/ilft_core.spice`` and the leaves netlisted without them
(``build/lvs/``), and the extracted wiring capacitance replaces them in
every simulation of the drawn core.

1.1 Floorplan
-------------

The rows are listed from the top of the cell to the bottom in the
following table.

==========  ===================  ============================================
Row         y (um)               Contents
==========  ===================  ============================================
Top         43.8                 RB on the axis, the bias and tap pins
Osc tail    34.5                 Q10A and Q10B
Cascode     24.5                 Q7 and Q8, C5 and C6 outside, C7 on the
                                 axis
Buffer      14.5                 Q5 and Q6, R3 and R4 below them beside R1
                                 and R2, C1 to C4 outside
Osc         0                    Q1 and Q2, RT between the base buses, C8
                                 on the axis
Pair        -10.5                Q3 and Q4 with R3 and R4 in the free column,
                                 C2P and C2N outside, the bank switches and
                                 caps on the axis
Pair tail   -30.5                Q9A and Q9B, CCP, CCN and the CT halves
                                 outside, the feed resistors R0P to R1N on
                                 the axis
Input       -43.7                the input caps C3 and C4
Row B       -52.5 to -79.7       the VB_PAIR cap C5 on the axis, each bit's
                                 R0S, C0G and R0G beside it
Row C       -82.7 to -109.4      the VCH divider RD1 and RD2 and its cap CD
==========  ===================  ============================================

The base bus of each oscillator half (BP, BN) leaves the row's outer end
on Metal4 at y = -3.95 and runs to the side edge over no cap plate,
because the plates of C2P and C2N start 1.3 um below the line's centre,
with CCP, CCN and the CT halves under them. The emitters of Q3 and Q4
(TAIL) are joined across the axis on TopMetal2 at the collector bus of the
Q9 row (y = -26.2), below the bank switches and caps, which is why that
row stands 20 um below the pair. VB_OSC runs from RB down Metal4 in the
pair's free column to the base feeds R3 and R4.

The buffer's emitter resistors R3 and R4 are 21.5 um wide, wider than Q5
and Q6, and stand 1.7 um outside the bias resistors R1 and R2. Their outer
ends, 36.47 um from the axis, set the column of the outer caps 3 um
further out.

A substrate ring of pSD contacts under Metal1 and Metal2, 2 um wide, runs
round the cell and carries VSS. The emitters of the tail sources, a Metal5
rail above row B and the returns of the outer caps are tied to it.

1.2 Devices
-----------

Each model is drawn as given in the following table.

==============  ==============================================================
Model           Drawing
==============  ==============================================================
npn13G2         The kit's KLayout PyCell (``npn13G2_code.py``) of the
                schematic's Nx, one cell for each device, written by
                ``layout/npn_cells.py`` for every Nx from 1 to 10 into
                ``build/layout/npn13G2.gds`` and read after
                ``gds readonly true``. The first emitter of every device
                stands 17 um from the axis and the emitters are 1.85 um
                apart. At each emitter a Metal1 strap joins the base and
                collector bars to the row's buses, and a Via2 the emitter
                bus to Metal3.
cap_cmim        Magic's generator. The top plate is TopMetal1 and the bottom
                plate Metal5.
rppd            Magic's generator with ``bar 0``, in straight segments joined
                in series on Metal2 where it is long. ``layout/extblock.py``
                adds EXTBlock (111/0) 0.18 um round each resistor's poly,
                which Magic leaves out of its GDS.
sg13_lv_nmos    Magic's generator with a guard ring and gate contacts at both
                ends, each finger W/ng rounded to 10 nm, then edited in its
                cell as described in Section 1.3.
==============  ==============================================================

1.3 Bank
--------

Each bit is one row on the axis: the switch in the middle, its series caps
(C0P and C0N, C1P and C1N) 0.45 um outside the Metal4 drops of its buses,
and the top plates of both bits joined to BP and BN by a TopMetal1 strap
down from the Metal2 link to RT. Bit 1 is the upper row. The feed resistors
stand below bit 0 and are reached on Metal4 0.3 um wide.

The capacitance of the switched nodes (S0P, S0N, S1P, S1N) across an open
switch counts twice against the step, so the switches are drawn to keep
the two sides apart. Each source and drain strip keeps its contacts on one
half of the finger only, the P strips below the middle and the N strips
above it, with 0.2 um between the two halves and 0.15 um given up at the
outer end next to the gate bar. No P strip then faces an N strip on
Metal1, and the silicide carries the current along the bare half. About
37% of each finger's width is contacted, which adds a little source and
drain resistance that the extraction (capacitance only) does not see. The
P strips join on a Metal2 bus 0.4 um
wide over their contacts, 0.5 um inside the lower edge of the diffusion,
and the N strips on a like bus at the upper edge, the two buses 1.0 um
(M0) and 1.1 um (M1) apart. Each bus leaves on its own side, up a stack to
Metal5 and straight into the bottom plate of its cap.

The Metal2 and Via1 of the generator's gate bars are removed, but for a
0.6 um window on the lower bar where the gate line is contacted, left of
the axis for G0 and right of it for G1. The gate lines run down on Metal3
to the gate networks in row B. Note that the P and N sides of a switch
are not mirror images, since the N bus lies above the P bus and drops
further to its feed resistor. The extraction puts at most 0.25 fF between
the loads of a P node and its N node.

2. Ports
========

Every port is labelled on metal in the top cell, as given in the following
table. The N port of a pair lies at the mirror image of the P port.

=================  ==========  ==============================================
Port               Layer       Place
=================  ==========  ==============================================
BP, BN             Metal4      side edges, y = -3.95
EP, EN             TopMetal1   side edges, y = -9.1
CP, CN             Metal5      side edges, y = 4.3
PCP, PCN           TopMetal1   side edges, y = -23.05
TP, TN             Metal5      side edges, y = -26.05
BEP, BEN           TopMetal1   side edges, y = 19.31
OUTP, OUTN         Metal5      side edges, y = 27.41
BLP, BLN           TopMetal1   side edges, y = 30.61
INP, INN           TopMetal1   bottom edge, x = -22.41 and 22.41
BAND0, BAND1       Metal3      bottom edge, x = -36.06 and 36.06
VCORE              Metal3      bottom edge, x = -27.79
VB_PAIR            Metal4      bottom edge, x = -13.4
BT                 Metal3      top edge, x = 0
ET                 Metal3      top edge, x = 3
VB_TAIL            Metal3      top edge, x = -6.5
VB_OSC             Metal4      top edge, x = -28.39
VB_BUF             Metal4      top edge, x = -3
VB_CAS             TopMetal1   top edge, x = 0
VSS                Metal2      substrate ring
=================  ==========  ==============================================

3. Sign-off
===========

``signoff/ilft_core.toml`` judges the cell: the kit's KLayout DRC deck,
LVS by Magic and Netgen against the schematic, capacitance extraction and
the row core_startup. Its deck, ``benches/core_freerun.sp``, runs the
extracted core with the lumped lines of ``spice/ilft.spice``, fed from
1.5 V through 0.1 ohm and the regulator's 390 pF, biased by the schematic
ilft_bias, and kicked as the freerun bench is. ``rf.py core_freerun`` runs
it once for each band code, side by side. The fault
``bank_gate_crossed`` draws the bit 1 gate line on the wrong side of the
axis, and LVS must fail.

The results of ``signoff run signoff/ilft_core.toml`` (SIGNOFF PASS, on
the extracted layout, clean-clone run of 22518e8) are given in the
following table.

==========================================  ==============================
Check or figure                             Result
==========================================  ==============================
DRC, KLayout deck                           0 errors
LVS                                         match
Fault bank_gate_crossed                     caught by LVS
Area (ilft_core.area_um2)                   19,517 um2
Wiring capacitance (ilft_core.wiring_fF)    505 fF
npn13g2 in the extracted core               12, one for each schematic
                                            device
Start-up, worst code, tt                    0.35 ns
Start-up, worst code, slow_hot              1.56 ns
Start-up, worst code, slow_cold             0.63 ns
Start-up, worst code, fast_cold             0.26 ns
==========================================  ==============================

The free-running tank of the emitter-injected form of the drawn core, before
the pair's taps, is given in the following table,
from ``signoff sim signoff/ilft_core.toml core_freerun`` at tt and
fast_cold on the extracted core, and at tt with ``--schematic``, whose
leaves carry no wire loads. The span is the fall from code 0 to code 3 as a
fraction of code 0.

======  ==================  ==================  ==================
Code    Drawn, tt           Schematic, tt       Drawn, fast_cold
======  ==================  ==================  ==================
0       78.72 GHz, 0.71 V   85.34 GHz, 0.71 V   82.79 GHz, 0.76 V
1       76.81 GHz, 0.64 V   82.52 GHz, 0.64 V   80.92 GHz, 0.67 V
2       74.52 GHz, 0.56 V   79.33 GHz, 0.56 V   78.55 GHz, 0.59 V
3       72.99 GHz, 0.51 V   77.20 GHz, 0.51 V   76.94 GHz, 0.53 V
Span    7.3%                9.5%                7.1%
======  ==================  ==================  ==================

In those runs, which shared the 8 cores with others, the four codes at tt
took 6.8 CPU-minutes on the extracted core and 3.6 on the schematic. A
1 ns stretch of the macro's freerun bench at tt, run alone under ngspice's
rusage, took 22.2 s with the extracted core and 13.9 s with the schematic,
nearly all of it in device evaluation, at the same number of time points.
Fifty bank switch fingers added to the extracted run cost 4.8 s, and fifty
rppd segments nothing measurable, so the 33 fingers that Magic gives beyond
the schematic's two switches, with the extra wiring nodes, make the
difference.

3.1 Wiring loads
----------------

The extracted wiring capacitance of the tank, emitter and bank nodes in
the same run is given in the following table. The N nodes carry the same
loads within 0.25 fF.

=================  ===========  ==========  ==================================
Node               Total (fF)   VSS (fF)    Largest other loads (fF)
=================  ===========  ==========  ==================================
BP                 9.2          6.2         EP 1.3, S1P 0.6, PCP 0.4, S0P 0.3
EP                 15.5         10.6        PCP 2.1, BP 1.3, CP 1.0
S1P                5.7          2.2         S1N 1.2, G1 1.1, BP 0.6, S0P 0.4
S0P                3.7          1.5         S0N 0.6, G0 0.6, S1P 0.4, BP 0.3
=================  ===========  ==========  ==================================

The drawn wiring still pulls code 0 down by 6.7 GHz and code 3 by 4.4 GHz
at tt, and the bank spans 6.9% in place of 9.1%. Most of the loss is the
fixed load on BP and BN. On the drawing with single-emitter cells, a run
with the BP and BN wiring taken out of the extracted netlist showed that
their 10.6 fF cost about 5 GHz. Most of that load belonged to the base bus
along five Q1 cells and the Metal4 line past the outer caps to the edge.
The multi-emitter Q1 shortens the base bus by 10.3 um, to 14.9 um, while
the Metal4 line grows by 3.2 um, to 27.5 um, because the buffer's emitter
resistors hold the outer caps further out. The tank and the bank must
still be re-centred on the extracted core.

3.2 Changes from the first drawing
----------------------------------

The first drawing ran at 74.57, 73.22, 71.87 and 70.74 GHz for codes 0 to
3 at tt (a 5.1% span) with 627 fF of wiring, 12.1 fF of it on BP and
15.8 fF on S1P. The changes and the loads they removed are given in the
following table.

==========================================  ==================================
Change                                      Effect on the extracted loads
==========================================  ==================================
Switch strips contacted on one half and     S1P to S1N 9.3 to 1.2 fF, S0P to
trimmed at the gate bars, buses at the      S0N 4.7 to 0.6 fF, S1P to G1 3.0
diffusion edges, gate bars without Metal2   to 1.1 fF, S0P to G0 1.6 to
but for the contact window                  0.6 fF
TAIL joined below the bank in place of      BP to TAIL 0.47 to 0.07 fF, S1P
over it                                     to TAIL 0.27 to 0.04 fF
C2P, CCP and CT moved about 4 um down,      BP to VSS 8.3 to 7.3 fF, EP 17.0
clear of the BP line                        to 17.6 fF (a longer riser to C2P)
Each npn13G2 one PyCell of its Nx in        BP 10.6 to 9.2 fF, EP 17.6 to
place of a row of Nx=1 kit cells, the core  15.5 fF, all wiring 608 to
14 um narrower and 20 um lower              500 fF
==========================================  ==================================

With the same core_freerun deck at tt, code 0 of the drawing with
single-emitter cells ran at 79.01 GHz and that of the multi-emitter
drawing at 79.77 GHz.

The PCP and PCN links to the top plates of CCP and CCN run at the upper
edge of the plates, clear of the TAIL risers to the CT halves.
