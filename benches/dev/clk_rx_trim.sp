clk_rx duty trim sweep
* ----------------------------------------------------------------------------
* clk_rx_trim.sp    Clock receiver duty trim codes
* ----------------------------------------------------------------------------

.param freq   = 4g
.param per    = '1/freq'
.param vcm    = 0.52
.param swing  = 0.15
.param settle = 2n
.param hold   = 750p

.csparam period_time = {per}
.csparam settle_time = {settle}
.csparam hold_time   = {hold}
.csparam supply      = {vdd}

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

vsup    vdd     0    {vdd}
vrx     vdd_rx  0    {vdd}

* channel stand-in behind the termination
vsrc    src     ofs  sin(0 {swing} {freq} 0 0 0)
vofs    ofs     0    '2*vcm-vdd'
rsrc    src     pad  '50*rspread'
cpad    pad     0    '150f*cspread'
rterm   pad     vdd  '50*rspread'

* code bits from the logic, behind 1 kohm, set by the control block
vd0     d0s     0    0
vd1     d1s     0    0
vd2     d2s     0    0
vd3     d3s     0    0
vd4     d4s     0    0
vd5     d5s     0    0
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
.tran 1p {settle + 63*hold} 0 1p

* Code 0 runs from the start, and each later code is set at the end of the
* hold before. The code acts on the second stage, so each hold is read in its
* last whole period, after more than a period at its code.
.control
let codes = 64
let settle_at = settle_time
let hold_for = hold_time
let supply_at = supply
let period_at = period_time
let errors = vector(codes)
let k = 1
let moment = settle_at
stop when time > $&moment
run
set run = $curplot
while k < codes
  delete all
  let bit_n = 0
  while bit_n < 6
    let level = supply_at * (floor(k / 2^bit_n) - 2 * floor(k / 2^(bit_n + 1)))
    alter vd$&bit_n dc = $&level
    let bit_n = bit_n + 1
  end
  let moment = settle_at + k * hold_for
  if k < codes - 1
    stop when time > $&moment
    resume
  else
    resume
  end
  let k = k + 1
end
delete all
setplot $run

* high time of the last whole period of every hold, less half a period
let half = supply_at / 2
let k = 0
while k < codes
  let finish = settle_at + k * hold_for
  let start = finish - 1.2 * period_at
  meas tran h_raw trig v(ck) val=$&half td=$&start rise=1 targ v(ck) val=$&half td=$&start fall=1
  let errors[k] = (h_raw + period_at * (h_raw lt 0) - period_at / 2) * 1e12
  let value = errors[k]
  echo "duty_err_ps_code$&k = $&value"
  let k = k + 1
end

* smallest and largest step; any step of the wrong sign makes the trim non-monotonic
let step_min = 1e3
let step_max = -1e3
let k = 1
while k < codes
  let step = errors[k] - errors[k - 1]
  if step lt step_min
    let step_min = step
  end
  if step gt step_max
    let step_max = step
  end
  let k = k + 1
end
let low = errors[0]
let high = errors[codes - 1]
let monotonic = (step_min gt 0) * (step_max gt 0)
echo "step_min_ps = $&step_min"
echo "step_max_ps = $&step_max"
echo "range_low_ps = $&low"
echo "range_high_ps = $&high"
echo "monotonic = $&monotonic"
.endc
