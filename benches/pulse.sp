knitphase pulse response: driver, channel, pads and termination
* ----------------------------------------------------------------------------
* pulse.sp    isolated ones on the victim and each aggressor
* ----------------------------------------------------------------------------

.include $ROOT/spice/tx_lane.sp
.include $ROOT/channel/channel.sp

* ----------------------------------------------------------------------------
* Defaults (the lane script sets every one)
* ----------------------------------------------------------------------------
.param tstop=26n tphase=100p

* ----------------------------------------------------------------------------
* Supplies: data lane, clock lane, bench drivers
* ----------------------------------------------------------------------------
vdd   vdd   0 {vdd}
vddc  vddc  0 {vdd}
vbench vbench 0 {vdd}

* ----------------------------------------------------------------------------
* TX phases, 2 GHz, 15 ps edges behind 100 ohm
* ----------------------------------------------------------------------------
vph0   ph0s   0 pulse(0 {vdd} {tphase}      15p 15p 235p 500p)
vph90  ph90s  0 pulse(0 {vdd} {tphase+125p} 15p 15p 235p 500p)
vph180 ph180s 0 pulse(0 {vdd} {tphase+250p} 15p 15p 235p 500p)
vph270 ph270s 0 pulse(0 {vdd} {tphase+375p} 15p 15p 235p 500p)
rph0 ph0s ph0 100
rph90 ph90s ph90 100
rph180 ph180s ph180 100
rph270 ph270s ph270 100

* ----------------------------------------------------------------------------
* Stimulus: data lanes d0..d3 behind 100 ohm, and aggressors
* ----------------------------------------------------------------------------
.include stimulus.sp
rd0 ds0 d0 100
rd1 ds1 d1 100
rd2 ds2 d2 100
rd3 ds3 d3 100
rag1 ag1s ag1tx 50
rag2 ag2s ag2tx 50

* ----------------------------------------------------------------------------
* TX data lane
* ----------------------------------------------------------------------------
rlo zero 0 1k
xtxd d0 d1 d2 d3 ph0 ph90 ph180 ph270 zero dtx vdd 0 tx_lane

* ----------------------------------------------------------------------------
* Channel and RX front end: termination and four idle samplers on the pad
* ----------------------------------------------------------------------------
xchd ag1tx dtx ag2tx ag1rx drx ag2rx channel
xtag1 ag1rx vbench 0 rx_term
xtag2 ag2rx vbench 0 rx_term
xtermd drx vdd 0 rx_term
vvref vrefs 0 {0.75*vdd}
rvref vrefs vref 1k
cvref vref 0 200f
ridle idle 0 1k
xsampr drx vref idle idle sr vdd 0 sampler
xsampf drx vref idle idle sf vdd 0 sampler
xsampe drx vref idle idle se vdd 0 sampler
xsampl drx vref idle idle sl vdd 0 sampler

* A 100 Mohm shunt on every node gives the dynamic flops and switched loads a DC path (7 nA at vdd).
* The trapezoidal rule at a 1 ps maximum step is the setting the convergence check chose.
.options rshunt=1e8 method=trap
.tran 1p {tstop} 0 1p

.control
* operating point by a pseudo-transient from zero with the sources at their t = 0 values
optran 0 0 0 2p 0.5n 0
run
set wr_singlescale
wrdata pulse.wave v(ph0) v(drx)
quit
.endc
