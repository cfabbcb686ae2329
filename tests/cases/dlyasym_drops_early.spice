* ----------------------------------------------------------------------------
* dlyasym_drops_early.spice  stand-in delay line low at the end of A high
* ----------------------------------------------------------------------------

* Both edges lie 300 ps and 100 ps after A, but Z falls once more while A is
* still high, so only the level check can fail it. Times follow the
* parameters of benches/dlyasym.sp.
.subckt bf_dlyasym A Z VDD VSS
RA A VSS 1meg
VZ Z VSS PWL(0 0
+ {t_up + 300p} 0     {t_up + 300p + t_ramp} {vdd}
+ {t_up + 600p} {vdd} {t_up + 600p + t_ramp} 0
+ {t_down + 30p} 0    {t_down + 30p + t_ramp} {vdd}
+ {t_down + 100p} {vdd} {t_down + 100p + t_ramp} 0)
.ends bf_dlyasym
