.. ---------------------------------------------------------------------------
.. corner_budget.rst   band plan against the corners
.. ---------------------------------------------------------------------------

======================
Corner and lock budget
======================

1. Band plan
============

A corner is covered when one band code locks at 76.0 and 78.0 GHz with
0 dBm, gives at least -10 dBm there, and locks at 77.0 GHz with -6 dBm. With
the four codes a step s apart and a half-width h at 0 dBm, a driven centre
within h - 1 GHz of 77 GHz covers the band, and within h - 1.5 GHz covers it
with 0.5 GHz of margin at each edge. The steps must therefore stay under
2 (h - 1) GHz, and the four codes together must reach across the spread of
the corners.

Adler's equation gives the half-width as I_inj / (4 pi C V), for an injected
tank current I_inj, a differential tank capacitance C and a differential
tank amplitude V. The tank's Q drops out, so a lossier tank widens the lock
only through the lower amplitude it settles to. The amplitude in turn
follows the loop gain, which is two to three times larger at fast_cold
than at slow_hot for one bias current. The Colpitts tail is fed a constant
current, so the swing is lowest at slow_hot, where the pair injects least
(Section 7).

Code 0 of the emitter-injected core ran free from 74.04 GHz (slow_hot) to
82.78 GHz (fast_cold), 11.8%. The kit moves every capacitance the same way at
slow_hot (cap_cmim x1.10, npn13G2 cje x1.17, cjc x1.13, tf x1.11 and a
further x1.22 at 125 C), so no mix of MIM and transistor capacitance cancels
the spread. Four codes across about 8.5 GHz of driven centres need h of at
least 2.6 GHz at the weakest corner (2.7 GHz with the bank's uneven steps).
That core had 1.89 GHz at tt and about 1.5 GHz at slow_hot, so slow_hot
needed a wider lock rather than another re-centring. The runs of the band
search bound h from below only: a code that locks 1.5 GHz either side of
77 GHz has a lock range of at least 3 GHz. The transistor lock edges at tt
are found to 0.1 GHz by the model bench (README).

2. Injection into the tank
==========================

The tank bench (``signoff sim signoff/ilft.toml tank``) drives a unit
differential current into the tank (BP, BN) of the whole macro at its
operating point, and then the same current into the pair's collectors, and
reads the tank voltage. The ratio is the share of the pair's current that
reaches the tank. The table below compares the emitter injection of the
first drawn core (.ac runs of the same deck on that core) with the taps of
the present one.

==========================================  ==========  ==========  ==========
Injection point                             tt          slow_hot    fast_cold
==========================================  ==========  ==========  ==========
Colpitts emitters through 0.3 pF            0.17        0.21        0.13
Tank line taps, 20 of 56 pH (built)         0.37        0.37        0.37
==========================================  ==========  ==========  ==========

At the emitters most of the pair's current is shunted by Q1's 1/gm (about
4 ohm) and C2. The tank lines outside the core are therefore split, 36 pH
from each tank node to its tap (TP, TN) and 20 pH from the tap to the
centre tap BT, and the pair's 0.3 pF capacitors go to the taps. The tap
acts as an autotransformer, so the tank gets 0.37 of the pair's current and
sees 0.13 of the pair's collector admittance.

That admittance is 3.8 to 4.8 mS differential at 77 GHz, mostly Cbc's
feedback into the driven base. Cross-coupled 6 fF cap_cmim (CNP from PCP to
B4, CNN from PCN to B3) cancel most of it, and 8 fF overshoots into a
negative conductance at tt and slow_cold. C2 is 65 fF, which raises the
Colpitts' negative conductance. The table below gives the tank bench's
figures at the table code of each corner, with the net conductance of the
weakest code (code 3) from .ac runs of the same deck.

==========  ====  ==========  ==========  ==========  ==========  ===========
Corner      Code  f0          G           C           Share       G, code 3
==========  ====  ==========  ==========  ==========  ==========  ===========
tt          1     82.36 GHz   -2.75 mS    41.4 fF     0.373       not run
slow_hot    0     77.96 GHz   -2.65 mS    49.1 fF     0.371       -0.95 mS
slow_cold   1     79.66 GHz   -2.11 mS    44.1 fF     0.372       -0.91 mS
fast_cold   3     83.45 GHz   -1.71 mS    37.1 fF     0.373       -1.71 mS
==========  ====  ==========  ==========  ==========  ==========  ===========

The small-signal f0 runs 2.4 to 5.8 GHz above the free-running frequency of
the band search, because Q1's capacitances change with the swing. G and C
give a net half-band, |G| / (4 pi C), of 3.7 to 5.3 GHz.

The pair's third harmonic depends on its collectors resonating near the
input frequency, through the 107 pH chokes against the coupling branch. Into
a held tap at tt the pair gives 3.95, 3.17 and 1.89 mA at 0, -3 and -6 dBm.
With 55 to 70 pH chokes it gave only 0.4 to 0.7 mA (Section 5). The same
resonance swings the collectors, and with the tap it took the pair to
1.81 V collector-emitter at fast_cold. The two chokes therefore return to
VCORE through one shared 15 ohm rppd, which the differential current never
crosses. It drops the collectors 0.2 V and damps the common-mode second
harmonic of the class-C pair at the taps, and the pair's peak fell to
1.50 V at the same point.

3. Free-running frequency
=========================

The table below gives the free-running frequency of each code at each
corner, from the band search on the extracted core (``make bands``, record
in ``doc/records/bands.txt``).

==========  ==========  ==========  ==========  ==========
Code        tt          slow_hot    slow_cold   fast_cold
==========  ==========  ==========  ==========  ==========
0           80.05 GHz   76.24 GHz   78.43 GHz   83.85 GHz
1           78.01 GHz   74.64 GHz   76.51 GHz   81.60 GHz
2           75.84 GHz   72.91 GHz   74.52 GHz   79.21 GHz
3           74.48 GHz   71.85 GHz   73.39 GHz   77.77 GHz
==========  ==========  ==========  ==========  ==========

Code 0 spans 10.0% from slow_hot to fast_cold, and the bank 6.1% (slow_hot)
to 7.8% (fast_cold) of code 3. The constant tail feed (Section 7) raised
slow_hot by 0.40 to 0.62 GHz and tt by 0.18 to 0.26 GHz, because the swing
fell there and Q1's capacitances with it, and moved the cold corners by
less than 0.1 GHz. The codes chosen are the same.

4. Result
=========

The band search tries the codes in order of their free-running frequency's
distance from 77 GHz, with 0 dBm applied, and then runs the chosen code with
-6 dBm at 77.0 GHz. The table below gives the code chosen at each corner,
the lowest output of its runs at 76.0 and 78.0 GHz, whether it also holds
75.5 and 78.5 GHz, and its output with -6 dBm.

==========  ======  ==================  ===================  ==============
Corner      Code    Lowest output       75.5 and 78.5 GHz    -6 dBm output
==========  ======  ==================  ===================  ==============
tt          1       -6.25 dBm           locked               -5.80 dBm
slow_hot    0       -8.37 dBm           locked               -8.99 dBm
slow_cold   1       -5.95 dBm           locked               -6.41 dBm
fast_cold   3       -7.09 dBm           locked               -6.14 dBm
==========  ======  ==================  ===================  ==============

Every corner has a code that locks the band with 0.5 GHz of margin at each
edge and holds the weak input. At tt the model bench found the
transistor lock edges at 74.30 and 83.98 GHz with 0 dBm (clean-clone run of
22518e8), a range of 9.68 GHz about code 1's 78.01 GHz, 3.7 GHz below it
and 6.0 GHz above. At the other corners the band search bounds the range
from below only, at 3 GHz. The
sign-off figures at every corner are in the README.

5. Tank injection, explored
===========================

The first tap form put the taps at half of each line (34 + 34 pH) with 55 pH
chokes. The tap then passes 0.50 of the pair's current and the tank sees a
quarter of the pair's admittance. Its core is the drawn core of today (the
core did not change afterwards), and ``make bands`` on it found slow_hot's
code 0 (74.09 GHz free) locked at 75.5, 76.0, 78.0 and 78.5 GHz with
0 dBm, and tt and slow_cold covered with margin. The form was changed for
the following reasons.

* The 55 pH chokes had been chosen because 107 pH, with the coupling branch
  to a half-line tap, resonates near 25.7 GHz and took the pair to 1.78 V
  collector-emitter at fast_cold
  (``doc/failures/pair-collector-resonance.rst``). But the pair's third
  harmonic depends on that resonance: into a held tap at tt with 0 dBm it
  gives 4.0 mA with 107 pH, 2.9 mA with 95 pH, 1.4 mA with 85 pH and 0.4 to
  0.7 mA with 55 to 70 pH.
* With 55 pH the lock at 0 dBm came mostly from the fundamental that the tap
  puts into the tank, which Q1 mixes up, and that falls steeply with drive.
  Code 1 at tt no longer locked at 77.0 GHz with -6 dBm, nor at 76.0, 76.5,
  77.5 or 78.0 GHz.
* The pair's common-mode second harmonic reached the tank through the tap,
  and the bank gate G1 reached 1.206 V at fast_cold with 0 dBm at 76.0 GHz
  (``doc/failures/tank-tap-common-mode.rst``).
* The band search of that form ran with the input match of Section 6, and
  found no usable code at fast_cold: code 3 locked at 76.0 GHz, but at 77.5
  to 78.0 GHz its phase moved 12 to 15 degrees in the window, while VCORE
  fell 10 mV over the run, and code 2 did the same at 78.0 GHz.

The built form moves the tap to 20 of 56 pH, so its swing at the pair's
collectors is smaller, keeps the 107 pH chokes for the pair's third
harmonic, and returns them through the shared 15 ohm rppd (Section 2).

6. Input match, explored
========================

Each pair input is 10.7 - j123 ohm at 25.6 GHz at tt (14.6 - j113 ohm at
slow_hot, 8.7 - j134 ohm at fast_cold), so |Gamma| is 0.91 to 0.96 and about
a tenth of the available power enters the pair. A match outside the core,
a 38 fF cap_cmim in series with each input and a 500 pH line (Q 15 at
25.7 GHz, its end capacitance included) across the two pair inputs after
them, was run on the explored form. The table below gives the match at
25.7 GHz from .ac runs of the whole macro, as the pair's differential base
voltage per unit of source EMF.

==========  =============  =============  =====================
Corner      |Gamma|        Base per EMF   Base per EMF, unmatched
==========  =============  =============  =====================
tt          0.17           1.13           0.71
slow_hot    0.32           1.00           0.69
slow_cold   0.18           1.16           not run
fast_cold   0.27           1.16           not run
==========  =============  =============  =====================

Across 25.4 to 26.0 GHz |Gamma| stayed under 0.41 at every corner, and
25.17 to 26.17 GHz, the inputs of the 75.5 and 78.5 GHz points, was not
swept. A line from each input to ground instead of across the inputs made
the pair oscillate in common mode
(``doc/failures/input-match-common-mode.rst``). The match is not built,
because with it fast_cold had no usable code (Section 5), and weak input at
slow_hot still missed at 77.0 GHz.

7. Weak input and the Colpitts tail
===================================

The weak-input row holds a code with -6 dBm, where the pair injects about
half of its 0 dBm current. By Adler's equation the half-width then goes
with I3 / V for the tank amplitude V of the code. The table below gives the
pair's I3 at -6 dBm (weak bench) and the swing of the chosen code before and
after the tail feed was made constant (weak bench on the extracted core,
``signoff sim`` at 7c5368d before and the clean-clone run of 22518e8 after).

==========  ========  =====================  ========  =====================
Corner      I3        Swing, delta-Vbe feed  I3 / V    Swing, constant feed
==========  ========  =====================  ========  =====================
tt          2.59 mA   0.682 V                3.8 mA/V  0.580 V (4.5 mA/V)
slow_hot    1.40 mA   0.665 V                2.1 mA/V  0.475 V (2.9 mA/V)
slow_cold   2.27 mA   0.461 V                4.9 mA/V  0.526 V (4.3 mA/V)
fast_cold   3.44 mA   0.591 V                5.8 mA/V  0.577 V (6.0 mA/V)
==========  ========  =====================  ========  =====================

With the delta-Vbe feed, slow_hot had 1.38 GHz to cover from code 0's
75.62 GHz to 77.0 GHz with the least injection per volt of any corner, and
locked only to about 76.2 GHz. The constant feed raises its I3 / V by 40%
and code 0 by 0.62 GHz, to 76.24 GHz, so 77.0 GHz lies 0.76 GHz above it,
and costs slow_cold about 12% of its I3 / V, where it had the most margin.
The window of the feed at slow_hot, between the start of code 3 and the
lock of code 0, is in ``doc/failures/osc-tail-weak-lock.rst``.
