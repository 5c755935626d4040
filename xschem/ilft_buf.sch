v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ilft_buf.sch   77 GHz cascode output buffer} -400 -760 0 0 0.4 0.4 {}
L 4 -400 -770 4400 -770 {}
L 4 -400 -710 4400 -710 {}
C {devices/ipin.sym} -400 -640 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -400 -600 0 0 {name=p2 lab=INN}
C {devices/ipin.sym} -400 -560 0 0 {name=p3 lab=VB_BUF}
C {devices/ipin.sym} -400 -520 0 0 {name=p4 lab=VB_CAS}
C {devices/iopin.sym} -400 -480 0 0 {name=p5 lab=EP}
C {devices/iopin.sym} -400 -440 0 0 {name=p6 lab=EN}
C {devices/iopin.sym} -400 -400 0 0 {name=p7 lab=LP}
C {devices/iopin.sym} -400 -360 0 0 {name=p8 lab=LN}
C {devices/opin.sym} -400 -320 0 0 {name=p9 lab=OUTP}
C {devices/opin.sym} -400 -280 0 0 {name=p10 lab=OUTN}
C {devices/iopin.sym} -400 -240 0 0 {name=p11 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 -400 0 0 {name=C1 model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -430 0 1 {name=l1 lab=BASEP}
C {devices/lab_pin.sym} 0 -370 0 1 {name=l2 lab=INP}
T {C1: 38 fF, input divider sets the gain} 30 -405 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -200 0 0 {name=R1 w=0.5e-6 l=2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -230 0 1 {name=l3 lab=VB_BUF}
C {devices/lab_pin.sym} 0 -170 0 1 {name=l4 lab=BASEP}
T {R1: 1.17 kohm bias feed} 30 -205 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 700 -400 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=8}
C {devices/lab_pin.sym} 720 -430 0 1 {name=l5 lab=LP}
C {devices/lab_pin.sym} 680 -400 0 0 {name=l6 lab=VB_CAS}
C {devices/lab_pin.sym} 720 -370 0 1 {name=l7 lab=MIDP}
C {devices/lab_pin.sym} 720 -400 0 1 {name=l8 lab=VSS}
T {Q7: Nx=8, low Vbe leaves headroom for Q5} 790 -408 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 700 -200 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=4}
C {devices/lab_pin.sym} 720 -230 0 1 {name=l9 lab=MIDP}
C {devices/lab_pin.sym} 680 -200 0 0 {name=l10 lab=BASEP}
C {devices/lab_pin.sym} 720 -170 0 1 {name=l11 lab=EMITTERP}
C {devices/lab_pin.sym} 720 -200 0 1 {name=l12 lab=VSS}
T {Q5: Nx=4 at 6 mA, 1.5 mA per Nx} 790 -208 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 0 0 0 {name=R3 w=20e-6 l=1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l13 lab=EMITTERP}
C {devices/lab_pin.sym} 720 30 0 1 {name=l14 lab=EP}
T {R3: 16.5 ohm, sets the current with the replica} 750 -5 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 720 200 0 0 {name=C3 model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 170 0 1 {name=l15 lab=EP}
C {devices/lab_pin.sym} 720 230 0 1 {name=l16 lab=VSS}
T {C3: 218 fF, resonant with the line near 26 GHz} 750 195 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 -400 0 0 {name=C5 model=cap_cmim w=3.2e-6 l=3.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 -430 0 1 {name=l17 lab=LP}
C {devices/lab_pin.sym} 1400 -370 0 1 {name=l18 lab=OUTP}
T {C5: 16 fF, steps 50 ohm up against the load line} 1430 -405 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 450 0 0 {name=CW1 value=5f lvs_ignore=true}
C {devices/lab_pin.sym} 0 420 0 1 {name=l19 lab=INP}
C {devices/lab_pin.sym} 0 480 0 1 {name=l20 lab=VSS}
C {devices/capa.sym} 100 450 0 0 {name=CW2 value=2f lvs_ignore=true}
C {devices/lab_pin.sym} 100 420 0 1 {name=l21 lab=BASEP}
C {devices/lab_pin.sym} 100 480 0 1 {name=l22 lab=VSS}
C {devices/capa.sym} 200 450 0 0 {name=CW3 value=2f lvs_ignore=true}
C {devices/lab_pin.sym} 200 420 0 1 {name=l23 lab=EMITTERP}
C {devices/lab_pin.sym} 200 480 0 1 {name=l24 lab=VSS}
C {devices/capa.sym} 300 450 0 0 {name=CW4 value=5f lvs_ignore=true}
C {devices/lab_pin.sym} 300 420 0 1 {name=l25 lab=EP}
C {devices/lab_pin.sym} 300 480 0 1 {name=l26 lab=VSS}
C {devices/capa.sym} 400 450 0 0 {name=CW5 value=2f lvs_ignore=true}
C {devices/lab_pin.sym} 400 420 0 1 {name=l27 lab=MIDP}
C {devices/lab_pin.sym} 400 480 0 1 {name=l28 lab=VSS}
C {devices/capa.sym} 500 450 0 0 {name=CW6 value=5f lvs_ignore=true}
C {devices/lab_pin.sym} 500 420 0 1 {name=l29 lab=LP}
C {devices/lab_pin.sym} 500 480 0 1 {name=l30 lab=VSS}
C {devices/capa.sym} 600 450 0 0 {name=CW7 value=2f lvs_ignore=true}
C {devices/lab_pin.sym} 600 420 0 1 {name=l31 lab=OUTP}
C {devices/lab_pin.sym} 600 480 0 1 {name=l32 lab=VSS}
T {estimated wire loads} 0 520 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 -400 0 0 {name=C2 model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 -430 0 1 {name=l33 lab=BASEN}
C {devices/lab_pin.sym} 2000 -370 0 1 {name=l34 lab=INN}
T {C2: 38 fF, input divider sets the gain} 2030 -405 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 -200 0 0 {name=R2 w=0.5e-6 l=2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2000 -230 0 1 {name=l35 lab=VB_BUF}
C {devices/lab_pin.sym} 2000 -170 0 1 {name=l36 lab=BASEN}
T {R2: 1.17 kohm bias feed} 2030 -205 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2700 -400 0 0 {name=Q8 model=npn13G2 spiceprefix=X Nx=8}
C {devices/lab_pin.sym} 2720 -430 0 1 {name=l37 lab=LN}
C {devices/lab_pin.sym} 2680 -400 0 0 {name=l38 lab=VB_CAS}
C {devices/lab_pin.sym} 2720 -370 0 1 {name=l39 lab=MIDN}
C {devices/lab_pin.sym} 2720 -400 0 1 {name=l40 lab=VSS}
T {Q8: Nx=8, low Vbe leaves headroom for Q6} 2790 -408 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2700 -200 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=4}
C {devices/lab_pin.sym} 2720 -230 0 1 {name=l41 lab=MIDN}
C {devices/lab_pin.sym} 2680 -200 0 0 {name=l42 lab=BASEN}
C {devices/lab_pin.sym} 2720 -170 0 1 {name=l43 lab=EMITTERN}
C {devices/lab_pin.sym} 2720 -200 0 1 {name=l44 lab=VSS}
T {Q6: Nx=4 at 6 mA, 1.5 mA per Nx} 2790 -208 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2720 0 0 0 {name=R4 w=20e-6 l=1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2720 -30 0 1 {name=l45 lab=EMITTERN}
C {devices/lab_pin.sym} 2720 30 0 1 {name=l46 lab=EN}
T {R4: 16.5 ohm, sets the current with the replica} 2750 -5 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2720 200 0 0 {name=C4 model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2720 170 0 1 {name=l47 lab=EN}
C {devices/lab_pin.sym} 2720 230 0 1 {name=l48 lab=VSS}
T {C4: 218 fF, resonant with the line near 26 GHz} 2750 195 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3400 -400 0 0 {name=C6 model=cap_cmim w=3.2e-6 l=3.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3400 -430 0 1 {name=l49 lab=LN}
C {devices/lab_pin.sym} 3400 -370 0 1 {name=l50 lab=OUTN}
T {C6: 16 fF, steps 50 ohm up against the load line} 3430 -405 0 0 0.2 0.2 {}
C {devices/capa.sym} 2000 450 0 0 {name=CW8 value=5f lvs_ignore=true}
C {devices/lab_pin.sym} 2000 420 0 1 {name=l51 lab=INN}
C {devices/lab_pin.sym} 2000 480 0 1 {name=l52 lab=VSS}
C {devices/capa.sym} 2100 450 0 0 {name=CW9 value=2f lvs_ignore=true}
C {devices/lab_pin.sym} 2100 420 0 1 {name=l53 lab=BASEN}
C {devices/lab_pin.sym} 2100 480 0 1 {name=l54 lab=VSS}
C {devices/capa.sym} 2200 450 0 0 {name=CW10 value=2f lvs_ignore=true}
C {devices/lab_pin.sym} 2200 420 0 1 {name=l55 lab=EMITTERN}
C {devices/lab_pin.sym} 2200 480 0 1 {name=l56 lab=VSS}
C {devices/capa.sym} 2300 450 0 0 {name=CW11 value=5f lvs_ignore=true}
C {devices/lab_pin.sym} 2300 420 0 1 {name=l57 lab=EN}
C {devices/lab_pin.sym} 2300 480 0 1 {name=l58 lab=VSS}
C {devices/capa.sym} 2400 450 0 0 {name=CW12 value=2f lvs_ignore=true}
C {devices/lab_pin.sym} 2400 420 0 1 {name=l59 lab=MIDN}
C {devices/lab_pin.sym} 2400 480 0 1 {name=l60 lab=VSS}
C {devices/capa.sym} 2500 450 0 0 {name=CW13 value=5f lvs_ignore=true}
C {devices/lab_pin.sym} 2500 420 0 1 {name=l61 lab=LN}
C {devices/lab_pin.sym} 2500 480 0 1 {name=l62 lab=VSS}
C {devices/capa.sym} 2600 450 0 0 {name=CW14 value=2f lvs_ignore=true}
C {devices/lab_pin.sym} 2600 420 0 1 {name=l63 lab=OUTN}
C {devices/lab_pin.sym} 2600 480 0 1 {name=l64 lab=VSS}
T {estimated wire loads} 2000 520 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4000 -400 0 0 {name=C7 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 4000 -430 0 1 {name=l65 lab=VB_CAS}
C {devices/lab_pin.sym} 4000 -370 0 1 {name=l66 lab=VSS}
T {C7: 0.6 pF, cascode base AC ground} 4030 -405 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4000 -200 0 0 {name=C8 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 4000 -230 0 1 {name=l67 lab=VB_BUF}
C {devices/lab_pin.sym} 4000 -170 0 1 {name=l68 lab=VSS}
T {C8: 150 fF bias decoupling} 4030 -205 0 0 0.2 0.2 {}
