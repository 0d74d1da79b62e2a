knitphase clock path: trim searches and the position run in one transient
* ----------------------------------------------------------------------------
* clock.sp    duty and delay searches, then every data mux position
* ----------------------------------------------------------------------------

.include $ROOT/spice/tx_lane.sp
.include $ROOT/spice/delay_line.sp
.include $ROOT/spice/tap_mux.sp
.include $ROOT/spice/rx_clock.sp
.include $ROOT/spice/rx_loads.sp
.include $ROOT/channel/channel.sp

* ----------------------------------------------------------------------------
* Schedule
* ----------------------------------------------------------------------------

* A duty step is one word clock (8 periods) of dump and 16 periods of
* integration. dclk runs at the word clock, so duty_step must stay a multiple
* of 8 periods. After the delay search the duty code tracks for duty_track
* steps, from the next duty step boundary, before the position run.
.param period     = 250p
.param tphase     = 100p
.param half       = 0
.param search     = 5n
.param duty_step  = {24*period}
.param delay_step = {4*period}
.param hold       = {3*period}
.param park       = 0
.param walk_start = 2n
.param walk_step  = {2*period}
.param duty_offset = 0
.param duty_track = 2
.param tstop      = {search + 4*duty_step + ceil(10*delay_step/duty_step)*duty_step + duty_track*duty_step
+                     + 17*hold + 2*period}

.csparam search_start    = {search}
.csparam duty_step_time  = {duty_step}
.csparam delay_step_time = {delay_step}
.csparam hold_time       = {hold}
.csparam park_position   = {park}
.csparam walk_start_time = {walk_start}
.csparam walk_step_time  = {walk_step}
.csparam duty_offset_codes = {duty_offset}
.csparam duty_track_steps  = {duty_track}
.csparam supply          = {vdd}
.csparam stop_time       = {tstop}

* ----------------------------------------------------------------------------
* Supplies: data lane, RX clock path, clock lane, bench
* ----------------------------------------------------------------------------

vdd     vdd     0  {vdd}
vddr    vddr    0  {vdd}
vddc    vddc    0  {vdd}
vbench  vbench  0  {vdd}

* ----------------------------------------------------------------------------
* TX phases, 15 ps edges behind 100 ohm
* ----------------------------------------------------------------------------

vph0    ph0s    0  pulse(0 {vdd} {tphase}            15p 15p {period-15p} {2*period})
vph90   ph90s   0  pulse(0 {vdd} {tphase+period/2}   15p 15p {period-15p} {2*period})
vph180  ph180s  0  pulse(0 {vdd} {tphase+period}     15p 15p {period-15p} {2*period})
vph270  ph270s  0  pulse(0 {vdd} {tphase+3*period/2} 15p 15p {period-15p} {2*period})
rph0    ph0s    ph0    100
rph90   ph90s   ph90   100
rph180  ph180s  ph180  100
rph270  ph270s  ph270  100

* ----------------------------------------------------------------------------
* Clock lane TX (1010) and channel; the data pad idles at its termination
* ----------------------------------------------------------------------------

rhi    vddc  one   1k
rlo    zero  0     1k
xtxc   one zero one zero  ph0 ph90 ph180 ph270  zero  ctx  vddc 0  tx_lane
xchc   cq1tx ctx cq2tx  cq1rx crx cq2rx  channel
rcq1t  cq1tx  vbench  50
rcq2t  cq2tx  vbench  50
xtcq1  cq1rx  vbench 0  rx_term
xtcq2  cq2rx  vbench 0  rx_term
cdpad  drx    0  150f

* ----------------------------------------------------------------------------
* RX boundary: vref, reset, enable, mode behind 1 kohm
* ----------------------------------------------------------------------------

vvref  vrefs  0  {0.75*vdd}
rvref  vrefs  vref  1k
cvref  vref   0  200f
vrst   rstns  0  pwl(0 0 1n 0 1.015n {vdd})
rrst   rstns  rst_n  1k
ven    ens    0  {vdd}
ren    ens    en  1k
vhalf  halfs  0  {vdd*half}
rhalf  halfs  half_in  1k

* ----------------------------------------------------------------------------
* Word logic: duty_det dump and clock, trim and position codes behind 1 kohm
* ----------------------------------------------------------------------------

* Each duty step starts with a code change while dump is high. Integration
* runs from 6 to 22 periods into the step, dclk decides at 22, and dump stays
* high from there into the next step, where dup is read after 2 periods.
vdump  dumps  0  pulse({vdd} 0 {search+6*period} 15p 15p {duty_step-8*period-15p} {duty_step})
rdump  dumps  dump  1k
vdclk  dclks  0  pulse(0 {vdd} {search+6*period} 15p 15p {4*period-15p} {8*period})
rdclk  dclks  dclk  1k

* Codes start at mid-scale; the control block alters them between steps.
vtrim0  trim0s  0  0
vtrim1  trim1s  0  0
vtrim2  trim2s  0  0
vtrim3  trim3s  0  0
vtrim4  trim4s  0  {vdd}
vtrim5  trim5s  0  0
vduty0  duty0s  0  0
vduty1  duty1s  0  0
vduty2  duty2s  0  0
vduty3  duty3s  0  {vdd}
vpd0    pd0s    0  0
vpd1    pd1s    0  0
vpd2    pd2s    0  0
vpd3    pd3s    0  0
rtrim0  trim0s  trim0  1k
rtrim1  trim1s  trim1  1k
rtrim2  trim2s  trim2  1k
rtrim3  trim3s  trim3  1k
rtrim4  trim4s  trim4  1k
rtrim5  trim5s  trim5  1k
rduty0  duty0s  duty0  1k
rduty1  duty1s  duty1  1k
rduty2  duty2s  duty2  1k
rduty3  duty3s  duty3  1k
rpd0    pd0s    pd0    1k
rpd1    pd1s    pd1    1k
rpd2    pd2s    pd2    1k
rpd3    pd3s    pd3    1k

* ----------------------------------------------------------------------------
* Receiver and its logic-side loads
* ----------------------------------------------------------------------------

xrx  drx crx vref rst_n en half_in
+ trim0 trim1 trim2 trim3 trim4 trim5 duty0 duty1 duty2 duty3 dump dclk
+ pd0 pd1 pd2 pd3 qr0 qr1 qr2 qr3 qf0 qf1 qf2 qf3
+ clk2g clk1g up_rise up_fall dup vddc vddr vdd 0  rx_clock
xload  qr0 qr1 qr2 qr3 qf0 qf1 qf2 qf3 0 0 0 0 0 0 0 0
+ clk2g clk1g up_rise up_fall dup vbench 0  rx_loads

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

* Operating point hints for the storage nodes, written by the bench script.
.include start.sp

* A 100 Mohm shunt on every node gives the dynamic flops and switched loads a DC path (7 nA at vdd).
* The trapezoidal rule at a 1 ps maximum step is the setting the convergence check chose.
.options rshunt=1e8 method=trap
.tran 1p {tstop} 0 1p

.control
* operating point by a pseudo-transient from zero with the sources at their t = 0 values
optran 0 0 0 2p 0.5n 0
let high      = supply
let moment    = search_start
let duty_step = duty_step_time
let dl_step   = delay_step_time
let hold      = hold_time
echo "schedule_search = $&moment"
echo "schedule_duty_step = $&duty_step"
echo "schedule_delay_step = $&dl_step"
echo "schedule_hold = $&hold"
let stop_at = stop_time
echo "schedule_stop = $&stop_at"

* data mux parked for the duty search, reached one Gray step at a time from reset
let park_steps = park_position
let direction  = 1
if park_steps > 8
  let park_steps = 16 - park_steps
  let direction  = -1
end
let walk_at = walk_start_time
if park_steps = 0
  let walk_at = moment
end
if walk_at + park_steps * walk_step_time > moment
  echo "error: the walk to the parked position overruns the search start"
  quit 1
end
stop when time > $&walk_at
save v(ph0) v(xrx.ckd) v(xrx.ckdb) v(xrx.t0) v(xrx.t4) v(xrx.mid8) v(up_rise) v(up_fall) v(dup) v(dump) v(dclk)
run
let position = 0
let walked   = 0
while walked < park_steps
  delete all
  let position = position + direction
  let n  = position - 16 * floor(position / 16)
  let b0 = n - 2 * floor(n / 2)
  let b1 = floor(n / 2) - 2 * floor(n / 4)
  let b2 = floor(n / 4) - 2 * floor(n / 8)
  let b3 = floor(n / 8)
  let level = high * (b0 + b1 - 2 * b0 * b1)
  alter vpd0 dc = $&level
  let level = high * (b1 + b2 - 2 * b1 * b2)
  alter vpd1 dc = $&level
  let level = high * (b2 + b3 - 2 * b2 * b3)
  alter vpd2 dc = $&level
  let level = high * b3
  alter vpd3 dc = $&level
  let walked = walked + 1
  let walk_at = walk_at + walk_step_time
  if walked = park_steps
    let walk_at = moment
  end
  stop when time > $&walk_at
  resume
end
let parked = position - 16 * floor(position / 16)
echo "duty_search_position = $&parked"

* duty code: binary search on dup, read just before each step ends
let code = 0
let bit  = 8
let step = 0
while step < 5
  delete all
  let last = length(time) - 1
  if step > 0
    let decision = v(dup)[last] gt high / 2
    echo "duty_dup_$&step = $&decision"
    if decision = 0
      let code = code - 2 * bit
    end
  end
  if step < 4
    let code = code + bit
    echo "duty_trial_$&step = $&code"
  end
  let bit_n = 0
  while bit_n < 4
    let level = high * (floor(code / 2^bit_n) - 2 * floor(code / 2^(bit_n + 1)))
    alter vduty$&bit_n dc = $&level
    let bit_n = bit_n + 1
  end
  if step < 4
    let moment = moment + duty_step
    stop when time > $&moment
    resume
  end
  let bit = bit / 2
  let step = step + 1
end
echo "duty_code = $&code"

* an offset forced onto the searched duty code, for the trim run off its duty target
if duty_offset_codes ne 0
  let code = code + duty_offset_codes
  if code < 0
    let code = 0
  end
  if code > 15
    let code = 15
  end
  let bit_n = 0
  while bit_n < 4
    let level = high * (floor(code / 2^bit_n) - 2 * floor(code / 2^(bit_n + 1)))
    alter vduty$&bit_n dc = $&level
    let bit_n = bit_n + 1
  end
end
let duty_code_now = code

* delay code: one binary search on up_rise, then one on up_fall
let race = 0
while race < 2
  let code = 0
  let bit  = 16
  let step = 0
  while step < 6
    delete all
    let last = length(time) - 1
    if step > 0
      if race = 0
        let decision = v(up_rise)[last] gt high / 2
        echo "rise_up_$&step = $&decision"
      else
        let decision = v(up_fall)[last] gt high / 2
        echo "fall_up_$&step = $&decision"
      end
      if decision = 0
        let code = code - 2 * bit
      end
    end
    if step < 5
      let code = code + bit
      if race = 0
        echo "rise_trial_$&step = $&code"
      else
        echo "fall_trial_$&step = $&code"
      end
    end
    let level = high * floor(code / 16)
    alter vtrim4 dc = $&level
    let level = high * (floor(code / 8) - 2 * floor(code / 16))
    alter vtrim3 dc = $&level
    let level = high * (floor(code / 4) - 2 * floor(code / 8))
    alter vtrim2 dc = $&level
    let level = high * (floor(code / 2) - 2 * floor(code / 4))
    alter vtrim1 dc = $&level
    let level = high * (code - 2 * floor(code / 2))
    alter vtrim0 dc = $&level
    if step < 5
      if walked > 0
        let position = position - direction
        let n  = position - 16 * floor(position / 16)
        let b0 = n - 2 * floor(n / 2)
        let b1 = floor(n / 2) - 2 * floor(n / 4)
        let b2 = floor(n / 4) - 2 * floor(n / 8)
        let b3 = floor(n / 8)
        let level = high * (b0 + b1 - 2 * b0 * b1)
        alter vpd0 dc = $&level
        let level = high * (b1 + b2 - 2 * b1 * b2)
        alter vpd1 dc = $&level
        let level = high * (b2 + b3 - 2 * b2 * b3)
        alter vpd2 dc = $&level
        let level = high * b3
        alter vpd3 dc = $&level
        let walked = walked - 1
      end
      let moment = moment + dl_step
      stop when time > $&moment
      resume
    end
    let bit  = bit / 2
    let step = step + 1
  end
  if race = 0
    let rise_code = code
  else
    let fall_code = code
  end
  let race = race + 1
end

* the logic rounds the mean of the two races up
let code = floor((rise_code + fall_code + 1) / 2)
echo "delay_rise_code = $&rise_code"
echo "delay_fall_code = $&fall_code"
echo "delay_code = $&code"
let level = high * floor(code / 16)
alter vtrim4 dc = $&level
let level = high * (floor(code / 8) - 2 * floor(code / 16))
alter vtrim3 dc = $&level
let level = high * (floor(code / 4) - 2 * floor(code / 8))
alter vtrim2 dc = $&level
let level = high * (floor(code / 2) - 2 * floor(code / 4))
alter vtrim1 dc = $&level
let level = high * (code - 2 * floor(code / 2))
alter vtrim0 dc = $&level
if walked > 0
  echo "error: the data mux did not return to position 0 before the position run"
  quit 1
end

* duty tracking at the final delay code: the line's duty drifts along its taps
* by an amount that changes with the delay code, so, as the trim logic tracks
* both codes after its searches, the duty code moves one step for each decision
* of duty_det, here for duty_track_steps windows. The first window starts at
* the next duty step boundary, with the delay code settled. A duty code forced
* off its search is held.
let code = duty_code_now
if duty_offset_codes = 0
  let steps_done = (moment - search_start) / duty_step
  let moment = search_start + duty_step * ceil(steps_done - 1e-6)
  echo "track_start = $&code"
  let track = 0
  while track < duty_track_steps
    let moment = moment + duty_step
    stop when time > $&moment
    resume
    delete all
    let last = length(time) - 1
    let decision = v(dup)[last] gt high / 2
    let track = track + 1
    echo "track_dup_$&track = $&decision"
    let code = code + 2 * decision - 1
    if code < 0
      let code = 0
    end
    if code > 15
      let code = 15
    end
    echo "track_code_$&track = $&code"
    let bit_n = 0
    while bit_n < 4
      let level = high * (floor(code / 2^bit_n) - 2 * floor(code / 2^(bit_n + 1)))
      alter vduty$&bit_n dc = $&level
      let bit_n = bit_n + 1
    end
  end
end
echo "duty_applied = $&code"
echo "schedule_positions = $&moment"

* data mux: one position a step through 1..15 and back to 0, in Gray code
let position = 1
while position < 17
  let moment = moment + hold
  stop when time > $&moment
  resume
  delete all
  let n  = position - 16 * floor(position / 16)
  let b0 = n - 2 * floor(n / 2)
  let b1 = floor(n / 2) - 2 * floor(n / 4)
  let b2 = floor(n / 4) - 2 * floor(n / 8)
  let b3 = floor(n / 8)
  let level = high * (b0 + b1 - 2 * b0 * b1)
  alter vpd0 dc = $&level
  let level = high * (b1 + b2 - 2 * b1 * b2)
  alter vpd1 dc = $&level
  let level = high * (b2 + b3 - 2 * b2 * b3)
  alter vpd2 dc = $&level
  let level = high * b3
  alter vpd3 dc = $&level
  let position = position + 1
end
resume

* half period of the line at the picked code, from the last position's hold
let after = moment + hold / 2
let middle = high / 2
meas tran t0_rise  when v(xrx.t0)=$&middle rise=1 td=$&after
meas tran t0_fall  when v(xrx.t0)=$&middle fall=1 td=$&after
meas tran mid_fall when v(xrx.mid8)=$&middle fall=1 td=$&t0_rise
meas tran mid_rise when v(xrx.mid8)=$&middle rise=1 td=$&t0_fall
let half_period_rise = mid_fall - t0_rise
let half_period_fall = mid_rise - t0_fall
echo "half_period_rise = $&half_period_rise"
echo "half_period_fall = $&half_period_fall"

set wr_singlescale
wrdata clock.wave v(ph0) v(xrx.ckd) v(xrx.ckdb) v(xrx.t0) v(xrx.t4) v(up_rise) v(up_fall) v(dup) v(dump) v(dclk)
quit
.endc
