.. ---------------------------------------------------------------------------
.. layout-single-emitter-cells.rst   slow transients of the extracted core
.. ---------------------------------------------------------------------------

Slow transients of the extracted core
=====================================

Symptom
-------

Transients on the extracted core ran three to four times longer than on
the schematic (196 s against 54 s for one code of core_freerun at tt), and
a sign-off of ``signoff/ilft_core.toml`` spent about 12 minutes on each
corner of core_freerun (19 at fast_cold) on a loaded machine.

Cause
-----

Each npn13G2 was drawn as a row of the kit's Nx=1 cells from
``sg13g2_pr.gds``. Magic found 70 single-emitter devices, and the simulated
netlist held 36 HBTs where the schematic has 12, because the split tail
sources Q9A and Q9B (Q10A and Q10B) share their nets and were left as 28
devices of Nx=1.

The HBTs were not the main cost, however. One code of core_freerun at tt
(4.55 ns, one ngspice thread, the same deck, about the same machine load)
was timed on the schematic and on variants of the extracted core, as given
in the following table. The variants were edited by hand for the
measurement only.

=================================================  ==========  ==========
Netlist                                            Time (s)    f0 (GHz)
=================================================  ==========  ==========
Schematic                                          54          86.49
Extracted, single-emitter cells (36 HBTs)          196         79.01
Extracted, multi-emitter devices (12 HBTs)         175         79.77
Multi-emitter, bank switches as two devices        147         80.09
(ng=12 and ng=23) in place of 35 fingers
Multi-emitter, wiring capacitors under 0.1 fF      84          79.94
left out (423 of 691, 11.7 fF of 500 fF)
Multi-emitter, the 55 floating resistor-body nets  90          79.81
left out with their capacitors (332, 108 fF)
Multi-emitter, every wiring capacitor left out     93          86.01
Multi-emitter, two switch devices, no wiring       66          86.49
capacitors
=================================================  ==========  ==========

Fix
---

Each npn13G2 is now one cell of its schematic Nx, the kit's KLayout PyCell
written by ``layout/npn_cells.py``. The extracted core holds one npn13g2 for
each schematic device, is 21% smaller and carries 18% less wiring
capacitance, and one code runs 11% faster. The sign-off corners still take
about as long as before (12 minutes at tt, 20 at fast_cold).

On the drawing that followed (EXTBlock over every rppd, so its body is the
substrate), the remaining difference was timed again on a 1 ns stretch of
the macro's freerun bench at tt, under ngspice's rusage. The extracted core
took 22.2 s against 13.9 s for the schematic, at the same 5,025 time points
and about 3.3 Newton iterations a point, and most of the time went to
device evaluation. Fifty bank switch fingers added to the extracted netlist
cost 4.8 s, fifty rppd segments nothing measurable, and leaving out every
wiring capacitor of the core changed the time by less than the run-to-run
spread on the loaded machine (about 10%). The switch fingers, which the
sign-off's extraction gives one device each, are the cost that remains.
