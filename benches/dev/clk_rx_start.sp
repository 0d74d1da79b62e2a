clk_rx start-up from zero volts
* ----------------------------------------------------------------------------
* clk_rx_start.sp    Clock receiver start-up from zero volts
* ----------------------------------------------------------------------------

.param freq  = 4g
.param per   = '1/freq'
.param vcm   = 0.52
.param swing = 0.15
.param code  = 32
.param tramp = 100p

* ----------------------------------------------------------------------------
* Delay line input stand-in
* ----------------------------------------------------------------------------

.subckt dl_input a y vdd vss
NP1 y a vdd vdd pmos_lvt L=20n nfin=7  asej='7 * 459e-18' adej='7 * 459e-18' psej='7 * 27n' pdej='7 * 27n'
NM1 y a vss vss nmos_lvt L=20n nfin=6  asej='6 * 459e-18' adej='6 * 459e-18' psej='6 * 27n' pdej='6 * 27n'
.ends

* ----------------------------------------------------------------------------
* Supplies, pad and duty code
* ----------------------------------------------------------------------------

vsup    vdd     0    pwl(0 0 {tramp} {vdd})
vrx     vdd_rx  0    pwl(0 0 {tramp} {vdd})

* channel stand-in behind the termination, its mean level ramped with the supply
vsrc    src     ofs  sin(0 {swing} {freq} 0 0 0)
vofs    ofs     0    pwl(0 0 {tramp} '2*vcm-vdd')
rsrc    src     pad  '50*rspread'
cpad    pad     0    '150f*cspread'
rterm   pad     vdd  '50*rspread'

* code bits from the logic, behind 1 kohm
.param b0 = 'code - 2*floor(code/2)'
.param b1 = 'floor(code/2) - 2*floor(code/4)'
.param b2 = 'floor(code/4) - 2*floor(code/8)'
.param b3 = 'floor(code/8) - 2*floor(code/16)'
.param b4 = 'floor(code/16) - 2*floor(code/32)'
.param b5 = 'floor(code/32) - 2*floor(code/64)'
vd0     d0s     0    pwl(0 0 {tramp} '{vdd}*{b0}')
vd1     d1s     0    pwl(0 0 {tramp} '{vdd}*{b1}')
vd2     d2s     0    pwl(0 0 {tramp} '{vdd}*{b2}')
vd3     d3s     0    pwl(0 0 {tramp} '{vdd}*{b3}')
vd4     d4s     0    pwl(0 0 {tramp} '{vdd}*{b4}')
vd5     d5s     0    pwl(0 0 {tramp} '{vdd}*{b5}')
rd0     d0s     duty0  1k
rd1     d1s     duty1  1k
rd2     d2s     duty2  1k
rd3     d3s     duty3  1k
rd4     d4s     duty4  1k
rd5     d5s     duty5  1k
* rst_n held low throughout, the cell does not use it
vrst    rsts    0    0
rrst    rsts    rst_n  1k

* ----------------------------------------------------------------------------
* Receiver and its load
* ----------------------------------------------------------------------------

xrx     pad  ck  duty0 duty1 duty2 duty3 duty4 duty5 rst_n  vdd_rx  0  clk_rx
cwire   ck   0   'wire_clk*cspread'
xload   ck   t0   vdd 0  dl_input
xnext   t0   t0b  vdd 0  dl_input

.options rshunt=1e12
.tran 1p 23n 0 1p

.control
tran 1p 23n 0 1p
let half = v(vdd)[length(v(vdd))-1] / 2

* duty error over four periods, in windows from 0.5 ns
let count = 40
let errors = vector(count)
let k = 0
while k < count
  let start = (k + 1) * 0.5e-9
  meas tran p_raw trig v(ck) val=$&half td=$&start rise=1 targ v(ck) val=$&half td=$&start rise=5
  meas tran h_raw trig v(ck) val=$&half td=$&start rise=1 targ v(ck) val=$&half td=$&start fall=1
  let period = p_raw / 4
  let errors[k] = (h_raw + period * (h_raw lt 0) - period / 2) * 1e12
  let k = k + 1
end

* toggling: every later window within a quarter period, settled: within 1 ps of the last
let final = errors[count - 1]
let quarter = period / 4 * 1e12
let toggle = 0
let settle = 0
let k = 0
while k < count
  if abs(errors[k]) gt quarter
    let toggle = (k + 3) * 0.5
  end
  if abs(errors[k] - final) gt 1
    let settle = (k + 3) * 0.5
  end
  let k = k + 1
end
let at10 = errors[18]
echo "toggle_ns = $&toggle"
echo "settle_ns = $&settle"
echo "duty_err_10ns_ps = $&at10"
echo "duty_err_20ns_ps = $&final"
.endc
