* ----------------------------------------------------------------------------
* bf_tielo.spice  tie-low cell
* ----------------------------------------------------------------------------

.subckt bf_tielo L VDD VSS
XN L hold VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
XP hold hold VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
.ends bf_tielo
