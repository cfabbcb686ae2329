* ----------------------------------------------------------------------------
* select.sp  routing mux select to output delay
* ----------------------------------------------------------------------------
.title bf_mux4 select to output delay

* --- stimulus and load --------------------------------------------------------

* I1 and I2 are high, I0 and I3 low, so a select bit that leaves 0 moves Z.
* S0 toggles first with S1 low, then S1 toggles with S0 low.
.param vdd    = 1.2
.param t_ramp = {20p / 0.6}
.param t_s0   = 0.4n
.param t_s0b  = 1.4n
.param t_s1   = 2.4n
.param t_s1b  = 3.4n
.param t_stop = 4.4n
.param c_load = 5f

VDD vdd 0 {vdd}
VSS vss 0 0
VI0 i0 0 0
VI1 i1 0 {vdd}
VI2 i2 0 {vdd}
VI3 i3 0 0
VS0 s0 0 PWL(0 0 {t_s0} 0 {t_s0 + t_ramp} {vdd} {t_s0b} {vdd} {t_s0b + t_ramp} 0)
VS1 s1 0 PWL(0 0 {t_s1} 0 {t_s1 + t_ramp} {vdd} {t_s1b} {vdd} {t_s1b + t_ramp} 0)

XDUT i0 i1 i2 i3 s0 s1 z vdd vss bf_mux4
CL   z 0 {c_load}

.csparam t_s0   = {t_s0}
.csparam t_s0b  = {t_s0b}
.csparam t_s1   = {t_s1}
.csparam t_s1b  = {t_s1b}
.csparam t_stop = {t_stop}

.tran 0.5p {t_stop}

* --- delays -------------------------------------------------------------------

.control
set num_threads=1
run

let half = 0.5 * v(vdd)[0]
let t_zs0_rise = 0
let t_zs0_fall = 0
let t_zs1_rise = 0
let t_zs1_fall = 0

meas tran t_s0_rise when v(s0)=$&half rise=1
meas tran t_s0_fall when v(s0)=$&half fall=1
meas tran t_s1_rise when v(s1)=$&half rise=1
meas tran t_s1_fall when v(s1)=$&half fall=1
meas tran t_zs0_rise when v(z)=$&half rise=1 from=$&t_s0_rise to=$&t_s0b
meas tran t_zs0_fall when v(z)=$&half fall=1 from=$&t_s0_fall to=$&t_s1
meas tran t_zs1_rise when v(z)=$&half rise=1 from=$&t_s1_rise to=$&t_s1b
meas tran t_zs1_fall when v(z)=$&half fall=1 from=$&t_s1_fall to=$&t_stop

let d_s0_rise = (t_zs0_rise - t_s0_rise) * 1e12
let d_s0_fall = (t_zs0_fall - t_s0_fall) * 1e12
let d_s1_rise = (t_zs1_rise - t_s1_rise) * 1e12
let d_s1_fall = (t_zs1_fall - t_s1_fall) * 1e12
echo "d_s0_rise = $&d_s0_rise"
echo "d_s0_fall = $&d_s0_fall"
echo "d_s1_rise = $&d_s1_rise"
echo "d_s1_fall = $&d_s1_fall"
.endc

.end
