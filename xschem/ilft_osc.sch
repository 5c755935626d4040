v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ilft_osc.sch   common-collector differential Colpitts} 0 -420 0 0 0.4 0.4 {}
T {Tank lines BP-BT-BN and degeneration lines EP-ET-EN are outside the core} 0 -370 0 0 0.25 0.25 {}
C {devices/iopin.sym} 0 -300 0 0 {name=p1 lab=BP}
C {devices/iopin.sym} 0 -270 0 0 {name=p2 lab=BN}
C {devices/iopin.sym} 0 -240 0 0 {name=p3 lab=BT}
C {devices/iopin.sym} 0 -210 0 0 {name=p4 lab=EP}
C {devices/iopin.sym} 0 -180 0 0 {name=p5 lab=EN}
C {devices/iopin.sym} 0 -150 0 0 {name=p6 lab=ET}
C {devices/iopin.sym} 0 -120 0 0 {name=p7 lab=CP}
C {devices/iopin.sym} 0 -90 0 0 {name=p8 lab=CN}
C {devices/ipin.sym} 0 -60 0 0 {name=p9 lab=VB_OSC}
C {devices/ipin.sym} 0 -30 0 0 {name=p11 lab=VB_TAIL}
C {devices/iopin.sym} 0 0 0 0 {name=p10 lab=VSS}

C {sg13g2_pr/npn13G2.sym} 400 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=5}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l1 lab=CP}
C {devices/lab_pin.sym} 380 0 0 0 {name=l2 lab=BP}
C {devices/lab_pin.sym} 420 30 0 1 {name=l3 lab=EP}
C {devices/lab_pin.sym} 420 0 0 1 {name=l4 lab=VSS}
T {Nx=5: 5 to 8 mA, rb low enough to start every code at slow_hot} 440 -60 0 0 0.2 0.2 {}

C {sg13g2_pr/npn13G2.sym} 700 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=5}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l5 lab=CN}
C {devices/lab_pin.sym} 680 0 0 0 {name=l6 lab=BN}
C {devices/lab_pin.sym} 720 30 0 1 {name=l7 lab=EN}
C {devices/lab_pin.sym} 720 0 0 1 {name=l8 lab=VSS}
T {matches Q1} 740 -60 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 250 200 0 0 {name=C2P model=cap_cmim w=6.5e-6 l=6.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 250 170 0 1 {name=l9 lab=EP}
C {devices/lab_pin.sym} 250 230 0 1 {name=l10 lab=VSS}
T {65 fF: with the degeneration line, sets the negative resistance} 270 190 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 550 200 0 0 {name=C2N model=cap_cmim w=6.5e-6 l=6.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 550 170 0 1 {name=l11 lab=EN}
C {devices/lab_pin.sym} 550 230 0 1 {name=l12 lab=VSS}
T {matches C2P} 570 190 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 850 200 0 0 {name=RT w=0.5e-6 l=18e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 850 170 0 1 {name=l13 lab=BP}
C {devices/lab_pin.sym} 850 230 0 1 {name=l14 lab=BN}
T {9.4 kohm across the tank: damps the widest swing} 870 190 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 250 400 0 0 {name=RB w=2e-6 l=2.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 250 370 0 1 {name=l15 lab=VB_OSC}
C {devices/lab_pin.sym} 250 430 0 1 {name=l16 lab=BT}
T {300 ohm: damps the common-mode tank} 270 390 0 0 0.2 0.2 {}
T {A decoupled centre tap would let the tank run in common mode.} 270 410 0 0 0.2 0.2 {}

C {sg13g2_pr/npn13G2.sym} 550 400 0 0 {name=Q10A model=npn13G2 spiceprefix=X Nx=7}
C {devices/lab_pin.sym} 570 370 0 1 {name=l17 lab=ET}
C {devices/lab_pin.sym} 530 400 0 0 {name=l35 lab=VB_TAIL}
C {devices/lab_pin.sym} 570 430 0 1 {name=l18 lab=VSS}
C {devices/lab_pin.sym} 570 400 0 1 {name=l36 lab=VSS}
T {Nx=7 at the replica density: about 5 mA} 590 390 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 750 400 0 0 {name=Q10B model=npn13G2 spiceprefix=X Nx=7}
C {devices/lab_pin.sym} 770 370 0 1 {name=l37 lab=ET}
C {devices/lab_pin.sym} 730 400 0 0 {name=l38 lab=VB_TAIL}
C {devices/lab_pin.sym} 770 430 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 770 400 0 1 {name=l40 lab=VSS}
T {matches Q10A. A current tail keeps the swing from growing with the gain.} 790 390 0 0 0.2 0.2 {}

T {estimated wire loads} 0 520 0 0 0.25 0.25 {}
C {devices/capa.sym} 100 600 0 0 {name=CW1 value=5f lvs_ignore=true}
C {devices/lab_pin.sym} 100 570 0 1 {name=l19 lab=BP}
C {devices/lab_pin.sym} 100 630 0 1 {name=l20 lab=VSS}
C {devices/capa.sym} 200 600 0 0 {name=CW2 value=5f lvs_ignore=true}
C {devices/lab_pin.sym} 200 570 0 1 {name=l21 lab=BN}
C {devices/lab_pin.sym} 200 630 0 1 {name=l22 lab=VSS}
C {devices/capa.sym} 300 600 0 0 {name=CW3 value=5f lvs_ignore=true}
C {devices/lab_pin.sym} 300 570 0 1 {name=l23 lab=EP}
C {devices/lab_pin.sym} 300 630 0 1 {name=l24 lab=VSS}
C {devices/capa.sym} 400 600 0 0 {name=CW4 value=5f lvs_ignore=true}
C {devices/lab_pin.sym} 400 570 0 1 {name=l25 lab=EN}
C {devices/lab_pin.sym} 400 630 0 1 {name=l26 lab=VSS}
C {devices/capa.sym} 500 600 0 0 {name=CW5 value=5f lvs_ignore=true}
C {devices/lab_pin.sym} 500 570 0 1 {name=l27 lab=CP}
C {devices/lab_pin.sym} 500 630 0 1 {name=l28 lab=VSS}
C {devices/capa.sym} 600 600 0 0 {name=CW6 value=5f lvs_ignore=true}
C {devices/lab_pin.sym} 600 570 0 1 {name=l29 lab=CN}
C {devices/lab_pin.sym} 600 630 0 1 {name=l30 lab=VSS}
C {devices/capa.sym} 700 600 0 0 {name=CW7 value=5f lvs_ignore=true}
C {devices/lab_pin.sym} 700 570 0 1 {name=l31 lab=BT}
C {devices/lab_pin.sym} 700 630 0 1 {name=l32 lab=VSS}
C {devices/capa.sym} 800 600 0 0 {name=CW8 value=5f lvs_ignore=true}
C {devices/lab_pin.sym} 800 570 0 1 {name=l33 lab=ET}
C {devices/lab_pin.sym} 800 630 0 1 {name=l34 lab=VSS}
