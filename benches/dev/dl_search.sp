dl_search binary search of the trim code on dl_pd
* ----------------------------------------------------------------------------
* dl_search.sp    trim code by two binary searches on dl_pd
* ----------------------------------------------------------------------------

.include $ROOT/spice/delay_line.sp

.param half_mode  = 0
.param period     = 250p
.param first_code = 32
.param step_time  = 1n

* ----------------------------------------------------------------------------
* Clock driver
* ----------------------------------------------------------------------------

* Two inverters sized as clk_rx's output buffer (4 and 16 fins) stand in for
* it, behind 100 ohm and 15 ps edges.
vsupply   vdd        0  {vdd}
vclock    clock_src  0  pulse(0 {vdd} 20p 15p 15p {period/2-15p} {period})
rclock    clock_src  clock_in   '100*rspread'
Nclock1n  clock_mid  clock_in   0    0    nmos_lvt  L=20n  nfin=4  asej='4 * 459e-18' adej='4 * 459e-18' psej='4 * 27n' pdej='4 * 27n'
Nclock1p  clock_mid  clock_in   vdd  vdd  pmos_lvt  L=20n  nfin=4  asej='4 * 459e-18' adej='4 * 459e-18' psej='4 * 27n' pdej='4 * 27n'
Nclock2n  ck         clock_mid  0    0    nmos_lvt  L=20n  nfin=16  asej='16 * 459e-18' adej='16 * 459e-18' psej='16 * 27n' pdej='16 * 27n'
Nclock2p  ck         clock_mid  vdd  vdd  pmos_lvt  L=20n  nfin=16  asej='16 * 459e-18' adej='16 * 459e-18' psej='16 * 27n' pdej='16 * 27n'
cwire_ck  ck         0          'wire_clk*cspread'

* ----------------------------------------------------------------------------
* Trim and mode inputs
* ----------------------------------------------------------------------------

* The control block sets the code sources between search steps of the one
* transient, as the trim logic would between its votes.
vhalf   half_src   0  {vdd*half_mode}
vtrim0  trim0_src  0  {vdd*(floor(first_code/1)  - 2*floor(first_code/2))}
vtrim1  trim1_src  0  {vdd*(floor(first_code/2)  - 2*floor(first_code/4))}
vtrim2  trim2_src  0  {vdd*(floor(first_code/4)  - 2*floor(first_code/8))}
vtrim3  trim3_src  0  {vdd*(floor(first_code/8)  - 2*floor(first_code/16))}
vtrim4  trim4_src  0  {vdd*(floor(first_code/16) - 2*floor(first_code/32))}
vtrim5  trim5_src  0  {vdd*(floor(first_code/32) - 2*floor(first_code/64))}
rhalf   half_src   half   '1k*rspread'
rtrim0  trim0_src  trim0  '1k*rspread'
rtrim1  trim1_src  trim1  '1k*rspread'
rtrim2  trim2_src  trim2  '1k*rspread'
rtrim3  trim3_src  trim3  '1k*rspread'
rtrim4  trim4_src  trim4  '1k*rspread'
rtrim5  trim5_src  trim5  '1k*rspread'

.csparam search_step  = {step_time}
.csparam clock_period = {period}

* ----------------------------------------------------------------------------
* Delay line and its loads
* ----------------------------------------------------------------------------

xline  ck t0 t1 t2 t3 t4 t5 t6 t7 t8 mid8 half trim0 trim1 trim2 trim3 trim4 trim5 vdd 0  delay_line

* data, early and late tap_mux inputs, each at a position of 0 to 7
xind  t0 t1 t2 t3 t4 t5 t6 t7  0 vdd  dleaf0 dleaf1 dleaf2 dleaf3 dleaf4 dleaf5 dleaf6 dleaf7  vdd 0  tap_in
xine  t0 t1 t2 t3 t4 t5 t6 t7  0 vdd  eleaf0 eleaf1 eleaf2 eleaf3 eleaf4 eleaf5 eleaf6 eleaf7  vdd 0  tap_in
xinl  t0 t1 t2 t3 t4 t5 t6 t7  0 vdd  lleaf0 lleaf1 lleaf2 lleaf3 lleaf4 lleaf5 lleaf6 lleaf7  vdd 0  tap_in

* duty_det's input inverter and the gate behind it
Nduty_p   duty1  t4     vdd  vdd  pmos_lvt  L=20n  nfin=1  asej='1 * 459e-18' adej='1 * 459e-18' psej='1 * 27n' pdej='1 * 27n'
Nduty_n   duty1  t4     0    0    nmos_lvt  L=20n  nfin=1  asej='1 * 459e-18' adej='1 * 459e-18' psej='1 * 27n' pdej='1 * 27n'
Nduty2_p  duty2  duty1  vdd  vdd  pmos_lvt  L=20n  nfin=3  asej='3 * 459e-18' adej='3 * 459e-18' psej='3 * 27n' pdej='3 * 27n'
Nduty2_n  duty2  duty1  0    0    nmos_lvt  L=20n  nfin=3  asej='3 * 459e-18' adej='3 * 459e-18' psej='3 * 27n' pdej='3 * 27n'
cwire_d1  duty1  0  'wire*cspread'
cwire_d2  duty2  0  'wire*cspread'

xpd  t0 mid8 up_rise up_fall vdd 0  dl_pd

* ----------------------------------------------------------------------------
* Search
* ----------------------------------------------------------------------------

.options rshunt=1e12
.tran 1p 1n 0 1p

.control
option method=trap
optran 0 0 0 2p 0.5n 0
let step_time = search_step
let period    = clock_period
let total     = 12 * step_time
let code      = 32
let bit       = 32
let step      = 1

* Six steps on up_rise, then six on up_fall from code 32 again. Each vote is
* read at the last time point before the stop, after a full step at its code.
stop when time > $&step_time
tran 1p $&total 0 1p
while step < 13
  let last = length(time) - 1
  if step < 7
    let vote = floor(v(up_rise)[last] / v(vdd)[last] + 0.5)
  else
    let vote = floor(v(up_fall)[last] / v(vdd)[last] + 0.5)
  end
  echo "step $&step: code $&code vote $&vote"
  if vote = 0
    let code = code - bit
  end
  let bit = bit / 2
  if step = 6
    let rise_code = code
    let code = 32
    let bit  = 32
  else
    if step = 12
      let fall_code = code
    else
      let code = code + bit
    end
  end
  if step < 12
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
    let next_stop = (step + 1) * step_time
    if step < 11
      stop when time > $&next_stop
    end
    resume
  end
  let step = step + 1
end

* The clock period across every stop shows whether the resumed run joined
* its predecessor without a jump.
let half_vdd = v(vdd)[0] / 2
let worst = 0
let point = 1
while point < 12
  let boundary = point * step_time - period
  meas tran edge_before when v(ck)=$&half_vdd rise=1 td=$&boundary
  meas tran edge_after  when v(ck)=$&half_vdd rise=1 td=$&edge_before
  meas tran edge_later  when v(ck)=$&half_vdd rise=1 td=$&edge_after
  let error = abs(edge_later - edge_after - (edge_after - edge_before)) * 1e12
  if error > worst
    let worst = error
  end
  let point = point + 1
end
let mean_code = (rise_code + fall_code) / 2
echo "search_rise_code = $&rise_code"
echo "search_fall_code = $&fall_code"
echo "search_mean_code = $&mean_code"
echo "stop_period_jump_ps = $&worst"
.endc
