knitphase clock path: the trim logic's searches on dl_pd's and duty_det's own decisions
* ----------------------------------------------------------------------------
* search.sp    transistor trim searches beside the model's pick
* ----------------------------------------------------------------------------

.include $ROOT/spice/tx_lane.sp
.include $ROOT/spice/delay_line.sp
.include $ROOT/spice/rx_char.sp
.include $ROOT/channel/channel.sp

* ----------------------------------------------------------------------------
* Schedule
* ----------------------------------------------------------------------------

* A duty step is one word clock (8 periods) of dump and 16 periods of
* integration, so duty_step must stay a multiple of 8 periods. The duty code
* is the mean, rounded up, of one search with chop low and one with chop
* high, whose decisions the logic inverts. After the delay search the duty
* code tracks for duty_track steps, the chop phases in turn, from the next
* duty step boundary. park at 8 or more sets the data
* multiplexer's polarity select during the duty search, the one part of a
* parked position its input network shows the line. duty_offset forces the
* searched duty code off by that many codes and holds it, with no tracking.
.param period      = 250p
.param tphase      = 100p
.param half        = 0
.param search      = 2n
.param duty_step   = {24*period}
.param delay_step  = {4*period}
.param park        = 0
.param duty_offset = 0
.param duty_track  = 16
.param tstop       = {search + 12*duty_step + ceil(12*delay_step/duty_step)*duty_step + duty_track*duty_step
+                      + 2*period}

.csparam search_start      = {search}
.csparam duty_step_time    = {duty_step}
.csparam delay_step_time   = {delay_step}
.csparam park_position     = {park}
.csparam duty_offset_codes = {duty_offset}
.csparam duty_track_steps  = {duty_track}
.csparam supply            = {vdd}
.csparam stop_time         = {tstop}

* ----------------------------------------------------------------------------
* Supplies: RX clock path, clock lane, bench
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
* Clock lane TX (1010) and channel between quiet lines
* ----------------------------------------------------------------------------

rhi    vddc  one   1k
rlo    zero  0     1k
xtxc   one zero one zero  ph0 ph90 ph180 ph270  zero  ctx  vddc 0  tx_lane
xchc   cq1tx ctx cq2tx  cq1rx crx cq2rx  channel
rcq1t  cq1tx  vbench  50
rcq2t  cq2tx  vbench  50
xtcq1  cq1rx  vbench 0  rx_term
xtcq2  cq2rx  vbench 0  rx_term

* ----------------------------------------------------------------------------
* Word logic: mode, duty_det controls, codes and the data polarity select
* ----------------------------------------------------------------------------

* Each duty step starts with a code and chop change while dump is high.
* Integration runs from 6 to 22 periods into the step, duty_det decides as
* dump rises at 22, and dump stays high from there into the next step, where
* dup is read after 2 periods.
vhalf   halfs   0  {vdd*half}
rhalf   halfs   half_in  1k
vdump   dumps   0  pulse({vdd} 0 {search+6*period} 15p 15p {duty_step-8*period-15p} {duty_step})
rdump   dumps   dump  1k
vchop   chops   0  0
rchop   chops   chop  1k

* Codes start at mid-scale; the control block alters them between steps.
vtrim0  trim0s  0  0
vtrim1  trim1s  0  0
vtrim2  trim2s  0  0
vtrim3  trim3s  0  0
vtrim4  trim4s  0  0
vtrim5  trim5s  0  {vdd}
vduty0  duty0s  0  0
vduty1  duty1s  0  0
vduty2  duty2s  0  0
vduty3  duty3s  0  0
vduty4  duty4s  0  0
vduty5  duty5s  0  {vdd}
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
rduty4  duty4s  duty4  1k
rduty5  duty5s  duty5  1k
vsel3   sel3    0  0
vseln3  seln3   0  {vdd}

* ----------------------------------------------------------------------------
* Clock path and its logic-side loads
* ----------------------------------------------------------------------------

xrx  crx half_in trim0 trim1 trim2 trim3 trim4 trim5 duty0 duty1 duty2 duty3 duty4 duty5 dump chop
+    sel3 seln3  up_rise up_fall dup vddc vddr vdd 0  rx_char
xlupr  0 vbench  up_rise  nupr  INVx1_ASAP7_75t_L
xlupf  0 vbench  up_fall  nupf  INVx1_ASAP7_75t_L
xldup  0 vbench  dup      ndup  INVx1_ASAP7_75t_L

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

* Start of clk_rx's coupling node, written by the script.
.include start.sp

* A 100 Mohm shunt on every node gives the switched loads a DC path.
* The trapezoidal rule at a 1 ps maximum step is the setting the convergence check chose.
.options rshunt=1e8 method=trap
.tran 1p {tstop} 0 1p

.control
* source stepping keeps the start's .ic exactly
optran 0 0 1 2p 0.5n 0
let high      = supply
let moment    = search_start
let duty_step = duty_step_time
let dl_step   = delay_step_time
let stop_at   = stop_time
echo "schedule_search = $&moment"
echo "schedule_stop = $&stop_at"
save v(ph0) v(xrx.t0) v(xrx.t4) v(xrx.mid8) v(up_rise) v(up_fall) v(dup) v(dump) v(chop)

* data polarity select for the duty search
if park_position > 7
  alter vsel3 dc = $&high
  alter vseln3 dc = 0
end
let parked = park_position
echo "duty_search_position = $&parked"

* duty code: one binary search on dup in each chop phase, read just before
* each step ends, the decision of chop high inverted
stop when time > $&moment
run
let phase = 0
while phase < 2
  let level = high * phase
  alter vchop dc = $&level
  let code = 0
  let bit  = 32
  let step = 0
  while step < 7
    delete all
    let last = length(time) - 1
    if step > 0
      let decision = v(dup)[last] gt high / 2
      if phase = 1
        let decision = 1 - decision
      end
      if phase = 0
        echo "duty0_dup_$&step = $&decision"
      else
        echo "duty1_dup_$&step = $&decision"
      end
      if decision = 0
        let code = code - 2 * bit
      end
    end
    if step < 6
      let code = code + bit
      if phase = 0
        echo "duty0_trial_$&step = $&code"
      else
        echo "duty1_trial_$&step = $&code"
      end
    end
    let bit_n = 0
    while bit_n < 6
      let level = high * (floor(code / 2^bit_n) - 2 * floor(code / 2^(bit_n + 1)))
      alter vduty$&bit_n dc = $&level
      let bit_n = bit_n + 1
    end
    if step < 6
      let moment = moment + duty_step
      stop when time > $&moment
      resume
    end
    let bit = bit / 2
    let step = step + 1
  end
  if phase = 0
    let duty0_code = code
    echo "duty0_code = $&code"
  else
    let duty1_code = code
    echo "duty1_code = $&code"
  end
  let phase = phase + 1
end

* the logic rounds the mean of the two phases up
let code = floor((duty0_code + duty1_code + 1) / 2)
echo "duty_code = $&code"
let bit_n = 0
while bit_n < 6
  let level = high * (floor(code / 2^bit_n) - 2 * floor(code / 2^(bit_n + 1)))
  alter vduty$&bit_n dc = $&level
  let bit_n = bit_n + 1
end

* an offset forced onto the searched duty code
if duty_offset_codes ne 0
  let code = code + duty_offset_codes
  if code < 0
    let code = 0
  end
  if code > 63
    let code = 63
  end
  let bit_n = 0
  while bit_n < 6
    let level = high * (floor(code / 2^bit_n) - 2 * floor(code / 2^(bit_n + 1)))
    alter vduty$&bit_n dc = $&level
    let bit_n = bit_n + 1
  end
end
let duty_code_now = code
alter vsel3 dc = 0
alter vseln3 dc = $&high

* delay code: one binary search on up_rise, then one on up_fall
let race = 0
while race < 2
  let code = 0
  let bit  = 32
  let step = 0
  while step < 7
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
    if step < 6
      let code = code + bit
      if race = 0
        echo "rise_trial_$&step = $&code"
      else
        echo "fall_trial_$&step = $&code"
      end
    end
    let bit_n = 0
    while bit_n < 6
      let level = high * (floor(code / 2^bit_n) - 2 * floor(code / 2^(bit_n + 1)))
      alter vtrim$&bit_n dc = $&level
      let bit_n = bit_n + 1
    end
    if step < 6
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
let bit_n = 0
while bit_n < 6
  let level = high * (floor(code / 2^bit_n) - 2 * floor(code / 2^(bit_n + 1)))
  alter vtrim$&bit_n dc = $&level
  let bit_n = bit_n + 1
end

* duty tracking at the final delay code, the chop phases in turn, each
* deciding with its own phase's code applied and moving it by one, the mean of
* the phase codes rounded up applied after the last, from the next duty step
* boundary; a duty code forced off its search is held
let code = duty_code_now
let steps_done = (moment - search_start) / duty_step
let moment = search_start + duty_step * ceil(steps_done - 1e-6)
if duty_offset_codes = 0
  echo "track_start = $&code"
  let track = 0
  while track < duty_track_steps
    let phase = track - 2 * floor(track / 2)
    let level = high * phase
    alter vchop dc = $&level
    if phase = 0
      let code = duty0_code
    else
      let code = duty1_code
    end
    let bit_n = 0
    while bit_n < 6
      let level = high * (floor(code / 2^bit_n) - 2 * floor(code / 2^(bit_n + 1)))
      alter vduty$&bit_n dc = $&level
      let bit_n = bit_n + 1
    end
    let moment = moment + duty_step
    stop when time > $&moment
    resume
    delete all
    let last = length(time) - 1
    let decision = v(dup)[last] gt high / 2
    if phase = 1
      let decision = 1 - decision
    end
    let track = track + 1
    echo "track_dup_$&track = $&decision"
    if phase = 0
      let duty0_code = duty0_code + 2 * decision - 1
      if duty0_code < 0
        let duty0_code = 0
      end
      if duty0_code > 63
        let duty0_code = 63
      end
    else
      let duty1_code = duty1_code + 2 * decision - 1
      if duty1_code < 0
        let duty1_code = 0
      end
      if duty1_code > 63
        let duty1_code = 63
      end
    end
    let code = floor((duty0_code + duty1_code + 1) / 2)
    echo "track_code_$&track = $&code"
  end
  let bit_n = 0
  while bit_n < 6
    let level = high * (floor(code / 2^bit_n) - 2 * floor(code / 2^(bit_n + 1)))
    alter vduty$&bit_n dc = $&level
    let bit_n = bit_n + 1
  end
end
echo "duty_applied = $&code"
echo "schedule_end = $&moment"
set wr_singlescale
wrdata search.wave v(ph0) v(xrx.t0) v(xrx.t4) v(xrx.mid8) v(up_rise) v(up_fall) v(dup) v(dump) v(chop)
quit
.endc
