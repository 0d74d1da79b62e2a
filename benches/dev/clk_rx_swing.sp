clk_rx smallest input swing
* ----------------------------------------------------------------------------
* clk_rx_swing.sp    Clock receiver against falling pad swing
* ----------------------------------------------------------------------------

.param freq  = 4g
.param per   = '1/freq'
.param vcm   = 0.52
.param swing = 0.2

* ----------------------------------------------------------------------------
* Bench inverter
* ----------------------------------------------------------------------------

* Same fins as the kit's INVx2 (3 fins, two fingers). The kit's cell netlist names its
* devices M, which the OSDI models refuse, so the bench keeps its own copy.
.subckt bench_inv a y vdd vss fins=6
NP1 y a vdd vdd pmos_lvt L=20n nfin={fins}  asej='fins * 459e-18' adej='fins * 459e-18' psej='fins * 27n' pdej='fins * 27n'
NM1 y a vss vss nmos_lvt L=20n nfin={fins}  asej='fins * 459e-18' adej='fins * 459e-18' psej='fins * 27n' pdej='fins * 27n'
.ends

* ----------------------------------------------------------------------------
* Supplies, pad, receiver and load
* ----------------------------------------------------------------------------

vsup    vdd     0    {vdd}
vsrc    src     0    sin('2*vcm-vdd' {swing} {freq} 0 0 0)
rsrc    src     pad  '50*rspread'
cpad    pad     0    '150f*cspread'
rterm   pad     vdd  '50*rspread'

* duty code 32 from the logic, behind 1 kohm
vcode1  code1  0    {vdd}
rd0     0      duty0  1k
rd1     0      duty1  1k
rd2     0      duty2  1k
rd3     0      duty3  1k
rd4     0      duty4  1k
rd5     code1  duty5  1k
rrst    code1  rst_n  1k

xrx     pad  ck  duty0 duty1 duty2 duty3 duty4 duty5 rst_n  vdd  0  clk_rx
cwire   ck   0   'wire_clk*cspread'
xload   ck   t0   vdd 0  bench_inv
xnext   t0   t0b  vdd 0  bench_inv

.options rshunt=1e12
.tran 1p 12n 0 1p

* ----------------------------------------------------------------------------
* Swing sweep, pad peak to peak in volts
* ----------------------------------------------------------------------------

.control
let swings = vector(6)
let swings[0] = 0.2
let swings[1] = 0.1
let swings[2] = 0.06
let swings[3] = 0.04
let swings[4] = 0.03
let swings[5] = 0.02
let half = 0.35
let k = 0
while k < 6
  let value = swings[k]
  alterparam swing = $&value
  reset
  tran 1p 12n 0 1p
  let half = v(vdd)[0] / 2
  meas tran period   trig v(ck) val=$&half td=10n rise=1 targ v(ck) val=$&half td=10n rise=2
  meas tran high_raw trig v(ck) val=$&half td=10n rise=1 targ v(ck) val=$&half td=10n fall=1
  meas tran ck_max   max v(ck) from=10n to=12n
  meas tran ck_min   min v(ck) from=10n to=12n
  let high_time = high_raw + period * (high_raw lt 0)
  let error_ps = (high_time - period / 2) * 1e12
  let mv = value * 1000
  echo "swing_mv_$&k = $&mv"
  echo "duty_err_ps_$&k = $&error_ps"
  echo "ck_max_$&k = $&ck_max"
  echo "ck_min_$&k = $&ck_min"
  let k = k + 1
end
.endc
