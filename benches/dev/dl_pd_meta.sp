dl_pd metastability near the decision skew
* ----------------------------------------------------------------------------
* dl_pd_meta.sp    Trim phase detector resolution time near balance
* ----------------------------------------------------------------------------

* Each run stops at 1.15 ns, clear of the mid8 source edge at 1.2 ns. A breakpoint a few
* femtoseconds from the stop time makes ngspice fail with a time step too small.

.param per   = 250p
.param tedge = 15p
.param skew  = 0
.param start = 200p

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
* Clocks, detector and loads
* ----------------------------------------------------------------------------

vsup     vdd      0  {vdd}
vt0      t0_src   0  pulse({vdd} 0 {start} {tedge} {tedge} 'per/2-tedge' {per})
vmid8    mid8_src 0  pulse({vdd} 0 'start+skew' {tedge} {tedge} 'per/2-tedge' {per})

xdrv_t0  t0_src  t0    vdd 0  bench_inv  fins=4
xmux_d   t0      mux_d vdd 0  bench_inv  fins=2
xmux_e   t0      mux_e vdd 0  bench_inv  fins=2
xmux_l   t0      mux_l vdd 0  bench_inv  fins=2
xnext    t0      t1in  vdd 0  bench_inv  fins=4
cw_t0    t0      0     'wire_clk*cspread'

xdrv_m8  mid8_src mid8 vdd 0  bench_inv  fins=4
xstage8  mid8    t8    vdd 0  bench_inv  fins=4
cw_m8    mid8    0     'wire_clk*cspread'

xpd      t0  mid8  up  up_fall  vdd 0  dl_pd
xtrim    up  upq   vdd 0  bench_inv  fins=2
cw_up    up  0     'wire*cspread'

.ic v(up)=0 v(xpd.up_rise_b)={vdd}

* ----------------------------------------------------------------------------
* Bisection, 20 runs
* ----------------------------------------------------------------------------

.control
set low = -5e-12
set high = 5e-12
let k = 0
while k < 20
  let middle = ($low + $high) / 2
  alterparam skew = $&middle
  reset
  tran 0.5p 1.15n
  let half = v(vdd)[0] / 2
  let split = abs(v(xpd.lose_rise) - v(xpd.win_rise))
  meas tran t_clock when v(mid8)=$&half rise=3
  let early = t_clock - 125e-12
  meas tran t_data when v(t0)=$&half rise=1 td=$&early
  meas tran t_split when split=$&half rise=1 td=$&t_clock
  meas tran up_end find v(up) at=1.14e-9
  let skew_fs = (t_clock - t_data) * 1e15
  let resolve_ps = (t_split - t_clock) * 1e12
  let decision = up_end gt half
  echo "skew_fs_$&k = $&skew_fs"
  echo "resolve_ps_$&k = $&resolve_ps"
  echo "decision_$&k = $&decision"
  if decision
    set high = "$&middle"
  else
    set low = "$&middle"
  end
  let k = k + 1
end
.endc
