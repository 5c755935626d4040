v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ilft_bias.sch   bias generator for the core} -400 -760 0 0 0.4 0.4 {}
L 4 -400 -770 5800 -770 {}
L 4 -400 -710 5800 -710 {}
C {devices/iopin.sym} -400 -640 0 0 {name=p1 lab=VIN}
C {devices/iopin.sym} -400 -600 0 0 {name=p2 lab=VCORE}
C {devices/ipin.sym} -400 -560 0 0 {name=p3 lab=IBIAS}
C {devices/iopin.sym} -400 -520 0 0 {name=p4 lab=IB_LDO}
C {devices/opin.sym} -400 -480 0 0 {name=p5 lab=VB_OSC}
C {devices/opin.sym} -400 -440 0 0 {name=p6 lab=VB_PAIR}
C {devices/opin.sym} -400 -400 0 0 {name=p7 lab=VB_BUF}
C {devices/opin.sym} -400 -360 0 0 {name=p8 lab=VB_CAS}
C {devices/opin.sym} -400 -320 0 0 {name=p10 lab=VB_TAIL}
C {devices/iopin.sym} -400 -280 0 0 {name=p9 lab=VSS}

T {Input mirror} 0 -600 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 -400 0 0 {name=MN0 l=2u w=5u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.7p ad=1.7p ps=10.68u pd=10.68u}
C {devices/lab_pin.sym} 120 -430 0 1 {name=l1 lab=IBIAS}
C {devices/lab_pin.sym} 80 -400 0 0 {name=l2 lab=IBIAS}
C {devices/lab_pin.sym} 120 -370 0 1 {name=l3 lab=SN0}
C {devices/lab_pin.sym} 120 -400 0 1 {name=l4 lab=VSS}
T {diode, two 5 uA units
L=2u for matching, Vgs 0.82 V (tt)} 180 -450 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 120 -250 0 0 {name=RN0 w=0.5e-6 l=38.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=2}
C {devices/lab_pin.sym} 120 -280 0 1 {name=l5 lab=SN0}
C {devices/lab_pin.sym} 120 -220 0 1 {name=l6 lab=VSS}
T {unit 20 kohm, 0.1 V at 5 uA} 180 -300 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 100 -50 0 0 {name=MN1 l=2u w=5u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.7p ad=1.7p ps=10.68u pd=10.68u}
C {devices/lab_pin.sym} 120 -80 0 1 {name=l7 lab=IB_LDO}
C {devices/lab_pin.sym} 80 -50 0 0 {name=l8 lab=IBIAS}
C {devices/lab_pin.sym} 120 -20 0 1 {name=l9 lab=SN1}
C {devices/lab_pin.sym} 120 -50 0 1 {name=l10 lab=VSS}
T {IB_LDO, 20 uA, four units} 180 -100 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 120 100 0 0 {name=RN1 w=0.5e-6 l=38.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=4}
C {devices/lab_pin.sym} 120 70 0 1 {name=l11 lab=SN1}
C {devices/lab_pin.sym} 120 130 0 1 {name=l12 lab=VSS}
T {four units} 180 50 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 100 300 0 0 {name=MN2 l=2u w=5u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.7p ad=1.7p ps=10.68u pd=10.68u}
C {devices/lab_pin.sym} 120 270 0 1 {name=l13 lab=PGATE}
C {devices/lab_pin.sym} 80 300 0 0 {name=l14 lab=IBIAS}
C {devices/lab_pin.sym} 120 330 0 1 {name=l15 lab=SN2}
C {devices/lab_pin.sym} 120 300 0 1 {name=l16 lab=VSS}
T {VIN mirror feed, 20 uA} 180 250 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 120 450 0 0 {name=RN2 w=0.5e-6 l=38.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=4}
C {devices/lab_pin.sym} 120 420 0 1 {name=l17 lab=SN2}
C {devices/lab_pin.sym} 120 480 0 1 {name=l18 lab=VSS}
T {four units} 180 400 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 100 650 0 0 {name=MN3 l=2u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.7p ad=1.7p ps=10.68u pd=10.68u}
C {devices/lab_pin.sym} 120 620 0 1 {name=l19 lab=DIV_EN_N}
C {devices/lab_pin.sym} 80 650 0 0 {name=l20 lab=IBIAS}
C {devices/lab_pin.sym} 120 680 0 1 {name=l21 lab=SN3}
C {devices/lab_pin.sym} 120 650 0 1 {name=l22 lab=VSS}
T {divider enable, 5 uA against
the 0.2 uA of MPU} 180 600 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 120 800 0 0 {name=RN3 w=0.5e-6 l=38.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 120 770 0 1 {name=l23 lab=SN3}
C {devices/lab_pin.sym} 120 830 0 1 {name=l24 lab=VSS}
T {one unit} 180 750 0 0 0.2 0.2 {}

T {VIN mirror} 800 -600 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 920 -500 0 0 {name=RP0 w=0.5e-6 l=19.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 920 -530 0 1 {name=l25 lab=VIN}
C {devices/lab_pin.sym} 920 -470 0 1 {name=l26 lab=SP0}
T {unit 10 kohm, 0.2 V at 20 uA} 980 -550 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 900 -350 0 0 {name=MP0 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} 920 -320 0 1 {name=l27 lab=PGATE}
C {devices/lab_pin.sym} 880 -350 0 0 {name=l28 lab=PGATE}
C {devices/lab_pin.sym} 920 -380 0 1 {name=l29 lab=SP0}
C {devices/lab_pin.sym} 920 -350 0 1 {name=l30 lab=VIN}
T {diode, one 20 uA unit, Vsg 1.3 V (tt)
w=4 um keeps the drain capacitance that carries
VIN ripple into the replicas small
outputs need 0.5 V, have 1.35 V at VIN 3.0 V} 980 -420 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 920 -150 0 0 {name=RP1 w=0.5e-6 l=19.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=50}
C {devices/lab_pin.sym} 920 -180 0 1 {name=l31 lab=VIN}
C {devices/lab_pin.sym} 920 -120 0 1 {name=l32 lab=SP1}
T {fifty units} 980 -200 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 900 0 0 0 {name=MP1 l=1u w=4u ng=1 m=50 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} 920 30 0 1 {name=l33 lab=VB_PAIR}
C {devices/lab_pin.sym} 880 0 0 0 {name=l34 lab=PGATE}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l35 lab=SP1}
C {devices/lab_pin.sym} 920 0 0 1 {name=l36 lab=VIN}
T {QP feed, 1.0 mA, fifty units} 980 -50 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 920 200 0 0 {name=RP2 w=0.5e-6 l=19.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=15}
C {devices/lab_pin.sym} 920 170 0 1 {name=l37 lab=VIN}
C {devices/lab_pin.sym} 920 230 0 1 {name=l38 lab=SP2}
T {fifteen units} 980 150 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 900 350 0 0 {name=MP2 l=1u w=4u ng=1 m=15 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} 920 380 0 1 {name=l39 lab=VB_BUF}
C {devices/lab_pin.sym} 880 350 0 0 {name=l40 lab=PGATE}
C {devices/lab_pin.sym} 920 320 0 1 {name=l41 lab=SP2}
C {devices/lab_pin.sym} 920 350 0 1 {name=l42 lab=VIN}
T {QB feed, 0.30 mA, fifteen units} 980 300 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 920 550 0 0 {name=RP3 w=0.5e-6 l=19.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=14}
C {devices/lab_pin.sym} 920 520 0 1 {name=l43 lab=VIN}
C {devices/lab_pin.sym} 920 580 0 1 {name=l44 lab=SP3}
T {fourteen units} 980 500 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 900 700 0 0 {name=MP3 l=1u w=4u ng=1 m=14 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} 920 730 0 1 {name=l45 lab=VB_OSC}
C {devices/lab_pin.sym} 880 700 0 0 {name=l46 lab=PGATE}
C {devices/lab_pin.sym} 920 670 0 1 {name=l47 lab=SP3}
C {devices/lab_pin.sym} 920 700 0 1 {name=l48 lab=VIN}
T {VB_OSC supply, 0.28 mA, covers 150 uA
of base current at slow_hot} 980 650 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 920 900 0 0 {name=RP4 w=0.5e-6 l=19.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=8}
C {devices/lab_pin.sym} 920 870 0 1 {name=l49 lab=VIN}
C {devices/lab_pin.sym} 920 930 0 1 {name=l50 lab=SP4}
T {eight units} 980 850 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 900 1050 0 0 {name=MP4 l=1u w=4u ng=1 m=8 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} 920 1080 0 1 {name=l51 lab=VB_CAS}
C {devices/lab_pin.sym} 880 1050 0 0 {name=l52 lab=PGATE}
C {devices/lab_pin.sym} 920 1020 0 1 {name=l53 lab=SP4}
C {devices/lab_pin.sym} 920 1050 0 1 {name=l54 lab=VIN}
T {VB_CAS supply, 0.16 mA, covers 55 uA
of base current at slow_hot} 980 1000 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 920 1250 0 0 {name=CPG model=cap_cmim w=50e-6 l=50e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 920 1220 0 1 {name=l163 lab=PGATE}
C {devices/lab_pin.sym} 920 1280 0 1 {name=l164 lab=VIN}
T {3.8 pF, holds the mirror's Vsg
against 100 MHz ripple on VIN} 980 1200 0 0 0.2 0.2 {}

T {Replicas} 1600 -600 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} 1700 -400 0 0 {name=QP model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1720 -430 0 1 {name=l55 lab=VB_PAIR}
C {devices/lab_pin.sym} 1680 -400 0 0 {name=l56 lab=VB_PAIR}
C {devices/lab_pin.sym} 1720 -370 0 1 {name=l57 lab=VSS}
C {devices/lab_pin.sym} 1720 -400 0 1 {name=l58 lab=VSS}
T {Nx=1 at 1.0 mA, the current density
of Q3 and Q4 at 4 mA each} 1780 -450 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 1720 -250 0 0 {name=CP model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -280 0 1 {name=l59 lab=VB_PAIR}
C {devices/lab_pin.sym} 1720 -220 0 1 {name=l60 lab=VSS}
T {2 pF} 1780 -300 0 0 0.2 0.2 {}

C {sg13g2_pr/npn13G2.sym} 1700 0 0 0 {name=QB model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1720 -30 0 1 {name=l61 lab=VB_BUF}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l62 lab=VB_BUF}
C {devices/lab_pin.sym} 1720 30 0 1 {name=l63 lab=EBUF}
C {devices/lab_pin.sym} 1720 0 0 1 {name=l64 lab=VSS}
T {Nx=1 at 0.30 mA} 1780 -50 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 1720 150 0 0 {name=RB w=2e-6 l=6.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1720 120 0 1 {name=l65 lab=EBUF}
C {devices/lab_pin.sym} 1720 180 0 1 {name=l66 lab=VSS}
T {839 ohm, 0.25 V, sets the buffer
current against its R3 and R4} 1780 100 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 1720 300 0 0 {name=CB model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1720 270 0 1 {name=l67 lab=VB_BUF}
C {devices/lab_pin.sym} 1720 330 0 1 {name=l68 lab=VSS}
T {1 pF} 1780 250 0 0 0.2 0.2 {}

T {VCORE divider} 2400 -600 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 -450 0 0 {name=MPU l=20u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 2520 -420 0 1 {name=l69 lab=DIV_EN_N}
C {devices/lab_pin.sym} 2480 -450 0 0 {name=l70 lab=VSS}
C {devices/lab_pin.sym} 2520 -480 0 1 {name=l71 lab=VCORE}
C {devices/lab_pin.sym} 2520 -450 0 1 {name=l72 lab=VCORE}
T {long pull-up, 0.2 uA
opens MS while IBIAS is absent} 2580 -500 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 2500 -250 0 0 {name=MS l=0.5u w=100u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=20.4p ad=17p ps=124.1u pd=103.4u}
C {devices/lab_pin.sym} 2520 -220 0 1 {name=l73 lab=DIV_TOP}
C {devices/lab_pin.sym} 2480 -250 0 0 {name=l74 lab=DIV_EN_N}
C {devices/lab_pin.sym} 2520 -280 0 1 {name=l75 lab=VCORE}
C {devices/lab_pin.sym} 2520 -250 0 1 {name=l76 lab=VCORE}
T {switch, Vsg 1.5 V, 130 ohm (tt)
0.4% of the divider} 2580 -300 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 2520 -50 0 0 {name=RD1 w=1e-6 l=3.42e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2520 -80 0 1 {name=l77 lab=DIV_TOP}
C {devices/lab_pin.sym} 2520 -20 0 1 {name=l78 lab=TAP_CAS}
T {30.4 kohm in all, 49 uA
taps trimmed for the MS drop
and the follower offsets} 2580 -100 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 2520 100 0 0 {name=RD2 w=1e-6 l=7.88e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2520 70 0 1 {name=l79 lab=TAP_CAS}
C {devices/lab_pin.sym} 2520 130 0 1 {name=l80 lab=TAP_OSC}

C {sg13g2_pr/rppd.sym} 2520 250 0 0 {name=RD3 w=1e-6 l=105.71e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2520 220 0 1 {name=l81 lab=TAP_OSC}
C {devices/lab_pin.sym} 2520 280 0 1 {name=l82 lab=VSS}

C {sg13g2_pr/cap_cmim.sym} 2520 400 0 0 {name=CT2 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2520 370 0 1 {name=l83 lab=TAP_CAS}
C {devices/lab_pin.sym} 2520 430 0 1 {name=l84 lab=VSS}
T {0.5 pF, first filter pole} 2580 350 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 2520 550 0 0 {name=CT1 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2520 520 0 1 {name=l85 lab=TAP_OSC}
C {devices/lab_pin.sym} 2520 580 0 1 {name=l86 lab=VSS}
T {0.5 pF, first filter pole} 2580 500 0 0 0.2 0.2 {}

T {VB_OSC follower} 3200 -600 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 3320 -450 0 0 {name=RI1 w=0.5e-6 l=19.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3320 -480 0 1 {name=l87 lab=VIN}
C {devices/lab_pin.sym} 3320 -420 0 1 {name=l88 lab=SI1}
T {one unit} 3380 -500 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 3300 -300 0 0 {name=MI1 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} 3320 -270 0 1 {name=l89 lab=TAP_OSC}
C {devices/lab_pin.sym} 3280 -300 0 0 {name=l90 lab=PGATE}
C {devices/lab_pin.sym} 3320 -330 0 1 {name=l91 lab=SI1}
C {devices/lab_pin.sym} 3320 -300 0 1 {name=l92 lab=VIN}
T {returns the 20 uA of MR1 to the tap
so the divider carries no load} 3380 -350 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 3300 -100 0 0 {name=MR1 l=1u w=10u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {devices/lab_pin.sym} 3320 -70 0 1 {name=l93 lab=GATE_OSC}
C {devices/lab_pin.sym} 3280 -100 0 0 {name=l94 lab=GATE_OSC}
C {devices/lab_pin.sym} 3320 -130 0 1 {name=l95 lab=TAP_OSC}
C {devices/lab_pin.sym} 3320 -100 0 1 {name=l96 lab=TAP_OSC}
T {replica of MF1, four units at 20 uA
Vsg 0.80 V (tt)} 3380 -150 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 3300 100 0 0 {name=MN4 l=2u w=5u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.7p ad=1.7p ps=10.68u pd=10.68u}
C {devices/lab_pin.sym} 3320 70 0 1 {name=l97 lab=GATE_OSC}
C {devices/lab_pin.sym} 3280 100 0 0 {name=l98 lab=IBIAS}
C {devices/lab_pin.sym} 3320 130 0 1 {name=l99 lab=SN4}
C {devices/lab_pin.sym} 3320 100 0 1 {name=l100 lab=VSS}
T {MR1 sink, four units} 3380 50 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 3320 250 0 0 {name=RN4 w=0.5e-6 l=38.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=4}
C {devices/lab_pin.sym} 3320 220 0 1 {name=l101 lab=SN4}
C {devices/lab_pin.sym} 3320 280 0 1 {name=l102 lab=VSS}
T {four units} 3380 200 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 3320 400 0 0 {name=CG1 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3320 370 0 1 {name=l103 lab=GATE_OSC}
C {devices/lab_pin.sym} 3320 430 0 1 {name=l104 lab=VSS}
T {1 pF, second filter pole} 3380 350 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 3300 600 0 0 {name=MF1 l=1u w=10u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {devices/lab_pin.sym} 3320 630 0 1 {name=l105 lab=BASE_OSC}
C {devices/lab_pin.sym} 3280 600 0 0 {name=l106 lab=GATE_OSC}
C {devices/lab_pin.sym} 3320 570 0 1 {name=l107 lab=VB_OSC}
C {devices/lab_pin.sym} 3320 600 0 1 {name=l108 lab=VB_OSC}
T {follower, two units at 10 uA
QS1 takes the load, so the Vsg
stays that of MR1} 3380 550 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 3300 800 0 0 {name=MN5 l=2u w=5u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.7p ad=1.7p ps=10.68u pd=10.68u}
C {devices/lab_pin.sym} 3320 770 0 1 {name=l109 lab=BASE_OSC}
C {devices/lab_pin.sym} 3280 800 0 0 {name=l110 lab=IBIAS}
C {devices/lab_pin.sym} 3320 830 0 1 {name=l111 lab=SN5}
C {devices/lab_pin.sym} 3320 800 0 1 {name=l112 lab=VSS}
T {MF1 sink, two units} 3380 750 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 3320 950 0 0 {name=RN5 w=0.5e-6 l=38.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=2}
C {devices/lab_pin.sym} 3320 920 0 1 {name=l113 lab=SN5}
C {devices/lab_pin.sym} 3320 980 0 1 {name=l114 lab=VSS}
T {two units} 3380 900 0 0 0.2 0.2 {}

C {sg13g2_pr/npn13G2.sym} 3900 600 0 0 {name=QS1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 3920 570 0 1 {name=l115 lab=VB_OSC}
C {devices/lab_pin.sym} 3880 600 0 0 {name=l116 lab=BASE_OSC}
C {devices/lab_pin.sym} 3920 630 0 1 {name=l117 lab=VSS}
C {devices/lab_pin.sym} 3920 600 0 1 {name=l118 lab=VSS}
T {Nx=1 shunt, sinks what the load leaves} 3980 550 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 3920 800 0 0 {name=CM1 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3920 770 0 1 {name=l119 lab=VB_OSC}
C {devices/lab_pin.sym} 3920 830 0 1 {name=l120 lab=BASE_OSC}
T {2 pF Miller, sets the crossover and
holds the base up while the output rises} 3980 750 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 3920 950 0 0 {name=CO1 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3920 920 0 1 {name=l121 lab=VB_OSC}
C {devices/lab_pin.sym} 3920 980 0 1 {name=l122 lab=VSS}
T {2 pF} 3980 900 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 3920 1100 0 0 {name=RL1 w=0.5e-6 l=200e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3920 1070 0 1 {name=l123 lab=VB_OSC}
C {devices/lab_pin.sym} 3920 1130 0 1 {name=l124 lab=VSS}
T {103 kohm, holds the output
low while IBIAS is absent} 3980 1050 0 0 0.2 0.2 {}

T {VB_CAS follower} 4600 -600 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 4720 -450 0 0 {name=RI2 w=0.5e-6 l=19.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 4720 -480 0 1 {name=l125 lab=VIN}
C {devices/lab_pin.sym} 4720 -420 0 1 {name=l126 lab=SI2}
T {one unit} 4780 -500 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 4700 -300 0 0 {name=MI2 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} 4720 -270 0 1 {name=l127 lab=TAP_CAS}
C {devices/lab_pin.sym} 4680 -300 0 0 {name=l128 lab=PGATE}
C {devices/lab_pin.sym} 4720 -330 0 1 {name=l129 lab=SI2}
C {devices/lab_pin.sym} 4720 -300 0 1 {name=l130 lab=VIN}
T {returns the 20 uA of MR2 to the tap
so the divider carries no load} 4780 -350 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 4700 -100 0 0 {name=MR2 l=1u w=10u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {devices/lab_pin.sym} 4720 -70 0 1 {name=l131 lab=GATE_CAS}
C {devices/lab_pin.sym} 4680 -100 0 0 {name=l132 lab=GATE_CAS}
C {devices/lab_pin.sym} 4720 -130 0 1 {name=l133 lab=TAP_CAS}
C {devices/lab_pin.sym} 4720 -100 0 1 {name=l134 lab=TAP_CAS}
T {replica of MF2, four units at 20 uA
Vsg 0.80 V (tt)} 4780 -150 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 4700 100 0 0 {name=MN6 l=2u w=5u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.7p ad=1.7p ps=10.68u pd=10.68u}
C {devices/lab_pin.sym} 4720 70 0 1 {name=l135 lab=GATE_CAS}
C {devices/lab_pin.sym} 4680 100 0 0 {name=l136 lab=IBIAS}
C {devices/lab_pin.sym} 4720 130 0 1 {name=l137 lab=SN6}
C {devices/lab_pin.sym} 4720 100 0 1 {name=l138 lab=VSS}
T {MR2 sink, four units} 4780 50 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 4720 250 0 0 {name=RN6 w=0.5e-6 l=38.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=4}
C {devices/lab_pin.sym} 4720 220 0 1 {name=l139 lab=SN6}
C {devices/lab_pin.sym} 4720 280 0 1 {name=l140 lab=VSS}
T {four units} 4780 200 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 4720 400 0 0 {name=CG2 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 4720 370 0 1 {name=l141 lab=GATE_CAS}
C {devices/lab_pin.sym} 4720 430 0 1 {name=l142 lab=VSS}
T {1 pF, second filter pole} 4780 350 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 4700 600 0 0 {name=MF2 l=1u w=10u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {devices/lab_pin.sym} 4720 630 0 1 {name=l143 lab=BASE_CAS}
C {devices/lab_pin.sym} 4680 600 0 0 {name=l144 lab=GATE_CAS}
C {devices/lab_pin.sym} 4720 570 0 1 {name=l145 lab=VB_CAS}
C {devices/lab_pin.sym} 4720 600 0 1 {name=l146 lab=VB_CAS}
T {follower, two units at 10 uA
QS2 takes the load, so the Vsg
stays that of MR2} 4780 550 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 4700 800 0 0 {name=MN7 l=2u w=5u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.7p ad=1.7p ps=10.68u pd=10.68u}
C {devices/lab_pin.sym} 4720 770 0 1 {name=l147 lab=BASE_CAS}
C {devices/lab_pin.sym} 4680 800 0 0 {name=l148 lab=IBIAS}
C {devices/lab_pin.sym} 4720 830 0 1 {name=l149 lab=SN7}
C {devices/lab_pin.sym} 4720 800 0 1 {name=l150 lab=VSS}
T {MF2 sink, two units} 4780 750 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 4720 950 0 0 {name=RN7 w=0.5e-6 l=38.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=2}
C {devices/lab_pin.sym} 4720 920 0 1 {name=l151 lab=SN7}
C {devices/lab_pin.sym} 4720 980 0 1 {name=l152 lab=VSS}
T {two units} 4780 900 0 0 0.2 0.2 {}

C {sg13g2_pr/npn13G2.sym} 5300 600 0 0 {name=QS2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 5320 570 0 1 {name=l153 lab=VB_CAS}
C {devices/lab_pin.sym} 5280 600 0 0 {name=l154 lab=BASE_CAS}
C {devices/lab_pin.sym} 5320 630 0 1 {name=l155 lab=VSS}
C {devices/lab_pin.sym} 5320 600 0 1 {name=l156 lab=VSS}
T {Nx=1 shunt, sinks what the load leaves} 5380 550 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 5320 800 0 0 {name=CM2 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 5320 770 0 1 {name=l157 lab=VB_CAS}
C {devices/lab_pin.sym} 5320 830 0 1 {name=l158 lab=BASE_CAS}
T {2 pF Miller, sets the crossover and
holds the base up while the output rises} 5380 750 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 5320 950 0 0 {name=CO2 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 5320 920 0 1 {name=l159 lab=VB_CAS}
C {devices/lab_pin.sym} 5320 980 0 1 {name=l160 lab=VSS}
T {2 pF} 5380 900 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 5320 1100 0 0 {name=RL2 w=0.5e-6 l=200e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 5320 1070 0 1 {name=l161 lab=VB_CAS}
C {devices/lab_pin.sym} 5320 1130 0 1 {name=l162 lab=VSS}
T {103 kohm, holds the output
low while IBIAS is absent} 5380 1050 0 0 0.2 0.2 {}

T {Colpitts tail feed} 7200 -600 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 7320 -450 0 0 {name=RPO w=0.5e-6 l=19.2e-6 model=rppd body=VSS b=0 m=38 spiceprefix=X}
C {devices/lab_pin.sym} 7320 -480 0 1 {name=lRPOa lab=VIN}
C {devices/lab_pin.sym} 7320 -420 0 1 {name=lRPOb lab=SPO}
T {38 units} 7380 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 7300 -300 0 0 {name=MPO l=1u w=4u ng=1 m=38 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} 7320 -270 0 1 {name=lMPOd lab=VB_TAIL}
C {devices/lab_pin.sym} 7280 -300 0 0 {name=lMPOg lab=PGATE}
C {devices/lab_pin.sym} 7320 -330 0 1 {name=lMPOs lab=SPO}
C {devices/lab_pin.sym} 7320 -300 0 1 {name=lMPOb lab=VIN}
T {38 units of MP0, 0.77 mA at every corner
A PTAT feed gave slow_hot 0.67 V of swing
and too little lock range for -6 dBm} 7380 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 7300 -50 0 0 {name=QPT model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 7320 -80 0 1 {name=lQPTc lab=VB_TAIL}
C {devices/lab_pin.sym} 7280 -50 0 0 {name=lQPTb lab=VB_TAIL}
C {devices/lab_pin.sym} 7320 -20 0 1 {name=lQPTe lab=VSS}
C {devices/lab_pin.sym} 7320 -50 0 1 {name=lQPTs lab=VSS}
T {replica of Q10A and Q10B, Nx=1} 7380 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 7320 150 0 0 {name=CTL model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 7320 120 0 1 {name=lCTLa lab=VB_TAIL}
C {devices/lab_pin.sym} 7320 180 0 1 {name=lCTLb lab=VSS}
T {1 pF} 7380 100 0 0 0.2 0.2 {}
