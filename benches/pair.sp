* ilft harmonic pair alone against its bias
* ---------------------------------------------------------------------------
* pair.sp   third-harmonic and DC current of the pair against bias
* ---------------------------------------------------------------------------

* The collectors sit on the oscillator's emitter level, 0.45 V, through
* noiseless transresistances that read the collector currents.

.param vbias=0.89 emf=0.447

vbp     vbps    0       {vbias}
rbp     vbps    vbpair  100
xpair   inp inn vbpair ep en 0  ilft_pair
vep     epsrc   0       0.45
vsep    epsrc   ep      0
ven     ensrc   0       0.45
vsen    ensrc   en      0
hpair   ipair   0       vsep  1
hpairn  ipairn  0       vsen  1

* 100 ohm differential source
vsp     srcp    0       dc 0 sin(0 {emf} 25.7e9 0 0 0)
vsn     srcn    0       dc 0 sin(0 {emf} 25.7e9 0 0 180)
rsp     srcp    inp     50
rsn     srcn    inn     50

.control
set num_threads=1
option method=trap reltol=1e-4 itl1=500
foreach bias 0.60 0.65 0.70 0.75 0.80 0.85 0.89 0.95
  foreach drive 0.447 0.224
    alterparam vbias = $bias
    alterparam emf = $drive
    reset
    tran 0.2p 2n 0 0.2p
    write pair$bias+$drive v(ipair) v(ipairn)
  end
end
.endc
.end
