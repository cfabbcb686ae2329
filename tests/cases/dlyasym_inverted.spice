* ----------------------------------------------------------------------------
* dlyasym_inverted.spice  stand-in delay line with an inverted output
* ----------------------------------------------------------------------------

.subckt bf_dlyasym A Z VDD VSS
TRISE A VSS rise_copy VSS Z0=50 TD=300p
RRISE rise_copy VSS 50
TFALL A VSS fall_copy VSS Z0=50 TD=100p
RFALL fall_copy VSS 50
BZ    Z VSS V = v(VDD, VSS) - min(v(rise_copy, VSS), v(fall_copy, VSS))
.ends bf_dlyasym
