dl_race delay line edge races at a few codes
* ----------------------------------------------------------------------------
* dl_race.sp    both edge races at a few trim codes
* ----------------------------------------------------------------------------

.include $ROOT/spice/delay_line.sp

.param half_mode  = 0
.param period     = 250p
.param settle     = 100p
.param code_first = 24
.param code_step  = 4
.param code_count = 5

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
vtrim0  trim0_src  0  {vdd*(floor(code_first/1)  - 2*floor(code_first/2))}
vtrim1  trim1_src  0  {vdd*(floor(code_first/2)  - 2*floor(code_first/4))}
vtrim2  trim2_src  0  {vdd*(floor(code_first/4)  - 2*floor(code_first/8))}
vtrim3  trim3_src  0  {vdd*(floor(code_first/8)  - 2*floor(code_first/16))}
vtrim4  trim4_src  0  {vdd*(floor(code_first/16) - 2*floor(code_first/32))}
vtrim5  trim5_src  0  {vdd*(floor(code_first/32) - 2*floor(code_first/64))}
rhalf   half_src   half   '1k*rspread'
rtrim0  trim0_src  trim0  '1k*rspread'
rtrim1  trim1_src  trim1  '1k*rspread'
rtrim2  trim2_src  trim2  '1k*rspread'
rtrim3  trim3_src  trim3  '1k*rspread'
rtrim4  trim4_src  trim4  '1k*rspread'
rtrim5  trim5_src  trim5  '1k*rspread'

.csparam clock_period = {period}
.csparam code_settle  = {settle}
.csparam first_code   = {code_first}
.csparam step_code    = {code_step}
.csparam codes        = {code_count}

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

* The first code holds from the operating point, every later one for two
* periods. Each is set settle before a rise of t0, and both races from that
* rise end before the next code is set.
let period = clock_period
let settle = code_settle
let window = 2 * period
let count  = codes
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
let held = vector(count)
let index = 0
while index < count
  let change[index] = t0_phase + index * window - settle
  let held[index] = first_code + index * step_code
  let index = index + 1
end

let index = 1
if count > 1
  let next_stop = change[1]
  delete all
  stop when time > $&next_stop
end
resume
while index < count
  let code = held[index]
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
  let index = index + 1
  if index < count
    let next_stop = change[index]
    stop when time > $&next_stop
  end
  resume
end

* both races from the first rise of t0 after each change
let half_vdd = v(vdd)[0] / 2
let target   = period / 2 * 1e12
let rise     = vector(count)
let fall     = vector(count)
let index = 0
while index < count
  let start = change[index]
  meas tran t0_rise   when v(t0)=$&half_vdd   rise=1 td=$&start
  meas tran t0_fall   when v(t0)=$&half_vdd   fall=1 td=$&t0_rise
  meas tran mid_fall  when v(mid8)=$&half_vdd fall=1 td=$&t0_rise
  meas tran mid_rise  when v(mid8)=$&half_vdd rise=1 td=$&t0_fall
  meas tran t7_rise   when v(t7)=$&half_vdd   rise=1 td=$&t0_rise
  meas tran t7_fall   when v(t7)=$&half_vdd   fall=1 td=$&t0_fall
  let last_rise = (mid_fall - t7_rise) * 1e12
  let last_fall = (mid_rise - t7_fall) * 1e12
  let rise[index] = (mid_fall - t0_rise) * 1e12
  let fall[index] = (mid_rise - t0_fall) * 1e12
  let code = held[index]
  let row_rise = rise[index]
  let row_fall = fall[index]
  let row_race = rise[index] - fall[index]
  echo "code $&code: rise $&row_rise fall $&row_fall difference $&row_race t7 to mid8 $&last_rise $&last_fall"
  let index = index + 1
end
let mean = (rise + fall) / 2

* T/2 code of the mean race between the held codes that bracket it, or
* extrapolated from the nearer end pair with race_bracketed = 0
let last = count - 1
let below = 0
let bracketed = 0
if mean[0] <= target
  let bracketed = 1
end
let index = 1
while index < count
  if mean[index] <= target
    let below = index
  end
  let index = index + 1
end
if below = last
  let below = last - 1
  let bracketed = 0
end
let above = below + 1
let slope = (mean[above] - mean[below]) / step_code
let fraction = held[below] + (target - mean[below]) / slope
let weight = (fraction - held[below]) / step_code
let race_trim = (rise[below] - fall[below]) + weight * ((rise[above] - fall[above]) - (rise[below] - fall[below]))
let race_low = rise[0] - fall[0]
let race_high = rise[last] - fall[last]

echo "race_code = $&fraction"
echo "race_bracketed = $&bracketed"
echo "race_lsb_ps = $&slope"
echo "race_difference_ps = $&race_trim"
echo "race_difference_first_ps = $&race_low"
echo "race_difference_last_ps = $&race_high"
.endc
