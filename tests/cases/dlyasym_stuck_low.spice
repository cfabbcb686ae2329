* ----------------------------------------------------------------------------
* dlyasym_stuck_low.spice  stand-in delay line with Z held low
* ----------------------------------------------------------------------------

.subckt bf_dlyasym A Z VDD VSS
RA A VSS 1meg
RZ Z VSS 1k
.ends bf_dlyasym
