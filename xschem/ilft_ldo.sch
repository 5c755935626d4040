v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
ilft_ldo.sch   1.5 V core regulator
----------------------------------------------------------------} -600 -1500 0 0 0.3 0.3 {}
C {devices/iopin.sym} -500 -1250 0 0 {name=p1 lab=VIN}
C {devices/opin.sym} -500 -1200 0 0 {name=p2 lab=VCORE}
C {devices/ipin.sym} -500 -1150 0 0 {name=p3 lab=VREF}
C {devices/iopin.sym} -500 -1100 0 0 {name=p4 lab=IB}
C {devices/iopin.sym} -500 -1050 0 0 {name=p5 lab=VSS}
T {Bias} -100 -1100 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -900 0 0 {name=MIB l=1u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=13.6p ad=13.6p ps=80.68u pd=80.68u}
C {devices/lab_pin.sym} 20 -930 0 1 {name=l1 lab=VIN}
C {devices/lab_pin.sym} 20 -870 0 1 {name=l2 lab=IB}
C {devices/lab_pin.sym} -20 -900 0 0 {name=l3 lab=IB}
C {devices/lab_pin.sym} 20 -900 0 1 {name=l4 lab=VIN}
T {IB diode, 20 uA from the bias generator
wide for Vsg 0.81 V (tt), so the pin
keeps compliance down to VIN 1.2 V} 80 -950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -500 0 0 {name=MBP l=1u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=13.6p ad=13.6p ps=80.68u pd=80.68u}
C {devices/lab_pin.sym} 20 -530 0 1 {name=l5 lab=VIN}
C {devices/lab_pin.sym} 20 -470 0 1 {name=l6 lab=VBN}
C {devices/lab_pin.sym} -20 -500 0 0 {name=l7 lab=IB}
C {devices/lab_pin.sym} 20 -500 0 1 {name=l8 lab=VIN}
T {1:1 copy of IB into MBN} 80 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -100 0 0 {name=MBN l=2u w=40u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=13.6p ad=13.6p ps=80.68u pd=80.68u}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l9 lab=VBN}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l10 lab=VSS}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l11 lab=VBN}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l12 lab=VSS}
T {NMOS bias diode, 20 uA
Vgs 0.72 V (tt)} 80 -150 0 0 0.2 0.2 {}
T {Start-up} 600 -1100 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -900 0 0 {name=MSE l=1u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=13.6p ad=13.6p ps=80.68u pd=80.68u}
C {devices/lab_pin.sym} 720 -930 0 1 {name=l13 lab=VIN}
C {devices/lab_pin.sym} 720 -870 0 1 {name=l14 lab=ENS}
C {devices/lab_pin.sym} 680 -900 0 0 {name=l15 lab=IB}
C {devices/lab_pin.sym} 720 -900 0 1 {name=l16 lab=VIN}
T {senses IB: EN can rise
only while IB flows} 780 -950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -500 0 0 {name=MUV l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {devices/lab_pin.sym} 720 -530 0 1 {name=l17 lab=ENS}
C {devices/lab_pin.sym} 720 -470 0 1 {name=l18 lab=EN}
C {devices/lab_pin.sym} 680 -500 0 0 {name=l19 lab=VREF}
C {devices/lab_pin.sym} 720 -500 0 1 {name=l20 lab=VIN}
T {EN rises only above VIN = VREF + |Vth|
(about 2 V), where the first stage
has headroom} 780 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 -100 0 0 {name=REN w=0.5u l=56u model=rppd body=VSS spiceprefix=X b=9 m=1}
C {devices/lab_pin.sym} 720 -130 0 1 {name=l21 lab=EN}
C {devices/lab_pin.sym} 720 -70 0 1 {name=l22 lab=VSS}
T {EN pull-down, 290 kohm
11 uA once released} 780 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 300 0 0 {name=MPU l=0.5u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {devices/lab_pin.sym} 720 270 0 1 {name=l23 lab=VIN}
C {devices/lab_pin.sym} 720 330 0 1 {name=l24 lab=PG}
C {devices/lab_pin.sym} 680 300 0 0 {name=l25 lab=EN}
C {devices/lab_pin.sym} 720 300 0 1 {name=l26 lab=VIN}
T {holds PG at VIN while EN is low
strong enough to beat the 40 uA
tail from VIN 1.2 V} 780 250 0 0 0.2 0.2 {}
T {Error amplifier} 1300 -1100 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -900 0 0 {name=M3 l=2u w=40u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=13.6p ad=7.6p ps=81.36u pd=40.76u}
C {devices/lab_pin.sym} 1420 -930 0 1 {name=l27 lab=VIN}
C {devices/lab_pin.sym} 1420 -870 0 1 {name=l28 lab=D1}
C {devices/lab_pin.sym} 1380 -900 0 0 {name=l29 lab=D1}
C {devices/lab_pin.sym} 1420 -900 0 1 {name=l30 lab=VIN}
T {mirror load, Vsg 0.82 V (tt)
first stage works from VIN 1.6 V} 1480 -950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -900 0 0 {name=M4 l=2u w=40u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=13.6p ad=7.6p ps=81.36u pd=40.76u}
C {devices/lab_pin.sym} 2020 -930 0 1 {name=l31 lab=VIN}
C {devices/lab_pin.sym} 2020 -870 0 1 {name=l32 lab=PG}
C {devices/lab_pin.sym} 1980 -900 0 0 {name=l33 lab=D1}
C {devices/lab_pin.sym} 2020 -900 0 1 {name=l34 lab=VIN}
T {mirror output, as M3} 2080 -950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -500 0 0 {name=M1 l=2u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=10.6p ad=7.6p ps=62.12u pd=41.52u}
C {devices/lab_pin.sym} 1420 -530 0 1 {name=l35 lab=D1}
C {devices/lab_pin.sym} 1420 -470 0 1 {name=l36 lab=TAIL}
C {devices/lab_pin.sym} 1380 -500 0 0 {name=l37 lab=FBG}
C {devices/lab_pin.sym} 1420 -500 0 1 {name=l38 lab=VSS}
T {pair, feedback side, 20 uA
80 um2 a side against offset
Vgs leaves 0.3 V for MT at VREF 1.2 V} 1480 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 -500 0 0 {name=M2 l=2u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=10.6p ad=7.6p ps=62.12u pd=41.52u}
C {devices/lab_pin.sym} 2020 -530 0 1 {name=l39 lab=PG}
C {devices/lab_pin.sym} 2020 -470 0 1 {name=l40 lab=TAIL}
C {devices/lab_pin.sym} 1980 -500 0 0 {name=l41 lab=VREF}
C {devices/lab_pin.sym} 2020 -500 0 1 {name=l42 lab=VSS}
T {pair, VREF side, as M1} 2080 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 -100 0 0 {name=MT l=2u w=80u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=27.2p ad=15.2p ps=161.4u pd=80.76u}
C {devices/lab_pin.sym} 1720 -130 0 1 {name=l43 lab=TAIL}
C {devices/lab_pin.sym} 1720 -70 0 1 {name=l44 lab=VSS}
C {devices/lab_pin.sym} 1680 -100 0 0 {name=l45 lab=VBN}
C {devices/lab_pin.sym} 1720 -100 0 1 {name=l46 lab=VSS}
T {tail 40 uA, twice MBN
Vds 0.31 V at slow_cold} 1780 -150 0 0 0.2 0.2 {}
T {Pass device and compensation} 2600 -1100 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 -900 0 0 {name=MP l=0.45u w=2000u ng=100 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=386p ad=380p ps=2079u pd=2038u}
C {devices/lab_pin.sym} 2720 -930 0 1 {name=l47 lab=VIN}
C {devices/lab_pin.sym} 2720 -870 0 1 {name=l48 lab=VCORE}
C {devices/lab_pin.sym} 2680 -900 0 0 {name=l49 lab=PG}
C {devices/lab_pin.sym} 2720 -900 0 1 {name=l50 lab=VIN}
T {pass device, 60 mA at Vsg 1.67 V (slow_hot)
PG stays 0.9 V above the tail
its Cgs to VIN carries the 100 MHz ripple} 2780 -950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2720 -500 0 0 {name=CPV model=cap_cmim w=64u l=64u m=2 spiceprefix=X}
C {devices/lab_pin.sym} 2720 -530 0 1 {name=l51 lab=VIN}
C {devices/lab_pin.sym} 2720 -470 0 1 {name=l52 lab=PG}
T {12.3 pF from PG to VIN, lowers the
gate share facing VCORE to 0.07
for the 100 MHz ripple} 2780 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2720 -100 0 0 {name=CC model=cap_cmim w=70u l=70u m=2 spiceprefix=X}
C {devices/lab_pin.sym} 2720 -130 0 1 {name=l53 lab=PG}
C {devices/lab_pin.sym} 2720 -70 0 1 {name=l54 lab=PGZ}
T {Miller 14.7 pF
UGF 1.3 to 2.5 MHz, below the
light-load output pole} 2780 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2720 300 0 0 {name=RZ w=1u l=5.7u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2720 270 0 1 {name=l55 lab=PGZ}
C {devices/lab_pin.sym} 2720 330 0 1 {name=l56 lab=VCORE}
T {nulling 1.5 kohm
LHP zero near 7 MHz for PM at 1 mA} 2780 260 0 0 0.2 0.2 {}
T {Feedback divider} 3500 -1100 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 3600 -900 0 0 {name=RT w=1u l=38u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3600 -930 0 1 {name=l57 lab=VCORE}
C {devices/lab_pin.sym} 3600 -870 0 1 {name=l58 lab=FB}
T {divider unit 9.8 kohm, one on top and
four below for 1.5/1.2, 30 uA} 3660 -940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3600 -650 0 0 {name=RB1 w=1u l=38u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3600 -680 0 1 {name=l59 lab=FB}
C {devices/lab_pin.sym} 3600 -620 0 1 {name=l60 lab=FB1}
T {divider unit} 3660 -690 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3600 -400 0 0 {name=RB2 w=1u l=38u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3600 -430 0 1 {name=l61 lab=FB1}
C {devices/lab_pin.sym} 3600 -370 0 1 {name=l62 lab=FB2}
T {divider unit} 3660 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3600 -150 0 0 {name=RB3 w=1u l=38u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3600 -180 0 1 {name=l63 lab=FB2}
C {devices/lab_pin.sym} 3600 -120 0 1 {name=l64 lab=FB3}
T {divider unit} 3660 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3600 100 0 0 {name=RB4 w=1u l=38u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3600 70 0 1 {name=l65 lab=FB3}
C {devices/lab_pin.sym} 3600 130 0 1 {name=l66 lab=VSS}
T {divider unit} 3660 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3600 400 0 0 {name=RG w=1u l=38u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3600 370 0 1 {name=l67 lab=FB}
C {devices/lab_pin.sym} 3600 430 0 1 {name=l68 lab=FBG}
T {gate resistor, one divider unit, so
ldo_pm reads the divider current
from the unit drops} 3660 360 0 0 0.2 0.2 {}
T {Decoupling} 4300 -1100 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 4400 -900 0 0 {name=CL model=cap_cmim w=30u l=30u m=288 spiceprefix=X}
C {devices/lab_pin.sym} 4400 -930 0 1 {name=l69 lab=VCORE}
C {devices/lab_pin.sym} 4400 -870 0 1 {name=l70 lab=VSS}
T {288 x 30 um x 30 um
350 pF at cap_bcs, 390 pF typical} 4460 -940 0 0 0.2 0.2 {}
