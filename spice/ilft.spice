* ---------------------------------------------------------------------------
* ilft.spice   suklocktripler macro top level
* ---------------------------------------------------------------------------

.subckt ilft VIN VSS VREF IBIAS INP INN BAND1 BAND0 OUTP OUTN

* supply and bias
xldo   VIN VCORE VREF IB_LDO VSS                                          ilft_ldo
xbias  VIN VCORE IBIAS IB_LDO VB_OSC VB_PAIR VB_BUF VB_CAS VB_TAIL VSS    ilft_bias

* The pair's chokes return through one 15 ohm rppd, which the differential
* current never crosses. It drops their collectors 0.2 V and damps the
* common-mode second harmonic that the pair puts on the tank taps.
xrpr   PRET  VCORE  VSS  rppd w=20e-6 l=1.15e-6 m=1 b=0

* core decoupling at the line returns
xcdec  VCORE VSS  cap_cmim w=115e-6 l=115e-6 m=1

* drawn core
xcore  INP INN BAND0 BAND1 VB_PAIR VB_OSC VB_TAIL VB_BUF VB_CAS
+      BP BN BT TP TN EP EN ET CP CN PCP PCN BEP BEN BLP BLN OUTP OUTN VCORE VSS  ilft_core

* ---------------------------------------------------------------- lines
*      a     b      shield  model      inductance  Q
xlbp   BP    TP     VSS     ilft_line  l=36p       q=15
xlbn   BN    TN     VSS     ilft_line  l=36p       q=15
xltp   TP    BT     VSS     ilft_line  l=20p       q=15
xltn   TN    BT     VSS     ilft_line  l=20p       q=15
xlep   EP    ET     VSS     ilft_line  l=300p      q=12
xlen   EN    ET     VSS     ilft_line  l=300p      q=12
xlcp   CP    VCORE  VSS     ilft_line  l=20p       q=15
xlcn   CN    VCORE  VSS     ilft_line  l=20p       q=15
xlpp   PCP   PRET   VSS     ilft_line  l=107p      q=15
xlpn   PCN   PRET   VSS     ilft_line  l=107p      q=15
xlbep  BEP   VSS    VSS     ilft_line  l=150p      q=12
xlben  BEN   VSS    VSS     ilft_line  l=150p      q=12
xlblp  BLP   VCORE  VSS     ilft_line  l=78p       q=15
xlbln  BLN   VCORE  VSS     ilft_line  l=78p       q=15

.ends ilft
