v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ilft_bank.sch   2-bit switched capacitor bank across the tank} 0 -420 0 0 0.4 0.4 {}
C {devices/iopin.sym} 0 -300 0 0 {name=p1 lab=BP}
C {devices/iopin.sym} 0 -270 0 0 {name=p2 lab=BN}
C {devices/ipin.sym} 0 -240 0 0 {name=p3 lab=BAND0}
C {devices/ipin.sym} 0 -210 0 0 {name=p4 lab=BAND1}
C {devices/iopin.sym} 0 -180 0 0 {name=p5 lab=VCORE}
C {devices/iopin.sym} 0 -150 0 0 {name=p6 lab=VSS}

T {bit 0} 200 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=C0P model=cap_cmim w=2.85e-6 l=2.85e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -30 0 1 {name=l1 lab=BP}
C {devices/lab_pin.sym} 200 30 0 1 {name=l2 lab=S0P}
T {12 fF: 1.9 GHz step against the off switch} 220 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 0 0 0 {name=C0N model=cap_cmim w=2.85e-6 l=2.85e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 -30 0 1 {name=l3 lab=BN}
C {devices/lab_pin.sym} 500 30 0 1 {name=l4 lab=S0N}
T {matches C0P} 520 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 330 150 0 0 {name=M0 l=0.13u w=29u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=6.06p ad=6.06p ps=37.5u pd=37.5u}
C {devices/lab_pin.sym} 350 120 0 1 {name=l5 lab=S0P}
C {devices/lab_pin.sym} 310 150 0 0 {name=l6 lab=G0}
C {devices/lab_pin.sym} 350 180 0 1 {name=l7 lab=S0N}
C {devices/lab_pin.sym} 350 150 0 1 {name=l8 lab=VSS}
T {29/0.13: 33 ohm at tt, Ron x Coff balanced for lock range} 370 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 150 250 0 0 {name=R0G w=0.5e-6 l=4.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 150 220 0 1 {name=l9 lab=BAND0}
C {devices/lab_pin.sym} 150 280 0 1 {name=l10 lab=G0}
T {2.4 kohm with R0S: gate at 0.976 of BAND, 30 mV under the 1.2 V rating at tt} 170 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 350 250 0 0 {name=R0P w=0.5e-6 l=19e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 350 220 0 1 {name=l11 lab=S0P}
C {devices/lab_pin.sym} 350 280 0 1 {name=l12 lab=VCH}
T {10 kohm channel feed} 370 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 250 0 0 {name=R0N w=0.5e-6 l=19e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 500 220 0 1 {name=l13 lab=S0N}
C {devices/lab_pin.sym} 500 280 0 1 {name=l14 lab=VCH}
T {matches R0P} 520 240 0 0 0.2 0.2 {}

T {bit 1} 800 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=C1P model=cap_cmim w=4.19e-6 l=4.19e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 1 {name=l15 lab=BP}
C {devices/lab_pin.sym} 800 30 0 1 {name=l16 lab=S1P}
T {27 fF: lowers code 3 into the band at fast_cold} 820 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 0 0 0 {name=C1N model=cap_cmim w=4.19e-6 l=4.19e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 -30 0 1 {name=l17 lab=BN}
C {devices/lab_pin.sym} 1100 30 0 1 {name=l18 lab=S1N}
T {matches C1P} 1120 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 930 150 0 0 {name=M1 l=0.13u w=58u ng=23 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=11.6p ad=11.6p ps=71.0u pd=71.0u}
C {devices/lab_pin.sym} 950 120 0 1 {name=l19 lab=S1P}
C {devices/lab_pin.sym} 910 150 0 0 {name=l20 lab=G1}
C {devices/lab_pin.sym} 950 180 0 1 {name=l21 lab=S1N}
C {devices/lab_pin.sym} 950 150 0 1 {name=l22 lab=VSS}
T {twice M0, branch Q near bit 0} 970 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 750 250 0 0 {name=R1G w=0.5e-6 l=4.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 750 220 0 1 {name=l23 lab=BAND1}
C {devices/lab_pin.sym} 750 280 0 1 {name=l24 lab=G1}
T {matches R0G} 770 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 950 250 0 0 {name=R1P w=0.5e-6 l=19e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 950 220 0 1 {name=l25 lab=S1P}
C {devices/lab_pin.sym} 950 280 0 1 {name=l26 lab=VCH}
T {matches R0P} 970 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1100 250 0 0 {name=R1N w=0.5e-6 l=19e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1100 220 0 1 {name=l27 lab=S1N}
C {devices/lab_pin.sym} 1100 280 0 1 {name=l28 lab=VCH}
T {matches R0P} 1120 240 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 150 400 0 0 {name=R0S w=0.5e-6 l=194e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 150 370 0 1 {name=l43 lab=G0}
C {devices/lab_pin.sym} 150 430 0 1 {name=l44 lab=VSS}
T {100 kohm: keeps the gate below 1.2 V with RF on it} 170 390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 50 400 0 0 {name=C0G model=cap_cmim w=11.6e-6 l=11.6e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 50 370 0 1 {name=l45 lab=G0}
C {devices/lab_pin.sym} 50 430 0 1 {name=l46 lab=VSS}
T {200 fF: holds the gate at RF, where the tank now carries 51 GHz common mode} 70 390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 750 400 0 0 {name=R1S w=0.5e-6 l=194e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 750 370 0 1 {name=l47 lab=G1}
C {devices/lab_pin.sym} 750 430 0 1 {name=l48 lab=VSS}
T {matches R0S} 770 390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 650 400 0 0 {name=C1G model=cap_cmim w=11.6e-6 l=11.6e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 650 370 0 1 {name=l49 lab=G1}
C {devices/lab_pin.sym} 650 430 0 1 {name=l50 lab=VSS}
T {matches C0G} 670 390 0 0 0.2 0.2 {}

T {channel bias near 0.1 V} 200 580 0 0 0.3 0.3 {}
T {Both switches share VCH, so a switch that turns off pulls the other's channel down through its feeds. CD holds VCH within 30 mV of its level through that.} 200 600 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 700 0 0 {name=RD1 w=0.5e-6 l=131.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 670 0 1 {name=l29 lab=VCORE}
C {devices/lab_pin.sym} 300 730 0 1 {name=l30 lab=VCH}
T {70 kohm} 320 690 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 700 0 0 {name=RD2 w=0.5e-6 l=9.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 500 670 0 1 {name=l31 lab=VCH}
C {devices/lab_pin.sym} 500 730 0 1 {name=l32 lab=VSS}
T {5 kohm: 0.1 V from 1.5 V, so the on switch stays 39 mV under 1.2 V through a code change at tt} 520 690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 700 0 0 {name=CD model=cap_cmim w=25.5e-6 l=25.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 670 0 1 {name=l33 lab=VCH}
C {devices/lab_pin.sym} 700 730 0 1 {name=l34 lab=VSS}
T {1 pF: VCH stays above 73 mV when bit 1 turns off} 720 690 0 0 0.2 0.2 {}

T {estimated wire loads} 0 820 0 0 0.25 0.25 {}
C {devices/capa.sym} 100 900 0 0 {name=CW1 value=2f lvs_ignore=true}
C {devices/lab_pin.sym} 100 870 0 1 {name=l35 lab=S0P}
C {devices/lab_pin.sym} 100 930 0 1 {name=l36 lab=VSS}
C {devices/capa.sym} 200 900 0 0 {name=CW2 value=2f lvs_ignore=true}
C {devices/lab_pin.sym} 200 870 0 1 {name=l37 lab=S0N}
C {devices/lab_pin.sym} 200 930 0 1 {name=l38 lab=VSS}
C {devices/capa.sym} 300 900 0 0 {name=CW3 value=2f lvs_ignore=true}
C {devices/lab_pin.sym} 300 870 0 1 {name=l39 lab=S1P}
C {devices/lab_pin.sym} 300 930 0 1 {name=l40 lab=VSS}
C {devices/capa.sym} 400 900 0 0 {name=CW4 value=2f lvs_ignore=true}
C {devices/lab_pin.sym} 400 870 0 1 {name=l41 lab=S1N}
C {devices/lab_pin.sym} 400 930 0 1 {name=l42 lab=VSS}
