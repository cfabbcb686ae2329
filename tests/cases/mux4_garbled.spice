* ----------------------------------------------------------------------------
* mux4_garbled.spice  stand-in routing mux cut off mid-line
* ----------------------------------------------------------------------------

.subckt bf_mux4 I0 I1 I2 I3 S0 S1 Z VDD VSS
XNZ Z CB VSS VSS sg13_lv_nmos w=0.74u l=
