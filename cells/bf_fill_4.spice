* ----------------------------------------------------------------------------
* bf_fill_4.spice  fill, 4 sites
* ----------------------------------------------------------------------------

.subckt bf_fill_4 VDD VSS
.ends bf_fill_4
