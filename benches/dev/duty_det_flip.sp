duty_det decision flip point
* ----------------------------------------------------------------------------
* duty_det_flip.sp    Duty detector flip point and undecided band
* ----------------------------------------------------------------------------

.param freq  = 4g
.param per   = '1/freq'
.param tedge = 15p
.param skew  = 0
.param phase = 0
.param tdump = '4*per'
.param tclk  = 'tdump + 16*per'
* chop low: the bisection below reads dup as chop low gives it
.param chop  = 0

* ----------------------------------------------------------------------------
* Tap t4 from a kit inverter chain
* ----------------------------------------------------------------------------

vsup    vdd     0    {vdd}
vt4     t4_src  0    pwl(0 0  'tedge' {vdd}  'per/2+skew' {vdd}  'per/2+skew+tedge' 0  {per} 0) r=0 td={phase}
rt4     t4_src  t4_in  100
Xc1     0 vdd  t4_in  t4_b  INVx2_ASAP7_75t_L
Xc2     0 vdd  t4_b   t4    INVx2_ASAP7_75t_L
cw_t4   t4      0    'wire_clk*cspread'

* ----------------------------------------------------------------------------
* Word clock controls behind 1 kohm
* ----------------------------------------------------------------------------

* dump is high for four periods first, and the window closes as it rises again
vdump   dump_src 0   pwl(0 {vdd}  {tdump} {vdd}  'tdump+tedge' 0  {tclk} 0  'tclk+tedge' {vdd})
vchop   chop_src 0   {chop*vdd}
rdump   dump_src dump  1k
rchop   chop_src chop  1k

* clock period, read back by the control block
vper    per_ref  0   {per}
rper    per_ref  0   1k

* ----------------------------------------------------------------------------
* Detector and its load
* ----------------------------------------------------------------------------

xdet    t4  dump  chop  dup  vdd  0  duty_det
Xq      0 vdd  dup  dupq  INVx1_ASAP7_75t_L

.options rshunt=1e12
.tran 1p 5n 0 1p

.control
* clock period from its reference source, kept in the constant plot
op
let period_op = v(per_ref)
setplot const
let period = op1.period_op
* dup is read two periods after dump rises. The detector decides on the
* first rise of its input after that, so within a period and a half.
let t_stop = 22 * period + 20e-12
let t_read = 22 * period
let t_measure = 8 * period

* bisection on the source skew at four phases of t4 against the window
let phases = 4
let steps = 5
let total = 0
let low = 1e3
let high = -1e3
let j = 0
while j < phases
  let shift = j * period / phases
  alterparam phase = $&shift
  let lo = -4e-12
  let hi = 4e-12
  let k = 0
  while k < steps
    let mid = (lo + hi) / 2
    alterparam skew = $&mid
    reset
    tran 1p $&t_stop 0 1p
    let half = v(vdd)[0] / 2
    meas tran dupv find v(dup) at=$&t_read
    if dupv gt half
      let lo = mid
    else
      let hi = mid
    end
    let k = k + 1
  end
  if lo lt -3.99e-12
    echo "error: flip below the search range"
  end
  if hi gt 3.99e-12
    echo "error: flip above the search range"
  end

  * duty error of t4 itself at the last skew, over eight periods
  meas tran p_raw trig v(t4) val=$&half td=$&t_measure rise=1 targ v(t4) val=$&half td=$&t_measure rise=9
  meas tran h_raw trig v(t4) val=$&half td=$&t_measure rise=1 targ v(t4) val=$&half td=$&t_measure fall=1
  let cycle = p_raw / 8
  let error = (h_raw + cycle * (h_raw lt 0) - cycle / 2) * 1e12
  let step = (hi - lo) * 1e12
  if dupv gt half
    let flip = error + step / 2
  else
    let flip = error - step / 2
  end
  echo "flip_ps_phase$&j = $&flip"
  let total = total + flip
  if flip lt low
    let low = flip
  end
  if flip gt high
    let high = flip
  end
  let j = j + 1
end
let offset = total / phases
let band = high - low + step
echo "offset_ps = $&offset"
echo "band_ps = $&band"
.endc
