* ----------------------------------------------------------------------------
* dlyasym_starts_high.spice  stand-in delay line high before A rises
* ----------------------------------------------------------------------------

* Both edges lie 300 ps and 100 ps after A, but Z starts high and falls with
* A, so only the level check can fail it. Times follow the parameters of
* benches/dlyasym.sp.
.subckt bf_dlyasym A Z VDD VSS
RA A VSS 1meg
VZ Z VSS PWL(0 {vdd}
+ {t_up} {vdd}          {t_up + t_ramp} 0
+ {t_up + 300p} 0       {t_up + 300p + t_ramp} {vdd}
+ {t_down + 100p} {vdd} {t_down + 100p + t_ramp} 0)
.ends bf_dlyasym
