* ----------------------------------------------------------------------------
* bf_tiehi.spice  tie-high cell
* ----------------------------------------------------------------------------

.subckt bf_tiehi H VDD VSS
XN hold hold VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XP H hold VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
.ends bf_tiehi
