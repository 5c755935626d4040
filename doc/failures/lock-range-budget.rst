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

Not yet fixed. The design now balances the bank (20 and 40 um switches,
8 and 16 fF units) for start-up of every code at tt against the lock range, and
the code of each corner is searched with the input applied. Closing the
corners needs more loop gain at slow_hot without more amplitude at tt (a
tail current that rises with temperature, or amplitude control), a bank whose
loss does not grow as fast at 125 C, and more tuning range toward low
frequency for fast_cold. The rows stay in ``signoff/pending`` until then.
