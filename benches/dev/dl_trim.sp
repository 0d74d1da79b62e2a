dl_trim delay line trim sweep
* ----------------------------------------------------------------------------
* dl_trim.sp    delay line trim sweep, full or half speed
* ----------------------------------------------------------------------------

.include $ROOT/spice/delay_line.sp

.param half_mode  = 0
.param period     = 250p
.param code       = 0
.param first_code = 0
.param last_code  = 31
.param code_step  = 1

* ----------------------------------------------------------------------------
* Supply and drivers
* ----------------------------------------------------------------------------

vsupply  vdd  0  {vdd}

* Two inverters sized as the kit's INVx2 and INVx4 stand in for clk_rx. The
* kit cells themselves made the operating point diverge at ss_cold, code 31.
vclock  clock_src  0  pulse(0 {vdd} 20p 15p 15p {period/2-15p} {period})
Nclock1n  clock_mid  clock_src  0    0    nmos_lvt  L=20n  nfin=6
Nclock1p  clock_mid  clock_src  vdd  vdd  pmos_lvt  L=20n  nfin=6
Nclock2n  ck         clock_mid  0    0    nmos_lvt  L=20n  nfin=12
Nclock2p  ck         clock_mid  vdd  vdd  pmos_lvt  L=20n  nfin=12

* Trim and half-speed lines are static, so a resistor gives them their source
* impedance. Kit buffers here stalled the solver at about 28 iterations a point.
vhalf   half_src   0  {vdd*half_mode}
vtrim0  trim0_src  0  {vdd*(floor(code/1)  - 2*floor(code/2))}
vtrim1  trim1_src  0  {vdd*(floor(code/2)  - 2*floor(code/4))}
vtrim2  trim2_src  0  {vdd*(floor(code/4)  - 2*floor(code/8))}
vtrim3  trim3_src  0  {vdd*(floor(code/8)  - 2*floor(code/16))}
vtrim4  trim4_src  0  {vdd*(floor(code/16) - 2*floor(code/32))}
rhalf   half_src   half   '1k*rspread'
rtrim0  trim0_src  trim0  '1k*rspread'
rtrim1  trim1_src  trim1  '1k*rspread'
rtrim2  trim2_src  trim2  '1k*rspread'
rtrim3  trim3_src  trim3  '1k*rspread'
rtrim4  trim4_src  trim4  '1k*rspread'

.csparam sweep_first = {first_code}
.csparam sweep_last  = {last_code}
.csparam sweep_step  = {code_step}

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

* dl_pd clock input
Npdn  0    mid8  0    0    nmos_lvt  L=20n  nfin=2
Npdp  vdd  mid8  vdd  vdd  pmos_lvt  L=20n  nfin=2

* ----------------------------------------------------------------------------
* Sweep
* ----------------------------------------------------------------------------

.tran 1p {3*period+100p}

.control
let first = floor(sweep_first + 0.5)
let last  = floor(sweep_last + 0.5)
let step  = floor(sweep_step + 0.5)
let k = first
let best_code  = -1
let best_error = 1e6
let best_rise  = 0
let best_fall  = 0
let best_step  = 0
let best_span  = 0
let best_stage = 0

* The loop runs by count, and its last pass takes last_code.
let passes = floor((last - first) / step) + 1
let pass = 0
while pass < passes + 1
  let k = first + pass * step
  if pass = passes
    if k - step = last
      break
    end
    let k = last
  end
  alterparam code = $&k
  reset
  run
  let half_vdd = v(vdd)[0] / 2

  meas tran rise2 when v(t0)=$&half_vdd rise=2
  meas tran rise3 when v(t0)=$&half_vdd rise=3
  meas tran fall2 when v(t0)=$&half_vdd fall=2
  meas tran mid_fall when v(mid8)=$&half_vdd fall=1 td=$&rise2
  meas tran mid_rise when v(mid8)=$&half_vdd rise=1 td=$&fall2
  meas tran t7_rise when v(t7)=$&half_vdd rise=1 td=$&rise2
  meas tran t7_fall when v(t7)=$&half_vdd fall=1 td=$&fall2

  let clock_period = rise3 - rise2
  let delay_rise = (mid_fall - rise2) * 1e12
  let delay_fall = (mid_rise - fall2) * 1e12
  let span_rise  = (t7_rise - rise2) * 1e12
  let span_fall  = (t7_fall - fall2) * 1e12
  let delay      = (delay_rise + delay_fall) / 2
  let step_mean  = (span_rise + span_fall) / 14
  let error      = delay - clock_period * 1e12 / 2
  echo "delay_rise_$&k = $&delay_rise"
  echo "delay_fall_$&k = $&delay_fall"
  echo "step_$&k = $&step_mean"

  if abs(error) < abs(best_error)
    let best_error = error
    let best_code  = k
    let best_rise  = delay_rise
    let best_fall  = delay_fall
    let best_step  = step_mean
    let best_span  = (span_rise + span_fall) / 2
    let best_stage = (span_rise - span_fall) / 7
  end
  let pass = pass + 1
end

let edge_asymmetry = best_rise - best_fall
echo "best_code = $&best_code"
echo "best_error_ps = $&best_error"
echo "best_delay_rise_ps = $&best_rise"
echo "best_delay_fall_ps = $&best_fall"
echo "best_step_ps = $&best_step"
echo "best_span_ps = $&best_span"
echo "best_edge_asymmetry_ps = $&edge_asymmetry"
echo "best_stage_asymmetry_ps = $&best_stage"
.endc
