* tap_mux backward moves and wraps
* ----------------------------------------------------------------------------
* tap_mux_back.sp    tap_mux moves toward earlier positions
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Supply and device under test
* ----------------------------------------------------------------------------

vsupply vdd 0 {vdd}
vground vss 0 0

xmux t0 t1 t2 t3 t4 t5 t6 t7 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 inv rst_n ck ckb vdd vss tap_mux

* stand-ins for the sampler, demux4 and clkdiv clock inputs
cck  ck  vss '6f*cspread'
cckb ckb vss '4f*cspread'

* ----------------------------------------------------------------------------
* Taps
* ----------------------------------------------------------------------------

* The source delays stand in for the trimmed delay line, one step of T/15 apart.
* Two kit inverters stand in for the other two muxes on every tap.
vtap0   source0 vss pulse(0 {vdd} 100.000p 15p 15p 110p 250p)
rtap0   source0 drive0 '200*rspread'
xdrive0a vss vdd drive0 buffer0 INVx2_ASAP7_75t_L
xdrive0b vss vdd buffer0 t0 INVx2_ASAP7_75t_L
xload0a  vss vdd t0 spare0a INVx1_ASAP7_75t_L
xload0b  vss vdd t0 spare0b INVx1_ASAP7_75t_L
vtap1   source1 vss pulse(0 {vdd} 116.667p 15p 15p 110p 250p)
rtap1   source1 drive1 '200*rspread'
xdrive1a vss vdd drive1 buffer1 INVx2_ASAP7_75t_L
xdrive1b vss vdd buffer1 t1 INVx2_ASAP7_75t_L
xload1a  vss vdd t1 spare1a INVx1_ASAP7_75t_L
xload1b  vss vdd t1 spare1b INVx1_ASAP7_75t_L
vtap2   source2 vss pulse(0 {vdd} 133.333p 15p 15p 110p 250p)
rtap2   source2 drive2 '200*rspread'
xdrive2a vss vdd drive2 buffer2 INVx2_ASAP7_75t_L
xdrive2b vss vdd buffer2 t2 INVx2_ASAP7_75t_L
xload2a  vss vdd t2 spare2a INVx1_ASAP7_75t_L
xload2b  vss vdd t2 spare2b INVx1_ASAP7_75t_L
vtap3   source3 vss pulse(0 {vdd} 150.000p 15p 15p 110p 250p)
rtap3   source3 drive3 '200*rspread'
xdrive3a vss vdd drive3 buffer3 INVx2_ASAP7_75t_L
xdrive3b vss vdd buffer3 t3 INVx2_ASAP7_75t_L
xload3a  vss vdd t3 spare3a INVx1_ASAP7_75t_L
xload3b  vss vdd t3 spare3b INVx1_ASAP7_75t_L
vtap4   source4 vss pulse(0 {vdd} 166.667p 15p 15p 110p 250p)
rtap4   source4 drive4 '200*rspread'
xdrive4a vss vdd drive4 buffer4 INVx2_ASAP7_75t_L
xdrive4b vss vdd buffer4 t4 INVx2_ASAP7_75t_L
xload4a  vss vdd t4 spare4a INVx1_ASAP7_75t_L
xload4b  vss vdd t4 spare4b INVx1_ASAP7_75t_L
vtap5   source5 vss pulse(0 {vdd} 183.333p 15p 15p 110p 250p)
rtap5   source5 drive5 '200*rspread'
xdrive5a vss vdd drive5 buffer5 INVx2_ASAP7_75t_L
xdrive5b vss vdd buffer5 t5 INVx2_ASAP7_75t_L
xload5a  vss vdd t5 spare5a INVx1_ASAP7_75t_L
xload5b  vss vdd t5 spare5b INVx1_ASAP7_75t_L
vtap6   source6 vss pulse(0 {vdd} 200.000p 15p 15p 110p 250p)
rtap6   source6 drive6 '200*rspread'
xdrive6a vss vdd drive6 buffer6 INVx2_ASAP7_75t_L
xdrive6b vss vdd buffer6 t6 INVx2_ASAP7_75t_L
xload6a  vss vdd t6 spare6a INVx1_ASAP7_75t_L
xload6b  vss vdd t6 spare6b INVx1_ASAP7_75t_L
vtap7   source7 vss pulse(0 {vdd} 216.667p 15p 15p 110p 250p)
rtap7   source7 drive7 '200*rspread'
xdrive7a vss vdd drive7 buffer7 INVx2_ASAP7_75t_L
xdrive7b vss vdd buffer7 t7 INVx2_ASAP7_75t_L
xload7a  vss vdd t7 spare7a INVx1_ASAP7_75t_L
xload7b  vss vdd t7 spare7b INVx1_ASAP7_75t_L

* ----------------------------------------------------------------------------
* Select, polarity and reset
* ----------------------------------------------------------------------------

* Sources are inverted, as each drives through a kit inverter. Each change lands in the
* high phase of the old clock, as the logic would drive it.
vsel0_source sel0_source vss pwl(0.0p {0*vdd} 660.0p {0*vdd} 670.0p {1*vdd} 4301.7p {1*vdd} 4311.7p {0*vdd} 4785.0p {0*vdd} 4795.0p {1*vdd})
xsel0_driver vss vdd sel0_source sel0 INVx1_ASAP7_75t_L
vsel1_source sel1_source vss pwl(0.0p {1*vdd} 3818.3p {1*vdd} 3828.3p {0*vdd} 4301.7p {0*vdd} 4311.7p {1*vdd})
xsel1_driver vss vdd sel1_source sel1 INVx1_ASAP7_75t_L
vsel2_source sel2_source vss pwl(0.0p {1*vdd} 3335.0p {1*vdd} 3345.0p {0*vdd} 3818.3p {0*vdd} 3828.3p {1*vdd})
xsel2_driver vss vdd sel2_source sel2 INVx1_ASAP7_75t_L
vsel3_source sel3_source vss pwl(0.0p {1*vdd} 2851.7p {1*vdd} 2861.7p {0*vdd} 3335.0p {0*vdd} 3345.0p {1*vdd} 6726.7p {1*vdd} 6736.7p {0*vdd})
xsel3_driver vss vdd sel3_source sel3 INVx1_ASAP7_75t_L
vsel4_source sel4_source vss pwl(0.0p {1*vdd} 2368.3p {1*vdd} 2378.3p {0*vdd} 2851.7p {0*vdd} 2861.7p {1*vdd} 6243.3p {1*vdd} 6253.3p {0*vdd} 6726.7p {0*vdd} 6736.7p {1*vdd})
xsel4_driver vss vdd sel4_source sel4 INVx1_ASAP7_75t_L
vsel5_source sel5_source vss pwl(0.0p {1*vdd} 1885.0p {1*vdd} 1895.0p {0*vdd} 2368.3p {0*vdd} 2378.3p {1*vdd} 5760.0p {1*vdd} 5770.0p {0*vdd} 6243.3p {0*vdd} 6253.3p {1*vdd})
xsel5_driver vss vdd sel5_source sel5 INVx1_ASAP7_75t_L
vsel6_source sel6_source vss pwl(0.0p {1*vdd} 1401.7p {1*vdd} 1411.7p {0*vdd} 1885.0p {0*vdd} 1895.0p {1*vdd} 5276.7p {1*vdd} 5286.7p {0*vdd} 5760.0p {0*vdd} 5770.0p {1*vdd})
xsel6_driver vss vdd sel6_source sel6 INVx1_ASAP7_75t_L
vsel7_source sel7_source vss pwl(0.0p {1*vdd} 660.0p {1*vdd} 670.0p {0*vdd} 1401.7p {0*vdd} 1411.7p {1*vdd} 4785.0p {1*vdd} 4795.0p {0*vdd} 5276.7p {0*vdd} 5286.7p {1*vdd})
xsel7_driver vss vdd sel7_source sel7 INVx1_ASAP7_75t_L
vinv_source inv_source vss pwl(0.0p {1*vdd} 660.0p {1*vdd} 670.0p {0*vdd} 4785.0p {0*vdd} 4795.0p {1*vdd})
xinv_driver vss vdd inv_source inv INVx1_ASAP7_75t_L
vreset_source rst_n_source vss pwl(0 {vdd} 300p {vdd} 310p 0)
xreset_driver vss vdd rst_n_source rst_n INVx1_ASAP7_75t_L

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------

* Deselected tap nodes and stack nodes float at DC, and the OSDI devices add no gmin, so the
* operating point needs a shunt on every node. At 1 Gohm it draws under 1 nA.
.option rshunt=1e9
.tran 1p 7500p

.control
run
let half = v(vdd)[0] / 2

* every ck pulse after reset, and the largest excursion inside each
let shortest_high = 1
let shortest_low  = 1
let low_peak      = 0
let high_dip      = 1
let edge = 1
let last = 7.5e-09 - 300p
meas tran first_rise when v(ck)=$&half rise=1 td=700p
let now = first_rise
while now < last
  meas tran next_fall when v(ck)=$&half fall=1 td=$&now
  meas tran next_rise when v(ck)=$&half rise=1 td=$&next_fall
  if next_rise <= now
    break
  end
  let shortest_high = min(shortest_high, next_fall - now)
  let shortest_low  = min(shortest_low, next_rise - next_fall)
  let inside_high = now + 15p
  let until_fall  = next_fall - 15p
  let inside_low  = next_fall + 15p
  let until_rise  = next_rise - 15p
  meas tran dip  min v(ck) from=$&inside_high to=$&until_fall
  meas tran peak max v(ck) from=$&inside_low to=$&until_rise
  if dip < high_dip
    let high_dip = dip
  end
  if peak > low_peak
    let low_peak = peak
  end
  let now = next_rise
  let edge = edge + 1
end
let value = shortest_high * 1e12
echo "ck_shortest_high_ps = $&value"
let value = shortest_low * 1e12
echo "ck_shortest_low_ps = $&value"
let value = low_peak * 1e3
echo "ck_low_peak_mv = $&value"
let value = (v(vdd)[0] - high_dip) * 1e3
echo "ck_high_droop_mv = $&value"
echo "ck_pulses = $&edge"
.endc
