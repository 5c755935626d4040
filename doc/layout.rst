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
``layout/ilft_core.tcl`` (``make layout``). The cell is 132.84 by
176.95 um. Its two halves are mirror images about the vertical axis at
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
Top         63.8                 RB on the axis, the bias and tap pins
Osc tail    44.5, 54.5           Q10A and Q10B, rows of five and two cells
Cascode     24.5, 34.5           Q7 and Q8, two rows of four, C5 and C6
                                 outside, C7 on the axis
Buffer      14.5                 Q5 and Q6, R3 and R4 below them, C1 to C4
                                 outside
Osc         0                    Q1 and Q2, RT between the base buses, C2P
                                 and C2N outside, C8 on the axis
Pair        -10.5                Q3 and Q4 with R3 and R4 in the free column,
                                 the bank switches and caps on the axis
Pair tail   -20.5, -30.5         Q9A and Q9B, rows of five and two cells,
                                 CCP, CCN and the CT halves outside, the feed
                                 resistors R0P to R1N on the axis
Input       -43.7                the input caps C3 and C4
Row B       -52.5 to -79.7       the VB_PAIR cap C5 on the axis, each bit's
                                 R0S, C0G and R0G beside it
Row C       -82.7 to -101.9      the VCH divider RD1 and RD2 and its cap CD
==========  ===================  ============================================

The emitters of Q3 and Q4 (TAIL) are joined across the axis on TopMetal2,
over the bank. VB_OSC runs from RB down Metal4 in the pair's free column
to the base feeds R3 and R4.

A substrate ring of pSD contacts under Metal1 and Metal2, 2 um wide, runs
round the cell and carries VSS. The emitters of the tail sources, a Metal5
rail above row B and the returns of the outer caps are tied to it.

1.2 Devices
-----------

Each model is drawn as given in the following table.

==============  ==============================================================
Model           Drawing
==============  ==============================================================
npn13G2         The kit's cell from ``sg13g2_pr.gds``, read after
                ``gds readonly true``, one cell for each emitter. Cells in a
                row are 5.8 um apart and share their substrate rings.
cap_cmim        Magic's generator. The top plate is TopMetal1 and the bottom
                plate Metal5.
rppd            Magic's generator with ``bar 0``, in straight segments joined
                in series on Metal2 where it is long. ``layout/extblock.py``
                adds EXTBlock (111/0) 0.18 um round each resistor's poly,
                which Magic leaves out of its GDS.
sg13_lv_nmos    Magic's generator with a guard ring and gate contacts at both
                ends, each finger W/ng rounded to 10 nm. The drain and source
                strips are joined by Metal2 buses across the fingers.
==============  ==============================================================

2. Ports
========

Every port is labelled on metal in the top cell, as given in the following
table. The N port of a pair lies at the mirror image of the P port.

=================  ==========  ==============================================
Port               Layer       Place
=================  ==========  ==============================================
BP, BN             Metal4      side edges, y = -3.95
EP, EN             TopMetal1   side edges, y = -5.9
CP, CN             Metal5      side edges, y = 4.3
PCP, PCN           TopMetal1   side edges, y = -20.6
BEP, BEN           TopMetal1   side edges, y = 19.31
OUTP, OUTN         Metal5      side edges, y = 30.6
BLP, BLN           TopMetal1   side edges, y = 33.8
INP, INN           TopMetal1   bottom edge, x = -25.7 and 25.7
BAND0, BAND1       Metal3      bottom edge, x = -36.06 and 36.06
VCORE              Metal3      bottom edge, x = -27.79
VB_PAIR            Metal4      bottom edge, x = -13.4
BT                 Metal3      top edge, x = 0
ET                 Metal3      top edge, x = 3
VB_TAIL            Metal3      top edge, x = -6.5
VB_OSC             Metal4      top edge, x = -40.2
VB_BUF             Metal4      top edge, x = -3
VB_CAS             TopMetal1   top edge, x = 0
VSS                Metal2      substrate ring
=================  ==========  ==============================================

3. Sign-off
===========

``signoff/ilft_core.toml`` judges the cell: the kit's KLayout DRC deck,
LVS by Magic and Netgen against the schematic, capacitance extraction and
the row core_startup. Its bench, ``benches/core_freerun.sp``, runs the
extracted core with the lumped lines of ``spice/ilft.spice``, fed from
1.5 V through 0.1 ohm and the regulator's 390 pF, biased by the schematic
ilft_bias, and kicked at each band code as the freerun bench is.

The results of ``signoff run signoff/ilft_core.toml`` are given in the
following table.

==========================================  ==============================
Check or figure                             Result
==========================================  ==============================
DRC, KLayout deck                           0 errors
LVS                                         match
Area (ilft_core.area_um2)                   23,506 um2
Wiring capacitance (ilft_core.wiring_fF)    627 fF
Start-up, worst code, tt                    0.40 ns
Start-up, worst code, slow_hot              1.34 ns
Start-up, worst code, slow_cold             0.95 ns
Start-up, worst code, fast_cold             0.27 ns
==========================================  ==============================

The free-running tank of the drawn core is given in the following table,
with the same bench run on the schematic (``--schematic``), whose leaves
carry no wire loads.

======  ==================  ==================  ==================
Code    Drawn, tt           Schematic, tt       Drawn, fast_cold
======  ==================  ==================  ==================
0       74.57 GHz, 0.72 V   83.52 GHz, 0.73 V   78.33 GHz, 0.74 V
1       73.22 GHz, 0.65 V   80.78 GHz, 0.66 V   76.95 GHz, 0.66 V
2       71.87 GHz, 0.59 V   78.17 GHz, 0.59 V   75.57 GHz, 0.60 V
3       70.74 GHz, 0.54 V   76.02 GHz, 0.54 V   74.41 GHz, 0.55 V
======  ==================  ==================  ==================

The drawn wiring pulls code 0 down by 8.9 GHz and code 3 by 5.3 GHz at
tt, so that no code reaches 76 GHz there, and the bank spans 5.1% in place
of 9.0%. The largest extracted loads are on the tank and the bank: BP
12 fF, EP 17 fF, CP 9 fF, S1P 16 fF (of which 9 fF to S1N across its
switch) and TAIL 49 fF. The tank and the bank must be re-centred on the
extracted core.
