* ---------------------------------------------------------------------------
* ilft.spice   suklocktripler macro top level
* ---------------------------------------------------------------------------

.subckt ilft VIN VSS VREF IBIAS INP INN BAND1 BAND0 OUTP OUTN

* supply and bias
xldo   VIN VCORE VREF IB_LDO VSS                                          ilft_ldo
xbias  VIN VCORE IBIAS IB_LDO VB_OSC VB_PAIR VB_BUF VB_CAS VB_TAIL VSS    ilft_bias

* core decoupling at the line returns
xcdec  VCORE VSS  cap_cmim w=115e-6 l=115e-6 m=1

* drawn core
xcore  INP INN BAND0 BAND1 VB_PAIR VB_OSC VB_TAIL VB_BUF VB_CAS
+      BP BN BT EP EN ET CP CN PCP PCN BEP BEN BLP BLN OUTP OUTN VCORE VSS  ilft_core

* ---------------------------------------------------------------- lines
*      a     b      shield  model      inductance  Q
xlbp   BP    BT     VSS     ilft_line  l=57p       q=15
xlbn   BN    BT     VSS     ilft_line  l=57p       q=15
xlep   EP    ET     VSS     ilft_line  l=300p      q=12
xlen   EN    ET     VSS     ilft_line  l=300p      q=12
xlcp   CP    VCORE  VSS     ilft_line  l=20p       q=15
xlcn   CN    VCORE  VSS     ilft_line  l=20p       q=15
xlpp   PCP   VCORE  VSS     ilft_line  l=107p      q=15
xlpn   PCN   VCORE  VSS     ilft_line  l=107p      q=15
xlbep  BEP   VSS    VSS     ilft_line  l=150p      q=12
xlben  BEN   VSS    VSS     ilft_line  l=150p      q=12
xlblp  BLP   VCORE  VSS     ilft_line  l=78p       q=15
xlbln  BLN   VCORE  VSS     ilft_line  l=78p       q=15

.ends ilft
