* ---------------------------------------------------------------------------
* measure_tone.sp   tone run of the measure tests
* ---------------------------------------------------------------------------

* The tests run it with ngspice in a temporary folder. The output is made of
* Chebyshev polynomials of the input sine, so its tones are exact: 0.25 V
* peak differential at 3 fin, with fin at -25 dBc and 2 fin at -31 dBc.

.param fin = 25.7g
.param ain = 0.316

* input pair
vinp  insp  0  sin(0  {ain} {fin})
vinn  insn  0  sin(0 {-ain} {fin})
rinp  insp  0  1k
rinn  insn  0  1k

* output tones
.func  x()  {v(insp)/ain}
bout  outp  0  v = 0.125*(4*x()*x()*x() - 3*x()) + 7.0293e-3*x()
+                 + 3.5230e-3*(2*x()*x() - 1)
boutn outn  0  v = -v(outp)
routp outp  0  1k
routn outn  0  1k

.control
set num_threads=1
tran 0.1p 80p 0 0.2p
write measure_tone.raw v(outp) v(outn) v(insp) v(insn)
.endc

.end
