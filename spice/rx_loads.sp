* ----------------------------------------------------------------------------
* rx_loads.sp    logic-side loads of the receiver outputs
* ----------------------------------------------------------------------------

* Stand-in for rx_gearbox and the trim logic. A kit flop's data pin is about
* one INVx1 input, and each clock fans out to a row of flop clock pins.

.subckt rx_loads qr0 qr1 qr2 qr3 qf0 qf1 qf2 qf3 qe0 qe1 qe2 qe3 ql0 ql1 ql2 ql3
+ clk2g clk1g up_rise up_fall dup vdd vss

* ----------------------------------------------------------------------------
* Data nibbles
* ----------------------------------------------------------------------------

xlqr0  vss vdd  qr0  nqr0  INVx1_ASAP7_75t_L
xlqr1  vss vdd  qr1  nqr1  INVx1_ASAP7_75t_L
xlqr2  vss vdd  qr2  nqr2  INVx1_ASAP7_75t_L
xlqr3  vss vdd  qr3  nqr3  INVx1_ASAP7_75t_L
xlqf0  vss vdd  qf0  nqf0  INVx1_ASAP7_75t_L
xlqf1  vss vdd  qf1  nqf1  INVx1_ASAP7_75t_L
xlqf2  vss vdd  qf2  nqf2  INVx1_ASAP7_75t_L
xlqf3  vss vdd  qf3  nqf3  INVx1_ASAP7_75t_L
xlqe0  vss vdd  qe0  nqe0  INVx1_ASAP7_75t_L
xlqe1  vss vdd  qe1  nqe1  INVx1_ASAP7_75t_L
xlqe2  vss vdd  qe2  nqe2  INVx1_ASAP7_75t_L
xlqe3  vss vdd  qe3  nqe3  INVx1_ASAP7_75t_L
xlql0  vss vdd  ql0  nql0  INVx1_ASAP7_75t_L
xlql1  vss vdd  ql1  nql1  INVx1_ASAP7_75t_L
xlql2  vss vdd  ql2  nql2  INVx1_ASAP7_75t_L
xlql3  vss vdd  ql3  nql3  INVx1_ASAP7_75t_L

* ----------------------------------------------------------------------------
* Clocks and trim detectors
* ----------------------------------------------------------------------------

xlc2a  vss vdd  clk2g    nc2a  INVx2_ASAP7_75t_L
xlc2b  vss vdd  clk2g    nc2b  INVx2_ASAP7_75t_L
xlc1   vss vdd  clk1g    nc1   INVx2_ASAP7_75t_L
xlupr  vss vdd  up_rise  nupr  INVx1_ASAP7_75t_L
xlupf  vss vdd  up_fall  nupf  INVx1_ASAP7_75t_L
xldup  vss vdd  dup      ndup  INVx1_ASAP7_75t_L

.ends rx_loads
