dl_pd decision skew and hysteresis
* ----------------------------------------------------------------------------
* dl_pd_offset.sp    Trim phase detector decision skew
* ----------------------------------------------------------------------------

* mid8 runs dstep slower than t0, so the skew at the detector walks by dstep every
* cycle and up flips once. Both directions are swept to expose any hysteresis.

.param per   = 250p
.param tedge = 15p
.param dstep = 0.1p
.param skew0 = -6p
.param start = 200p

* ----------------------------------------------------------------------------
* Bench inverter
* ----------------------------------------------------------------------------

* Same fins as the kit's INVx2 (3 fins, two fingers). The kit's cell netlist names its
* devices M, which the OSDI models refuse, so the bench keeps its own copy.
.subckt bench_inv a y vdd vss fins=6
NP1 y a vdd vdd pmos_lvt L=20n nfin={fins}
NM1 y a vss vss nmos_lvt L=20n nfin={fins}
.ends

* ----------------------------------------------------------------------------
* Clocks
* ----------------------------------------------------------------------------

vsup     vdd      0  {vdd}
vt0      t0_src   0  pulse({vdd} 0 {start} {tedge} {tedge} 'per/2-tedge' {per})
vmid8    mid8_src 0  pulse({vdd} 0 'start+skew0' {tedge} {tedge} '(per+dstep)/2-tedge' 'per+dstep')

* tap t0: delay stage output, three tap_mux inputs and the next stage
xdrv_t0  t0_src  t0    vdd 0  bench_inv  fins=4
xmux_d   t0      mux_d vdd 0  bench_inv  fins=2
xmux_e   t0      mux_e vdd 0  bench_inv  fins=2
xmux_l   t0      mux_l vdd 0  bench_inv  fins=2
xnext    t0      t1in  vdd 0  bench_inv  fins=4
cw_t0    t0      0     'wire_clk*cspread'

* mid8: first inverter of stage 8, loaded by its second inverter
xdrv_m8  mid8_src mid8 vdd 0  bench_inv  fins=4
xstage8  mid8    t8    vdd 0  bench_inv  fins=4
cw_m8    mid8    0     'wire_clk*cspread'

* ----------------------------------------------------------------------------
* Detector and its load
* ----------------------------------------------------------------------------

xpd      t0  mid8  up  vdd 0  dl_pd
xtrim    up  upq   vdd 0  bench_inv  fins=2
cw_up    up  0     'wire*cspread'

.ic v(up)=0 v(xpd.upb)={vdd}

* ----------------------------------------------------------------------------
* Sweeps
* ----------------------------------------------------------------------------

.control
* skew rising: first cycle with up = 1
tran 0.5p 33n
let half = v(vdd)[0] / 2
let period = 250e-12
meas tran t_flip when v(up)=$&half rise=1
let window = t_flip - 0.9 * period
meas tran t_clock when v(mid8)=$&half rise=1 td=$&window
let early = t_clock - period / 2
meas tran t_data when v(t0)=$&half rise=1 td=$&early
let skew_rise = (t_clock - t_data - 0.05e-12) * 1e12
let delay_rise = (t_flip - t_clock) * 1e12
echo "skew_rise_ps = $&skew_rise"
echo "clk_up_flip_rise_ps = $&delay_rise"
set rise_ps = "$&skew_rise"

* skew falling: first cycle with up = 0
alterparam dstep = -0.1e-12
alterparam skew0 = 6e-12
reset
tran 0.5p 33n
let half = v(vdd)[0] / 2
let period = 250e-12
meas tran t_first when v(up)=$&half rise=1
meas tran t_clock0 when v(mid8)=$&half rise=1
let delay_nominal = (t_first - t_clock0) * 1e12
echo "clk_up_nominal_ps = $&delay_nominal"
meas tran t_flip when v(up)=$&half fall=1
let window = t_flip - 0.9 * period
meas tran t_clock when v(mid8)=$&half rise=1 td=$&window
let early = t_clock - period / 2
meas tran t_data when v(t0)=$&half rise=1 td=$&early
let skew_fall = (t_clock - t_data + 0.05e-12) * 1e12
let delay_fall = (t_flip - t_clock) * 1e12
echo "skew_fall_ps = $&skew_fall"
echo "clk_up_flip_fall_ps = $&delay_fall"
let offset = ($rise_ps + skew_fall) / 2
let hysteresis = $rise_ps - skew_fall
echo "offset_ps = $&offset"
echo "hysteresis_ps = $&hysteresis"
.endc
