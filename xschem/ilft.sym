v {xschem version=3.4.7 file_version=1.2
* ---------------------------------------------------------------------------
* ilft.sym   suklocktripler macro symbol
* ---------------------------------------------------------------------------
* The macro's netlist is SPICE (spice/ilft.spice), so spice_primitive keeps
* xschem from writing an empty .subckt ilft of its own next to it. The pins
* are netlisted by name, in the port order of that .subckt.
}
G {}
K {type=subcircuit
format="@name @@VIN @@VSS @@VREF @@IBIAS @@INP @@INN @@BAND1 @@BAND0 @@OUTP @@OUTN ilft"
template="name=x1"
spice_primitive=true
}
V {}
S {}
E {}
P 4 5 -120 -160 120 -160 120 160 -120 160 -120 -160 {}
L 4 0 -200 0 -160 {}
L 4 0 160 0 200 {}
L 4 -160 -120 -120 -120 {}
L 4 -160 -80 -120 -80 {}
L 4 -160 -20 -120 -20 {}
L 4 -160 20 -120 20 {}
L 4 -160 80 -120 80 {}
L 4 -160 120 -120 120 {}
L 4 120 -20 160 -20 {}
L 4 120 20 160 20 {}
B 5 -2.5 -202.5 2.5 -197.5 {name=VIN dir=inout}
B 5 -2.5 197.5 2.5 202.5 {name=VSS dir=inout}
B 5 -162.5 -122.5 -157.5 -117.5 {name=VREF dir=in}
B 5 -162.5 -82.5 -157.5 -77.5 {name=IBIAS dir=in}
B 5 -162.5 -22.5 -157.5 -17.5 {name=INP dir=in}
B 5 -162.5 17.5 -157.5 22.5 {name=INN dir=in}
B 5 -162.5 77.5 -157.5 82.5 {name=BAND1 dir=in}
B 5 -162.5 117.5 -157.5 122.5 {name=BAND0 dir=in}
B 5 157.5 -22.5 162.5 -17.5 {name=OUTP dir=out}
B 5 157.5 17.5 162.5 22.5 {name=OUTN dir=out}
T {VIN} 0 -155 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 140 0 0 0.2 0.2 {hcenter=true}
T {VREF} -115 -120 0 0 0.2 0.2 {vcenter=true}
T {IBIAS} -115 -80 0 0 0.2 0.2 {vcenter=true}
T {INP} -115 -20 0 0 0.2 0.2 {vcenter=true}
T {INN} -115 20 0 0 0.2 0.2 {vcenter=true}
T {BAND1} -115 80 0 0 0.2 0.2 {vcenter=true}
T {BAND0} -115 120 0 0 0.2 0.2 {vcenter=true}
T {OUTP} 115 -20 0 1 0.2 0.2 {vcenter=true}
T {OUTN} 115 20 0 1 0.2 0.2 {vcenter=true}
T {@symname} 0 -80 0 0 0.3 0.3 {hcenter=true}
T {injection-locked x3} 0 -50 0 0 0.15 0.15 {hcenter=true}
T {@name} 5 -215 0 0 0.2 0.2 {}
