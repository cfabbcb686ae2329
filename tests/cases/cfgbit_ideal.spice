* ----------------------------------------------------------------------------
* cfgbit_ideal.spice  stand-in configuration bit for the write and read benches
* ----------------------------------------------------------------------------
* S is a c_s node. While WL is above half the supply it charges from BL through
* g_one and discharges into BL through g_zero, so a write from the other rail
* crosses half the supply c_s ln 2 / g after WL does. While RWL is above half
* the supply it shares its charge with RBL through g_read. g_hold_one and
* g_hold_zero restore a stored 1 or 0 alone. Q and QB are ideal copies of S
* and its complement.

.param c_s         = 1f
.param g_one       = 1m
.param g_zero      = 1m
.param g_read      = 1m
.param g_hold_one  = 0
.param g_hold_zero = 0

.subckt bf_cfgbit WL BL RWL RWLB RBL Q QB VDD VSS
CS   S 0 {c_s}
BWR  BL S i={(v(WL) > v(VDD) / 2 ? 1 : 0) * (v(BL) > v(S) ? g_one : g_zero) * (v(BL) - v(S))}
BRD  S RBL i={(v(RWL) > v(VDD) / 2 ? 1 : 0) * g_read * (v(S) - v(RBL))}
BH1  VDD S i={(v(S) > v(VDD) / 2 ? g_hold_one : 0) * (v(VDD) - v(S))}
BH0  S 0 i={(v(S) < v(VDD) / 2 ? g_hold_zero : 0) * v(S)}
RS   S 0 1t
EQ   Q 0 S 0 1
EQB  QB 0 VDD S 1
RRBL RBL 0 1t
.ends bf_cfgbit
