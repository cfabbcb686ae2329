* ----------------------------------------------------------------------------
* bf_tbuf.spice  tri-state routing buffer
* ----------------------------------------------------------------------------

.subckt bf_tbuf A OE Z VDD VSS

* enable complement
XN1 OEB OE VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XP1 OEB OE VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1

* data inverter
XN2 AN A VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
XP2 AN A VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1

* output stage, enable devices next to Z
XN3A n3 AN VSS VSS sg13_lv_nmos w=0.84u l=0.13u ng=1 m=1
XN3B Z OE n3 VSS sg13_lv_nmos w=0.84u l=0.13u ng=1 m=1
XP3A p3 AN VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1
XP3B Z OEB p3 VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1

.ends bf_tbuf
