.. ---------------------------------------------------------------------------
.. ldo.rst   core regulator ilft_ldo
.. ---------------------------------------------------------------------------

=========================
Core regulator ilft_ldo
=========================

1. Design
=========

ilft_ldo makes the 1.5 V core rail VCORE from the 3.0 to 3.6 V input VIN. It
is a two-stage Miller-compensated regulator on sg13_hv devices. The first
stage is an NMOS differential pair (M1, M2) with a PMOS mirror load (M3, M4)
and a tail (MT) mirrored from the 20 uA bias input IB. The second stage is the
pass device MP itself, source at VIN and drain at VCORE. The Miller capacitor
CC and the nulling resistor RZ run from the pass gate PG to VCORE. An rppd
divider of five equal units (RT above, RB1 to RB4 below) feeds 1.2/1.5 of
VCORE to the pair, and VREF drives the other side. VCORE carries 390 pF of
cap_cmim decoupling (CL). The schematic is ``xschem/ilft_ldo.sch``.

The NMOS input was chosen because the mirror output then sits a Vsg below
VIN and can lift PG to within 0.2 V of VIN, which the pass device needs at
light load. It also makes PG follow VIN at low frequency. The pair runs at
20 uA a side near weak inversion, so that at VREF = 1.2 V its gate-source
voltage leaves at least 0.3 V across MT at every corner.

1.1 Bias
--------

The bias generator sinks 20 uA from IB. The current arrives through the
diode-connected MIB from VIN, so the pin sits 0.81 V (tt) below VIN. MBP
copies it into the NMOS diode MBN, and MT mirrors twice that into the tail
(40 uA). The bias devices are wide so that the first stage keeps working
down to a VIN of about 1.6 V.

1.2 Compensation
----------------

The dominant pole is at PG, split from the output pole by CC (14.7 pF). The
output pole is lowest at 1 mA, where the pass device is in weak inversion,
and sets the unity-gain frequency of 1.3 to 2.5 MHz. RZ (1.5 kohm) puts a
left-half-plane zero near 7 MHz, which lifts the phase margin at 1 mA and
holds it near 90 degrees from 10 mA up. CPV (12.3 pF) from PG to VIN lowers
the share of the gate capacitance that faces VCORE, to which the 100 MHz
rejection is owed (section 4.3). It also adds to the capacitance at PG and
lowers the output pole, which costs about 10 degrees of margin at 1 mA
against the 3 pF of the first design.

1.3 Start-up and loss of bias
-----------------------------

Without bias current the first stage cannot hold PG, and CC would couple the
gate toward VCORE while VIN rises. The pull-up MPU therefore ties PG to VIN
whenever its gate EN is low, and REN pulls EN to VSS. EN is lifted to VIN
only through MSE, which conducts only while IB flows, in series with MUV,
whose gate is VREF. MPU so releases PG only with bias present and VIN above
VREF plus one PMOS threshold (about 2 V), where the first stage has
headroom. VCORE then rises under the control of the loop instead of
following VIN out of dropout (see ``doc/failures/ldo-startup-overshoot.rst``).
Once released, EN sits within 0.1 V of VIN and MPU is off.

2. Ports
========

The subcircuit has the following ports, in this order.

=======  =========  ===========================================================
Port     Direction  Description
=======  =========  ===========================================================
VIN      supply     3.0 to 3.6 V, 3.3 V nominal
VCORE    output     1.50 V regulated, 1 to 60 mA
VREF     input      1.2 V from the bandgap, drives gates only
IB       bias       20 uA sunk by the bias generator, pin 0.8 to 0.9 V below VIN
VSS      ground
=======  =========  ===========================================================

3. Devices
==========

Every device is a kit device. The table below gives each size and the reason
for it, which is also written beside the device in the schematic.

======  ==================================  ===============================================
Device  Size                                Reason
======  ==================================  ===============================================
MIB     hv_pmos 40/1 um                     IB diode, wide for Vsg 0.81 V and pin compliance
MBP     hv_pmos 40/1 um                     1:1 copy of IB into MBN
MBN     hv_nmos 40/2 um                     NMOS bias diode, Vgs 0.72 V at 20 uA (tt)
MT      hv_nmos 80/2 um, ng=2               tail 40 uA, Vds 0.31 V at slow_cold
M1, M2  hv_nmos 40/2 um, ng=4               pair, 80 um2 a side for offset, tail headroom
M3, M4  hv_pmos 40/2 um, ng=2               mirror load, Vsg 0.82 V (tt)
MP      hv_pmos 2000/0.45 um, ng=100        60 mA at Vsg 1.67 V (slow_hot), PG 0.9 V above TAIL
CC      cap_cmim 70 x 70 um, m=2 (14.7 pF)  Miller capacitor, unity gain below the output pole
RZ      rppd 1 x 5.7 um (1.5 kohm)          zero near 7 MHz for the margin at 1 mA
CPV     cap_cmim 64 x 64 um, m=2 (12.3 pF)  gate share toward VIN for the 100 MHz rejection
RT      rppd 1 x 38 um (9.8 kohm)           divider unit, one on top
RB1-4   rppd 1 x 38 um each                 divider units, four below, 30 uA in all
RG      rppd 1 x 38 um                      gate resistor, a divider unit for ldo_pm
CL      cap_cmim 30 x 30 um, m=288          350 pF at cap_bcs, 390 pF typical, 429 pF at cap_wcs
MPU     hv_pmos 10/0.5 um                   holds PG at VIN, beats the 40 uA tail from VIN 1.2 V
MSE     hv_pmos 40/1 um                     lets EN rise only while IB flows
MUV     hv_pmos 10/1 um                     lets EN rise only above VIN = VREF + Vth
REN     rppd 0.5 x 56 um, b=9 (290 kohm)    EN pull-down, 11 uA at tt once released
======  ==================================  ===============================================

RT, RB1 and RG must stay equal units, and the nets FB, FB1 and FBG must keep
their names, because the ldo_pm testbench reads them (section 5).

4. Results
==========

All figures in this section are ngspice runs of the schematic netlist
``build/xschem/ilft_ldo.spice`` with the kit corner libraries. Device mismatch
is not included.

4.1 Output voltage and current
------------------------------

The table below gives the operating point of the ldo_pm testbench (figure
``vcore_v``) and the quiescent current, which is the VIN current less the
load and less the 20 uA of IB.

=========  ===============  ================  ==================
Corner     VCORE at 1 mA    VCORE at 60 mA    Quiescent current
=========  ===============  ================  ==================
tt         1.5012 V         1.4966 V          102 uA
slow_hot   1.5013 V         1.4953 V          96 uA
slow_cold  1.5010 V         1.4964 V          96 uA
fast_cold  1.5011 V         1.4973 V          108 uA
=========  ===============  ================  ==================

VCORE stays within 0.4% of 1.50 V. VREF sees only the gates of M2 and MUV.

4.2 Phase margin
----------------

The table below gives ``pm_deg`` of ldo_pm at each corner and load current,
with the unity-gain frequency and the gain margin.

=========  ==========  ======  ======  ======  ======
Corner     Figure      1 mA    10 mA   30 mA   60 mA
=========  ==========  ======  ======  ======  ======
tt         PM (deg)    63.5    89.6    94.6    96.2
tt         UGF (MHz)   1.69    1.96    1.96    1.93
tt         GM (dB)     27.6    19.2    16.3    15.1
slow_hot   PM (deg)    63.6    89.4    94.0    95.2
slow_hot   UGF (MHz)   1.25    1.45    1.43    1.37
slow_hot   GM (dB)     29.9    20.9    18.1    17.6
slow_cold  PM (deg)    65.8    92.1    97.1    98.5
slow_cold  UGF (MHz)   1.69    1.94    1.93    1.89
slow_cold  GM (dB)     26.4    17.9    15.0    14.0
fast_cold  PM (deg)    63.1    89.0    94.2    96.1
fast_cold  UGF (MHz)   2.14    2.48    2.48    2.47
fast_cold  GM (dB)     26.0    18.2    15.4    14.1
=========  ==========  ======  ======  ======  ======

The lowest margin is 63.1 degrees (fast_cold, 1 mA), against the 50 degrees
that the specification asks for.

4.3 Supply rejection
--------------------

The neighbour row puts 20 mV at 100 MHz on VIN with the macro's 38 mA
load. The loop has no gain left there, so the pass device conducts gm times
k from VIN into the decoupling, where k is the share of its gate capacitance
that faces VCORE.
CPV and the pass device's own Cgs hold k at 0.061 to 0.087. The table below
gives the VCORE ripple from an .ac run of the ldo_pm circuit with the AC
source on VIN and 38 mA of load. With the first CPV of 3 pF, k was 0.15 to
0.21 and the ripple 1.39 mV at tt and 2.06 mV at fast_cold
(``failures/neighbour-supply-path.rst``).

=========  ================  ==========
Corner     VCORE ripple      Rejection
=========  ================  ==========
tt         0.56 mV peak      31.0 dB
slow_hot   0.39 mV peak      34.3 dB
slow_cold  0.47 mV peak      32.6 dB
fast_cold  0.86 mV peak      27.4 dB
=========  ================  ==========

In the whole macro, where the core draws its own current and carries the
further decoupling of ``spice/ilft.spice``, the neighbour bench reads
0.47 mV at tt and 0.32 mV at slow_cold (extracted core with the schematic
regulator and bias generator).

4.4 Start-up
------------

The start-up transients ramp VIN from 0 to the corner's vdd in 10 us. IB
is a 20 uA sink that falls off below 0.3 V on the pin, and the load is a
current sink that falls off below 0.5 V on VCORE. The table below gives the
worst case of the loads 1, 3, 38 and 60 mA. The settling time is counted
from the moment VIN crosses 3.0 V (the end of the ramp at the slow
corners) until VCORE stays within 2% of its final value.

=========  =====================  ==========  =======================  =======================
Corner     Peak, bias with VIN    Settling    VIN at VCORE = 0.5 V     Peak, bias 20 us late
=========  =====================  ==========  =======================  =======================
tt         1.530 V                0 us        2.16 to 2.28 V           1.502 V
slow_hot   1.536 V                0.05 us     2.08 to 2.22 V           1.502 V
slow_cold  1.527 V                0 us        2.28 to 2.39 V           1.501 V
fast_cold  1.526 V                0 us        2.17 to 2.28 V           1.502 V
=========  =====================  ==========  =======================  =======================

With the bias present the peak is the ramp offset of the loop, because PG
has to follow VIN through CC. When IB and VREF arrive 20 us after the end of
the ramp, VCORE stays below 20 mV until then and settles 1.6 to 2.4 us after
their arrival. Arrival of IB alone or VREF alone 20 us late gave a peak of
1.502 V at tt, slow_hot and fast_cold. No node leaves the range from VSS to
VIN by more than 55 mV in these runs, so no sg13_hv device sees more than
VIN.

The table was made with the 3 pF CPV. With 12.3 pF, the whole-macro
ldo_startup bench at tt (schematic core, bias generator and regulator)
gives a VCORE peak of 1.525 V with the bias present from the start and
1.498 V with the bias 20 us late, and VCORE is within 2% as soon as VIN
crosses 3.0 V.

5. Loop-gain testbench
======================

``benches/ldo_pm.sp`` instantiates ilft_ldo with 20 pF of cap_cmim for the
core, a 20 uA sink on IB, VREF through 1 kohm and a load sink of ``iload``
(default 30 mA). It prints ``pm_deg``, ``ugf_mhz``, ``gm_db`` and ``vcore_v``.
Each figure is printed only if its crossing exists.

The loop is broken at the top of the divider. A floating AC current source
across RT is a voltage source in series with RT, placed at its VCORE end,
where the output node drives the 50 kohm divider. Because RT, RB1 and RG are
equal units and the pair's gate draws no current, the drop across RT is
(FB - FB1) + (FB - FBG), and the loop gain is VCORE over that node voltage,
negated. An injection at the pair's gate was tried first and gave gain
margins several dB wrong (``doc/failures/ldo-pm-gate-break.rst``). Against a
double injection (Tian) through a probe source in a scratch copy of the
netlist the testbench agrees within 0.1 degree of phase margin and 0.5 dB of
gain margin at every corner, at 1 and 60 mA. The testbench cannot alter
devices inside the cell, because the instance names change in signoff's
netlist, so it touches only nets.

6. Open items
=============

Offset from device mismatch and a load-step transient have not been run.
The start-up figures of section 4.4 come from design runs of the regulator
alone, and the whole-circuit ldo_startup testbench has confirmed them at tt
only.
