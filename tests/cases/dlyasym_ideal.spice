* ----------------------------------------------------------------------------
* dlyasym_ideal.spice  stand-in delay line of ideal delays
* ----------------------------------------------------------------------------

* The wrapper sets ideal_rise and ideal_fall. Each line is terminated in its
* own impedance, so nothing is reflected back onto A.
.subckt bf_dlyasym A Z VDD VSS
TRISE A VSS rise_copy VSS Z0=50 TD={ideal_rise}
RRISE rise_copy VSS 50
TFALL A VSS fall_copy VSS Z0=50 TD={ideal_fall}
RFALL fall_copy VSS 50
BZ    Z VSS V = {ideal_rise > ideal_fall} ? min(v(rise_copy, VSS), v(fall_copy, VSS)) : max(v(rise_copy, VSS), v(fall_copy, VSS))
.ends bf_dlyasym
