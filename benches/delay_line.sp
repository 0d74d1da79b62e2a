* knitphase delay line: forwarded clock through pad, channel and receiver into the trimmed line

.include $ROOT/spice/tx_lane.sp
.include $ROOT/spice/delay_line.sp
.include $ROOT/channel/channel.sp

* ----------------------------------------------------------------------------
* Defaults (the lane script sets every one)
* ----------------------------------------------------------------------------
.param tstop=26n tphase=100p
.param half=0 biasic=0.35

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
* TX: clock lane (1010)
* ----------------------------------------------------------------------------
rhi vddc one 1k
rlo zero 0 1k
xtxc one zero one zero ph0 ph90 ph180 ph270 zero ctx vddc 0 tx_lane

* ----------------------------------------------------------------------------
* Channel: clock between quiet lines; the data pad idles at its termination
* ----------------------------------------------------------------------------
xchc cq1tx ctx cq2tx cq1rx crx cq2rx channel
rcq1t cq1tx vbench 50
rcq2t cq2tx vbench 50
xtcq1 cq1rx vbench 0 rx_term
xtcq2 cq2rx vbench 0 rx_term

* ----------------------------------------------------------------------------
* RX boundary: mode and trim codes through source impedance
* ----------------------------------------------------------------------------
vhalf  halfs  0 {vdd*half}
rhalf  halfs  half_in 1k
.include codes.sp

* ----------------------------------------------------------------------------
* Clock receiver, delay line and trim detector
* ----------------------------------------------------------------------------
xtermc crx vddc 0 rx_term
xclk crx ck vddc 0 clk_rx
xline ck t0 t1 t2 t3 t4 t5 t6 t7 t8 mid8 half_in trim_0 trim_1 trim_2 trim_3 trim_4 vddc 0 delay_line
xpd t0 mid8 up vddc 0 dl_pd
cup up 0 0.5f

* ----------------------------------------------------------------------------
* Each tap drives the input stage of three tap_mux: a 2+2-fin inverter each
* ----------------------------------------------------------------------------
.subckt mux_input t vdd vss
NP1 out t vdd vdd pmos_lvt L=20n nfin=2
NM1 out t vss vss nmos_lvt L=20n nfin=2
cout out vss 'wire_clk*cspread'
.ends mux_input
xin0a t0 vdd 0 mux_input
xin0b t0 vdd 0 mux_input
xin0c t0 vdd 0 mux_input
xin1a t1 vdd 0 mux_input
xin1b t1 vdd 0 mux_input
xin1c t1 vdd 0 mux_input
xin2a t2 vdd 0 mux_input
xin2b t2 vdd 0 mux_input
xin2c t2 vdd 0 mux_input
xin3a t3 vdd 0 mux_input
xin3b t3 vdd 0 mux_input
xin3c t3 vdd 0 mux_input
xin4a t4 vdd 0 mux_input
xin4b t4 vdd 0 mux_input
xin4c t4 vdd 0 mux_input
xin5a t5 vdd 0 mux_input
xin5b t5 vdd 0 mux_input
xin5c t5 vdd 0 mux_input
xin6a t6 vdd 0 mux_input
xin6b t6 vdd 0 mux_input
xin6c t6 vdd 0 mux_input
xin7a t7 vdd 0 mux_input
xin7b t7 vdd 0 mux_input
xin7c t7 vdd 0 mux_input
cw_ck ck 0 'wire_clk*cspread'

* The coupling capacitor starts charged to its working voltage; the run starts from zero elsewhere.
.ic v(crx)={0.75*vdd} v(xclk.bias)={biasic}
* Gear integration: with the trapezoidal rule the step collapsed on the pad nodes at ff.
.options rshunt=1e12 method=gear
.tran 1p {tstop} 0 4p uic
