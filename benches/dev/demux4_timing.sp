demux4 flop timing bench
* ----------------------------------------------------------------------------
* demux4_timing.sp    setup, hold and clock to output of both stages
* ----------------------------------------------------------------------------

.param d_time     = 800p
.param d_initial  = 0
.param clk2g_edge = 1400p
.param output     = 1f

* Dynamic nodes float at DC, and the operating point needs a path to ground at
* every node. 100 Mohm moves a held node by under 10 mV in a 500 ps period.
.options method=gear rshunt=1e8

* ----------------------------------------------------------------------------
* Supplies and sources
* ----------------------------------------------------------------------------

Vdd  vdd  0  {vdd}
Vss  vss  0  0

* 4 GHz clock, falling edges at the pin near 244 ps + n * 250 ps
Vck   ck_source  vss  PULSE(0 {vdd} 100p 15p 15p 110p 250p)
Xck1  vss vdd ck_source ck_source_bar  INVx2_ASAP7_75t_L
Xck2  vss vdd ck_source_bar clk        INVx4_ASAP7_75t_L

* 2 GHz clock, third rising edge at clk2g_edge
Vc2   clk2g_source  vss  PULSE(0 {vdd} {clk2g_edge - 1000p} 15p 15p 235p 500p)
Xc21  vss vdd clk2g_source clk2g_source_bar  INVx2_ASAP7_75t_L
Xc22  vss vdd clk2g_source_bar clk2g         INVx8_ASAP7_75t_L

* One data step, inverted at the source
Vd  d_source  vss  PWL(0 {vdd * (1 - d_initial)} {d_time} {vdd * (1 - d_initial)} {d_time + 15p} {vdd * d_initial})
Xd  vss vdd d_source d  INVx1_ASAP7_75t_L

* ----------------------------------------------------------------------------
* Demultiplexer and loads
* ----------------------------------------------------------------------------

Xdemux  d clk clk2g q0 q1 q2 q3 vdd vss  demux4

Cq0  q0  vss  'output*cspread'
Cq1  q1  vss  'output*cspread'
Cq2  q2  vss  'output*cspread'
Cq3  q3  vss  'output*cspread'

* ----------------------------------------------------------------------------
* Binary search of each boundary
* ----------------------------------------------------------------------------

* A new value passes when it arrives with at most 10 % more clock to output
* delay than with a wide margin. An old value passes when the output keeps
* it within 10 % of the supply.
.control
compose results values 0 0 0 0 0 0 0 0
compose nominal values 0 0 0 0

let case = 0
while case < 8
  let stage    = 1 + floor(case / 4)
  let initial  = floor(case / 2) - 2 * floor(case / 4)
  let hold     = case - 2 * floor(case / 2)
  let expected = initial * hold + (1 - initial) * (1 - hold)
  if stage = 1
    let good = 800e-12 + hold * 350e-12
    let bad  = 1020e-12 - hold * 70e-12
  else
    let good = 1400e-12 - hold * 300e-12
    let bad  = 1220e-12 + hold * 80e-12
  end

  let try = 0
  while try < 9
    if try = 0
      let point = good
    else
      let point = (good + bad) / 2
    end
    if stage = 1
      alterparam d_time = $&point
      alterparam d_initial = $&initial
      alterparam clk2g_edge = 1400e-12
    else
      alterparam d_time = 1140e-12
      alterparam d_initial = $&initial
      alterparam clk2g_edge = $&point
    end
    reset
    tran 1p 1.6n 0 1p
    let half = v(vdd)[0] / 2

    * Clock and data crossings at the pins
    if stage = 1
      meas tran edge when v(clk)=$&half fall=4
      meas tran data when v(d)=$&half cross=1
      let probe = edge + 150e-12
      meas tran level find v(xdemux.s0_slave) at=$&probe
      meas tran high max v(xdemux.s0_slave) from=$&edge to=$&probe
      meas tran low min v(xdemux.s0_slave) from=$&edge to=$&probe
    else
      meas tran edge when v(clk2g)=$&half rise=3
      meas tran data when v(xdemux.s0_slave)=$&half cross=1 td=900p
      let probe = edge + 150e-12
      meas tran level find v(q0) at=$&probe
      meas tran high max v(q0) from=$&edge to=$&probe
      meas tran low min v(q0) from=$&edge to=$&probe
    end

    * Pass or fail
    let passed = 0
    if (level gt half) eq expected
      if hold = 1
        if initial = 1
          let passed = (low gt 0.9 * v(vdd)[0])
        else
          let passed = (high lt 0.1 * v(vdd)[0])
        end
      else
        if stage = 1
          meas tran output when v(xdemux.s0_slave)=$&half cross=1 td=$&edge
        else
          meas tran output when v(q0)=$&half cross=1 td=$&edge
        end
        let delay = output - edge
        if try = 0
          let nominal[2 * (stage - 1) + initial] = delay
        end
        let passed = (delay le 1.1 * nominal[2 * (stage - 1) + initial])
      end
    end
    if try = 0
      if passed = 0
        echo case $&case fails at its wide margin
        let results[case] = 1
      end
    end

    if passed = 1
      let good = point
      if hold = 1
        let results[case] = data - edge
      else
        let results[case] = edge - data
      end
    else
      let bad = point
    end
    let try = try + 1
    destroy all
  end
  let figure = results[case]
  echo case $&case stage $&stage initial $&initial hold $&hold figure $&figure
  let case = case + 1
end
let figure = results[0]
echo stage1_setup_rise = $&figure
let figure = results[1]
echo stage1_hold_rise = $&figure
let figure = results[2]
echo stage1_setup_fall = $&figure
let figure = results[3]
echo stage1_hold_fall = $&figure
let figure = results[4]
echo stage2_setup_rise = $&figure
let figure = results[5]
echo stage2_hold_rise = $&figure
let figure = results[6]
echo stage2_setup_fall = $&figure
let figure = results[7]
echo stage2_hold_fall = $&figure
.endc
