* ilft_core free-running start-up at one band code
* ---------------------------------------------------------------------------
* core_freerun.sp   drawn core start-up at one band code
* ---------------------------------------------------------------------------

.include $ROOT/spice/ilft_lines.spice
.include $ROOT/build/xschem/ilft_bias.spice

* band code and VCORE level, set for each run by rf.py
.param band1=0 band0=0
.param vcore_level=1.5

* VCORE models the regulator output: 1.5 V behind 0.1 ohm, with the
* regulator's 390 pF of cap_cmim and the decoupling at the line returns
vcore   vcores  0       {vcore_level}
rcore   vcores  vcore   0.1
xcl     vcore   0       cap_cmim w=30e-6 l=30e-6 m=288
xcdec   vcore   0       cap_cmim w=115e-6 l=115e-6 m=1

* bias generator from the input rail; its regulator bias output sinks into
* VIN, where the regulator's diode would take it
vvin    vin     0       {vdd}
iibias  vin     ibias   10u
xbias   vin vcore ibias vin vb_osc vb_pair vb_buf vb_cas vb_tail 0  ilft_bias

* band code from a logic driver
vband1  band1s  0       {band1*vdig}
rband1  band1s  band1   1k
vband0  band0s  0       {band0*vdig}
rband0  band0s  band0   1k

* input undriven, source impedance kept
rsp     inp     0       50
rsn     inn     0       50

* 100 ohm differential load
rlp     outp    0       50
rln     outn    0       50

xdut    inp inn band0 band1 vb_pair vb_osc vb_tail vb_buf vb_cas
+       bp bn bt tp tn ep en et cp cn pcp pcn bep ben blp bln outp outn vcore 0  ilft_core

* ---------------------------------------------------------------- lines
*      a     b      shield  model      inductance  Q
xlbp   bp    tp     0       ilft_line  l=36p       q=15
xlbn   bn    tn     0       ilft_line  l=36p       q=15
xltp   tp    bt     0       ilft_line  l=20p       q=15
xltn   tn    bt     0       ilft_line  l=20p       q=15
xlep   ep    et     0       ilft_line  l=300p      q=12
xlen   en    et     0       ilft_line  l=300p      q=12
xlcp   cp    vcore  0       ilft_line  l=20p       q=15
xlcn   cn    vcore  0       ilft_line  l=20p       q=15
xlpp   pcp   pret   0       ilft_line  l=107p      q=15
xlpn   pcn   pret   0       ilft_line  l=107p      q=15
xrpr   pret  vcore  0       rppd w=20e-6 l=1.15e-6 m=1 b=0
xlbep  bep   0      0       ilft_line  l=150p      q=12
xlben  ben   0      0       ilft_line  l=150p      q=12
xlblp  blp   vcore  0       ilft_line  l=78p       q=15
xlbln  bln   vcore  0       ilft_line  l=78p       q=15

* The bias generator's thermal nodes start at ambient, because the operating
* point at -40 C can stall in the self-heating network.
.nodeset v(xbias.xqp.t)=0 v(xbias.xqb.t)=0 v(xbias.xqs1.t)=0 v(xbias.xqs2.t)=0
+ v(xbias.xqpt.t)=0

* A symmetric core never starts in ngspice, so the tank gets a differential
* kick of 40 aC, about 1 mV on its 40 fF, at 0.1 ns, as in the freerun bench.
ikick   bp      bn      pulse(0 20u 0.1n 0.5p 0.5p 1.5p 1)

.control
set num_threads=1
option method=trap
option reltol=1e-4 itl1=500 rshunt=1e10
option klu
tran 0.2p 4.55n 0 0.2p
write run.raw v(bp) v(bn)
.endc
.end
