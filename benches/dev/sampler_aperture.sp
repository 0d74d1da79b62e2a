* sampler aperture from a vernier sweep of an input step
* ----------------------------------------------------------------------------
* sampler_aperture.sp    sampler aperture for rising and falling steps
* ----------------------------------------------------------------------------

.param step  = 100m
.param vcm   = {0.75*vdd}
.param half  = {vdd/2}

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

vbench  vdd_bench  0  {vdd}
vdut    vdd_dut    0  {vdd}

* ----------------------------------------------------------------------------
* Clock, 4 GHz behind two inverters
* ----------------------------------------------------------------------------

* The kit's cell netlists use M devices, which the OSDI BSIM-CMG rejects, so
* the drivers copy the fin counts of INVx2 and INVx4 with N devices.
.subckt bench_inverter a y vdd vss nfin=6
nn y a vss vss nmos_lvt L=20n nfin={nfin}  asej='nfin * 459e-18' adej='nfin * 459e-18' psej='nfin * 27n' pdej='nfin * 27n'
np y a vdd vdd pmos_lvt L=20n nfin={nfin}  asej='nfin * 459e-18' adej='nfin * 459e-18' psej='nfin * 27n' pdej='nfin * 27n'
.ends

vclk       clk_source  0          pulse(0 {vdd} 100p 15p 15p 110p 250p)
xclk1      clk_source  clk_b      vdd_bench  0  bench_inverter  nfin=6
xclk2      clk_b       clk        vdd_bench  0  bench_inverter  nfin=12

* ----------------------------------------------------------------------------
* Reference and input steps
* ----------------------------------------------------------------------------

* The steps repeat every 251 ps against a 250 ps clock, so each cycle finds
* the step 1 ps later. Step and clock source midpoints start 50 ps apart.
vin_rise   rise_source  0  pulse({vcm-step} {vcm+step} 47.5p 20p 20p 105p 251p)
vin_fall   fall_source  0  pulse({vcm+step} {vcm-step} 47.5p 20p 20p 105p 251p)
rin_rise   rise_source  in_rise  '50*rspread'
rin_fall   fall_source  in_fall  '50*rspread'

* Step time less clock time at the sources, 1 mV to the picosecond.
vskew  skew  0  pwl(0 -50.43m 25.1075n 50m)

vref_rise    vref_rise_source  0  {vcm}
rref_rise    vref_rise_source  vref_rise  '1k*rspread'
cref_rise    vref_rise         0          '100f*cspread'
vref_fall    vref_fall_source  0  {vcm}
rref_fall    vref_fall_source  vref_fall  '1k*rspread'
cref_fall    vref_fall         0          '100f*cspread'

* ----------------------------------------------------------------------------
* Samplers and demux4 input stand-ins
* ----------------------------------------------------------------------------

xrise       in_rise vref_rise clk vdd_dut q_rise vdd_dut 0  sampler
xfall       in_fall vref_fall clk vdd_dut q_fall vdd_dut 0  sampler

nrise_n     rise_load q_rise 0         0         nmos_lvt L=20n nfin=2  asej='2 * 459e-18' adej='2 * 459e-18' psej='2 * 27n' pdej='2 * 27n'
nrise_p     rise_load q_rise vdd_bench vdd_bench pmos_lvt L=20n nfin=2  asej='2 * 459e-18' adej='2 * 459e-18' psej='2 * 27n' pdej='2 * 27n'
crise       q_rise    0  '1f*cspread'
crise_out   rise_load 0  '0.5f*cspread'
nfall_n     fall_load q_fall 0         0         nmos_lvt L=20n nfin=2  asej='2 * 459e-18' adej='2 * 459e-18' psej='2 * 27n' pdej='2 * 27n'
nfall_p     fall_load q_fall vdd_bench vdd_bench pmos_lvt L=20n nfin=2  asej='2 * 459e-18' adej='2 * 459e-18' psej='2 * 27n' pdej='2 * 27n'
cfall       q_fall    0  '1f*cspread'
cfall_out   fall_load 0  '0.5f*cspread'

.tran 0.5p 25.2n

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------

* The decision flips between the last cycle that saw the old level and the
* first that saw the new one, so half a picosecond comes off the skew read
* at the flip.
.meas tran clk_delay   trig v(clk_source) val={half} rise=10 targ v(clk) val={half} rise=10
.meas tran skew_rise   find v(skew) when v(q_rise)={half} fall=1 td=1n
.meas tran skew_fall   find v(skew) when v(q_fall)={half} rise=1 td=1n
.meas tran aperture_rise_ps  param='skew_rise*1e3-0.5-clk_delay*1e12'
.meas tran aperture_fall_ps  param='skew_fall*1e3-0.5-clk_delay*1e12'
