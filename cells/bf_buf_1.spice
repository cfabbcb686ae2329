* ----------------------------------------------------------------------------
* bf_buf_1.spice  buffer, drive 1
* ----------------------------------------------------------------------------

.subckt bf_buf_1 A X VDD VSS

* input stage
XN1 mid A VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XP1 mid A VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1

* output stage
XN2 X mid VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XP2 X mid VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1

.ends bf_buf_1
