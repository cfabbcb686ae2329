* ----------------------------------------------------------------------------
* bithold_inverter.spice  stand-in inverter for the hold check tests
* ----------------------------------------------------------------------------

.subckt bf_inv_1 A Y VDD VSS
BY Y 0 V=v(VDD)-v(A)
.ends bf_inv_1
