* sampler input offset from a slow ramp up and down
* ----------------------------------------------------------------------------
* sampler_offset.sp    sampler offset and hysteresis from a slow ramp
* ----------------------------------------------------------------------------

.param span  = 25m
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
* Reference and data input
* ----------------------------------------------------------------------------

vref_source  vref_source  0     {vcm}
rref         vref_source  vref  '1k*rspread'
cref         vref         0     '100f*cspread'

* In ramps from -span to +span and back in 25 ns each way, 0.5 mV a cycle at
* the default span.
vin   in_source  0   pwl(0 {vcm-span} 1n {vcm-span} 26n {vcm+span} 27n {vcm+span} 52n {vcm-span})
rin   in_source  in  '50*rspread'

* ----------------------------------------------------------------------------
* Sampler and demux4 input stand-in
* ----------------------------------------------------------------------------

xs        in vref clk vdd_dut q vdd_dut 0  sampler
nload_n   q_load q 0         0         nmos_lvt L=20n nfin=2  asej='2 * 459e-18' adej='2 * 459e-18' psej='2 * 27n' pdej='2 * 27n'
nload_p   q_load q vdd_bench vdd_bench pmos_lvt L=20n nfin=2  asej='2 * 459e-18' adej='2 * 459e-18' psej='2 * 27n' pdej='2 * 27n'
cload     q      0  '1f*cspread'
cload_out q_load 0  '0.5f*cspread'

.tran 0.5p 52n

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------

* The ramp moves 0.1 mV in one clk to q delay, which cancels in the mean of
* the two crossings.
.meas tran in_up   find par('v(in_source)-v(vref_source)') when v(q)={half} rise=1 td=1n
.meas tran in_down find par('v(in_source)-v(vref_source)') when v(q)={half} fall=1 td=26n
.meas tran offset_mv     param='(in_up+in_down)/2*1e3'
.meas tran hysteresis_mv param='(in_up-in_down)*1e3'
