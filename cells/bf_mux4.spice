* ----------------------------------------------------------------------------
* bf_mux4.spice  4:1 routing mux, a two-level transmission-gate tree
* ----------------------------------------------------------------------------
* Z is I0 for S1 S0 = 00, I1 for 01, I2 for 10 and I3 for 11. Every path
* passes two transmission gates into C, which a two-inverter stage restores.
* Both gates of every transmission gate come from inverters inside the cell
* (S0B, S0T and S1B, S1T), so that no path sees a stiffer gate line than the
* others. With the true gates on the S pins themselves the paths do not match.

.subckt bf_mux4 I0 I1 I2 I3 S0 S1 Z VDD VSS

* select lines
XNS0 S0B S0 VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
XPS0 S0B S0 VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XNT0 S0T S0B VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
XPT0 S0T S0B VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XNS1 S1B S1 VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
XPS1 S1B S1 VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XNT1 S1T S1B VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
XPT1 S1T S1B VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1

* first level: S0 low passes I0 and I2, S0 high passes I1 and I3
XN0 M01 S0B I0 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XP0 M01 S0T I0 VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
XN1 M01 S0T I1 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XP1 M01 S0B I1 VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
XN2 M23 S0B I2 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XP2 M23 S0T I2 VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
XN3 M23 S0T I3 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XP3 M23 S0B I3 VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1

* second level: S1 low passes M01, S1 high passes M23
XN4 C S1B M01 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XP4 C S1T M01 VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
XN5 C S1T M23 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XP5 C S1B M23 VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1

* restoring output
XNC CB C VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XPC CB C VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
XNZ Z CB VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XPZ Z CB VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1

.ends bf_mux4
