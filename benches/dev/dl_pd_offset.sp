dl_pd decision skew and hysteresis of both races
* ----------------------------------------------------------------------------
* dl_pd_offset.sp    trim phase detector skew at each race's flip
* ----------------------------------------------------------------------------

* mid8 runs dstep off the period of t0, so the skew of both edge pairs walks
* by dstep a period and each vote flips once. The second run walks back, and
* the two flips give the offset and hysteresis of each race.

* The walks cover +30 to -8 ps, because the gate load on dl_pd's t0 side puts
* the flips several picoseconds to the positive side with these equal edges,
* past the +-4 ps that served the detector without it.
.param per   = 250p
.param tedge = 15p
.param dstep = -0.1p
.param skew0 = 30p
.param start = 200p
.param stop  = 97n

* ----------------------------------------------------------------------------
* Bench inverter
* ----------------------------------------------------------------------------

.subckt bench_inv a y vdd vss fins=6
NP1 y a vdd vdd pmos_lvt L=20n nfin={fins}  asej='fins * 459e-18' adej='fins * 459e-18' psej='fins * 27n' pdej='fins * 27n'
NM1 y a vss vss nmos_lvt L=20n nfin={fins}  asej='fins * 459e-18' adej='fins * 459e-18' psej='fins * 27n' pdej='fins * 27n'
.ends bench_inv

* ----------------------------------------------------------------------------
* Clocks through 100 ohm and 15 ps edges
* ----------------------------------------------------------------------------

vsup     vdd       0  {vdd}
vt0      t0_src    0  pulse(0 {vdd} {start} {tedge} {tedge} 'per/2-tedge' {per})
vmid8    mid8_src  0  pulse(0 {vdd} 'start+skew0' {tedge} {tedge} '(per+dstep)/2-tedge' 'per+dstep')
rt0      t0_src    t0_in    '100*rspread'
rmid8    mid8_src  mid8_in  '100*rspread'

* t0: a stage output with three tap_mux inputs and the next stage
xdrv_t0  t0_in    t0_b   vdd 0  bench_inv  fins=6
xbuf_t0  t0_b     t0     vdd 0  bench_inv  fins=12
xmux_d   t0       mux_d  vdd 0  bench_inv  fins=2
xmux_e   t0       mux_e  vdd 0  bench_inv  fins=2
xmux_l   t0       mux_l  vdd 0  bench_inv  fins=2
xnext    t0       t1_in  vdd 0  bench_inv  fins=12
cw_t0    t0       0      'wire_clk*cspread'

* mid8: a first inverter of a stage, loaded by its second inverter
xdrv_m8  mid8_in  mid8_b vdd 0  bench_inv  fins=6
xbuf_m8  mid8_b   mid8   vdd 0  bench_inv  fins=12
xrep_m8  mid8     rep    vdd 0  bench_inv  fins=7
xstage8  mid8     t8     vdd 0  bench_inv  fins=12
cw_m8    mid8     0      'wire_clk*cspread'

* ----------------------------------------------------------------------------
* Detector and its loads
* ----------------------------------------------------------------------------

xpd       t0  mid8  up_rise  up_fall  vdd 0  dl_pd
xlogic_r  up_rise  logic_r  vdd 0  bench_inv  fins=2
xlogic_f  up_fall  logic_f  vdd 0  bench_inv  fins=2
cw_rise   up_rise  0  'wire*cspread'
cw_fall   up_fall  0  'wire*cspread'

.csparam skew_step = {dstep}
.csparam period    = {per}

* ----------------------------------------------------------------------------
* Sweeps
* ----------------------------------------------------------------------------

.options rshunt=1e12
.tran 1p {stop} 0 1p

.control
option method=gear

* mid8 walking earlier: each vote rises once
run
let half   = v(vdd)[0] / 2
let settle = 1n
meas tran flip_r when v(up_rise)=$&half rise=1 td=$&settle
meas tran flip_f when v(up_fall)=$&half rise=1 td=$&settle
let window = flip_r - 0.9 * period
meas tran mid_r when v(mid8)=$&half rise=1 td=$&window
let early = mid_r - period / 2
meas tran t0_r when v(t0)=$&half rise=1 td=$&early
let window = flip_f - 0.9 * period
meas tran mid_f when v(mid8)=$&half fall=1 td=$&window
let early = mid_f - period / 2
meas tran t0_f when v(t0)=$&half fall=1 td=$&early
let set_rise = (mid_r - t0_r) * 1e12
let set_fall = (mid_f - t0_f) * 1e12
let vote_delay = (flip_r - mid_r) * 1e12
echo "skew_set_rise_ps = $&set_rise"
echo "skew_set_fall_ps = $&set_fall"
echo "vote_delay_ps = $&vote_delay"
set keep_rise = "$&set_rise"
set keep_fall = "$&set_fall"

* mid8 walking later: each vote falls once
alterparam dstep = 0.1p
alterparam skew0 = -8p
reset
run
let half   = v(vdd)[0] / 2
let period = 250e-12
let settle = 1n
meas tran flip_r when v(up_rise)=$&half fall=1 td=$&settle
meas tran flip_f when v(up_fall)=$&half fall=1 td=$&settle
let window = flip_r - 0.9 * period
meas tran mid_r when v(mid8)=$&half rise=1 td=$&window
let early = mid_r - period / 2
meas tran t0_r when v(t0)=$&half rise=1 td=$&early
let window = flip_f - 0.9 * period
meas tran mid_f when v(mid8)=$&half fall=1 td=$&window
let early = mid_f - period / 2
meas tran t0_f when v(t0)=$&half fall=1 td=$&early
let clear_rise = (mid_r - t0_r) * 1e12
let clear_fall = (mid_f - t0_f) * 1e12
echo "skew_clear_rise_ps = $&clear_rise"
echo "skew_clear_fall_ps = $&clear_fall"

* The vote is set by the first edge pair whose skew has passed the threshold,
* so the threshold lies half a skew step back towards the previous pair.
let offset_rise     = ($keep_rise + clear_rise) / 2
let offset_fall     = ($keep_fall + clear_fall) / 2
let hysteresis_rise = clear_rise - $keep_rise - 0.1
let hysteresis_fall = clear_fall - $keep_fall - 0.1
echo "offset_rise_ps = $&offset_rise"
echo "offset_fall_ps = $&offset_fall"
echo "hysteresis_rise_ps = $&hysteresis_rise"
echo "hysteresis_fall_ps = $&hysteresis_fall"
.endc
