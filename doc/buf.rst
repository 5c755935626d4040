.. ---------------------------------------------------------------------------
.. buf.rst   output buffer ilft_buf
.. ---------------------------------------------------------------------------

=======================
Output buffer ilft_buf
=======================

1. Design
=========

ilft_buf takes the 76 to 78 GHz carrier from the oscillator collectors (CP,
CN) and drives the 100 ohm differential load. It follows the buffer of
Section V-A (Fig. 12) of "W-Band Silicon-Based Frequency Synthesizers Using
Injection-Locked and Harmonic Triplers". Each side is an npn13G2 cascode: a
common-emitter stage (Q5, Q6) with capacitive emitter degeneration, a
common-base stage (Q7, Q8), a load line from VCORE tuned near 77 GHz and a
series cap_cmim to the output. The schematic is ``xschem/ilft_buf.sch``, and
its lines are lumped models outside the core.

The input is AC-coupled by C1 and C2 (38 fF). The coupling capacitor and the
input impedance of the degenerated stage form the divider that sets the gain,
so the buffer adds only about 21 fF and 4 kohm in parallel to each collector
node at 77 GHz.

The emitter network is C3 (218 fF) to VSS in parallel with the 150 pH
degeneration line. It resonates near 26 GHz, which puts a notch in the
transconductance at the input frequency. Q1 and Q2 of the oscillator carry the
pair's 25.7 GHz current as a common-base stage, so this notch supplies most of
the buffer's rejection of that component. Above the resonance the network is
capacitive, which keeps the real part of the input admittance near zero.

The load line (78 pH) resonates with the cascode collector, and the 16 fF
series capacitor C5 (C6) steps the 50 ohm load up to a few hundred ohm at the
collector. At typical the output peaks near 80 GHz. The peak is placed above
the band because the slow corner pulls it down, and this keeps the output
within 2 dB over the corners at 77.1 GHz.

1.1 Headroom
------------

VB_CAS sits at 1.45 V (VCORE less 0.05 V). Q7 and Q8 are Nx=8 so that their
base-emitter voltage at 6 mA is about 40 mV lower than an Nx=4 device, which
places the common-emitter collectors at 0.51 V at slow_cold and 0.57 V at
typical. The emitter resistor and the line keep the Q5 emitter at 0.14 V.
This leaves a collector-emitter trough of 0.32 V for Q5 at slow_cold. Note
that VB_CAS has no margin downward. In the transient fixture at slow_cold a
VB_CAS of 1.42 V gives a trough of 0.30 V and -8.0 dBm, and 1.40 V gives
0.29 V and -8.7 dBm.

1.2 Bias
--------

The buffer current is set by VB_BUF, which the bias generator takes from a
diode-connected npn13G2 replica, and by the emitter resistors R3 and R4. The
replica recipe is given in the table below.

==========================  =====================================================
Item                        Value
==========================  =====================================================
Replica                     npn13G2 Nx=1, diode-connected, 0.30 mA
Replica emitter resistor    rppd w=2 um, l=6.2 um (839 ohm)
Replica output              VB_BUF directly, decoupled, no further series resistor
VB_BUF at typical           1.056 V (loaded by the buffer)
Buffer emitter resistor     R3, R4: rppd w=20 um, l=1 um (16.5 ohm)
Degeneration line at DC     6.0 ohm (series loss of the 150 pH model)
VB_CAS                      1.45 V fixed, 1 kohm source or lower
==========================  =====================================================

The replica runs at 0.3 mA per emitter unit against 1.5 mA in Q5, so
the drop across its emitter resistor (0.25 V) exceeds that of the buffer
(0.14 V) by the difference in base-emitter voltage and by the base current
through R1 (1.17 kohm) and the replica's own output resistance. The buffer
current follows the replica within -23% and +13% over the four corners
(operating point of the .ac fixture, section 5). The
low side is slow_hot, where the current gain falls to about 180 and the
base-current drop grows. Headroom limits the emitter drop to about 0.14 V,
so the tracking cannot be made tighter in this topology. Output power
depends little on the current because the gain is set by the degeneration.

The lumped line model carries its 77 GHz loss resistance at DC. A drawn line
with 1 ohm of DC resistance raises the buffer current from 12.0 to 13.6 mA at
typical (ac fixture deck, tt, with a 1 ohm line variant).

2. Ports
========

The subcircuit has the following ports, in netlist order.

========  =========  ====================================================
Port      Direction  Description
========  =========  ====================================================
INP, INN  input      from CP, CN of the oscillator, AC-coupled inside
VB_BUF    input      common-emitter base bias, fed through 1.17 kohm rppd
VB_CAS    input      cascode base bias, decoupled inside by 0.6 pF
EP, EN    inout      emitter networks, to the degeneration lines
LP, LN    inout      cascode collectors, to the load lines from VCORE
OUTP      output     to the 100 ohm differential load, DC-blocked
OUTN      output     to the 100 ohm differential load, DC-blocked
VSS       ground
========  =========  ====================================================

The block needs no VCORE port because the load lines are outside.

3. Devices
==========

The table lists the devices of the P side. The N side mirrors it with the next
device number.

======  =======================  ================================================
Device  Size                     Reason
======  =======================  ================================================
C1      cap_cmim 5 x 5 um        38 fF, input divider sets the gain and the load
R1      rppd 0.5 x 2 um          1.17 kohm bias feed, at least 1 kohm at bcs
Q5      npn13G2 Nx=4             6 mA, 1.5 mA per emitter unit, near peak fT
R3      rppd 20 x 1 um           16.5 ohm, sets the current against the replica
C3      cap_cmim 12 x 12 um      218 fF, resonant with the line near 26 GHz
Q7      npn13G2 Nx=8             low base-emitter voltage leaves Q5 its headroom
C5      cap_cmim 3.2 x 3.2 um    16 fF, steps the 50 ohm load up at the collector
C7      cap_cmim 20 x 20 um      0.6 pF, AC ground at the cascode bases (shared)
C8      cap_cmim 10 x 10 um      150 fF, VB_BUF decoupling (shared)
======  =======================  ================================================

The bottom plates of C1 and C5 face INP and OUTP, the low-impedance side. The
schematic carries estimated wire loads of 2 fF on each device net and 5 fF on
INP, EP and LP, which leave the block.

4. Lines
========

The buffer was designed with the lines below. Each is an ``ilft_line`` of
``spice/ilft_lines.spice``.

======================  ===========  ====  =====================
Line                    Inductance   Q     Ends
======================  ===========  ====  =====================
Oscillator collector    25 pH        15    VCORE to CP (CN)
Buffer degeneration     150 pH       12    EP (EN) to VSS
Buffer load             78 pH        15    VCORE to LP (LN)
======================  ===========  ====  =====================

The 25 pH collector line holds the collector impedance at 16 ohm at 77 GHz,
so the collector swing stays below 0.1 V peak and Q1's collector-emitter peak
stays near 1.2 V.

5. Performance
==============

The figures below come from the schematic netlist (``make netlist``) with
estimated wire loads, in ngspice 45 on the block fixture of section 6. The
.ac fixture gives the transfer ratio and admittance, the transient fixture
(trapezoidal, 0.2 ps, 2.5 ns, last 1.25 ns analysed) gives power and voltage
peaks. The carrier is 6 mA peak per side at the emitters of Q1 and Q2. These
fixture decks are not yet in the repository.

=========================================  =======  ========  =========  =========
Figure                                     tt       slow_hot  slow_cold  fast_cold
=========================================  =======  ========  =========  =========
Output power at 76.0 GHz (dBm)             -7.0     -8.4      -7.7       -7.2
Output power at 77.1 GHz (dBm)             -6.2     -7.9      -7.1       -6.2
Output power at 78.0 GHz (dBm)             -5.5     -7.6      -6.7       -5.4
Gain 77.1 GHz over 25.7 GHz (dB, .ac)      53.0     50.9      52.2       53.1
Differential 77.1 GHz over CM 51.4 (dB)    27.5     26.7      27.1       27.5
Q5 collector-emitter peak (V)              0.49     0.57      0.42       0.44
Q5 collector-emitter trough (V)            0.39     0.46      0.32       0.35
Q7 collector-emitter peak (V)              1.23     1.08      1.24       1.30
Fixture Q1 collector-emitter peak (V)      1.16     1.10      1.23       1.18
Collector swing at CP (V peak)             0.095    0.096     0.097      0.093
Buffer current, both sides (mA)            12.0     9.3       12.5       13.5
VB_BUF (V)                                 1.056    0.974     1.143      1.094
=========================================  =======  ========  =========  =========

The typical output is set about 1 dB above -7 dBm, which keeps the lowest
figure (slow_hot at 76.0 GHz) 1.6 dB above the -10 dBm limit of the
specification. The input-frequency current at the collector is 12 to 17 dB
above the carrier, so a ratio of 50.9 dB puts that component 34 to 39 dB
below the carrier at the output. The voltage peaks are the largest over 76.0,
77.1 and 78.0 GHz, and the trough is at 77.1 GHz. The common-mode line compares the 51.4 GHz common-mode
transfer to one output with the differential transfer at 77.1 GHz. With
matched devices no common-mode input reaches the differential output.

The input admittance at 77.1 GHz is given per side in the table below, for the
buffer alone (into INP) and for the buffer together with the collector line.

===========  =====================  ======================
Corner       Buffer (mS)            With line (mS)
===========  =====================  ======================
tt           0.24 + j10.27          5.71 - j70.24
slow_hot     1.29 + j11.80          6.76 - j68.71
slow_cold    0.60 + j11.05          6.07 - j69.46
fast_cold    -0.14 + j8.97          5.33 - j71.54
===========  =====================  ======================

A differential current kick at the Q1 and Q2 emitters, and a common-mode one,
decay by more than 60 dB within 0.4 ns at all four corners, so the buffer
with its lines is stable in the fixture.

6. Testbench
============

The fixture stands in for the oscillator with two npn13G2 Nx=4 devices, bases
at 1.35 V from a stiff source, emitters each fed by a 9 mA DC sink and a
differential current source, and collectors at CP and CN with 7 fF of wire
load and the collector lines to an ideal 1.5 V VCORE. VB_BUF comes from the
replica of section 1.2 driven by an ideal 0.3 mA source. VB_CAS comes from an
ideal 1.45 V source through 1 kohm. OUTP and OUTN are each loaded by 50 ohm to
VSS. Typical is tt at 27 C. The slow corners use ss with wcs resistors,
capacitors and HBTs (slow_hot at 125 C, slow_cold at -40 C), and fast_cold
uses ff with bcs at -40 C. VCORE stays at 1.5 V in every corner. With VB_BUF
instead from an ideal 1.077 V source through 1 kohm, the tt transient gives
the same current (12.0 mA) and output (-6.2 dBm).

7. Limitations
==============

The figures are schematic figures with estimated wire loads. The layout is not
drawn and no extracted run exists.

The collector node CP resonates with the 25 pH line at 147 to 161 GHz. There
the gain from the emitter current of Q1 to the output is 3 dB (slow_hot) to
15 dB (fast_cold) above its value at 77.1 GHz. No specified component falls
there, and the oscillator's second harmonic is common-mode.

At slow_cold Q5 nears quasi-saturation at the trough and the output is about
1 dB below the small-signal estimate of the .ac fixture.
