* ----------------------------------------------------------------------------
* bf_cfgbit.spice  configuration bit
* ----------------------------------------------------------------------------

.subckt bf_cfgbit WL BL RWL RBL Q QB VDD VSS

* word-line complements
XNWB WLB WL VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
XPWB WLB WL VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XNRB RWLB RWL VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
XPRB RWLB RWL VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1

* write gate, on while WL is high
XNW S WL BL VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
XPW S WLB BL VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1

* storage, forward inverter and keeper cut while WL is high
XNF SB S VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
XPF SB S VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XNK1 S WLB KN VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
XNK2 KN SB VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
XPK1 S WL KP VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XPK2 KP SB VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1

* outputs
XNQ Q SB VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XPQ Q SB VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
XNQB QB Q VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XPQB QB Q VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1

* read inverter and read gate, on while RWL is high
XNR RD SB VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XPR RD SB VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
XNRG RBL RWL RD VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XPRG RBL RWLB RD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1

.ends bf_cfgbit
