* ----------------------------------------------------------------------------
* dlyasym_stuck_high.spice  stand-in delay line with Z held high
* ----------------------------------------------------------------------------

.subckt bf_dlyasym A Z VDD VSS
RA A VSS 1meg
RZ Z VDD 1k
.ends bf_dlyasym
