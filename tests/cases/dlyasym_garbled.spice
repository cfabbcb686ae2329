* ----------------------------------------------------------------------------
* dlyasym_garbled.spice  delay line netlist cut short in a device line
* ----------------------------------------------------------------------------

.subckt bf_dlyasym A Z VDD VSS
X0 y2 ab VSS VSS sg13_lv_nmos ad=0.182p pd=1.71u as=0.182p ps=1.71u w=0.4u l=0.13u pre_layout=0
X1 n3 y2 VSS
