* ----------------------------------------------------------------------------
* cfgbit.sp  configuration bit retention over a 10 us hold
* ----------------------------------------------------------------------------
.title bf_cfgbit stored-node droop

* --- stimulus and loads -------------------------------------------------------

* A 1 is written and held 10 us with BL at 0, then a 0 is written and held with BL at 1.
.param vdd    = 1.2
.param t_edge = 50p
.param t_hold = 10u
.param w1_on  = 1n
.param w1_off = 3n
.param h1     = 5n
.param w0_on  = {h1 + t_hold + 1n}
.param w0_off = {w0_on + 2n}
.param h0     = {w0_off + 2n}
.param t_stop = {h0 + t_hold}

VDD  vdd 0 {vdd}
VSS  vss 0 0
VRWL rwl 0 0
VWL  wl  0 PWL(0 0 {w1_on} 0 {w1_on + t_edge} {vdd} {w1_off} {vdd} {w1_off + t_edge} 0
+              {w0_on} 0 {w0_on + t_edge} {vdd} {w0_off} {vdd} {w0_off + t_edge} 0)
VBL  bl  0 PWL(0 {vdd} {w1_off + 0.5n} {vdd} {w1_off + 0.5n + t_edge} 0
+              {w0_off + 0.5n} 0 {w0_off + 0.5n + t_edge} {vdd})

XDUT wl bl rwl vdd rbl q qb vdd vss bf_cfgbit
CQ   q   0 5f
CQB  qb  0 5f
CRBL rbl 0 5f

.csparam h1     = {h1}
.csparam h0     = {h0}
.csparam t_hold = {t_hold}

.tran 1n {t_stop}

* --- droop ----------------------------------------------------------------------

.control
set num_threads=1
run

let h1_end = h1 + t_hold
let h0_end = h0 + t_hold
meas tran start_one find v(xdut.S) at=$&h1
meas tran low_one   min  v(xdut.S) from=$&h1 to=$&h1_end
meas tran high_one  max  v(xdut.S) from=$&h1 to=$&h1_end
meas tran start_zero find v(xdut.S) at=$&h0
meas tran low_zero  min  v(xdut.S) from=$&h0 to=$&h0_end
meas tran high_zero max  v(xdut.S) from=$&h0 to=$&h0_end

* the written levels must be reached before the hold is judged
let vdd_now = v(vdd)[0]
let written = 0
if start_one > 0.9 * vdd_now
  if start_zero < 0.1 * vdd_now
    let written = 1
  end
end
let droop_one = abs(start_one - low_one)
if abs(high_one - start_one) > droop_one
  let droop_one = abs(high_one - start_one)
end
let droop_zero = abs(high_zero - start_zero)
if abs(start_zero - low_zero) > droop_zero
  let droop_zero = abs(start_zero - low_zero)
end
let worst = droop_one
if droop_zero > worst
  let worst = droop_zero
end

* a level that was never written reads as a droop of the whole supply
if written
  let droop = worst * 1000
else
  let droop = vdd_now * 1000
end
let droop_one_mv = droop_one * 1000
let droop_zero_mv = droop_zero * 1000
echo "droop_one_mv = $&droop_one_mv"
echo "droop_zero_mv = $&droop_zero_mv"
echo "droop_mv = $&droop"
.endc

.end
