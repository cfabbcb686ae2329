* ----------------------------------------------------------------------------
* bf_dlyasym.spice  asymmetric delay line
* ----------------------------------------------------------------------------

.subckt bf_dlyasym A Z VDD VSS

* stage 1, AB
XN1 AB A VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XP1 AB A VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1

* stage 2
XN2 y2 AB VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
XP2 y2 AB VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1

* stage 3, held high while A is low
XN3A n3 y2 VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
XN3B y3 A n3 VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
XP3A y3 y2 VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP3B y3 A VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1

* stage 4, held low while A is low
XN4A y4 y3 VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
XN4B y4 AB VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
XP4A p4 y3 VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1
XP4B y4 AB p4 VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1

* stage 5, held high while A is low
XN5A n5 y4 VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
XN5B y5 A n5 VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
XP5A y5 y4 VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP5B y5 A VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1

* stage 6, output
XN6A Z y5 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XN6B Z AB VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XP6A p6 y5 VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1
XP6B Z AB p6 VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1

.ends bf_dlyasym
