dl_trim delay line trim characterisation
* ----------------------------------------------------------------------------
* dl_trim.sp    delay line against all 64 trim codes, one transient
* ----------------------------------------------------------------------------

.include $ROOT/spice/delay_line.sp

.param half_mode = 0
.param period    = 250p
.param settle    = 100p

* ----------------------------------------------------------------------------
* Clock driver
* ----------------------------------------------------------------------------

* clk_rx's output buffer (4 fins, then NP4/NM4) behind 100 ohm and 15 ps edges
vsupply   vdd        0  {vdd}
vground   vss        0  0
vclock    clock_src  0  pulse(0 {vdd} 20p 15p 15p {period/2-15p} {period})
rclock    clock_src  clock_in   '100*rspread'
Nclock1n  ckb        clock_in   vss  vss  nmos_lvt  L=20n  nfin=4  asej='4 * 459e-18' adej='4 * 459e-18' psej='4 * 27n' pdej='4 * 27n'
Nclock1p  ckb        clock_in   vdd  vdd  pmos_lvt  L=20n  nfin=4  asej='4 * 459e-18' adej='4 * 459e-18' psej='4 * 27n' pdej='4 * 27n'
Nclock2n  ck         ckb        vss  vss  nmos_lvt  L=20n  nfin=16  asej='16 * 459e-18' adej='16 * 459e-18' psej='16 * 27n' pdej='16 * 27n'
Nclock2p  ck         ckb        vdd  vdd  pmos_lvt  L=20n  nfin=16  asej='16 * 459e-18' adej='16 * 459e-18' psej='16 * 27n' pdej='16 * 27n'
cwire_ckb ckb        vss        'wire*cspread'
cwire_ck  ck         vss        'wire_clk*cspread'

* ----------------------------------------------------------------------------
* Trim and mode inputs
* ----------------------------------------------------------------------------

* The control block steps the code sources between windows of the one
* transient, so each code starts from the state the one before left.
vhalf   half_src   0  {vdd*half_mode}
vtrim0  trim0_src  0  0
vtrim1  trim1_src  0  0
vtrim2  trim2_src  0  0
vtrim3  trim3_src  0  0
vtrim4  trim4_src  0  0
vtrim5  trim5_src  0  0
rhalf   half_src   half   '1k*rspread'
rtrim0  trim0_src  trim0  '1k*rspread'
rtrim1  trim1_src  trim1  '1k*rspread'
rtrim2  trim2_src  trim2  '1k*rspread'
rtrim3  trim3_src  trim3  '1k*rspread'
rtrim4  trim4_src  trim4  '1k*rspread'
rtrim5  trim5_src  trim5  '1k*rspread'

.csparam clock_period = {period}
.csparam code_settle  = {settle}

* ----------------------------------------------------------------------------
* Delay line and the lane's tap loads
* ----------------------------------------------------------------------------

xline  ck t0 t1 t2 t3 t4 t5 t6 t7 t8 mid8 half trim0 trim1 trim2 trim3 trim4 trim5 vdd vss  delay_line

* data, early and late tap_mux inputs, each at a position of 0 to 7
xind  t0 t1 t2 t3 t4 t5 t6 t7  vss vdd  dleaf0 dleaf1 dleaf2 dleaf3 dleaf4 dleaf5 dleaf6 dleaf7  vdd vss  tap_in
xine  t0 t1 t2 t3 t4 t5 t6 t7  vss vdd  eleaf0 eleaf1 eleaf2 eleaf3 eleaf4 eleaf5 eleaf6 eleaf7  vdd vss  tap_in
xinl  t0 t1 t2 t3 t4 t5 t6 t7  vss vdd  lleaf0 lleaf1 lleaf2 lleaf3 lleaf4 lleaf5 lleaf6 lleaf7  vdd vss  tap_in

* duty_det's input inverter and the gate behind it
Nduty_p   duty1  t4     vdd  vdd  pmos_lvt  L=20n  nfin=1  asej='1 * 459e-18' adej='1 * 459e-18' psej='1 * 27n' pdej='1 * 27n'
Nduty_n   duty1  t4     vss  vss  nmos_lvt  L=20n  nfin=1  asej='1 * 459e-18' adej='1 * 459e-18' psej='1 * 27n' pdej='1 * 27n'
Nduty2_p  duty2  duty1  vdd  vdd  pmos_lvt  L=20n  nfin=3  asej='3 * 459e-18' adej='3 * 459e-18' psej='3 * 27n' pdej='3 * 27n'
Nduty2_n  duty2  duty1  vss  vss  nmos_lvt  L=20n  nfin=3  asej='3 * 459e-18' adej='3 * 459e-18' psej='3 * 27n' pdej='3 * 27n'
cwire_d1  duty1  vss  'wire*cspread'
cwire_d2  duty2  vss  'wire*cspread'

xpd  t0 mid8 up_rise up_fall vdd vss  dl_pd

* ----------------------------------------------------------------------------
* Sweep
* ----------------------------------------------------------------------------

.options rshunt=1e12
.tran 1p 1n 0 1p

.control
option method=trap
optran 0 0 0 2p 0.5n 0

* Every code holds for two periods. Its code is set settle before a rise of
* t0, and the two races from that rise end before the next code is set.
let period = clock_period
let settle = code_settle
let window = 2 * period
let count  = 64
let lead   = 2 * window
let first  = lead - settle
stop when time > $&first
let stop_time = lead + count * window
tran 1p $&stop_time 0 1p

* the code changes follow t0's own phase
let half_vdd = v(vdd)[0] / 2
let look = first - period
meas tran t0_phase when v(t0)=$&half_vdd rise=1 td=$&look
let change = vector(count)
let index = 0
while index < count
  let change[index] = t0_phase + index * window - settle
  let index = index + 1
end

let code = 1
let next_stop = change[1]
delete all
stop when time > $&next_stop
resume
while code < count
  let vsup = v(vdd)[0]
  let bit0 = vsup * (floor(code/1)  - 2*floor(code/2))
  let bit1 = vsup * (floor(code/2)  - 2*floor(code/4))
  let bit2 = vsup * (floor(code/4)  - 2*floor(code/8))
  let bit3 = vsup * (floor(code/8)  - 2*floor(code/16))
  let bit4 = vsup * (floor(code/16) - 2*floor(code/32))
  let bit5 = vsup * (floor(code/32) - 2*floor(code/64))
  alter vtrim0 dc = $&bit0
  alter vtrim1 dc = $&bit1
  alter vtrim2 dc = $&bit2
  alter vtrim3 dc = $&bit3
  alter vtrim4 dc = $&bit4
  alter vtrim5 dc = $&bit5
  delete all
  let code = code + 1
  if code < count
    let next_stop = change[code]
    stop when time > $&next_stop
  end
  resume
end

* both races and the span from the first rise of t0 after each change
let half_vdd = v(vdd)[0] / 2
let target   = period / 2 * 1e12
let rise     = vector(count)
let fall     = vector(count)
let span     = vector(count)
let code = 0
while code < count
  let start = change[code]
  meas tran t0_rise   when v(t0)=$&half_vdd   rise=1 td=$&start
  meas tran t0_fall   when v(t0)=$&half_vdd   fall=1 td=$&t0_rise
  meas tran mid_fall  when v(mid8)=$&half_vdd fall=1 td=$&t0_rise
  meas tran mid_rise  when v(mid8)=$&half_vdd rise=1 td=$&t0_fall
  meas tran t7_rise   when v(t7)=$&half_vdd   rise=1 td=$&t0_rise
  meas tran t7_fall   when v(t7)=$&half_vdd   fall=1 td=$&t0_fall
  let rise[code] = (mid_fall - t0_rise) * 1e12
  let fall[code] = (mid_rise - t0_fall) * 1e12
  let span[code] = ((t7_rise - t0_rise) + (t7_fall - t0_fall)) / 2 * 1e12
  let row_rise = rise[code]
  let row_fall = fall[code]
  let row_span = span[code]
  echo "code $&code: rise $&row_rise fall $&row_fall span $&row_span"
  let code = code + 1
end
let mean = (rise + fall) / 2

* largest and smallest step of each race
let step_max_rise = -1e6
let step_max_fall = -1e6
let step_min_rise = 1e6
let step_min_fall = 1e6
let code = 1
while code < count
  let step_rise = rise[code] - rise[code - 1]
  let step_fall = fall[code] - fall[code - 1]
  if step_rise > step_max_rise
    let step_max_rise = step_rise
  end
  if step_fall > step_max_fall
    let step_max_fall = step_fall
  end
  if step_rise < step_min_rise
    let step_min_rise = step_rise
  end
  if step_fall < step_min_fall
    let step_min_fall = step_fall
  end
  let code = code + 1
end
let monotonic = 0
if step_min_rise > 0
  if step_min_fall > 0
    let monotonic = 1
  end
end

* T/2 code of the mean race, interpolated between the codes that bracket it
* and extrapolated from the end step when no code reaches T/2
let last = count - 1
let below = 0
let code = 1
while code < count
  if mean[code] <= target
    let below = code
  end
  let code = code + 1
end
if below = last
  let below = last - 1
end
let above = below + 1
let lsb = mean[above] - mean[below]
let fraction = below + (target - mean[below]) / lsb
let weight = fraction - below
let span_trim = span[below] + weight * (span[above] - span[below])
let race_trim = (rise[below] - fall[below]) + weight * ((rise[above] - fall[above]) - (rise[below] - fall[below]))
let margin_low = fraction
let margin_high = last - fraction
let delay_low = mean[0]
let delay_high = mean[last]

echo "trim_code = $&fraction"
echo "trim_margin_low = $&margin_low"
echo "trim_margin_high = $&margin_high"
echo "trim_step_max_rise_ps = $&step_max_rise"
echo "trim_step_max_fall_ps = $&step_max_fall"
echo "trim_step_min_rise_ps = $&step_min_rise"
echo "trim_step_min_fall_ps = $&step_min_fall"
echo "trim_monotonic = $&monotonic"
echo "trim_lsb_ps = $&lsb"
echo "trim_span_ps = $&span_trim"
echo "trim_race_difference_ps = $&race_trim"
echo "trim_delay_code0_ps = $&delay_low"
echo "trim_delay_code63_ps = $&delay_high"
.endc
