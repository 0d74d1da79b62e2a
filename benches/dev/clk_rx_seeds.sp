clk_rx duty at a few trim codes behind the clock lane, one mismatch seed a run
* ----------------------------------------------------------------------------
* clk_rx_seeds.sp    clk_rx duty against its trim code
* ----------------------------------------------------------------------------

.include $ROOT/spice/tx_lane.sp
.include $ROOT/channel/channel.sp

* ----------------------------------------------------------------------------
* Schedule
* ----------------------------------------------------------------------------

* The clock settles for settle at code lo_code, then each code lo_code +
* k*step_code (at most hi_code) is held for hold, n_codes codes in all. The
* code acts on the second stage, so it takes effect within a period of its
* change and the bias point does not move. The script writes start.sp with
* the coupling node's running bias, adds one seed's delvtrand alters to the
* control block, and reads the duty of ck in each hold.
.param period    = 250p
.param tphase    = 100p
.param settle    = 2n
.param hold      = 750p
.param lo_code   = 2
.param step_code = 15
.param hi_code   = 61
.param n_codes   = 5
.param tstop     = 'settle + (n_codes - 1)*hold'

.csparam settle_time = {settle}
.csparam hold_time   = {hold}
.csparam code_first  = {lo_code}
.csparam code_step   = {step_code}
.csparam code_last   = {hi_code}
.csparam hold_count  = {n_codes}
.csparam supply      = {vdd}

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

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
* Duty code from the logic, behind 1 kohm
* ----------------------------------------------------------------------------

vduty0  duty0s  0  0
vduty1  duty1s  0  0
vduty2  duty2s  0  0
vduty3  duty3s  0  0
vduty4  duty4s  0  0
vduty5  duty5s  0  0
rduty0  duty0s  duty0  1k
rduty1  duty1s  duty1  1k
rduty2  duty2s  duty2  1k
rduty3  duty3s  duty3  1k
rduty4  duty4s  duty4  1k
rduty5  duty5s  duty5  1k

* ----------------------------------------------------------------------------
* Receiver and the delay line's first stage as its load
* ----------------------------------------------------------------------------

* Stage 0 sits at delay code 32 and full speed, its code lines on the rails.
xtermc  crx  vddc 0  rx_term
xrx     crx  ck  duty0 duty1 duty2 duty3 duty4 duty5  vddr  vddr 0  clk_rx
xstage0 ck  t0  mid0  0 vddr  0 0 0 0 0 vddr  vddr vddr vddr vddr vddr 0  vddr 0  dl_stage
cw_ck   ck  0  'wire_clk*cspread'
cw_t0   t0  0  'wire_clk*cspread'

.include start.sp

.options rshunt=1e8 method=trap
.tran 1p {tstop} 0 1p

.control
* source stepping keeps the .ic of start.sp exactly
optran 0 0 1 2p 0.5n 0
let high = supply
let total = hold_count
let code = code_first
let bit_n = 0
while bit_n < 6
  let level = high * (floor(code / 2^bit_n) - 2 * floor(code / 2^(bit_n + 1)))
  alter vduty$&bit_n dc = $&level
  let bit_n = bit_n + 1
end
let moment = settle_time
echo "hold_start_0 = 0"
echo "hold_code_0 = $&code"
stop when time > $&moment
run

* one code a hold, each set as the one before ends
set run = $curplot
let high = supply
let total = hold_count
let hold = 1
while hold < total
  delete all
  let code = code_first + hold * code_step
  if code gt code_last
    let code = code_last
  end
  let moment = settle_time + (hold - 1) * hold_time
  echo "hold_start_$&hold = $&moment"
  echo "hold_code_$&hold = $&code"
  let bit_n = 0
  while bit_n < 6
    let level = high * (floor(code / 2^bit_n) - 2 * floor(code / 2^(bit_n + 1)))
    alter vduty$&bit_n dc = $&level
    let bit_n = bit_n + 1
  end
  let moment = settle_time + hold * hold_time
  stop when time > $&moment
  resume
  let hold = hold + 1
end
delete all

setplot $run
set wr_singlescale
wrdata clk_rx_seeds.wave v(ck) v(ph0) v(xrx.in) v(xrx.rep)
quit
.endc
