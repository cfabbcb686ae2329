* ----------------------------------------------------------------------------
* bf_fill_1.spice  fill, 1 site
* ----------------------------------------------------------------------------

.subckt bf_fill_1 VDD VSS
.ends bf_fill_1
