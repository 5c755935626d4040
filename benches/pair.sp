* ilft harmonic pair alone against its drive
* ---------------------------------------------------------------------------
* pair.sp   third-harmonic and DC current of the pair against drive
* ---------------------------------------------------------------------------

* The coupling caps feed tank line taps held at the base bias, and noiseless
* transresistances read the injected currents. The chokes return to a 1.5 V
* source whose current is the pair's DC current.

.include $ROOT/spice/ilft_lines.spice
.include $ROOT/build/xschem/ilft_pair.spice

.param emf=0.447

* tail bias from a replica at 1 mA, as in the bias generator, and base bias
* at the VB_OSC level
ibp     0       vbpair  1m
xqp     vbpair  vbpair  0  0  npn13G2 Nx=1
xcp     vbpair  0       cap_cmim w=36.5e-6 l=36.5e-6 m=1
vbo     vbos    0       1.35
rbo     vbos    vbosc   100
xpair   inp inn vbpair vbosc pcp pcn tp tn 0  ilft_pair

* collector feeds and injected currents
vcc     vccs    0       1.5
vsc     vccs    vcore   0
hdc     idc     0       vsc  1
xlpp    pcp     pret    0  ilft_line l=107p q=15
xlpn    pcn     pret    0  ilft_line l=107p q=15
xrpr    pret    vcore   0  rppd w=20e-6 l=1.15e-6 m=1 b=0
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

.nodeset v(xqp.t)=0 v(xpair.xq3.t)=0 v(xpair.xq4.t)=0 v(xpair.xq9a.t)=0 v(xpair.xq9b.t)=0

.control
set num_threads=1
option method=trap reltol=1e-4 itl1=500
foreach drive 0.447 0.316 0.224
  alterparam emf = $drive
  reset
  tran 0.2p 2n 0 0.2p
  write pair+$drive v(ipair) v(ipairn) v(idc)
end
.endc
.end
