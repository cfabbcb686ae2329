* ----------------------------------------------------------------------------
* cfgread.sp  configuration bit read against a full column
* ----------------------------------------------------------------------------
.title bf_cfgbit read disturb at the largest read-line load

* --- column ---------------------------------------------------------------------

* The largest column of the 4 by 4 array holds 24 bits on 400 um of Metal2
* (0.169 fF a micron, the kit's OpenROAD layer value). All of its charge sits
* at the bit under test, which is the worst case for a disturb.
.param vdd     = 1.2
.param wire_um = 400
.param c_wire  = {wire_um * 0.169f}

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

* Each value is written, RBL is precharged to the other value and let go,
* and RWL then opens for t_pulse.
.param t_edge  = 50p
.param t_pulse = 2n
.param w1_on   = 0.5n
.param w1_off  = 1.5n
.param let1    = 2.5n
.param rd1     = 3n
.param rd1_off = {rd1 + t_pulse}
.param pre0    = {rd1_off + 0.3n}
.param w0_on   = {rd1_off + 1n}
.param w0_off  = {w0_on + 1n}
.param let0    = {w0_off + 1n}
.param rd0     = {let0 + 0.5n}
.param rd0_off = {rd0 + t_pulse}
.param t_stop  = {rd0_off + 1n}

VDD  vdd 0 {vdd}
VSS  vss 0 0
VWL  wl  0 PWL(0 0 {w1_on} 0 {w1_on + t_edge} {vdd} {w1_off} {vdd} {w1_off + t_edge} 0
+              {w0_on} 0 {w0_on + t_edge} {vdd} {w0_off} {vdd} {w0_off + t_edge} 0)
VBL  bl  0 PWL(0 {vdd} {rd1_off} {vdd} {rd1_off + t_edge} 0)
VRWL rwl 0 PWL(0 0 {rd1} 0 {rd1 + t_edge} {vdd} {rd1_off} {vdd} {rd1_off + t_edge} 0
+              {rd0} 0 {rd0 + t_edge} {vdd} {rd0_off} {vdd} {rd0_off + t_edge} 0)
VRWLB rwlb 0 PWL(0 {vdd} {rd1} {vdd} {rd1 + t_edge} 0 {rd1_off} 0 {rd1_off + t_edge} {vdd}
+              {rd0} {vdd} {rd0 + t_edge} 0 {rd0_off} 0 {rd0_off + t_edge} {vdd})

* precharge: 0 before the first read, 1 before the second once RWL has closed,
* let go before each read
VPRE pre 0 PWL(0 0 {pre0} 0 {pre0 + t_edge} {vdd})
VHELD held 0 PWL(0 {vdd} {let1} {vdd} {let1 + t_edge} 0 {pre0} 0 {pre0 + t_edge} {vdd}
+                {let0} {vdd} {let0 + t_edge} 0)
SPRE pre rbl held 0 precharge
.model precharge sw vt=0.3 vh=0.05 ron=100 roff=1e15

CW   rbl 0 {c_wire}
XCOL bl rbl vdd vss others

XDUT wl bl rwl rwlb rbl q qb vdd vss bf_cfgbit
CQB  qb  0 5f

.csparam rd1     = {rd1}
.csparam rd1_off = {rd1_off}
.csparam rd0     = {rd0}
.csparam rd0_off = {rd0_off}
.csparam t_edge  = {t_edge}
.csparam t_stop  = {t_stop}

.tran 2p {t_stop}

* --- disturb and read times -----------------------------------------------------------

.control
set num_threads=1
run

let vdd_now = v(vdd)[0]
let half = 0.5 * vdd_now
let rwl_one = rd1 + t_edge / 2
let rwl_zero = rd0 + t_edge / 2
let end_one = rd1_off + 0.9n
let end_zero = t_stop - 0.1n

* A read that never moves RBL leaves its preset crossing time at 0.
let t_rbl_one = 0
let t_rbl_zero = 0
meas tran t_rbl_one  when v(rbl)=$&half rise=1 from=$&rd1 to=$&rd1_off
meas tran t_rbl_zero when v(rbl)=$&half fall=1 from=$&rd0 to=$&rd0_off

* the stored node over each read and the ns after it
meas tran start_one find v(xdut.S) at=$&rd1
meas tran low_one   min  v(xdut.S) from=$&rd1 to=$&end_one
meas tran high_one  max  v(xdut.S) from=$&rd1 to=$&end_one
meas tran start_zero find v(xdut.S) at=$&rd0
meas tran low_zero  min  v(xdut.S) from=$&rd0 to=$&end_zero
meas tran high_zero max  v(xdut.S) from=$&rd0 to=$&end_zero
meas tran rbl_before_one  find v(rbl) at=$&rd1
meas tran rbl_before_zero find v(rbl) at=$&rd0

let disturb_one_mv = 1000 * vdd_now
let disturb_zero_mv = 1000 * vdd_now
if start_one gt 0.9 * vdd_now
  let disturb_one_mv = 1000 * (start_one - low_one)
  if high_one - start_one gt start_one - low_one
    let disturb_one_mv = 1000 * (high_one - start_one)
  end
end
if start_zero lt 0.1 * vdd_now
  let disturb_zero_mv = 1000 * (high_zero - start_zero)
  if start_zero - low_zero gt high_zero - start_zero
    let disturb_zero_mv = 1000 * (start_zero - low_zero)
  end
end
let disturb_mv = disturb_one_mv
if disturb_zero_mv gt disturb_mv
  let disturb_mv = disturb_zero_mv
end

* RBL must start at the other value and cross towards the stored one
let read_one_ns = 1000
let read_zero_ns = 1000
if t_rbl_one gt rwl_one
  if rbl_before_one lt 0.1 * vdd_now
    let read_one_ns = (t_rbl_one - rwl_one) * 1e9
  end
end
if t_rbl_zero gt rwl_zero
  if rbl_before_zero gt 0.9 * vdd_now
    let read_zero_ns = (t_rbl_zero - rwl_zero) * 1e9
  end
end
let read_ns = read_one_ns
if read_zero_ns gt read_ns
  let read_ns = read_zero_ns
end
echo "disturb_one_mv = $&disturb_one_mv"
echo "disturb_zero_mv = $&disturb_zero_mv"
echo "disturb_mv = $&disturb_mv"
echo "read_one_ns = $&read_one_ns"
echo "read_zero_ns = $&read_zero_ns"
echo "read_ns = $&read_ns"
.endc

.end
