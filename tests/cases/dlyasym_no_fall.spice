* ----------------------------------------------------------------------------
* dlyasym_no_fall.spice  stand-in delay line whose Z rises and stays high
* ----------------------------------------------------------------------------

* Times follow the parameters of benches/dlyasym.sp.
.subckt bf_dlyasym A Z VDD VSS
RA A VSS 1meg
VZ Z VSS PWL(0 0 {t_up + 300p} 0 {t_up + 300p + t_ramp} {vdd})
.ends bf_dlyasym
