* ----------------------------------------------------------------------------
* tbuf_graded.spice  stand-in three-state buffer whose drive follows OE
* ----------------------------------------------------------------------------
* With A high, Z is pulled to VDD through a conductance g_up v(OE)/VDD; with A
* low, to ground through g_down (v(OE)/VDD)^2. OE also couples into Z through
* c_kick, and Z has c_own to ground.

.param g_up   = 1m
.param g_down = 0.5m
.param c_kick = 5f
.param c_own  = 20f

.subckt bf_tbuf A OE Z VDD VSS
BUP   VDD Z I={(v(A) > v(VDD) / 2 ? 1 : 0) * g_up * max(v(OE), 0) / v(VDD) * (v(VDD) - v(Z))}
BDOWN Z   0 I={(v(A) > v(VDD) / 2 ? 0 : 1) * g_down * pow(max(v(OE), 0) / v(VDD), 2) * v(Z)}
CK    OE Z {c_kick}
CZ    Z 0 {c_own}
.ends
