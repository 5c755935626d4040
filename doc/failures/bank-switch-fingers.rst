.. ---------------------------------------------------------------------------
.. bank-switch-fingers.rst   switch fingers against one multi-finger device
.. ---------------------------------------------------------------------------

Bank switch fingers against one multi-finger device
===================================================

Symptom
-------

A netlist reduced from Magic's extraction, with the bank switches' 35
fingers merged into two devices of ng=12 and ng=23, ran the macro's
free-running code 0 at 79.62 GHz at tt (freerun bench), where Magic's own
netlist gave 78.37 GHz. The codes with a switch on moved by less.

Cause
-----

The extraction gives every finger of an sg13_lv_nmos as a device of its
own, and each finger is simulated with its own gate and junction
capacitance, which the sign-off's notes put at up to 20% more gate
capacitance than one device of the same total width with ng fingers. With every switch off, that capacitance
sits in series with the bank's cap_cmim units across the tank, so the
merged devices lifted the tank by 1.25 GHz. The same netlist with the
fingers kept, and only the resistor bodies and the smallest couplings
taken to ground, matched Magic's to 3 MHz and ran about 10% faster.

Fix
---

The reduction was dropped, and every bench simulates Magic's netlist as
the sign-off extracts it. The tank lines (57 pH) and the bank (bit 1 at
27 fF) were centred on that netlist, so the schematic's switches, which
are single devices with ng fingers, read high against the drawn core.
