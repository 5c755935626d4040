* ---------------------------------------------------------------------------
* measure_startup.sp   start-up run of the measure tests
* ---------------------------------------------------------------------------

* The tests run it with ngspice in a temporary folder. A 5 GHz tank with
* a cubic negative conductance (van der Pol) is kicked with 1 fC at 0.1 ns.
* The net conductance of 2 mS on 0.2 pF grows the envelope at 5e9 1/s from
* 5 mV, and the cubic term limits it at sqrt(4 g / (3 g3)) = 0.3 V peak.

.param ctank = 0.2p
.param ltank = {1/((2*3.14159265*5g)**2*ctank)}
.param gnet  = 2m
.param gloss = {1/10k + 1/20k}
.param g3    = {4*gnet/(3*0.3**2)}

* tank
ltk   bp  bn  {ltank}
ctk   bp  bn  {ctank}
rtk   bp  bn  10k
rbp   bp  0   10k
rbn   bn  0   10k

* negative conductance
bneg  bp  bn  i = -(gnet + gloss)*v(bp,bn) + g3*v(bp,bn)*v(bp,bn)*v(bp,bn)

* kick
ikick bn  bp  pulse(0 0.1m 0.1n 1p 1p 9p)

.control
set num_threads=1
tran 1p 2n 0 4p
write measure_startup.raw v(bp) v(bn)
.endc

.end
