* ----------------------------------------------------------------------------
* cfgbit_garbled.spice  stand-in cut off inside its subcircuit
* ----------------------------------------------------------------------------

.subckt bf_cfgbit WL BL RWL RWLB RBL Q QB VDD VSS
CS   S 0 10f
BWR  BL S i={1m * v(WL
