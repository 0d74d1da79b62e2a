clk_rx duty trim sweep
* ----------------------------------------------------------------------------
* clk_rx_trim.sp    Clock receiver duty trim codes
* ----------------------------------------------------------------------------

.param freq  = 4g
.param per   = '1/freq'
.param vcm   = 0.52
.param swing = 0.15
.param code  = 8

* ----------------------------------------------------------------------------
* Delay line input stand-in
* ----------------------------------------------------------------------------

.subckt dl_input a y vdd vss
NP1 y a vdd vdd pmos_lvt L=20n nfin=7
NM1 y a vss vss nmos_lvt L=20n nfin=6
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

* code bits from the logic, behind 1 kohm
.param b0 = 'code - 2*floor(code/2)'
.param b1 = 'floor(code/2) - 2*floor(code/4)'
.param b2 = 'floor(code/4) - 2*floor(code/8)'
.param b3 = 'floor(code/8) - 2*floor(code/16)'
vd0     d0s     0    'vdd*b0'
vd1     d1s     0    'vdd*b1'
vd2     d2s     0    'vdd*b2'
vd3     d3s     0    'vdd*b3'
rd0     d0s     duty0  1k
rd1     d1s     duty1  1k
rd2     d2s     duty2  1k
rd3     d3s     duty3  1k
* rst_n held low throughout, the cell does not use it
vrst    rsts    0    0
rrst    rsts    rst_n  1k

* ----------------------------------------------------------------------------
* Receiver and its load
* ----------------------------------------------------------------------------

xrx     pad  ck  duty0 duty1 duty2 duty3 rst_n  vdd_rx  0  clk_rx
cwire   ck   0   'wire_clk*cspread'
xload   ck   t0   vdd 0  dl_input
xnext   t0   t0b  vdd 0  dl_input

.options rshunt=1e12
.tran 1p 6n 0 1p

.control
let codes = 16
let errors = vector(codes)
let k = 0
while k < codes
  alterparam code = $&k
  reset
  tran 1p 6n 0 1p
  let half = v(vdd)[0] / 2
  meas tran p_raw trig v(ck) val=$&half td=3n rise=1 targ v(ck) val=$&half td=3n rise=5
  meas tran h_raw trig v(ck) val=$&half td=3n rise=1 targ v(ck) val=$&half td=3n fall=1
  let period = p_raw / 4
  let errors[k] = (h_raw + period * (h_raw lt 0) - period / 2) * 1e12
  let value = errors[k]
  echo "duty_err_ps_code$&k = $&value"
  let k = k + 1
end

* smallest and largest step, worst code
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
echo "step_min_ps = $&step_min"
echo "step_max_ps = $&step_max"
echo "range_low_ps = $&low"
echo "range_high_ps = $&high"
.endc
