v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ilft_pair.sch   third-harmonic injection pair} 0 -420 0 0 0.4 0.4 {}
T {Class-AB pair, collectors on the Colpitts emitters} 0 -370 0 0 0.25 0.25 {}
C {devices/ipin.sym} 0 -300 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} 0 -270 0 0 {name=p2 lab=INN}
C {devices/ipin.sym} 0 -240 0 0 {name=p3 lab=VB_PAIR}
C {devices/iopin.sym} 0 -210 0 0 {name=p4 lab=EP}
C {devices/iopin.sym} 0 -180 0 0 {name=p5 lab=EN}
C {devices/iopin.sym} 0 -150 0 0 {name=p6 lab=VSS}

C {sg13g2_pr/npn13G2.sym} 400 0 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=4}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l1 lab=EP}
C {devices/lab_pin.sym} 380 0 0 0 {name=l2 lab=B3}
C {devices/lab_pin.sym} 420 30 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 420 0 0 1 {name=l4 lab=VSS}
T {Nx=4: 2 mA peak I3 at 0 dBm} 440 -60 0 0 0.2 0.2 {}

C {sg13g2_pr/npn13G2.sym} 700 0 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=4}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l5 lab=EN}
C {devices/lab_pin.sym} 680 0 0 0 {name=l6 lab=B4}
C {devices/lab_pin.sym} 720 30 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 720 0 0 1 {name=l8 lab=VSS}
T {matches Q3} 740 -60 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 250 150 0 0 {name=C3 model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 250 120 0 1 {name=l9 lab=INP}
C {devices/lab_pin.sym} 250 180 0 1 {name=l10 lab=B3}
T {200 fF: 31 ohm at 25.7 GHz, DC block} 270 140 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 550 150 0 0 {name=C4 model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 550 120 0 1 {name=l11 lab=INN}
C {devices/lab_pin.sym} 550 180 0 1 {name=l12 lab=B4}
T {matches C3} 570 140 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 250 350 0 0 {name=R3 w=0.5e-6 l=3.7e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 250 320 0 1 {name=l13 lab=VB_PAIR}
C {devices/lab_pin.sym} 250 380 0 1 {name=l14 lab=B3}
T {2 kohm: 13x the base reactance} 270 340 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 550 350 0 0 {name=R4 w=0.5e-6 l=3.7e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 550 320 0 1 {name=l15 lab=VB_PAIR}
C {devices/lab_pin.sym} 550 380 0 1 {name=l16 lab=B4}
T {matches R3} 570 340 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 850 350 0 0 {name=C5 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 850 320 0 1 {name=l17 lab=VB_PAIR}
C {devices/lab_pin.sym} 850 380 0 1 {name=l18 lab=VSS}
T {1 pF: holds the bias against the rectified base current} 870 340 0 0 0.2 0.2 {}

T {estimated wire loads} 0 500 0 0 0.25 0.25 {}
C {devices/capa.sym} 100 600 0 0 {name=CW1 value=2f lvs_ignore=true}
C {devices/lab_pin.sym} 100 570 0 1 {name=l19 lab=B3}
C {devices/lab_pin.sym} 100 630 0 1 {name=l20 lab=VSS}
C {devices/capa.sym} 200 600 0 0 {name=CW2 value=2f lvs_ignore=true}
C {devices/lab_pin.sym} 200 570 0 1 {name=l21 lab=B4}
C {devices/lab_pin.sym} 200 630 0 1 {name=l22 lab=VSS}
C {devices/capa.sym} 300 600 0 0 {name=CW3 value=5f lvs_ignore=true}
C {devices/lab_pin.sym} 300 570 0 1 {name=l23 lab=INP}
C {devices/lab_pin.sym} 300 630 0 1 {name=l24 lab=VSS}
C {devices/capa.sym} 400 600 0 0 {name=CW4 value=5f lvs_ignore=true}
C {devices/lab_pin.sym} 400 570 0 1 {name=l25 lab=INN}
C {devices/lab_pin.sym} 400 630 0 1 {name=l26 lab=VSS}
