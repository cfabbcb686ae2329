* ----------------------------------------------------------------------------
* cfgbit_leaky.spice  stand-in configuration bit with a set leak
* ----------------------------------------------------------------------------
* S is a 10 fF node written from BL while WL is high and pulled towards BL
* through g_leak, so its droop over a hold is set by g_leak. g_down and g_up
* pull it to VSS or VDD alone, so that one stored value droops more.

.param g_write = 1m
.param g_leak  = 1p
.param g_down  = 0
.param g_up    = 0

.subckt bf_cfgbit WL BL RWL RWLB RBL Q QB VDD VSS
CS   S 0 10f
BWR  BL S i={g_write * v(WL) / v(VDD) * (v(BL) - v(S))}
BLK  BL S i={g_leak * (v(BL) - v(S))}
BDN  S 0 i={g_down * v(S)}
BUP  VDD S i={g_up * (v(VDD) - v(S))}
EQ   Q 0 S 0 1
EQB  QB 0 VDD S 1
RRBL RBL 0 1g
.ends bf_cfgbit
