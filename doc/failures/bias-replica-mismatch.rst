.. ---------------------------------------------------------------------------
.. bias-replica-mismatch.rst   single replica HBTs under mismatch
.. ---------------------------------------------------------------------------

Single replica HBTs under mismatch
==================================

Symptom
-------

In the function bench's 8 fixed-seed mismatch samples at tt (extracted
core, ``make mismatch``), sample 4 does not lock at 77.1 GHz: its
free-running tank swings 0.89 V against 0.64 V nominal. Sample 8 locks, but
draws 156.7 mW against 133.1 mW and one npn13G2 reaches 1.611 V
collector-emitter, over the 1.6 V rating. No row reads the function bench's
stress figures, so the second case fails nothing in the sign-off.

Cause
-----

The kit's mismatch model gives every npn13G2 instance one random emitter
area factor of 10% sigma, whatever its Nx, so a larger Nx does not average
it. The bias generator sets the pair's tail from the replica QP and the
Colpitts tail from the replica QPT, each a single Nx=1 instance at about
1 mA. At that density the emitter resistance and high injection make the
replica's voltage move about 57 mV for each unit of ln(area), so one sigma
of area moves VB_PAIR or VB_TAIL by about 5.7 mV.

The share of each device was found from DC operating points of the whole
macro (``--schematic``, tt), each run of one sample repeated with one
device's mismatch set back to nominal. The largest terms are given in the
following table.

=========  ==========================  ===================================
Sample     Node                        Largest terms
=========  ==========================  ===================================
4          VB_TAIL 17.6 mV above the   QPT area 0.806, +12.1 mV. QPA area
           mean of the others          0.862, +3.7 mV through a PTAT
                                       current raised by the QPA to QPB
                                       ratio
8          VB_PAIR 23 mV above the     QP area 0.710, +19.8 mV
           mean of the others
=========  ==========================  ===================================

With the areas of QPT, QPA, QPB and QP at nominal, the spread over the 8
samples fell to 0.8 mV on VB_TAIL and 1.7 mV on VB_PAIR. The MOS mirrors,
the rppd resistors and the tail devices Q9 and Q10 each add 0.5 mV or less
to these voltages. Each tail device's own area factor also scales its
current, so two tail instances alone would leave about 7% sigma on each
tail current (10% over two instances, an estimate not simulated).

Attempt
-------

One change was tried on the operating point only. QP became four Nx=1
instances with MP1 at four times the units (4 mA, the same density), QPT
four Nx=1 instances at the same 0.91 mA with an emitter resistor of
RPT/32, and the delta-Vbe cell four QPA and four QPB instances of the same
ratio. The results are given in the following table.

=======================================  ==========  ==========
Figure                                   Before      After
=======================================  ==========  ==========
VB_TAIL spread, 8 samples at tt          19.4 mV     8.3 mV
VB_PAIR spread, 8 samples at tt          26.5 mV     14.4 mV
VB_TAIL shift at fast_cold               0           +6.0 mV
Supply current at tt                     40.37 mA    44.14 mA
Operating point at slow_cold             converges   fails
=======================================  ==========  ==========

The change was not kept, because the operating point failed at slow_cold
and VB_TAIL moved at fast_cold, and no RF bench was run on it. A fixed
replica current cannot be made to follow the lower density with an emitter
resistor at every temperature, so VB_PAIR needs more replica instances at
the same density. That costs about 3 mA a step against the 37 mW left under
the power row at tt. The row purity_mismatch stays in ``signoff/pending``.

Second attempt
--------------

On the tap core, sample 8 reached 1.657 V collector-emitter, locked at
77.1 GHz, over the project's row vce_peak_mismatch. QP alone became four
Nx=1 instances at the same density, fed by MP1 and RP1 at four times the
units (4.0 mA), with QPT and the delta-Vbe cell unchanged. In
``signoff sim signoff/ilft.toml function --corner tt --samples 8`` every
sample then locked at 77.1 GHz with at most 1.581 V collector-emitter
(sample 4), and the supply power at tt rose from 132.9 to 143.5 mW. The
clean-clone sign-off run of that change (commit 642de87) failed, because
the ldo_startup bench's fine pass at slow_hot, bias switched on late, could
not start from the coarse pass's state at any of its three kick times
(4, 5 and 6 ns before the VCORE maximum), and its model bench stopped on a
pulled run that slipped only one turn. The change was reverted so that the
sign-off runs, and the row stays open with two attempts recorded here.
