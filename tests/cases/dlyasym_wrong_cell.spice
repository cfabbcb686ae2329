* ----------------------------------------------------------------------------
* dlyasym_wrong_cell.spice  netlist that holds another cell only
* ----------------------------------------------------------------------------

.subckt bf_other A Z VDD VSS
RZ Z VSS 1k
.ends bf_other
