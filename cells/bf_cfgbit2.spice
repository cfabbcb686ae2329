* ----------------------------------------------------------------------------
* bf_cfgbit2.spice  two configuration bits and a tap
* ----------------------------------------------------------------------------

.subckt bf_cfgbit2 WL0 BL0 RWL0 RWLB0 RBL0 Q0 QB0 WL1 BL1 RWL1 RWLB1 RBL1 Q1 QB1 VDD VSS
X0 WL0 BL0 RWL0 RWLB0 RBL0 Q0 QB0 VDD VSS bf_cfgbit
X1 WL1 BL1 RWL1 RWLB1 RBL1 Q1 QB1 VDD VSS bf_cfgbit
.ends bf_cfgbit2
