* ilft harmonic pair on its bias generator against drive
* ---------------------------------------------------------------------------
* injection.sp   pair injection current for the model
* ---------------------------------------------------------------------------

.include $ROOT/spice/ilft_lines.spice
.include $ROOT/build/xschem/ilft_pair.spice

* available power of the 100 ohm source, set for each run by rf.py model
.param pin=0
.param emf={sqrt(0.2 * pow(10, pin / 10))}

* bias generator from VIN with VCORE held at its regulated level
vvin    vin     0       {vdd}
vcore   vcore   0       1.5
iibias  vin     ibias   10u
xbias   vin vcore ibias vin vb_osc vb_pair vb_buf vb_cas vb_tail 0  ilft_bias
xpair   inp inn vb_pair vb_osc pcp pcn tp tn 0                      ilft_pair

* collector chokes as in the macro
xlpp    pcp     pret    0  ilft_line l=107p q=15
xlpn    pcn     pret    0  ilft_line l=107p q=15
xrpr    pret    vcore   0  rppd w=20e-6 l=1.15e-6 m=1 b=0

* Tank line taps held at the 1.33 V base bias; noiseless
* transresistances read the injected currents.
vtp     tpsrc   0       1.33
vstp    tpsrc   tp      0
vtn     tnsrc   0       1.33
vstn    tnsrc   tn      0
hpair   ipair   0       vstp  1
hpairn  ipairn  0       vstn  1

* 100 ohm differential source
vsp     srcp    0       dc 0 sin(0 {emf} 25.7e9 0 0 0)
vsn     srcn    0       dc 0 sin(0 {emf} 25.7e9 0 0 180)
rsp     srcp    inp     50
rsn     srcn    inn     50

.nodeset v(xpair.xq3.t)=0 v(xpair.xq4.t)=0 v(xpair.xq9a.t)=0 v(xpair.xq9b.t)=0
.nodeset v(xbias.xqp.t)=0 v(xbias.xqb.t)=0 v(xbias.xqs1.t)=0 v(xbias.xqs2.t)=0
+ v(xbias.xqpt.t)=0

.control
set num_threads=1
option method=trap
option reltol=1e-4 itl1=500 rshunt=1e10
tran 0.2p 2n 0 0.2p
write run.raw v(ipair) v(ipairn)
quit
.endc
.end
