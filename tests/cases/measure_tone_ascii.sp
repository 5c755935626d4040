* ---------------------------------------------------------------------------
* measure_tone_ascii.sp   ASCII tone run of the measure tests
* ---------------------------------------------------------------------------

* The tests run it with ngspice in a temporary folder. It is the
* circuit of measure_tone.sp, shorter and written as ASCII.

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
set filetype=ascii
tran 0.1p 40p 0 0.2p
write measure_tone_ascii.raw v(outp) v(insp)
.endc

.end
