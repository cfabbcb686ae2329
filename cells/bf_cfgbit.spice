* ----------------------------------------------------------------------------
* bf_cfgbit.spice  configuration bit with a clocked keeper
* ----------------------------------------------------------------------------

.subckt bf_cfgbit WL BL RWL RWLB RBL Q QB VDD VSS

* word-line inverter, so that the write gate closes with WL alone
XNI WLB WL VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XPI WLB WL VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1

* write gate, on while WL is high
XNW S WL BL VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
XPW S WLB BL VDD sg13_lv_pmos w=0.40u l=0.13u ng=1 m=1

* forward inverter; SB is QB
XNF QB S VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
XPF QB S VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1

* keeper, cut while WL is high
XNK1 S WLB KN VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XNK2 KN QB VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XPK1 S WL KP VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XPK2 KP QB VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1

* Q stage, which also feeds the read gate
XNQ Q QB VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XPQ Q QB VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1

* read gate, on while RWL is high
XNR RBL RWL Q VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
XPR RBL RWLB Q VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1

.ends bf_cfgbit
