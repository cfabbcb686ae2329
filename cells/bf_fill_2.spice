* ----------------------------------------------------------------------------
* bf_fill_2.spice  fill, 2 sites
* ----------------------------------------------------------------------------

.subckt bf_fill_2 VDD VSS
.ends bf_fill_2
