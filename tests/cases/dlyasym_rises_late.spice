* ----------------------------------------------------------------------------
* dlyasym_rises_late.spice  stand-in delay line high at the end of A low
* ----------------------------------------------------------------------------

* Both edges lie 300 ps and 100 ps after A, but Z rises once more while A is
* still low, so only the level check can fail it. Times follow the parameters
* of benches/dlyasym.sp.
.subckt bf_dlyasym A Z VDD VSS
RA A VSS 1meg
VZ Z VSS PWL(0 0
+ {t_up + 300p} 0       {t_up + 300p + t_ramp} {vdd}
+ {t_down + 100p} {vdd} {t_down + 100p + t_ramp} 0
+ {t_down + 600p} 0     {t_down + 600p + t_ramp} {vdd})
.ends bf_dlyasym
