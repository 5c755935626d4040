* ilft added phase noise of the pair and buffer
* ---------------------------------------------------------------------------
* pn.sp   noise of the pair and buffer, for the phase-noise estimate
* ---------------------------------------------------------------------------

* ngspice has no periodic noise analysis, so the pair and the buffer are
* taken at their operating points by .noise, and their carriers from short
* transients. benches/post.py pn turns the two into added phase noise.

.include $ROOT/spice/ilft_lines.spice
.include $ROOT/build/xschem/ilft_pair.spice
.include $ROOT/build/xschem/ilft_buf.spice

* ---------------------------------------------------------------- pair
* tail and base bias from sources at their macro levels; the coupling caps
* into tank line taps held at the base bias by a source whose current a
* noiseless transresistance reads
vbp     vbps    0       0.88
rbp     vbps    vbpair  100
vbo     vbos    0       1.35
rbo     vbos    vbosc   100
xpair   inp inn vbpair vbosc pcp pcn tp tn 0  ilft_pair
xlpp    pcp     pret    0  ilft_line l=107p q=15
xlpn    pcn     pret    0  ilft_line l=107p q=15
xrpr    pret    vcore   0  rppd w=20e-6 l=1.15e-6 m=1 b=0
vtp     tpsrc   0       1.33
vstp    tpsrc   tp      0
vtn     tnsrc   0       1.33
vstn    tnsrc   tn      0
hpair   ipair   0       vstp  1
hpairn  ipairn  0       vstn  1

* 0 dBm from the 100 ohm differential source, and its quiet copy for .noise
vsp     srcp    0       dc 0 ac 1 sin(0 0.447 25.7e9 0 0 0)
vsn     srcn    0       dc 0 sin(0 0.447 25.7e9 0 0 180)
rsp     srcp    inp     50
rsn     srcn    inn     50

* ---------------------------------------------------------------- supply
vvin    vins    0       {vdd}
rvin    vins    vin     0.1
vref    vrefs   0       {vref}
rref    vrefs   vref    1k
iib     ib      0       20u
xldo    vin vcore vref ib 0  ilft_ldo

* ---------------------------------------------------------------- buffer
* collector node fed by the oscillator's 77.1 GHz current, 6 mA peak a side
xlcp    cp      vcore   0  ilft_line l=20p q=15
xlcn    cn      vcore   0  ilft_line l=20p q=15
icp     vcore   cp      dc 0 ac 1 sin(0 6m 77.1e9 0 0 0)
icn     vcore   cn      dc 0 sin(0 6m 77.1e9 0 0 180)
vbb     vbb     0       1.056
vbc     vbcs    0       1.45
rbc     vbcs    vbc     1k
xbuf    cp cn vbb vbc bep ben blp bln outp outn 0  ilft_buf
xlbep   bep     0       0  ilft_line l=150p q=12
xlben   ben     0       0  ilft_line l=150p q=12
xlblp   blp     vcore   0  ilft_line l=78p  q=15
xlbln   bln     vcore   0  ilft_line l=78p  q=15
rlp     outp    0       50
rln     outn    0       50

.control
set num_threads=1
option method=trap reltol=1e-4 itl1=500 rshunt=1e10

* noise densities at the carrier
noise v(ipair, ipairn) vsp lin 1 77.1e9 77.1e9
setplot noise1
wrdata pn_pair.txt onoise_spectrum
noise v(outp, outn) icp lin 1 77.1e9 77.1e9
setplot noise2
wrdata pn_buffer.txt onoise_spectrum

* carriers
tran 0.2p 3n 0 0.2p
write pn_carrier.raw v(srcp) v(srcn) v(ipair) v(ipairn) v(outp) v(outn)
.endc
.end
