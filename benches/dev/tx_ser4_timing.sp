tx_ser4 setup and hold of a data slice
* ----------------------------------------------------------------------------
* tx_ser4_timing.sp    Serialiser setup and hold sweeps
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Bench inverter
* ----------------------------------------------------------------------------

* Same fins as the kit's INVx2 (3 fins, two fingers). The kit's cell netlist names its
* devices M, which the OSDI models refuse, so the bench keeps its own copy.
.subckt bench_inv a y vdd vss fins=6
NP1 y a vdd vdd pmos_lvt L=20n nfin={fins}  asej='fins * 459e-18' adej='fins * 459e-18' psej='fins * 27n' pdej='fins * 27n'
NM1 y a vss vss nmos_lvt L=20n nfin={fins}  asej='fins * 459e-18' adej='fins * 459e-18' psej='fins * 27n' pdej='fins * 27n'
.ends

* ----------------------------------------------------------------------------
* Sweep parameters
* ----------------------------------------------------------------------------

* switch   time of the d0 change at its source
* before   d0 before the change, after  d0 after it
* other    level of d1, d2 and d3
.param switch = 900p
.param before = 0
.param after  = 1
.param other  = 0

* ----------------------------------------------------------------------------
* Supplies, phases and data
* ----------------------------------------------------------------------------

vbench  vdd_bench  0  {vdd}
vser    vdd_ser    0  {vdd}

vph0    ph0_src    0  pulse(0 {vdd} 100p 15p 15p 235p 500p)
vph90   ph90_src   0  pulse(0 {vdd} 225p 15p 15p 235p 500p)
vph180  ph180_src  0  pulse(0 {vdd} 350p 15p 15p 235p 500p)
vph270  ph270_src  0  pulse(0 {vdd} 475p 15p 15p 235p 500p)

xph0_a    ph0_src    ph0_b    vdd_bench 0  bench_inv fins=6
xph0_b    ph0_b      ph0      vdd_bench 0  bench_inv fins=12
xph90_a   ph90_src   ph90_b   vdd_bench 0  bench_inv fins=6
xph90_b   ph90_b     ph90     vdd_bench 0  bench_inv fins=12
xph180_a  ph180_src  ph180_b  vdd_bench 0  bench_inv fins=6
xph180_b  ph180_b    ph180    vdd_bench 0  bench_inv fins=12
xph270_a  ph270_src  ph270_b  vdd_bench 0  bench_inv fins=6
xph270_b  ph270_b    ph270    vdd_bench 0  bench_inv fins=12

* sources carry the complement, the bench inverter flips it
vdata0  data0_b  0  pwl(0 {vdd*(1-before)} {switch-7.5p} {vdd*(1-before)} {switch+7.5p} {vdd*(1-after)})
vother  other_b  0  {vdd*(1-other)}
vhigh   high     0  {vdd}

xdata0  data0_b  d0    vdd_bench 0  bench_inv
xdata1  other_b  d1    vdd_bench 0  bench_inv
xdata2  other_b  d2    vdd_bench 0  bench_inv
xdata3  other_b  d3    vdd_bench 0  bench_inv
xidle   high     zero  vdd_bench 0  bench_inv

* ----------------------------------------------------------------------------
* Serialiser and its load
* ----------------------------------------------------------------------------

xser   d0 d1 d2 d3 ph0 ph90 ph180 ph270 out  vdd_ser 0  tx_ser4
xsst   out zero pad  vdd_bench 0  tx_sst
cpad   pad 0  '150f*cspread'
xterm  pad vdd_bench 0  rx_term

* ----------------------------------------------------------------------------
* Sweeps
* ----------------------------------------------------------------------------

* Window 0 of the third cycle opens at the ph0 edge near 1.12 ns and closes at the ph90
* edge 125 ps later. Setup is the latest d0 edge, before the window opens, that moves the
* out edge by less than 2 ps. Hold is the earliest d0 edge, after the window closes, that
* leaves a glitch on out below 10 % of the supply. Both are read at vdd/2 on the pins.
.control
* Every tran opens a new plot, so results that outlive a run are kept in variables.
set push   = 2e-12
set glitch = 0.1
set step   = 4e-12

foreach rising 1 0
  if $rising eq 1
    alterparam before = 0
    alterparam after  = 1
    alterparam other  = 0
  else
    alterparam before = 1
    alterparam after  = 0
    alterparam other  = 1
  end

  * setup
  alterparam switch = 600p
  reset
  tran 0.5p 1.5n
  let supply = v(vdd_bench)[0]
  let half   = supply / 2
  meas tran opens  when v(ph0)=$&half rise=3
  meas tran closes when v(ph90)=$&half rise=3
  let from = opens - 50p
  meas tran edge   when v(out)=$&half cross=1 from=$&from
  let reference = edge - opens
  set supply    = "$&supply"
  set half      = "$&half"
  set opens     = "$&opens"
  set closes    = "$&closes"
  set reference = "$&reference"
  set from      = "$&from"

  set lead = 40e-12
  set pass = 40e-12
  set pass_delay = 0
  while $lead > -40e-12
    let source = $opens - $lead - 10e-12
    alterparam switch = $&source
    reset
    tran 0.5p 1.5n
    meas tran data_at when v(d0)=$half cross=1 from=500p
    meas tran edge    when v(out)=$half cross=1 from=$from
    let margin = $opens - data_at
    let delay  = edge - $opens - $reference
    if delay < $push
      set pass = "$&margin"
      set pass_delay = "$&delay"
    else
      let setup = $pass - ($push - $pass_delay) * ($pass - margin) / (delay - $pass_delay)
      let setup_ps = 1e12 * setup
      if $rising eq 1
        echo "setup_rise_ps = $&setup_ps"
      else
        echo "setup_fall_ps = $&setup_ps"
      end
      break
    end
    let lead = $lead - $step
    set lead = "$&lead"
  end

  * hold
  set lag = 40e-12
  set pass = 40e-12
  set pass_size = 0
  while $lag > -60e-12
    let source = $closes + $lag - 10e-12
    alterparam switch = $&source
    reset
    tran 0.5p 1.5n
    meas tran data_at when v(d0)=$half cross=1 from=500p
    let window_from = $opens + 20e-12
    let window_to   = $closes + 125e-12
    if $rising eq 1
      meas tran peak max v(out) from=$&window_from to=$&window_to
      let size = peak / $supply
    else
      meas tran trough min v(out) from=$&window_from to=$&window_to
      let size = ($supply - trough) / $supply
    end
    let margin = data_at - $closes
    if size < $glitch
      set pass = "$&margin"
      set pass_size = "$&size"
    else
      let hold = $pass - ($glitch - $pass_size) * ($pass - margin) / (size - $pass_size)
      let hold_ps = 1e12 * hold
      if $rising eq 1
        echo "hold_rise_ps = $&hold_ps"
      else
        echo "hold_fall_ps = $&hold_ps"
      end
      break
    end
    let lag = $lag - $step
    set lag = "$&lag"
  end
end
.endc
