* ----------------------------------------------------------------------------
* mux4.sp  routing mux delay spread over its four paths
* ----------------------------------------------------------------------------
.title bf_mux4 path delay spread

* --- stimulus and load --------------------------------------------------------

* Each path has a window of its own in one transient, so that a mismatch sample
* holds for all four paths. The select changes at the start of a window, while
* every input is low, and the selected input then rises and falls. The other
* inputs stay low throughout.
.param vdd      = 1.2
.param t_ramp   = {20p / 0.6}
.param t_window = 2n
.param t_rise   = 0.4n
.param t_fall   = 1.2n
.param t_sel    = 50p
.param t_stop   = {4 * t_window}
.param c_load   = 5f

* Source resistance of the select lines. Where an S pin drives transmission
* gates itself, the spread depends on it, because each input edge couples
* into the gates of its own path.
.param r_select = 1

.param w0 = 0
.param w1 = {t_window}
.param w2 = {2 * t_window}
.param w3 = {3 * t_window}

VDD vdd 0 {vdd}
VSS vss 0 0

VS0 s0_source 0 PWL(0 0 {w1} 0 {w1 + t_sel} {vdd} {w2} {vdd} {w2 + t_sel} 0 {w3} 0 {w3 + t_sel} {vdd})
VS1 s1_source 0 PWL(0 0 {w2} 0 {w2 + t_sel} {vdd})
RS0 s0_source s0 {r_select}
RS1 s1_source s1 {r_select}

VI0 i0 0 PWL(0 0 {w0 + t_rise} 0 {w0 + t_rise + t_ramp} {vdd} {w0 + t_fall} {vdd} {w0 + t_fall + t_ramp} 0)
VI1 i1 0 PWL(0 0 {w1 + t_rise} 0 {w1 + t_rise + t_ramp} {vdd} {w1 + t_fall} {vdd} {w1 + t_fall + t_ramp} 0)
VI2 i2 0 PWL(0 0 {w2 + t_rise} 0 {w2 + t_rise + t_ramp} {vdd} {w2 + t_fall} {vdd} {w2 + t_fall + t_ramp} 0)
VI3 i3 0 PWL(0 0 {w3 + t_rise} 0 {w3 + t_rise + t_ramp} {vdd} {w3 + t_fall} {vdd} {w3 + t_fall + t_ramp} 0)

XDUT i0 i1 i2 i3 s0 s1 z vdd vss bf_mux4
CL   z 0 {c_load}

.csparam w0       = {w0}
.csparam w1       = {w1}
.csparam w2       = {w2}
.csparam w3       = {w3}
.csparam t_rise   = {t_rise}
.csparam t_fall   = {t_fall}
.csparam t_window = {t_window}

.tran 0.5p {t_stop}

* --- delays and spread --------------------------------------------------------

.control
set num_threads=1
run

let half = 0.5 * v(vdd)[0]
let level_low = 0.2 * v(vdd)[0]
let level_high = 0.8 * v(vdd)[0]

* Preset the output edges. A measure that finds no edge fails and leaves its
* vector as it was, so a missing edge reads as a zero delay below.
let t_z0_rise = 0
let t_z0_fall = 0
let t_z1_rise = 0
let t_z1_fall = 0
let t_z2_rise = 0
let t_z2_fall = 0
let t_z3_rise = 0
let t_z3_fall = 0

* path 0, S1 S0 = 00
let from_rise = w0 + t_rise - 10p
let from_fall = w0 + t_fall - 10p
let window_end = w0 + t_window - 10p
meas tran t_i0_rise when v(i0)=$&half rise=1 from=$&from_rise to=$&from_fall
meas tran t_i0_fall when v(i0)=$&half fall=1 from=$&from_fall to=$&window_end
meas tran t_z0_rise when v(z)=$&half rise=1 from=$&t_i0_rise to=$&from_fall
meas tran t_z0_fall when v(z)=$&half fall=1 from=$&t_i0_fall to=$&window_end
meas tran z0_before_rise find v(z) at=$&from_rise
meas tran z0_before_fall find v(z) at=$&from_fall
meas tran z0_end         find v(z) at=$&window_end

* path 1, S1 S0 = 01
let from_rise = w1 + t_rise - 10p
let from_fall = w1 + t_fall - 10p
let window_end = w1 + t_window - 10p
meas tran t_i1_rise when v(i1)=$&half rise=1 from=$&from_rise to=$&from_fall
meas tran t_i1_fall when v(i1)=$&half fall=1 from=$&from_fall to=$&window_end
meas tran t_z1_rise when v(z)=$&half rise=1 from=$&t_i1_rise to=$&from_fall
meas tran t_z1_fall when v(z)=$&half fall=1 from=$&t_i1_fall to=$&window_end
meas tran z1_before_rise find v(z) at=$&from_rise
meas tran z1_before_fall find v(z) at=$&from_fall
meas tran z1_end         find v(z) at=$&window_end

* path 2, S1 S0 = 10
let from_rise = w2 + t_rise - 10p
let from_fall = w2 + t_fall - 10p
let window_end = w2 + t_window - 10p
meas tran t_i2_rise when v(i2)=$&half rise=1 from=$&from_rise to=$&from_fall
meas tran t_i2_fall when v(i2)=$&half fall=1 from=$&from_fall to=$&window_end
meas tran t_z2_rise when v(z)=$&half rise=1 from=$&t_i2_rise to=$&from_fall
meas tran t_z2_fall when v(z)=$&half fall=1 from=$&t_i2_fall to=$&window_end
meas tran z2_before_rise find v(z) at=$&from_rise
meas tran z2_before_fall find v(z) at=$&from_fall
meas tran z2_end         find v(z) at=$&window_end

* path 3, S1 S0 = 11
let from_rise = w3 + t_rise - 10p
let from_fall = w3 + t_fall - 10p
let window_end = w3 + t_window - 10p
meas tran t_i3_rise when v(i3)=$&half rise=1 from=$&from_rise to=$&from_fall
meas tran t_i3_fall when v(i3)=$&half fall=1 from=$&from_fall to=$&window_end
meas tran t_z3_rise when v(z)=$&half rise=1 from=$&t_i3_rise to=$&from_fall
meas tran t_z3_fall when v(z)=$&half fall=1 from=$&t_i3_fall to=$&window_end
meas tran z3_before_rise find v(z) at=$&from_rise
meas tran z3_before_fall find v(z) at=$&from_fall
meas tran z3_end         find v(z) at=$&window_end

* delays in ps, zero where Z has no edge after its input
let d_i0_rise = 0
let d_i0_fall = 0
let d_i1_rise = 0
let d_i1_fall = 0
let d_i2_rise = 0
let d_i2_fall = 0
let d_i3_rise = 0
let d_i3_fall = 0
if t_z0_rise gt t_i0_rise
  let d_i0_rise = (t_z0_rise - t_i0_rise) * 1e12
end
if t_z0_fall gt t_i0_fall
  let d_i0_fall = (t_z0_fall - t_i0_fall) * 1e12
end
if t_z1_rise gt t_i1_rise
  let d_i1_rise = (t_z1_rise - t_i1_rise) * 1e12
end
if t_z1_fall gt t_i1_fall
  let d_i1_fall = (t_z1_fall - t_i1_fall) * 1e12
end
if t_z2_rise gt t_i2_rise
  let d_i2_rise = (t_z2_rise - t_i2_rise) * 1e12
end
if t_z2_fall gt t_i2_fall
  let d_i2_fall = (t_z2_fall - t_i2_fall) * 1e12
end
if t_z3_rise gt t_i3_rise
  let d_i3_rise = (t_z3_rise - t_i3_rise) * 1e12
end
if t_z3_fall gt t_i3_fall
  let d_i3_fall = (t_z3_fall - t_i3_fall) * 1e12
end

* every edge and every level, all four windows
let edges_found = (d_i0_rise gt 0) and (d_i0_fall gt 0) and (d_i1_rise gt 0) and (d_i1_fall gt 0)
let edges_found = edges_found and (d_i2_rise gt 0) and (d_i2_fall gt 0) and (d_i3_rise gt 0) and (d_i3_fall gt 0)
let levels_right = (z0_before_rise lt level_low) and (z0_before_fall gt level_high) and (z0_end lt level_low)
let levels_right = levels_right and (z1_before_rise lt level_low) and (z1_before_fall gt level_high) and (z1_end lt level_low)
let levels_right = levels_right and (z2_before_rise lt level_low) and (z2_before_fall gt level_high) and (z2_end lt level_low)
let levels_right = levels_right and (z3_before_rise lt level_low) and (z3_before_fall gt level_high) and (z3_end lt level_low)

* A missing edge or a wrong level prints a spread of 1000 %, which fails both rows.
let spread_rise_pct = 1000
let spread_fall_pct = 1000
let spread_pct = 1000
if edges_found and levels_right
  let rises = vector(4)
  let rises[0] = d_i0_rise
  let rises[1] = d_i1_rise
  let rises[2] = d_i2_rise
  let rises[3] = d_i3_rise
  let falls = vector(4)
  let falls[0] = d_i0_fall
  let falls[1] = d_i1_fall
  let falls[2] = d_i2_fall
  let falls[3] = d_i3_fall
  let spread_rise_pct = 100 * (vecmax(rises) - vecmin(rises)) / mean(rises)
  let spread_fall_pct = 100 * (vecmax(falls) - vecmin(falls)) / mean(falls)
  let spread_pct = spread_rise_pct
  if spread_fall_pct gt spread_pct
    let spread_pct = spread_fall_pct
  end
end

echo "d_i0_rise = $&d_i0_rise"
echo "d_i0_fall = $&d_i0_fall"
echo "d_i1_rise = $&d_i1_rise"
echo "d_i1_fall = $&d_i1_fall"
echo "d_i2_rise = $&d_i2_rise"
echo "d_i2_fall = $&d_i2_fall"
echo "d_i3_rise = $&d_i3_rise"
echo "d_i3_fall = $&d_i3_fall"
echo "spread_rise_pct = $&spread_rise_pct"
echo "spread_fall_pct = $&spread_fall_pct"
echo "spread_pct = $&spread_pct"
.endc

.end
