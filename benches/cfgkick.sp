* ----------------------------------------------------------------------------
* cfgkick.sp  configuration bit under a switching pass gate
* ----------------------------------------------------------------------------
.title bf_cfgbit stored node with its switch toggling

* --- switch -----------------------------------------------------------------------

* Q and QB drive the gates of the largest switch that the fabric plans, a
* transmission gate of two full-band fingers in each band. One side of its
* channel toggles with 20 ps edges and the other carries a 20 fF route.
.param vdd     = 1.2
.param t_ramp  = {20p / 0.6}
.param period  = 500p
.param c_route = 20f

* --- stimulus -----------------------------------------------------------------------

* A 1 is written and the channel toggles eight times, then a 0 is written and
* it toggles again.
.param t_edge = 50p
.param w1_on  = 0.5n
.param w1_off = 1.5n
.param k1     = 2n
.param k1_end = {k1 + 8 * period}
.param w0_on  = {k1_end + 0.5n}
.param w0_off = {w0_on + 1n}
.param k0     = {w0_off + 0.5n}
.param k0_end = {k0 + 8 * period}
.param t_stop = {k0_end + 0.5n}

VDD  vdd 0 {vdd}
VSS  vss 0 0
VWL  wl  0 PWL(0 0 {w1_on} 0 {w1_on + t_edge} {vdd} {w1_off} {vdd} {w1_off + t_edge} 0
+              {w0_on} 0 {w0_on + t_edge} {vdd} {w0_off} {vdd} {w0_off + t_edge} 0)
VBL  bl  0 PWL(0 {vdd} {k1_end} {vdd} {k1_end + t_edge} 0)
VA   a   0 PULSE(0 {vdd} {k1} {t_ramp} {t_ramp} {period / 2 - t_ramp} {period})

XDUT wl bl vss vdd rbl q qb vdd vss bf_cfgbit
XSN  b q  a vss sg13_lv_nmos w=1.68u l=0.13u ng=2 m=1
XSP  b qb a vdd sg13_lv_pmos w=2.40u l=0.13u ng=2 m=1
CB   b   0 {c_route}
CRBL rbl 0 5f

.csparam k1     = {k1}
.csparam k1_end = {k1_end}
.csparam k0     = {k0}
.csparam k0_end = {k0_end}
.csparam t_stop = {t_stop}

.tran 2p {t_stop}

* --- excursions -------------------------------------------------------------------

.control
set num_threads=1
run

let vdd_now = v(vdd)[0]
let end_one = k1_end + 0.4n
let end_zero = t_stop - 0.1n

meas tran start_one find v(xdut.S) at=$&k1
meas tran low_one   min  v(xdut.S) from=$&k1 to=$&end_one
meas tran high_one  max  v(xdut.S) from=$&k1 to=$&end_one
meas tran final_one find v(xdut.S) at=$&end_one
meas tran start_zero find v(xdut.S) at=$&k0
meas tran low_zero  min  v(xdut.S) from=$&k0 to=$&end_zero
meas tran high_zero max  v(xdut.S) from=$&k0 to=$&end_zero
meas tran final_zero find v(xdut.S) at=$&end_zero
meas tran q_low  min v(q) from=$&k1 to=$&end_one
meas tran q_high max v(q) from=$&k0 to=$&end_zero
meas tran qb_high max v(qb) from=$&k1 to=$&end_one
meas tran qb_low  min v(qb) from=$&k0 to=$&end_zero
meas tran b_low  min v(b) from=$&k1 to=$&end_one
meas tran b_high max v(b) from=$&k1 to=$&end_one

* a bit that was never written or that flipped reads as the whole supply
let kick_one_mv = 1000 * vdd_now
let kick_zero_mv = 1000 * vdd_now
if start_one gt 0.9 * vdd_now
  if final_one gt 0.9 * vdd_now
    let kick_one_mv = 1000 * (start_one - low_one)
    if high_one - start_one gt start_one - low_one
      let kick_one_mv = 1000 * (high_one - start_one)
    end
  end
end
if start_zero lt 0.1 * vdd_now
  if final_zero lt 0.1 * vdd_now
    let kick_zero_mv = 1000 * (high_zero - start_zero)
    if start_zero - low_zero gt high_zero - start_zero
      let kick_zero_mv = 1000 * (start_zero - low_zero)
    end
  end
end
let kick_mv = kick_one_mv
if kick_zero_mv gt kick_mv
  let kick_mv = kick_zero_mv
end

* the switch must pass the toggling side while it is on
let route_swing = b_high - b_low
let q_kick_mv = 1000 * (vdd_now - q_low)
if 1000 * q_high gt q_kick_mv
  let q_kick_mv = 1000 * q_high
end
let qb_kick_mv = 1000 * qb_high
if 1000 * (vdd_now - qb_low) gt qb_kick_mv
  let qb_kick_mv = 1000 * (vdd_now - qb_low)
end
echo "route_swing_v = $&route_swing"
echo "q_kick_mv = $&q_kick_mv"
echo "qb_kick_mv = $&qb_kick_mv"
echo "kick_one_mv = $&kick_one_mv"
echo "kick_zero_mv = $&kick_zero_mv"
echo "kick_mv = $&kick_mv"
.endc

.end
