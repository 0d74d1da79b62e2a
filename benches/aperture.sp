knitphase sampler aperture: decision against the time of an input step
* ----------------------------------------------------------------------------
* aperture.sp    input step swept across the clock edge, both directions
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Step offset and direction (stepped by the control block)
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

* ----------------------------------------------------------------------------
* Sweep: 41 step offsets from -40 to +40 ps, rising then falling step
* ----------------------------------------------------------------------------

.csparam supply = {vdd}

* A 100 Mohm shunt on every node gives the dynamic flops and switched loads a DC path (7 nA at vdd).
* The trapezoidal rule at a 1 ps maximum step is the setting the convergence check chose.
.options rshunt=1e8 method=trap
.tran 1p 650p 0 1p

.control
* operating point by a pseudo-transient from zero with the sources at their t = 0 values
optran 0 0 0 2p 0.5n 0
let middle = supply / 2
let vref_level = 0.75 * supply
let index = 0
while index < 41
  let offset = -40e-12 + index * 2e-12
  alterparam direction = 1
  alterparam toff = $&offset
  reset
  run
  meas tran tclk when v(clk)=$&middle rise=2
  meas tran tin when v(in)=$&vref_level cross=1
  meas tran qend find v(q) at=640p
  let actual = tin - tclk
  echo "off_rise_$&index = $&actual"
  echo "q_rise_$&index = $&qend"
  alterparam direction = -1
  alterparam toff = $&offset
  reset
  run
  meas tran tclk when v(clk)=$&middle rise=2
  meas tran tin when v(in)=$&vref_level cross=1
  meas tran qend find v(q) at=640p
  let actual = tin - tclk
  echo "off_fall_$&index = $&actual"
  echo "q_fall_$&index = $&qend"
  let index = index + 1
end
quit
.endc
