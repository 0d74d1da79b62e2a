knitphase sampler offset: input trip point against vref by binary search
* ----------------------------------------------------------------------------
* sampler_offset.sp    input trip point of one sampler, binary search
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Search range and the first trial's offset from vref
* ----------------------------------------------------------------------------
.param vos=0 low=-64m high=64m steps=8

vdd  vdd  0  {vdd}

* ----------------------------------------------------------------------------
* Clock: 4 GHz from 40 ps, behind its source resistance
* ----------------------------------------------------------------------------

* The sampler needs one clock period after the operating point before its
* decisions follow the input, so the edge at 40 ps decides nothing and the
* search takes one decision on each edge from 290 ps.
vclk   clks  0    pulse(0 {vdd} 40p 15p 15p 110p 250p)
rclk   clks  clk  '100*rspread'
cwclk  clk   0    'wire*cspread'

* ----------------------------------------------------------------------------
* Data input: the pad behind its termination and line (25 ohm), 150 fF pad
* ----------------------------------------------------------------------------
vin   ins  0   {0.75*vdd+vos}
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
* Sampler under test and its load
* ----------------------------------------------------------------------------
xdut  in vref clk en q vdd 0  sampler

* The sampler output drives nothing in demux4 but its first flop, so that flop
* with demux4's clock inverter and the lane's wire load stands in for it.
nclkp  clkb  clk  vdd  vdd  pmos_lvt  L=20n  nfin=2  asej='2 * 459e-18' adej='2 * 459e-18' psej='2 * 27n' pdej='2 * 27n'
nclkn  clkb  clk  0    0    nmos_lvt  L=20n  nfin=2  asej='2 * 459e-18' adej='2 * 459e-18' psej='2 * 27n' pdej='2 * 27n'
xflop  q clk clkb slave flop_out vdd 0  dyn_flop4g
cwq    q     0  'wire*cspread'
cwclkb clkb  0  'wire*cspread'

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

.csparam supply = {vdd}
.csparam search_low = {low}
.csparam search_high = {high}
.csparam search_steps = {steps}

* A 100 Mohm shunt on every node gives the dynamic flop a DC path (7 nA at vdd).
* The trapezoidal rule at a 1 ps maximum step is the setting the convergence check chose.
.options rshunt=1e8 method=trap
.tran 1p {40p+250p*(steps+0.6)} 0 1p

.control
let middle = supply / 2
let vref_level = 0.75 * supply
let low = search_low
let high = search_high
let trial = (low + high) / 2
alterparam vos = $&trial
reset

* Each decision is read 150 ps after its edge, after the clock has fallen, and
* the next trial is applied there, 100 ps ahead of the next edge.
let step = 0
while step < search_steps
  let pause = 440e-12 + step * 250e-12
  stop when time = $&pause
  let step = step + 1
end
run

* q high means the input lies above the trip point, so the trip point is below the trial
let step = 0
while step < search_steps
  let qend = v(q)[length(time) - 1]
  echo "trial_$&step = $&trial"
  echo "q_$&step = $&qend"
  if qend > middle
    let high = trial
  else
    let low = trial
  end
  let trial = (low + high) / 2
  let level = vref_level + trial
  alter vin dc = $&level
  let step = step + 1
  if step < search_steps
    resume
  end
end
let found = (low + high) / 2
echo "trip = $&found"
quit
.endc
