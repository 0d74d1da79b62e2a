knitphase clock path characterisation: code sweeps, model pick and its check in one transient
* ----------------------------------------------------------------------------
* characterise.sp    code sweeps, in-run model pick, superposition check
* ----------------------------------------------------------------------------

.include $ROOT/spice/tx_lane.sp
.include $ROOT/spice/delay_line.sp
.include $ROOT/spice/rx_char.sp
.include $ROOT/channel/channel.sp

* ----------------------------------------------------------------------------
* Schedule
* ----------------------------------------------------------------------------

* The script writes schedule.raw (start, duty and delay code of every sweep
* hold) and sets sweep_end, and tstop beyond any end the check can have. At
* sweep_end the deck writes what it has run, the model picks the codes and
* writes pick.raw with the holds of the check, and the run goes on through
* them and stops as the last one ends.
.param period     = 250p
.param tphase     = 100p
.param half       = 0
.param sweep_end  = 9n
.param tstop      = 11.5n
.param delay_bits = 6
.param duty_bits  = 6

.csparam sweep_end_time = {sweep_end}
.csparam delay_width    = {delay_bits}
.csparam duty_width     = {duty_bits}
.csparam supply         = {vdd}
.csparam stop_time      = {tstop}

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
* Word logic: mode, duty_det controls and codes behind 1 kohm
* ----------------------------------------------------------------------------

* duty_det is held in dump, since a hold of two periods is far shorter than
* its decision; its input still loads t4 as in the lane.
vhalf   halfs   0  {vdd*half}
rhalf   halfs   half_in  1k
vdump   dumps   0  {vdd}
rdump   dumps   dump  1k
vchop   chops   0  0
rchop   chops   chop  1k

vtrim0  trim0s  0  0
vtrim1  trim1s  0  0
vtrim2  trim2s  0  0
vtrim3  trim3s  0  0
vtrim4  trim4s  0  0
vtrim5  trim5s  0  0
vduty0  duty0s  0  0
vduty1  duty1s  0  0
vduty2  duty2s  0  0
vduty3  duty3s  0  0
vduty4  duty4s  0  0
vduty5  duty5s  0  0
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

* ----------------------------------------------------------------------------
* Clock path and its logic-side loads
* ----------------------------------------------------------------------------

xrx  crx half_in trim0 trim1 trim2 trim3 trim4 trim5 duty0 duty1 duty2 duty3 duty4 duty5 dump chop
+    0 vdd  up_rise up_fall dup vddc vddr vdd 0  rx_char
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
* Source stepping keeps the start's .ic exactly, where the pseudo-transient
* would blend it with its own solution; the pseudo-transient stays as the fallback.
optran 0 0 1 2p 0.5n 0
let high = supply
let stop_at = stop_time
let sweep_stop = sweep_end_time
echo "schedule_stop = $&stop_at"
echo "schedule_sweep_end = $&sweep_stop"
save v(ph0) v(crx) v(xrx.xclk.in) v(xrx.xclk.rep) v(xrx.ck) v(xrx.t0) v(xrx.t1) v(xrx.t2) v(xrx.t3) v(xrx.t4) v(xrx.t5) v(xrx.t6) v(xrx.t7) v(xrx.mid8)

* sweep holds: codes of the first from the start, each later one at its start
load schedule.raw
set sweep = $curplot
let count = 0
let count = length({$sweep}.start)
if count < 2
  echo "error: schedule.raw holds no sweep"
  quit 1
end
let hold = 0
let code = {$sweep}.delay[0]
let bit_n = 0
while bit_n < delay_width
  let level = high * (floor(code / 2^bit_n) - 2 * floor(code / 2^(bit_n + 1)))
  alter vtrim$&bit_n dc = $&level
  let bit_n = bit_n + 1
end
let code = {$sweep}.duty[0]
let bit_n = 0
while bit_n < duty_width
  let level = high * (floor(code / 2^bit_n) - 2 * floor(code / 2^(bit_n + 1)))
  alter vduty$&bit_n dc = $&level
  let bit_n = bit_n + 1
end
let moment = {$sweep}.start[1]
stop when time > $&moment
run

* vectors made with let live in the current plot, which is now the run's
set run = $curplot
let high = supply
let count = length({$sweep}.start)
let sweep_stop = sweep_end_time
let hold = 1
while hold < count
  delete all
  let moment = {$sweep}.start[hold]
  let duty_code = {$sweep}.duty[hold]
  let delay_code = {$sweep}.delay[hold]
  echo "sweep_start_$&hold = $&moment"
  echo "sweep_duty_$&hold = $&duty_code"
  echo "sweep_delay_$&hold = $&delay_code"
  let bit_n = 0
  while bit_n < delay_width
    let level = high * (floor(delay_code / 2^bit_n) - 2 * floor(delay_code / 2^(bit_n + 1)))
    alter vtrim$&bit_n dc = $&level
    let bit_n = bit_n + 1
  end
  let bit_n = 0
  while bit_n < duty_width
    let level = high * (floor(duty_code / 2^bit_n) - 2 * floor(duty_code / 2^(bit_n + 1)))
    alter vduty$&bit_n dc = $&level
    let bit_n = bit_n + 1
  end
  let hold = hold + 1
  if hold < count
    let moment = {$sweep}.start[hold]
  else
    let moment = sweep_stop
  end
  stop when time > $&moment
  resume
end
delete all

* the model picks the codes from the sweep and writes the holds of the check
setplot $run
set wr_singlescale
wrdata characterise_sweep.wave v(ph0) v(xrx.t0) v(xrx.t1) v(xrx.t2) v(xrx.t3) v(xrx.t4) v(xrx.t5) v(xrx.t6) v(xrx.t7) v(xrx.mid8)
shell $PYTHON -m knitphase.clockmodel pick .
load pick.raw
set check = $curplot
setplot $run
let count = 0
let count = length({$check}.start)
if count < 1
  echo "error: the clock model wrote no pick"
  quit 1
end

* check holds at the picked codes and their neighbours; the run stops as the last ends
let hold = 0
while hold < count
  let moment = {$check}.start[hold]
  let duty_code = {$check}.duty[hold]
  let delay_code = {$check}.delay[hold]
  echo "check_start_$&hold = $&moment"
  echo "check_duty_$&hold = $&duty_code"
  echo "check_delay_$&hold = $&delay_code"
  let bit_n = 0
  while bit_n < delay_width
    let level = high * (floor(delay_code / 2^bit_n) - 2 * floor(delay_code / 2^(bit_n + 1)))
    alter vtrim$&bit_n dc = $&level
    let bit_n = bit_n + 1
  end
  let bit_n = 0
  while bit_n < duty_width
    let level = high * (floor(duty_code / 2^bit_n) - 2 * floor(duty_code / 2^(bit_n + 1)))
    alter vduty$&bit_n dc = $&level
    let bit_n = bit_n + 1
  end
  let moment = {$check}.end[hold]
  stop when time > $&moment
  resume
  delete all
  let hold = hold + 1
end

setplot $run
wrdata characterise.wave v(ph0) v(xrx.t0) v(xrx.t1) v(xrx.t2) v(xrx.t3) v(xrx.t4) v(xrx.t5) v(xrx.t6) v(xrx.t7) v(xrx.mid8) v(xrx.xclk.in) v(xrx.xclk.rep) v(xrx.ck) v(crx)
quit
.endc
