v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ilft_pair.sch   third-harmonic injection pair} 0 -420 0 0 0.4 0.4 {}
T {Class-AB pair on a tail source, AC-coupled into the tank line taps} 0 -370 0 0 0.25 0.25 {}
C {devices/ipin.sym} 0 -300 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} 0 -270 0 0 {name=p2 lab=INN}
C {devices/ipin.sym} 0 -240 0 0 {name=p3 lab=VB_PAIR}
C {devices/ipin.sym} 0 -210 0 0 {name=p4 lab=VB_OSC}
C {devices/iopin.sym} 0 -180 0 0 {name=p5 lab=PCP}
C {devices/iopin.sym} 0 -150 0 0 {name=p6 lab=PCN}
C {devices/iopin.sym} 0 -120 0 0 {name=p7 lab=TP}
C {devices/iopin.sym} 0 -90 0 0 {name=p8 lab=TN}
C {devices/iopin.sym} 0 -60 0 0 {name=p9 lab=VSS}

C {sg13g2_pr/npn13G2.sym} 400 0 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=4}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l1 lab=PCP}
C {devices/lab_pin.sym} 380 0 0 0 {name=l2 lab=B3}
C {devices/lab_pin.sym} 420 30 0 1 {name=l3 lab=TAIL}
C {devices/lab_pin.sym} 420 0 0 1 {name=l4 lab=VSS}
T {Nx=4: class AB at 3.5 mA, pulses to 12 mA at 0 dBm} 440 -60 0 0 0.2 0.2 {}

C {sg13g2_pr/npn13G2.sym} 700 0 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=4}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l5 lab=PCN}
C {devices/lab_pin.sym} 680 0 0 0 {name=l6 lab=B4}
C {devices/lab_pin.sym} 720 30 0 1 {name=l7 lab=TAIL}
C {devices/lab_pin.sym} 720 0 0 1 {name=l8 lab=VSS}
T {matches Q3} 740 -60 0 0 0.2 0.2 {}

C {sg13g2_pr/npn13G2.sym} 400 200 0 0 {name=Q9A model=npn13G2 spiceprefix=X Nx=7}
C {devices/lab_pin.sym} 420 170 0 1 {name=l9 lab=TAIL}
C {devices/lab_pin.sym} 380 200 0 0 {name=l10 lab=VB_PAIR}
C {devices/lab_pin.sym} 420 230 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 420 200 0 1 {name=l12 lab=VSS}
T {Nx=7 at the replica density: 7 mA, half the tail} 440 140 0 0 0.2 0.2 {}

C {sg13g2_pr/npn13G2.sym} 700 200 0 0 {name=Q9B model=npn13G2 spiceprefix=X Nx=7}
C {devices/lab_pin.sym} 720 170 0 1 {name=l13 lab=TAIL}
C {devices/lab_pin.sym} 680 200 0 0 {name=l14 lab=VB_PAIR}
C {devices/lab_pin.sym} 720 230 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 720 200 0 1 {name=l16 lab=VSS}
T {matches Q9A, one under each side} 740 140 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 850 200 0 0 {name=CT model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 850 170 0 1 {name=l17 lab=TAIL}
C {devices/lab_pin.sym} 850 230 0 1 {name=l18 lab=VSS}
T {0.6 pF: grounds the tail at 51 GHz, so each side runs class C at full drive} 870 190 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 250 400 0 0 {name=C3 model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 250 370 0 1 {name=l19 lab=INP}
C {devices/lab_pin.sym} 250 430 0 1 {name=l20 lab=B3}
T {200 fF: 31 ohm at 25.7 GHz, DC block} 270 390 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 550 400 0 0 {name=C4 model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 550 370 0 1 {name=l21 lab=INN}
C {devices/lab_pin.sym} 550 430 0 1 {name=l22 lab=B4}
T {matches C3} 570 390 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 250 600 0 0 {name=R3 w=0.5e-6 l=3.7e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 250 570 0 1 {name=l23 lab=VB_OSC}
C {devices/lab_pin.sym} 250 630 0 1 {name=l24 lab=B3}
T {2 kohm from VB_OSC: tail node near 0.45 V} 270 590 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 550 600 0 0 {name=R4 w=0.5e-6 l=3.7e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 550 570 0 1 {name=l25 lab=VB_OSC}
C {devices/lab_pin.sym} 550 630 0 1 {name=l26 lab=B4}
T {matches R3} 570 590 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 250 800 0 0 {name=CCP model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 250 770 0 1 {name=l27 lab=PCP}
C {devices/lab_pin.sym} 250 830 0 1 {name=l28 lab=TP}
T {0.3 pF: 7 ohm at 77 GHz into the line tap} 270 790 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 550 800 0 0 {name=CCN model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 550 770 0 1 {name=l29 lab=PCN}
C {devices/lab_pin.sym} 550 830 0 1 {name=l30 lab=TN}
T {matches CCP} 570 790 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 850 800 0 0 {name=CNP model=cap_cmim w=2e-6 l=2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 850 770 0 1 {name=l47 lab=PCP}
C {devices/lab_pin.sym} 850 830 0 1 {name=l48 lab=B4}
T {6 fF cross-coupled: cancels most of Cbc, so the pair barely loads the tank} 870 790 0 0 0.2 0.2 {}
T {Equal to Cbc it cancels the loss at 77 GHz exactly, and 8 fF overshoots at slow_cold.} 870 810 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 850 900 0 0 {name=CNN model=cap_cmim w=2e-6 l=2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 850 870 0 1 {name=l49 lab=PCN}
C {devices/lab_pin.sym} 850 930 0 1 {name=l50 lab=B3}
T {matches CNP} 870 890 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 850 600 0 0 {name=C5 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 850 570 0 1 {name=l31 lab=VB_PAIR}
C {devices/lab_pin.sym} 850 630 0 1 {name=l32 lab=VSS}
T {1 pF: holds the tail bias} 870 590 0 0 0.2 0.2 {}

T {estimated wire loads} 0 1000 0 0 0.25 0.25 {}
C {devices/capa.sym} 100 1100 0 0 {name=CW1 value=2f lvs_ignore=true}
C {devices/lab_pin.sym} 100 1070 0 1 {name=l33 lab=B3}
C {devices/lab_pin.sym} 100 1130 0 1 {name=l34 lab=VSS}
C {devices/capa.sym} 200 1100 0 0 {name=CW2 value=2f lvs_ignore=true}
C {devices/lab_pin.sym} 200 1070 0 1 {name=l35 lab=B4}
C {devices/lab_pin.sym} 200 1130 0 1 {name=l36 lab=VSS}
C {devices/capa.sym} 300 1100 0 0 {name=CW3 value=5f lvs_ignore=true}
C {devices/lab_pin.sym} 300 1070 0 1 {name=l37 lab=INP}
C {devices/lab_pin.sym} 300 1130 0 1 {name=l38 lab=VSS}
C {devices/capa.sym} 400 1100 0 0 {name=CW4 value=5f lvs_ignore=true}
C {devices/lab_pin.sym} 400 1070 0 1 {name=l39 lab=INN}
C {devices/lab_pin.sym} 400 1130 0 1 {name=l40 lab=VSS}
C {devices/capa.sym} 500 1100 0 0 {name=CW5 value=5f lvs_ignore=true}
C {devices/lab_pin.sym} 500 1070 0 1 {name=l41 lab=PCP}
C {devices/lab_pin.sym} 500 1130 0 1 {name=l42 lab=VSS}
C {devices/capa.sym} 600 1100 0 0 {name=CW6 value=5f lvs_ignore=true}
C {devices/lab_pin.sym} 600 1070 0 1 {name=l43 lab=PCN}
C {devices/lab_pin.sym} 600 1130 0 1 {name=l44 lab=VSS}
C {devices/capa.sym} 700 1100 0 0 {name=CW7 value=2f lvs_ignore=true}
C {devices/lab_pin.sym} 700 1070 0 1 {name=l45 lab=TAIL}
C {devices/lab_pin.sym} 700 1130 0 1 {name=l46 lab=VSS}
