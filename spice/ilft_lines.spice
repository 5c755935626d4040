* ---------------------------------------------------------------------------
* ilft_lines.spice   lumped models of the ground-shielded lines
* ---------------------------------------------------------------------------

* Series L with its loss set for the given Q at 77 GHz, and 0.28 fF/pH of
* shunt capacitance to the shield, split between the ends. The kit has no
* inductor model, so the lines are drawn outside the core and modelled here.

.subckt ilft_line a b gnd l=20p q=15
lser   a    mid  {l}
rser   mid  b    {2*3.14159265*77e9*l/q}
csha   a    gnd  {0.14e-3*l}
cshb   b    gnd  {0.14e-3*l}
.ends ilft_line
