* ----------------------------------------------------------------------------
* tap_mux.sp    sixteen-position clock multiplexer
* ----------------------------------------------------------------------------

* tap_in is the whole load a tap_mux puts on the delay line, so the decks
* that need only the tap loads use it alone.

.subckt tap_mux t0 t1 t2 t3 t4 t5 t6 t7 p0 p1 p2 p3 rst_n ck ckb vdd vss

xin    t0 t1 t2 t3 t4 t5 t6 t7  select3 select_n3
+      leaf0 leaf1 leaf2 leaf3 leaf4 leaf5 leaf6 leaf7  vdd vss  tap_in
xtree  leaf0 leaf1 leaf2 leaf3 leaf4 leaf5 leaf6 leaf7  p0 p1 p2 p3  rst_n
+      select3 select_n3  ck ckb  vdd vss  tap_tree

.ends tap_mux
