* ----------------------------------------------------------------------------
* dlyasym.sp  asymmetric delay line rise and fall delays
* ----------------------------------------------------------------------------
.title bf_dlyasym rise to fall ratio

* --- stimulus and load --------------------------------------------------------

* A full swing of t_ramp gives 20 ps from 20 % to 80 %.
.param vdd    = 1.2
.param t_ramp = {20p / 0.6}
.param t_up   = 100p
.param t_down = 1.1n
.param t_stop = 2.1n
.param c_load = 5f

VDD  vdd 0 {vdd}
VSS  vss 0 0
VA   a   0 PWL(0 0 {t_up} 0 {t_up + t_ramp} {vdd} {t_down} {vdd} {t_down + t_ramp} 0)

XDUT a z vdd vss bf_dlyasym
CL   z 0 {c_load}

.csparam t_up   = {t_up}
.csparam t_down = {t_down}
.csparam t_stop = {t_stop}

.tran 0.2p {t_stop}

* --- delays and ratio ---------------------------------------------------------

.control
set num_threads=1
run

let half = 0.5 * v(vdd)[0]
let level_low = 0.2 * v(vdd)[0]
let level_high = 0.8 * v(vdd)[0]
let t_before = t_up - 10p
let t_high_end = t_down
let t_low_end = t_stop - 10p

* Preset the output edges. A measure that finds no edge fails and leaves its
* vector as it was, so a missing edge reads as zero below.
let t_z_rise = 0
let t_z_fall = 0

* edge times
meas tran t_a_rise when v(a)=$&half rise=1
meas tran t_a_fall when v(a)=$&half fall=1
meas tran t_z_rise when v(z)=$&half rise=1 from=$&t_a_rise to=$&t_high_end
meas tran t_z_fall when v(z)=$&half fall=1 from=$&t_a_fall to=$&t_low_end

* levels at the end of each phase
meas tran z_before   find v(z) at=$&t_before
meas tran z_high_end find v(z) at=$&t_high_end
meas tran z_low_end  find v(z) at=$&t_low_end

let rise_delay_ps = 0
let fall_delay_ps = 0
if t_z_rise gt t_a_rise
  let rise_delay_ps = (t_z_rise - t_a_rise) * 1e12
end
if t_z_fall gt t_a_fall
  let fall_delay_ps = (t_z_fall - t_a_fall) * 1e12
end

* A missing edge or a wrong level prints a ratio of 0, which fails the row.
let edges_found = (rise_delay_ps gt 0) and (fall_delay_ps gt 0)
let levels_right = (z_before lt level_low) and (z_high_end gt level_high) and (z_low_end lt level_low)
let rise_fall_ratio = 0
if edges_found and levels_right
  let rise_fall_ratio = rise_delay_ps / fall_delay_ps
end

print rise_delay_ps fall_delay_ps rise_fall_ratio
.endc

.end
