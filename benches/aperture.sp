* knitphase sampler aperture: decision against the time of an input step

* ----------------------------------------------------------------------------
* Step offset and direction (stepped by the bench script)
* ----------------------------------------------------------------------------
.param toff=0 direction=1 tedge=450p

vdd    vdd    0 {vdd}
vbench vbench 0 {vdd}

* ----------------------------------------------------------------------------
* Clock: rising edges at 200 and 450 ps, behind a kit buffer like the mux output
* ----------------------------------------------------------------------------
vclk clks 0 pulse(0 {vdd} 190p 15p 15p 110p 250p)
xbclk 0 vbench clks clk BUFx6f_ASAP7_75t_L

* ----------------------------------------------------------------------------
* Input step 200 mV across vref, behind 50 ohm; vref behind 1 kohm
* ----------------------------------------------------------------------------
vin ins 0 pwl(0 {0.75*vdd-0.1*direction} {tedge+toff-10p} {0.75*vdd-0.1*direction} {tedge+toff+10p} {0.75*vdd+0.1*direction})
rin ins in 50
cin in 0 20f
vvref vrefs 0 {0.75*vdd}
rvref vrefs vref 1k
cvref vref 0 200f

* ----------------------------------------------------------------------------
* Sampler under test, loaded by its demultiplexer's first flop stand-in
* ----------------------------------------------------------------------------
xen 0 vdd en TIEHIx1_ASAP7_75t_L
xdut in vref clk en q vdd 0 sampler
xload 0 vdd q qn INVx2_ASAP7_75t_L

* a 1 Tohm shunt on every node keeps floating gates out of a singular operating point
.options rshunt=1e12
.tran 1p 650p
