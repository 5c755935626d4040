.. ---------------------------------------------------------------------------
.. lock-range-budget.rst   lock range below the band plan's budget
.. ---------------------------------------------------------------------------

Lock range below the band plan's budget
=======================================

Symptom
-------

The transistor lock edges at tt with 0 dBm are 74.80 and 78.27 GHz (model
bench, schematic, code 1): 3.47 GHz wide, a half-width of 1.73 GHz against the
2.5 GHz that the band plan budgets for a centring error of 1.5 GHz. The
stretch row asks for 5 GHz. At slow_hot no code starts, and at fast_cold the
highest code still sits about 1 GHz above the band.

Cause
-----

The lock half-width grows with the injected third-harmonic current and falls
with the tank capacitance and the oscillation amplitude. Before the bank was
added, a joint pair-and-oscillator deck with ideal bias (not kept) locked over
8 GHz at tt with a tank of about 30 fF and 0.4 V of swing. The bank then had
to switch several femtofarads through sg13_lv switches whose on resistance
and off capacitance are both large at 77 GHz. An operating-point run of a
20 um switch gave 48 ohm on at tt and 80 ohm at ss and 125 C, which puts the
switched branches near a Q of 6 at slow_hot. The switches'
off capacitance enlarged the tank, and more loop gain was needed for the most
loaded code to start at tt, which raised the amplitude at the other codes. At
slow_hot the HBTs' transit time is 1.35 times the typical and the switches'
on resistance 1.7 times, and the loop gain falls below one at every code.

Fix
---

Three changes were made, each recorded in ``doc/design_review.rst``. The
pair was AC-coupled into the emitters on its own tail source (R6), so that
its drive no longer moves the locked centre through Q1. The Colpitts tail
follows absolute temperature (R7), so that slow_hot starts without more
swing at fast_cold. The bank's bit 1 was raised to 27 fF to reach the band
with code 3 at fast_cold. With the drawn core, ``make bands`` now finds a
code that locks at 75.5, 76.0, 78.0 and 78.5 GHz with 0 dBm at tt (code 1),
slow_cold (code 0) and fast_cold (code 3), with at least -8.9 dBm out.

slow_hot is still open. Code 0 runs free at 74.04 GHz there, and locks at
76.0 GHz but not at 78.0 GHz, while codes 1 and 2 lock at both only by
swamping the oscillator, with -18.4 dBm or less out. Raising slow_hot's
code 0 by about 2 GHz without lifting code 0 at fast_cold needs a bank
that moves the tank less at 125 C, or amplitude control. The rows stay in
``signoff/pending`` with their figures.

Fourth attempt: injection at the tank line taps
-----------------------------------------------

An .ac run of the drawn core showed that only 0.13 to 0.21 of the pair's
current injected at the emitters reaches the tank, because Q1's 1/gm and C2
shunt it. The pair's 0.3 pF capacitors now go to taps on the tank lines
(pins TP, TN, 20 pH from the centre tap and 36 pH from the tank nodes),
which pass 0.36 of the pair's current into the tank while the pair's own
collector admittance loads it by 0.13 of its value. Cross-coupled 6 fF
capacitors cancel most of the pair's Cbc, C2 is 65 fF, and the 107 pH chokes
return through one shared 15 ohm rppd, which lowers the pair's collectors
0.2 V and damps the common mode at the taps. The exploration that led there
(taps at half the line with 55 pH chokes, and an input match) is in
``doc/corner_budget.rst``, Section 5, with the notes pair-tank-loading,
pair-collector-resonance, tank-tap-common-mode and input-match-common-mode.
``make bands`` found a usable code at every corner, and the sign-off figures
are in the README.

Fifth attempt: constant Colpitts tail
-------------------------------------

With the taps, weak input at slow_hot still did not lock: code 0 ran free
at 75.62 GHz with 0.665 V of swing, and -6 dBm held it up to about 76.2 GHz.
The delta-Vbe tail of the first fix was largest at 125 C, where the pair
injects least. The tail feed is now a constant 0.77 mA from the bias
generator's PMOS mirror, which lowers the slow_hot swing and raises code 0
there, and every code still starts
(``doc/failures/osc-tail-weak-lock.rst``). The sign-off figures are in the
README.
