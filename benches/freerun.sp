* ilft free-running start-up at every band code
* ---------------------------------------------------------------------------
* freerun.sp   free-running start-up at every band code
* ---------------------------------------------------------------------------

.include $ROOT/spice/ilft_lines.spice
.include $ROOT/spice/ilft_core.spice
.include $ROOT/spice/ilft.spice

.param band1=0 band0=0

* supply, reference and bias current
vvin    vins    0       {vdd}
rvin    vins    vin     0.1
vref    vrefs   0       {vref}
rref    vrefs   vref    1k
iibias  vin     ibias   10u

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

xdut    vin 0 vref ibias inp inn band1 band0 outp outn  ilft

* The operating point at -40 C stalls in the self-heating network unless
* every thermal node starts at ambient and every node has a 10 Gohm shunt.
.nodeset v(xdut.xcore.xpair.xq3.t)=0 v(xdut.xcore.xpair.xq4.t)=0
+ v(xdut.xcore.xosc.xq1.t)=0 v(xdut.xcore.xosc.xq2.t)=0 v(xdut.xcore.xbuf.xq5.t)=0
+ v(xdut.xcore.xbuf.xq6.t)=0 v(xdut.xcore.xbuf.xq7.t)=0 v(xdut.xcore.xbuf.xq8.t)=0
+ v(xdut.xbias.xqp.t)=0 v(xdut.xbias.xqb.t)=0 v(xdut.xbias.xqs1.t)=0 v(xdut.xbias.xqs2.t)=0

* A symmetric core never starts in ngspice, so the tank gets a differential
* kick of 40 aC, about 1 mV on its 40 fF, at 0.1 ns.
ikick   xdut.bp xdut.bn  pulse(0 20u 0.1n 0.5p 0.5p 1.5p 1)

.control
set num_threads=1
option method=trap
option reltol=1e-4 itl1=500 rshunt=1e10
option klu

* device terminals that the post script reads
set probes = ( v(xdut.bp) v(xdut.bn) v(xdut.cp) v(xdut.cn) v(xdut.ep) v(xdut.en) v(xdut.blp) v(xdut.bln) v(xdut.xcore.xbuf.midp) v(xdut.xcore.xbuf.midn) v(xdut.xcore.xbuf.emitterp) v(xdut.xcore.xbuf.emittern) v(xdut.xcore.xbank.s0p) v(xdut.xcore.xbank.s0n) v(xdut.xcore.xbank.g0) v(xdut.xcore.xbank.s1p) v(xdut.xcore.xbank.s1n) v(xdut.xcore.xbank.g1) v(xdut.vb_pair) v(xdut.vb_buf) v(xdut.xbias.ebuf) v(xdut.vb_osc) v(xdut.vb_cas) )

* code 0
alterparam band1=0
alterparam band0=0
reset
tran 0.2p 4.55n 0 0.2p
write freerun0.raw $probes

* code 1
alterparam band1=0
alterparam band0=1
reset
tran 0.2p 4.55n 0 0.2p
write freerun1.raw $probes

* code 2
alterparam band1=1
alterparam band0=0
reset
tran 0.2p 4.55n 0 0.2p
write freerun2.raw $probes

* code 3
alterparam band1=1
alterparam band0=1
reset
tran 0.2p 4.55n 0 0.2p
write freerun3.raw $probes
.endc
.end
