* ----------------------------------------------------------------------------
* bf_tap.spice  NWell and substrate tie
* ----------------------------------------------------------------------------

.subckt bf_tap VDD VSS
.ends bf_tap
