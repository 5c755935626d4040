v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
ilft_symbol.sch   macro symbol at its operating point
----------------------------------------------------------------} -900 -560 0 0 0.3 0.3 {}
T {Symbols are found from the folder that xschem runs in (the project root),
the SPICE from the place of this schematic.} -900 -460 0 0 0.2 0.2 {}

C {xschem/ilft.sym} 0 0 0 0 {name=xdut}
C {devices/lab_pin.sym} 0 -200 3 0 {name=lVIN lab=VIN}
C {devices/lab_pin.sym} 0 200 1 0 {name=lVSS lab=VSS}
C {devices/lab_pin.sym} -160 -120 0 0 {name=lVREF lab=VREF}
C {devices/lab_pin.sym} -160 -80 0 0 {name=lIBIAS lab=IBIAS}
C {devices/lab_pin.sym} -160 -20 0 0 {name=lINP lab=INP}
C {devices/lab_pin.sym} -160 20 0 0 {name=lINN lab=INN}
C {devices/lab_pin.sym} -160 80 0 0 {name=lBAND1 lab=BAND1}
C {devices/lab_pin.sym} -160 120 0 0 {name=lBAND0 lab=BAND0}
C {devices/lab_pin.sym} 160 -20 0 1 {name=lOUTP lab=OUTP}
C {devices/lab_pin.sym} 160 20 0 1 {name=lOUTN lab=OUTN}

T {Supply, reference and bias} -900 -360 0 0 0.3 0.3 {}
C {devices/vsource.sym} -860 -200 0 0 {name=VVIN value=3.3 savecurrent=false}
C {devices/lab_pin.sym} -860 -230 0 1 {name=l1 lab=VIN}
C {devices/gnd.sym} -860 -170 0 0 {name=l2 lab=GND}
C {devices/vsource.sym} -740 -200 0 0 {name=VVSS value=0 savecurrent=false}
C {devices/lab_pin.sym} -740 -230 0 1 {name=l3 lab=VSS}
C {devices/gnd.sym} -740 -170 0 0 {name=l4 lab=GND}
C {devices/vsource.sym} -620 -200 0 0 {name=VVREF value=1.2 savecurrent=false}
C {devices/lab_pin.sym} -620 -230 0 1 {name=l5 lab=VREF}
C {devices/gnd.sym} -620 -170 0 0 {name=l6 lab=GND}
C {devices/isource.sym} -500 -200 0 0 {name=IIBIAS value=10u}
C {devices/lab_pin.sym} -500 -230 0 1 {name=l7 lab=VIN}
C {devices/lab_pin.sym} -500 -170 0 1 {name=l8 lab=IBIAS}

T {Band code 0} -900 -100 0 0 0.3 0.3 {}
C {devices/vsource.sym} -860 60 0 0 {name=VBAND1 value=0 savecurrent=false}
C {devices/lab_pin.sym} -860 30 0 1 {name=l9 lab=BAND1}
C {devices/gnd.sym} -860 90 0 0 {name=l10 lab=GND}
C {devices/vsource.sym} -740 60 0 0 {name=VBAND0 value=0 savecurrent=false}
C {devices/lab_pin.sym} -740 30 0 1 {name=l11 lab=BAND0}
C {devices/gnd.sym} -740 90 0 0 {name=l12 lab=GND}

T {50 ohm terminations} -900 180 0 0 0.3 0.3 {}
C {devices/res.sym} -860 320 0 0 {name=RINP value=50 m=1}
C {devices/lab_pin.sym} -860 290 0 1 {name=l13 lab=INP}
C {devices/gnd.sym} -860 350 0 0 {name=l14 lab=GND}
C {devices/res.sym} -740 320 0 0 {name=RINN value=50 m=1}
C {devices/lab_pin.sym} -740 290 0 1 {name=l15 lab=INN}
C {devices/gnd.sym} -740 350 0 0 {name=l16 lab=GND}
C {devices/res.sym} -620 320 0 0 {name=ROUTP value=50 m=1}
C {devices/lab_pin.sym} -620 290 0 1 {name=l17 lab=OUTP}
C {devices/gnd.sym} -620 350 0 0 {name=l18 lab=GND}
C {devices/res.sym} -500 320 0 0 {name=ROUTN value=50 m=1}
C {devices/lab_pin.sym} -500 290 0 1 {name=l19 lab=OUTN}
C {devices/gnd.sym} -500 350 0 0 {name=l20 lab=GND}

C {devices/code_shown.sym} 300 -300 0 0 {name=MODELS only_toplevel=true
format="tcleval( @value )"
value="
.lib $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt
"}
C {devices/code_shown.sym} 300 -60 0 0 {name=MACRO only_toplevel=true
format="tcleval( @value )"
value="
.include [file normalize [xschem get current_dirname]/../../spice/ilft.spice]
.include [file normalize [xschem get current_dirname]/../../spice/ilft_core.spice]
.include [file normalize [xschem get current_dirname]/../../spice/ilft_lines.spice]
.include [file normalize [xschem get current_dirname]/../../build/xschem/ilft_ldo.spice]
.include [file normalize [xschem get current_dirname]/../../build/xschem/ilft_bias.spice]
.include [file normalize [xschem get current_dirname]/../../build/xschem/ilft_pair.spice]
.include [file normalize [xschem get current_dirname]/../../build/xschem/ilft_osc.spice]
.include [file normalize [xschem get current_dirname]/../../build/xschem/ilft_bank.spice]
.include [file normalize [xschem get current_dirname]/../../build/xschem/ilft_buf.spice]
"}
C {devices/code_shown.sym} 300 200 0 0 {name=NGSPICE only_toplevel=true
format="tcleval( @value )"
value="
.temp 27
.option seed=1 itl1=500 gmin=1e-11
.control
pre_osdi $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
pre_osdi $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
pre_osdi $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi/mosvar.osdi
set num_threads=1
op
print i(vvin) i(vvss) v(xdut.vcore) v(ibias) v(outp) v(outn)
quit
.endc
"}
