* ----------------------------------------------------------------------------
* char_cells.spice  netlist for the subcircuit port tests
* ----------------------------------------------------------------------------

.subckt bf_inv_10 A Y VDD VSS
XMN Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends bf_inv_10

.subckt bf_nand2 A B Y VDD VSS
XMN1 Y A n1 VSS sg13_lv_nmos w=0.74u l=0.13u
XMN2 n1 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMP2 Y B VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends bf_nand2
