* ---------------------------------------------------------------------------
* ilft_core.spice   drawn core: pair, oscillator, bank, buffer
* ---------------------------------------------------------------------------

* Line ends leave the core as pins: BP/BN/BT tank, TP/TN tank line taps,
* EP/EN/ET oscillator degeneration, CP/CN collector loads, PCP/PCN pair collector feeds,
* BEP/BEN buffer degeneration, BLP/BLN buffer loads.

.subckt ilft_core INP INN BAND0 BAND1 VB_PAIR VB_OSC VB_TAIL VB_BUF VB_CAS
+ BP BN BT TP TN EP EN ET CP CN PCP PCN BEP BEN BLP BLN OUTP OUTN VCORE VSS

* harmonic pair, AC-coupled into the tank line taps
xpair  INP INN VB_PAIR VB_OSC PCP PCN TP TN VSS   ilft_pair
xosc   BP BN BT EP EN ET CP CN VB_OSC VB_TAIL VSS ilft_osc
xbank  BP BN BAND0 BAND1 VCORE VSS                ilft_bank

* output buffer from the collectors
xbuf   CP CN VB_BUF VB_CAS BEP BEN BLP BLN OUTP OUTN VSS  ilft_buf

.ends ilft_core
