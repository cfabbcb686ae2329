* ----------------------------------------------------------------------------
* cfgwrite.sp  configuration bit write on a full column
* ----------------------------------------------------------------------------
.title bf_cfgbit write time at the largest bit-line load

* --- column ---------------------------------------------------------------------

* The largest column of the 4 by 4 array holds 24 bits on 400 um of Metal2
* (0.169 fF and 2.54 ohm a micron, the kit's OpenROAD layer values). The bit
* under test sits at the far end from the bf_buf_1 that drives the line.
.param vdd     = 1.2
.param wire_um = 400
.param c_wire  = {wire_um * 0.169f}
.param r_wire  = {wire_um * 2.54}

.subckt others bl rbl vdd vss
X1  vss bl vss vdd rbl q1  qb1  vdd vss bf_cfgbit
X2  vss bl vss vdd rbl q2  qb2  vdd vss bf_cfgbit
X3  vss bl vss vdd rbl q3  qb3  vdd vss bf_cfgbit
X4  vss bl vss vdd rbl q4  qb4  vdd vss bf_cfgbit
X5  vss bl vss vdd rbl q5  qb5  vdd vss bf_cfgbit
X6  vss bl vss vdd rbl q6  qb6  vdd vss bf_cfgbit
X7  vss bl vss vdd rbl q7  qb7  vdd vss bf_cfgbit
X8  vss bl vss vdd rbl q8  qb8  vdd vss bf_cfgbit
X9  vss bl vss vdd rbl q9  qb9  vdd vss bf_cfgbit
X10 vss bl vss vdd rbl q10 qb10 vdd vss bf_cfgbit
X11 vss bl vss vdd rbl q11 qb11 vdd vss bf_cfgbit
X12 vss bl vss vdd rbl q12 qb12 vdd vss bf_cfgbit
X13 vss bl vss vdd rbl q13 qb13 vdd vss bf_cfgbit
X14 vss bl vss vdd rbl q14 qb14 vdd vss bf_cfgbit
X15 vss bl vss vdd rbl q15 qb15 vdd vss bf_cfgbit
X16 vss bl vss vdd rbl q16 qb16 vdd vss bf_cfgbit
X17 vss bl vss vdd rbl q17 qb17 vdd vss bf_cfgbit
X18 vss bl vss vdd rbl q18 qb18 vdd vss bf_cfgbit
X19 vss bl vss vdd rbl q19 qb19 vdd vss bf_cfgbit
X20 vss bl vss vdd rbl q20 qb20 vdd vss bf_cfgbit
X21 vss bl vss vdd rbl q21 qb21 vdd vss bf_cfgbit
X22 vss bl vss vdd rbl q22 qb22 vdd vss bf_cfgbit
X23 vss bl vss vdd rbl q23 qb23 vdd vss bf_cfgbit
.ends others

* --- stimulus -----------------------------------------------------------------------

* The bit starts transparent at the opposite value. Each write sets BL first
* and then opens WL for t_pulse, as the configuration chain does.
.param t_edge  = 50p
.param t_pulse = 2n
.param t_data  = 3n
.param t_close = 0.5n
.param d1      = 1n
.param on1     = {d1 + t_data}
.param off1    = {on1 + t_pulse}
.param d0      = {off1 + 1n}
.param on0     = {d0 + t_data}
.param off0    = {on0 + t_pulse}
.param t_stop  = {off0 + 1n}

VDD  vdd 0 {vdd}
VSS  vss 0 0
VWL  wl  0 PWL(0 {vdd} {t_close} {vdd} {t_close + t_edge} 0
+              {on1} 0 {on1 + t_edge} {vdd} {off1} {vdd} {off1 + t_edge} 0
+              {on0} 0 {on0 + t_edge} {vdd} {off0} {vdd} {off0 + t_edge} 0)
VD   d   0 PWL(0 0 {d1} 0 {d1 + t_edge} {vdd} {d0} {vdd} {d0 + t_edge} 0)

XDRV d bld vdd vss bf_buf_1
CW1  bld 0 {c_wire / 2}
RW   bld bl {r_wire}
CW2  bl  0 {c_wire / 2}
XCOL bl rbl vdd vss others

XDUT wl bl vss vdd rbl q qb vdd vss bf_cfgbit
CQ   q   0 5f
CQB  qb  0 5f

.csparam on1    = {on1}
.csparam off1   = {off1}
.csparam on0    = {on0}
.csparam off0   = {off0}
.csparam t_edge = {t_edge}
.csparam t_stop = {t_stop}

.tran 2p {t_stop}

* --- write times ------------------------------------------------------------------

.control
set num_threads=1
run

let vdd_now = v(vdd)[0]
let half = 0.5 * vdd_now
let wl_one = on1 + t_edge / 2
let wl_zero = on0 + t_edge / 2
let end_one = off1 + 0.9n
let end_zero = t_stop - 0.1n

* A write that never moves S leaves its preset crossing time at 0.
let t_s_one = 0
let t_s_zero = 0
meas tran t_s_one  when v(xdut.S)=$&half rise=1 from=$&on1 to=$&off1
meas tran t_s_zero when v(xdut.S)=$&half fall=1 from=$&on0 to=$&off0

* the bit must keep what was written once WL closes
meas tran s_one  find v(xdut.S) at=$&end_one
meas tran s_zero find v(xdut.S) at=$&end_zero
meas tran bl_one find v(bl) at=$&on1

let write_one_ns = 1000
let write_zero_ns = 1000
if t_s_one gt wl_one
  if s_one gt 0.9 * vdd_now
    let write_one_ns = (t_s_one - wl_one) * 1e9
  end
end
if t_s_zero gt wl_zero
  if s_zero lt 0.1 * vdd_now
    let write_zero_ns = (t_s_zero - wl_zero) * 1e9
  end
end
let write_ns = write_one_ns
if write_zero_ns gt write_ns
  let write_ns = write_zero_ns
end
echo "bl_settled_v = $&bl_one"
echo "write_one_ns = $&write_one_ns"
echo "write_zero_ns = $&write_zero_ns"
echo "write_ns = $&write_ns"
.endc

.end
