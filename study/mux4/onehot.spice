* ----------------------------------------------------------------------------
* onehot.spice  4:1 routing mux, one transmission gate a path
* ----------------------------------------------------------------------------
* Z is I0 for S1 S0 = 00, I1 for 01, I2 for 10 and I3 for 11. A NOR2 decode
* drives one-hot lines E0 to E3, inverters give their complements, and every
* path passes one transmission gate into C. The restoring output and the gate
* sizes are those of the bf_mux4 tree.

.subckt bf_mux4 I0 I1 I2 I3 S0 S1 Z VDD VSS

* select complements
XNS0 S0B S0 VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
XPS0 S0B S0 VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XNS1 S1B S1 VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
XPS1 S1B S1 VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1

* one-hot lines: E0 = NOR(S1, S0), E1 = NOR(S1, S0B), E2 = NOR(S1B, S0), E3 = NOR(S1B, S0B)
XNE0A E0 S1  VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
XNE0B E0 S0  VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
XPE0A P0 S1  VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1
XPE0B E0 S0  P0  VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1
XNE1A E1 S1  VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
XNE1B E1 S0B VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
XPE1A P1 S1  VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1
XPE1B E1 S0B P1  VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1
XNE2A E2 S1B VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
XNE2B E2 S0  VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
XPE2A P2 S1B VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1
XPE2B E2 S0  P2  VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1
XNE3A E3 S1B VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
XNE3B E3 S0B VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
XPE3A P3 S1B VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1
XPE3B E3 S0B P3  VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1

* complements of the one-hot lines
XNF0 E0B E0 VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
XPF0 E0B E0 VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XNF1 E1B E1 VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
XPF1 E1B E1 VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XNF2 E2B E2 VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
XPF2 E2B E2 VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XNF3 E3B E3 VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
XPF3 E3B E3 VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1

* one transmission gate a path into C
XN0 C E0 I0 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XP0 C E0B I0 VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
XN1 C E1 I1 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XP1 C E1B I1 VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
XN2 C E2 I2 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XP2 C E2B I2 VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
XN3 C E3 I3 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XP3 C E3B I3 VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1

* restoring output
XNC CB C VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XPC CB C VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
XNZ Z CB VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XPZ Z CB VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1

.ends bf_mux4
