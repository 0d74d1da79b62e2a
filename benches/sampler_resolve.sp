knitphase sampler resolve time: 10 mV against vref, demux4 load
* ----------------------------------------------------------------------------
* sampler_resolve.sp    clock edge to the falling StrongARM output
* ----------------------------------------------------------------------------

.param dv=10m

vdd  vdd  0  {vdd}

* ----------------------------------------------------------------------------
* Clocks: 4 GHz and demux4's 2 GHz, each behind its source resistance
* ----------------------------------------------------------------------------
vclk    clks    0       pulse(0 {vdd} 100p 15p 15p 110p 250p)
rclk    clks    clk     '100*rspread'
cwclk   clk     0       'wire*cspread'
vclk2g  clk2gs  0       pulse(0 {vdd} 220p 15p 15p 235p 500p)
rclk2g  clk2gs  clk2g   '100*rspread'

* ----------------------------------------------------------------------------
* Data input: +dv and -dv about vref in turn, changing at the clock's fall
* ----------------------------------------------------------------------------

* Each decision is the opposite of the one before, so the SR latch flips every time.
vin   ins  0   pulse({0.75*vdd-dv} {0.75*vdd+dv} 222.5p 20p 20p 230p 500p)
rin   ins  in  '25*rspread'
cin   in   0   '150f*cspread'

* ----------------------------------------------------------------------------
* RX boundary: vref and enable behind 1 kohm, as in the lane
* ----------------------------------------------------------------------------
vvref  vrefs  0     {0.75*vdd}
rvref  vrefs  vref  1k
cvref  vref   0     200f
ven    ens    0     {vdd}
ren    ens    en    1k

* ----------------------------------------------------------------------------
* Sampler under test and its demux4
* ----------------------------------------------------------------------------
xdut  in vref clk en q vdd 0  sampler
xdem  q clk clk2g q0 q1 q2 q3 vdd 0  demux4
cwq   q  0  'wire*cspread'

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

.csparam supply = {vdd}

* A 100 Mohm shunt on every node gives the dynamic flops a DC path (7 nA at vdd).
* The trapezoidal rule at a 1 ps maximum step is the setting the convergence check chose.
.options rshunt=1e8 method=trap
.tran 1p 2.2n 0 1p

.control
run
let middle = supply / 2

* edge 6 sees +dv (out_in falls), edge 7 sees -dv (out_ref falls)
meas tran resolve_high  trig v(clk) val=$&middle rise=6 targ v(xdut.out_in)  val=$&middle fall=1 td=1350p
meas tran resolve_low   trig v(clk) val=$&middle rise=7 targ v(xdut.out_ref) val=$&middle fall=1 td=1600p
meas tran clk_q_rise    trig v(clk) val=$&middle rise=6 targ v(q)            val=$&middle rise=1 td=1350p
meas tran clk_q_fall    trig v(clk) val=$&middle rise=7 targ v(q)            val=$&middle fall=1 td=1600p
meas tran q_high        find v(q) at=1.58n
meas tran q_low         find v(q) at=1.83n
let resolve_high_ps = resolve_high * 1e12
let resolve_low_ps = resolve_low * 1e12
let clk_q_rise_ps = clk_q_rise * 1e12
let clk_q_fall_ps = clk_q_fall * 1e12
echo "resolve_high_ps = $&resolve_high_ps"
echo "resolve_low_ps = $&resolve_low_ps"
echo "clk_q_rise_ps = $&clk_q_rise_ps"
echo "clk_q_fall_ps = $&clk_q_fall_ps"
quit
.endc
