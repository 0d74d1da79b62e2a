dl_trim delay line trim characterisation
* ----------------------------------------------------------------------------
* dl_trim.sp    delay line delay against trim code, one transient
* ----------------------------------------------------------------------------

.include $ROOT/spice/delay_line.sp

.param half_mode  = 0
.param period     = 250p
.param first_code = 0
.param last_code  = 31
.param code_step  = 1

* ----------------------------------------------------------------------------
* Clock driver
* ----------------------------------------------------------------------------

* Two inverters sized as the kit's INVx2 and INVx4 stand in for clk_rx,
* behind 100 ohm and 15 ps edges.
vsupply   vdd        0  {vdd}
vclock    clock_src  0  pulse(0 {vdd} 20p 15p 15p {period/2-15p} {period})
rclock    clock_src  clock_in   '100*rspread'
Nclock1n  clock_mid  clock_in   0    0    nmos_lvt  L=20n  nfin=6
Nclock1p  clock_mid  clock_in   vdd  vdd  pmos_lvt  L=20n  nfin=6
Nclock2n  ck         clock_mid  0    0    nmos_lvt  L=20n  nfin=12
Nclock2p  ck         clock_mid  vdd  vdd  pmos_lvt  L=20n  nfin=12
cwire_ck  ck         0          'wire_clk*cspread'

* ----------------------------------------------------------------------------
* Trim and mode inputs
* ----------------------------------------------------------------------------

* The control block alters the code sources between windows of the one
* transient, so every code starts from the state the previous one left.
vhalf   half_src   0  {vdd*half_mode}
vtrim0  trim0_src  0  {vdd*(floor(first_code/1)  - 2*floor(first_code/2))}
vtrim1  trim1_src  0  {vdd*(floor(first_code/2)  - 2*floor(first_code/4))}
vtrim2  trim2_src  0  {vdd*(floor(first_code/4)  - 2*floor(first_code/8))}
vtrim3  trim3_src  0  {vdd*(floor(first_code/8)  - 2*floor(first_code/16))}
vtrim4  trim4_src  0  {vdd*(floor(first_code/16) - 2*floor(first_code/32))}
rhalf   half_src   half   '1k*rspread'
rtrim0  trim0_src  trim0  '1k*rspread'
rtrim1  trim1_src  trim1  '1k*rspread'
rtrim2  trim2_src  trim2  '1k*rspread'
rtrim3  trim3_src  trim3  '1k*rspread'
rtrim4  trim4_src  trim4  '1k*rspread'

.csparam sweep_first  = {first_code}
.csparam sweep_last   = {last_code}
.csparam sweep_step   = {code_step}
.csparam clock_period = {period}

* ----------------------------------------------------------------------------
* Delay line and its loads
* ----------------------------------------------------------------------------

xline  ck t0 t1 t2 t3 t4 t5 t6 t7 t8 mid8 half trim0 trim1 trim2 trim3 trim4 vdd 0  delay_line

* three tap_mux inputs
.subckt tap_inputs a vdd vss
Nmux0n  vss  a  vss  vss  nmos_lvt  L=20n  nfin=2
Nmux0p  vdd  a  vdd  vdd  pmos_lvt  L=20n  nfin=2
Nmux1n  vss  a  vss  vss  nmos_lvt  L=20n  nfin=2
Nmux1p  vdd  a  vdd  vdd  pmos_lvt  L=20n  nfin=2
Nmux2n  vss  a  vss  vss  nmos_lvt  L=20n  nfin=2
Nmux2p  vdd  a  vdd  vdd  pmos_lvt  L=20n  nfin=2
.ends tap_inputs

xload0  t0  vdd 0  tap_inputs
xload1  t1  vdd 0  tap_inputs
xload2  t2  vdd 0  tap_inputs
xload3  t3  vdd 0  tap_inputs
xload4  t4  vdd 0  tap_inputs
xload5  t5  vdd 0  tap_inputs
xload6  t6  vdd 0  tap_inputs
xload7  t7  vdd 0  tap_inputs

* duty_det input
Ndutyn  0    t4  0    0    nmos_lvt  L=20n  nfin=1
Ndutyp  vdd  t4  vdd  vdd  pmos_lvt  L=20n  nfin=1

xpd  t0 mid8 up_rise up_fall vdd 0  dl_pd

* ----------------------------------------------------------------------------
* Sweep
* ----------------------------------------------------------------------------

.options rshunt=1e12
.tran 1p 1n 0 1p

.control
option method=gear
let first  = floor(sweep_first + 0.5)
let last   = floor(sweep_last + 0.5)
let step   = floor(sweep_step + 0.5)
let period = clock_period
let window = 3 * period
let count  = floor((last - first) / step) + 1
if first + (count - 1) * step < last
  let count = count + 1
end
let codes = vector(count) * step + first
let codes[count - 1] = last
let stop_time = count * window
let vsup = 0.7

* one window a code, altered at each window's start
let index = 1
stop when time > $&window
tran 1p $&stop_time 0 1p
while index < count
  let vsup = v(vdd)[0]
  let code = codes[index]
  let bit0 = vsup * (floor(code/1)  - 2*floor(code/2))
  let bit1 = vsup * (floor(code/2)  - 2*floor(code/4))
  let bit2 = vsup * (floor(code/4)  - 2*floor(code/8))
  let bit3 = vsup * (floor(code/8)  - 2*floor(code/16))
  let bit4 = vsup * (floor(code/16) - 2*floor(code/32))
  alter vtrim0 dc = $&bit0
  alter vtrim1 dc = $&bit1
  alter vtrim2 dc = $&bit2
  alter vtrim3 dc = $&bit3
  alter vtrim4 dc = $&bit4
  delete all
  let index = index + 1
  if index < count
    let next_stop = index * window
    stop when time > $&next_stop
  end
  resume
end

* edges of the second period of each window
let half_vdd   = v(vdd)[0] / 2
let target     = period / 2 * 1e12
let delay_mean = vector(count)
let races      = vector(count)
let steps      = vector(count)
let spans      = vector(count)
let index = 0
while index < count
  let code  = codes[index]
  let start = index * window + period
  meas tran t0_rise   when v(t0)=$&half_vdd   rise=1 td=$&start
  meas tran t0_fall   when v(t0)=$&half_vdd   fall=1 td=$&t0_rise
  meas tran t0_next   when v(t0)=$&half_vdd   rise=1 td=$&t0_fall
  meas tran mid_fall  when v(mid8)=$&half_vdd fall=1 td=$&t0_rise
  meas tran mid_rise  when v(mid8)=$&half_vdd rise=1 td=$&t0_fall
  meas tran t1_rise   when v(t1)=$&half_vdd   rise=1 td=$&t0_rise
  meas tran t7_rise   when v(t7)=$&half_vdd   rise=1 td=$&t0_rise
  meas tran t7_fall   when v(t7)=$&half_vdd   fall=1 td=$&t0_fall
  let delay_rise = (mid_fall - t0_rise) * 1e12
  let delay_fall = (mid_rise - t0_fall) * 1e12
  let span       = ((t7_rise - t0_rise) + (t7_fall - t0_fall)) / 2 * 1e12
  let tap1       = (t1_rise - t0_rise) * 1e12
  let duty       = (t0_fall - t0_rise) / (t0_next - t0_rise)
  let delay_mean[index] = (delay_rise + delay_fall) / 2
  let races[index] = delay_rise - delay_fall
  let spans[index] = span
  let steps[index] = span / 7
  echo "code $&code: rise_race $&delay_rise fall_race $&delay_fall tap1 $&tap1 span $&span duty $&duty"
  let index = index + 1
end

* code nearest T/2, margins and LSB
let best = 0
let index = 0
while index < count
  if abs(delay_mean[index] - target) < abs(delay_mean[best] - target)
    let best = index
  end
  let index = index + 1
end
let code_best   = codes[best]
let error_best  = delay_mean[best] - target
let step_best   = steps[best]
let span_best   = spans[best]
let race_best   = races[best]
let lsb         = (delay_mean[count - 1] - delay_mean[0]) / (codes[count - 1] - codes[0])
let lsb_local   = lsb

* A coarse sweep brackets T/2, so the crossing code is interpolated and
* lies outside 0 to 31 when the line can't reach T/2.
let fraction = codes[0] - (delay_mean[0] - target) / lsb
if delay_mean[count - 1] < target
  let fraction = codes[count - 1] + (target - delay_mean[count - 1]) / lsb
end
let index = 1
while index < count
  if delay_mean[index - 1] <= target
    if delay_mean[index] >= target
      let lsb_local = (delay_mean[index] - delay_mean[index - 1]) / (codes[index] - codes[index - 1])
      let fraction  = codes[index - 1] + (target - delay_mean[index - 1]) / lsb_local
    end
  end
  let index = index + 1
end
let margin_low  = fraction - 0
let margin_high = 31 - fraction
let smallest = 1e6
let index = 1
while index < count
  let rise = (delay_mean[index] - delay_mean[index - 1]) / (codes[index] - codes[index - 1])
  if rise < smallest
    let smallest = rise
  end
  let index = index + 1
end
echo "trim_code = $&code_best"
echo "trim_error_ps = $&error_best"
echo "code_margin_low = $&margin_low"
echo "code_margin_high = $&margin_high"
echo "trim_code_fraction = $&fraction"
echo "race_difference_ps = $&race_best"
echo "lsb_mean_ps = $&lsb"
echo "lsb_at_trim_ps = $&lsb_local"
echo "smallest_code_step_ps = $&smallest"
echo "tap_step_ps = $&step_best"
echo "tap_span_ps = $&span_best"
.endc
