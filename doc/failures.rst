Design failures
===============

Each failure met while building the lane, with its cause and the fix. Figures name the run that showed them.

1. Benches and tools
--------------------

1.1 Kit cells rejected by ngspice
   The kit's standard-cell netlists name transistors ``M...`` and give each a ``W``. ngspice binds neither to the
   OSDI BSIM-CMG model ("incorrect model type", then "unknown parameter (w)"). Fix: ``knitphase.spice.kit_cells``
   writes a copy of the cells a bench uses into the run folder, with the devices renamed ``N...`` and ``W`` dropped.

1.2 Time step too small behind kit buffers
   With the TX phases behind kit ``BUFx4`` cells and a maximum step above 1 ps, the pulse bench stopped with
   "Timestep too small" at an inner node of the buffer (its extracted parasitics are tiny and stiff), with both
   the trapezoidal and the Gear method. With a 1 ps maximum step the bench ran, but at 7.6 s per simulated ns.
   Fix: bench phases, data and codes come from sources with 15 ps edges behind 100 ohm or 1 kohm, and the
   maximum step is 4 ps. The pulse bench then runs at 3.6 s per ns at tt.

1.3 Analysis run twice
   In batch mode ngspice runs the deck's ``.tran`` again after a ``.control`` block's ``run``, which doubled the
   channel check's run time. Every control block now ends with ``quit``.

1.4 Operating point of the whole receiver
   The operating point of the receiver took 3000 Newton iterations (130 s, gmin and source stepping) and
   failed outright without gmin stepping, so the first decks started from zero volts (``uic``). The OSDI
   BSIM-CMG has no voltage limiting and adds no gmin, latches without reset leave Newton a choice of states,
   and the internal drains of source-drain-tied capacitors give singular pivots (doc/convergence.rst, 2.1).
   With the dynamic flops of the lean demux4 the operating point came out NaN with a 1 Tohm shunt. Fix: the
   decks find their operating point by a pseudo-transient from zero with every source at its t = 0 value
   (``optran 0 0 0 2p 0.5n 0``, reset asserted, codes at their DC values) and carry a 100 Mohm shunt on every
   node (7 nA at vdd). The clock deck at tt then solves in 24 CPU s.

1.5 Time step collapses in the large decks
   The clock, delay-line and lane decks stopped now and then with "Timestep too small" at ff and ff_hot with a
   4 ps maximum step. The first note blamed a singular thermal node of an OSDI device. That was wrong: every
   model card has ``shmod = 0``, and the nodes printed as ``...#t`` are internal drains of source-drain-tied
   capacitors, named one place off because the instances have four terminals and the model five. The step is
   lost within 12 ps of the first rising edge of ``ckd``, the first clock that the samplers, demux4 and clkdiv
   receive, both from zero volts and from a solved operating point, and with ideal capacitors in place of the
   line's MOS capacitors (doc/convergence.rst, section 1). The device inside those cells was not isolated. Fix:
   a 1 ps maximum step. The silent retry with the trapezoidal rule is removed, so every figure comes from one
   method.

1.6 The late multiplexer locked itself up at ss_cold
   The first note said that the clock path started more slowly at ss_cold than the bench's 1.5 ns settling.
   That was wrong: t0 toggled from 0.59 ns. The late multiplexer (position 8) captured the reset image of its
   position flop while the slow 2-fin reset inverter still held the latch, so no tap was enabled and its own
   clock, which clocks the flops, stopped for good. Fix: the Gray-coded tap_mux of section 5 resets its
   storage nodes directly to position 0, whose clock runs, and releases the reset through two flops on its
   own falling edge.

1.7 Convergence of the transient setting
   Against a tight reference (a quarter of the maximum step, a tenth of reltol), Gear at 4 ps put the data
   clock edges 5 ps and the pad 24 mV away, Gear at 1 ps 1.01 ps and 4.8 mV, and the trapezoidal rule at 1 ps
   0.26 ps and 1.1 mV (lane deck of the first lane, tt, doc/convergence.rst). The decks use the trapezoidal
   rule at a 1 ps maximum step. The check has not been repeated at ff on the new cells.

1.8 Stop and resume in ngspice
   ngspice 45 rejects ``stop at`` and runs on to the end, and ``stop when time > T`` fires at every later
   step. The searches use ``stop when``, then ``delete all`` and the next breakpoint at each stop. ``>``
   inside a ``let`` of a control block is not a comparison, so votes are read with ``gt``.

1.9 The lane saved every node
   The lane deck reached 1.5 GB by 10 ns. The decks now save only their probes.

1.10 Clock deck too costly
   With every block of the lane, the clock deck cost 82 CPU s per simulated ns at tt with a 1 ps step, so its
   62 ns of searches and positions would have taken 84 CPU minutes at each corner, twice over. The clock deck
   now holds the clock path and the data multiplexer with its real loads (spice/rx_clock.sp); the early and
   late multiplexers are replaced by their tap inputs (a 2+2-fin inverter each, driving 2+2 fins), and the
   schedule is shorter (searches from 5 ns, positions held three periods).

1.11 KLU lost the time step in the lane
   With ``.options klu`` the lane deck stopped at 13.09 ns at all five corners with "timestep too small",
   naming a node of the logic-side load on qr0 (CI run of commit 5da5bf7, multiplexer tree and H-bridge
   duty_det). The same decks had run their first 2 to 4 ns with KLU within 30 uV of Sparse (doc/convergence.rst,
   5.3), which did not reach that instant. The lane deck of that run at tt stopped at the same
   instant again with KLU, and with Sparse the decks of all five corners ran to the end (README, Table 1). The
   decks are back on the default Sparse solver.

1.12 Clock deck shared between benches
   The blocks and lane benches shared one run of the 66 ns clock deck at each corner through a cache keyed
   on a digest of the deck's inputs, so a change to an input the digest missed would have left both benches
   reading old figures, and without the cache the searches would have run twice and CI would have passed its
   120-minute limit. Fix: the clock deck and the cache are gone. Each bench runs its own decks in its own run
   folder, the codes come from the clock-path model of a 11 to 15 ns characterisation deck (knitphase.clockmodel),
   and no sign-off bench runs a transistor search. The convergence check keeps no run cache either.

1.13 The pseudo-transient start lost the coupling node's bias
   ``optran 0 0 0`` skips the source stepping, and the pseudo-transient it runs instead does not keep an
   ``.ic`` on clk_rx's coupling node, so the lane's clock settled from the wrong bias. With ``optran 0 0 0``
   and the node started at its running bias, t0's duty was still 3.6 ps off at 3.1 ns (lane, tt); with
   ``optran 0 0 1``, which runs source stepping first, it settled by 1.1 ns. Every deck now starts with
   ``optran 0 0 1 2p 0.5n 0``, and a test reads that line from every deck.

1.14 Vectors of a stopped run
   In the characterisation deck the pick is made inside the run, between a ``stop`` and the ``resume``, from
   an ASCII rawfile written by ``shell`` and read back by ``load``. A ``let`` made before the ``load`` belonged
   to the loaded plot and vanished with it, and the resumed run kept the stop time breakpoints of the earlier
   holds. Fix: each ``let`` is made in the current plot, and ``delete all`` clears the breakpoints before each
   resume.

1.15 Edges launched before a code change settled
   The first characterisation holds changed the code and measured the next period, but a duty code takes
   about 150 ps to reach clk_rx's output and a delay code one period to reach every stage. Fix: each hold
   launches its measured edges 150 ps after the code change.

1.16 A relative run folder
   ``python -m knitphase.spice DECK --dir build/run`` failed, because ngspice runs in the run folder and
   the relative paths given to it no longer pointed there. Fix: the folder is made absolute first.

1.17 A lane window of 129 UI compared 126 bits
   With the lane stopped at the settle time plus 129 UI plus 0.6 ns, the analysis compared 126 bits at some
   clk2g phases, one short of the 127 the rows need, because the word boundary of the first and last nibble
   falls inside the window's ends. A window of 134 UI compares 134 bits at every phase.

1.18 Source stepping failed at ss_cold after a change elsewhere
   With 4+4 fins of gate load on dl_pd's t0 side, source stepping failed at ss_cold in the characterisation and
   position decks, and ngspice went on with the pseudo-transient, which drops the ``.ic`` on clk_rx's coupling
   node. The clock then started from its static bias, the first holds of the characterisation were read while t0
   still drifted, and the model's edge residual came out at 320 ps and its duty error at 73 ps (blocks bench,
   ss_cold, commit aebeb63, doc/records/aebeb63.blocks). The failure does not follow the size: 3+3 and 6+3 fins
   solve, 4+4, 5+5, 5+3 and a dummy inverter of 3+3 fins do not, and without any ``.ic`` 4+4 still fails; gmin
   stepping first, 10 to 50 source steps, ``itl1`` up to 2000 and a 10 Mohm shunt did not help. Fix for the
   figures: a deck that holds a start by ``.ic`` now fails when source stepping fails, so a lost start can never
   pass for a settled clock. The cause inside the deck was not found, so any change to a cell can bring it back at
   a corner.

   It came back with the six-bit clk_rx and the chopped duty_det: source stepping failed in the characterisation
   deck at ss_cold (blocks bench, commit 6c5c4f1) and, with the positions the model picks, in the lane deck at ff,
   with singular pivots at the internal drains of dl_stage's trim capacitors and dl_pd's inputs. Neither gmin of
   1e-10 or 1e-9, nor a pivot tolerance of 1e-16 or 1e-18, nor a relative pivot of 1e-5 helped. The failure
   follows the order in which the netlist creates duty_det's devices. Copies of the decks that stop 2 ps after
   the operating point, with every code set as the deck sets it before its first run, were solved for 19 orders
   of duty_det's devices: 11 solved the characterisation deck at ss_cold, and one of them also the lane at ff. That
   order solves the characterisation, position and lane decks at the five corners (the lane at the picked codes at
   tt, ss, ff and ff_hot and at estimated codes at ss_cold), and duty_det.sch lists its devices in it. A first
   check that left the characterisation deck's codes at their netlist values passed an order that then failed in
   the bench (commit 8d21275). With that order the position deck at ss_cold still failed at the bench's own codes
   (blocks bench, commit ef1112f), and the same copy solved with the start 0.5 or 1 mV higher or 1 mV lower. The
   characterisation, position and lane decks now solve such a copy first (``knitphase.spice.settle_start``), with
   the start moved by 0, +1, -1, +2 and -2 mV in turn, and run at the first offset that solves; start.sp in the run
   folder notes the move. The start is found only to within 2 mV of bias error, so the move stays inside its own
   tolerance. The clock-start trials never move. The cause is still open.

1.19 A start on a node the deck does not have
   The clk_rx seed deck's ``.ic`` named the coupling node under an instance path the deck did not have, and
   ngspice ignored it with a warning. The first holds then read an unsettled clock (a -10.8 ps step at ss).
   ``knitphase.spice.check`` now fails on that warning.

1.20 Hand-drawn schematics
   xschem joins a pin that lies anywhere along a wire, not only at its ends, so a wire drawn over a gate and a
   bulk pin shorted them, and a wired net with no name of its own became a separate net from a label of the
   intended name. Every internal net carries a wire label, and the netlist of every redrawn cell was compared
   device by device with the old one after flattening (same devices and nets for the sampler, demux4, clkdiv,
   dl_pd, dl_stage, tx_ser4, tx_sst and tap_in).

1.21 Source stepping failed in the lane at ff on the logic's codes
   With the codes the logic found at ff (duty 43 where the clock-path model's emulation gives 42, delay 49,
   positions 5, 3 and 7), source stepping failed in the lane deck's operating point at every start offset of
   0, +-1 and +-2 mV (lane bench, commit 31a3bfc), again with singular pivots at the internal drains of the
   trim capacitors. Copies of that operating point with the start moved by -3 to +3 mV solved only at -2.5 mV,
   and 10 to 100 source steps, 40 gmin steps, ``itl1`` of 500 and ``itl6`` of 200 at the unmoved start did
   not solve. The decks now try the start moved by 0.5 mV steps out to +-3 mV after the first five offsets,
   which costs about 1.5 CPU minutes a failed try. The cause is still open (1.18).

2. Channel
----------

2.1 Zero-valued skin branch
   The skin-effect fit gave one R-L branch with R = 0 and L = 0. ngspice replaced the resistor with 1e-12 ohm and
   the pulse came out 4 % low. Fix: the branch corners were moved, and the generator refuses a zero branch.

2.2 Slow and overflowing network solutions
   SciPy's matrix exponential over 3000 frequencies took 58 s, and the ladder's chain matrix raised to the 40th
   power overflowed above its cut-off (|S21| about 1e42). Fix: a modal solution of the line (0.3 s, equal to the
   exponential within 1e-13), and cascaded admittance matrices for the ladder.

2.3 Unphysical first parameter sets
   A 15 mm trace with sqrt(f) loss fitted down to 30 MHz gave 1.9 nH/mm of internal inductance and 58 ohm at
   4 GHz. A transition-shaped skin model left an external delay of 4.2 ps/mm, which no organic dielectric gives.
   Fix: a 20 mm trace, sqrt(f) fitted above 1 GHz only, and ideal L and C set so that Z0 and the delay hold at
   4 GHz.

2.4 Channel cost
   The two 40-section channels held 5010 of the lane's 13255 unknowns and half its time. The ladder now has
   48 LC sections with one shunt at each junction, and the skin and dielectric branches are lumped once every
   four sections. A channel has 798 unknowns instead of 2526, the pulse deck runs about four times faster, and
   the pulse error against the FFT of the exact solution is 0.208 % rms (was 0.245 %). ``.options klu`` then
   gave identical waveforms, no speed-up, and no operating point in the clock deck at ff with the two-pass
   nodeset start. With the one-pass operating point it solves, but it lost the time step in the lane (1.11),
   so the decks keep Sparse.

3. Transmitter
--------------

3.1 Serialiser delay depended on the previous bit
   With the data device at the rail, the floating inner nodes of a stack shared charge onto ``merge`` and
   delayed an edge by 2.6 ps when the slice's previous bit differed. Fix: the data device sits next to
   ``merge`` and the clock devices below it, so the closing device resets the node between them every cycle.
   The dependence is now under 0.1 ps (``tx_link``, tt).

3.2 Duty-cycle distortion of the clock lane
   The pad swings between vdd/2 and vdd, so the NMOS leg must turn on further than the PMOS leg to cross
   mid-swing, and the first cut stayed high 4.3 ps longer than it stayed low at tt. Skewing the last
   pre-driver (72P/32N) and the serialiser output inverter (10P/6N) centred it at tt but left 7.7 ps at ss.
   A stronger pre-driver and a re-centred output inverter give -0.8, +5.0 and -3.2 ps at tt, ss and ff
   (``tx_link``). The spread over corners is still open; the clock and data lanes share it.

3.3 Ideal line in the development bench stalled the time step
   A lossless T line gave "Timestep too small" 3 to 7 ns into the run. Fix: ``rel=10`` on the line.

4. Clock receiver and trim detector
-----------------------------------

4.1 Coupling corner too high
   200 kohm with 50 fF gave a 250 MHz corner, because the input sees R/(1+A). Changed to 250 kohm with
   100 fF, which gives 80 to 163 MHz over the corners (``clk_rx_cin``).

4.2 Duty trim held at one swing only
   A 5-fin NMOS in stage 2 centred the duty cycle at 200 mV but reached -8 ps at 20 mV at ss, because the
   trip points of stages 1 and 2 no longer matched. The two stages now keep equal ratios.

4.3 Self-bias settles in 25 ns
   The feedback resistor averages the clipped output of stage 1 onto the coupling capacitor, a 25 ns time
   constant. Started from zero, the lane's clock had 26 to 50 ps high pulses for the first 6 ns and the data
   mux lost its clock. Fix in the benches: the coupling capacitor starts at its working voltage (``.ic`` on the
   pad and on the receiver's bias node, from an operating-point run of clk_rx with the pad at its mean level),
   and the clock then runs from 0.6 ns. The receiver itself is unchanged; its start-up time in a system is an
   open point.

4.4 StrongARM trim detector offset too large
   A StrongARM comparing t0 with a vdd/2 divider sampled at least 7 ps after mid8 crossed vdd/2 (tail turn-on
   and integration), far outside the ±3 ps trim budget. Replaced by a symmetric edge race with an SR latch,
   which flips at +0.58 ps of skew with 0.9 ps of hysteresis at tt (``dl_pd_offset``).

4.5 Delay line: varactor-only trim had too little range
   In the off state the gate-to-source and drain fringe is about half the on-state capacitance, so the delay
   ratio stayed under 2. Trim bits 2 to 4 became switched gate capacitors.

4.6 Delay line: a wire load upset the binary weights
   A 0.15 fF wire on each switched node is about 3 fins of gate, so doubled wire loads would turn the code
   step 15 to 16 negative. Bits 0 and 1 became varactors with no inner node, and the cap sizes count the wire.

4.7 Delay line: floating switched nodes
   The operating point failed with switched-off nodes floating. Every switched node has a 1-fin keeper to vss.

4.8 Delay line: uneven and non-monotonic code steps
   With a 6-fin bit-2 cap the step 7 to 8 was +0.3 ps against a 2.4 ps LSB. The bit-4 cap of 25 fins as
   committed gives a code step 15 to 16 of -0.1 ps on the rising edge at tt (``dl_trim``); 27 fins restores a
   positive step and is the next change. The falling-to-rising t0 to mid8 delay is also 3.5 ps longer than the
   rising-to-falling one at the trimmed tt code, because NMOS pass switches load a rising node more than a
   falling one. The stage of 4.15 replaced this one.

4.9 Ring wraps backwards at ss
   At ss the duty-cycle error at the data mux output reaches 16 ps over the sixteen positions (blocks bench,
   ss, first full sign-off run), which moves every inverted position earlier and turns the wrap 7 to 8 into a
   step of -5 ps (sch_ring_step_max_ps = 245 ps). The rows on taps 0 to 7 hold, but the ring is not uniform.
   The duty error adds the clock lane's distortion at ss (+5 ps from tx_sst), clk_rx and the inverted mux
   path (+4 ps at tt). Open: each of the three must be centred at ss, or the logic must correct the
   duty-cycle error. Closed by the duty trim and duty_det (4.16), balanced mux loads (5.12) and duty tracking
   after the delay search (4.17): every ring step runs forward at every corner, smallest 5.98 ps (ss_cold).

4.10 Replica bias too slow at ss_cold
   The first replica-biased clk_rx (10 kohm to a 2/2-fin replica) was still 21 ps off its duty target 5 ns
   after power-up at ss_cold, because the input pulled the weak replica and its output resistance added to R.
   A 4/4-fin replica and 5 kohm settle within 6 ns (``clk_rx_start``, ss_cold).

4.11 Uneven duty trim steps
   The step from duty code 7 to 8 of the four-bit trim was the smallest (0.7 to 0.9 ps at several corners) and
   the end steps reached 4 ps (``clk_rx_trim``). With the six-bit trim of 4.23 the same effect ran the carry
   31 to 32 backwards (-1.6 to -2.5 ps at ff): 1- and 2-fin code inverters drove switches of 32 and 64 fins, and
   the clock edges coupled through the switches' gates and weakened the large legs. The code inverters are now
   half their leg's fins, and the step 31 to 32 is +0.11 to +0.58 ps at the five corners.

4.12 duty_det decision depends on the phase of t4
   The flip point of the first integrate-and-dump cell moved by 1.5 to 3 ps at 4 GHz and 5 to 13.5 ps at
   2 GHz with the phase of t4 against the integration window (``duty_det_flip``, tt, ss, ff). The integrator
   leaked through the output conductance of its tail source in triode and through off PMOS devices, so the
   window's starting phase survived. A 100 fF capacitor, a cascoded tail and stacked holding and dump devices
   reduced it but did not remove it. The H-bridge cell of 4.16 starts its sink at the first rise of t4 after
   dump falls and its source half a period later, each for 16 whole periods, and its flip point is the same at
   all four phases run at both speeds.

4.13 duty_det offset and mismatch, open
   The first cell's systematic flip point lay between -0.5 and -3.3 ps over the corners, and |mean| + 3 sigma
   over mismatch seeds was 14.6 ps at ss (13 seeds) and 6.7 ps at ff (15 seeds), against the 1 ps budget
   (``duty_det_seed``, 4 GHz, sigma(Vt) = 26 mV / sqrt(fins)). The H-bridge cell gives 7.6 ps at ss (seeds 1
   to 18, sigma 2.41 ps) and 3.4 ps at ff (seeds 1 to 10, sigma 0.96 ps) at 4 GHz, and 6.2 ps at ss at 2 GHz
   (seeds 1 to 4). The 1+1-fin input inverter that the tap load allows gives about 0.7 ps sigma alone, the
   comparator (about 6 mV against 9 to 10 mV/ps) about 0.6 ps, and the small devices of the complement path
   the rest. Reaching 1 ps needs a larger input than the tap can drive (about 4+4 fins). Over seeds 1 to 40 the
   H-bridge cell gives 7.00 ps at ss and 3.65 ps at ff at 4 GHz, and 9.01 ps at ss and 8.55 ps at ff at 2 GHz,
   where the systematic flip point of -2.6 ps at ff adds to sigma 2.00 ps. The seeds ran in several calls of
   ``knitphase.mismatch`` on the same cell and deck. At ff the direct operating-point solve failed for seeds 17
   and 29 at both speeds (the transient then had no starting point and the deck reported a flip outside its
   range); those seeds were solved by the pseudo-transient start that the sign-off decks use (``start=1``).

4.14 Lean delay line, first attempt: too little trim range
   Varactor bits of 3 x 2^k fins on both nodes of a 34-transistor stage gave 99 to 148 ps for 7.5 stages at
   tt, a ratio of 1.5, because an off varactor keeps about 0.9 of its load. The ss corner is 1.32 times slower
   than tt, so at ss even code 0 was above T/2 and the line could not be trimmed. The code buffer of bit 4
   (4 fins on 18 x 48 fins of varactor) also took longer than a period to settle.

4.15 Lean delay line, second attempt
   The trim load sits on ``mid`` only. Bits 0 and 1 are varactors of 3 and 6 fins, bits 2 to 4 are switched
   gate capacitors (transmission gate, N and P capacitor at 62:38, 1-fin keeper), and half-speed mode turns
   off a stacked leg of each inverter, which halves every current and doubles every code's delay (ratio 1.96
   to 2.09 at tt). The code buffers are sized by bit weight. The code for T/2 now lies 5 or more codes inside
   the range at the five locked corners and the three crossed ones (``dl_trim``, full speed; code 5.5 at ss,
   25.9 at ff). Equal N and P trim capacitors had left the falling race 10.5 ps slower at code 31 (tt); the
   62:38 ratio is the compromise of both speeds. Still open: the half-speed races differ by 7 ps at ff, the LSB
   is 2.1 to 2.9 ps against an aim of 1.5 ps (a 5-bit code over a 1.58 ratio of corners cannot give less than
   about 3 ps at ss), and the varactor bits are worth less than the switched ones, so the steps 3 to 4, 11 to
   12, 19 to 20 and 27 to 28 reach 5.4 ps at tt.

4.16 duty_det with an H-bridge integrator
   The cell (108 transistors) integrates on an H-bridge with cascoded source and sink and 80 fF on each node,
   and a StrongARM with 48-fin inputs decides. Its flip point at 4 GHz is -0.05, +0.06, +0.24, -0.35 and
   -0.37 ps at tt, ss, ss_cold, ff and ff_hot, and -0.69 ps at ss at 2 GHz (``duty_det_flip``, four phases).
   Failures met on the way, each fixed:

   - The operating point failed, because the window flops are dynamic and their state was undefined. Reset
     now forces both flop outputs.
   - The equaliser was released out of step with t4, and the reset current crossing the short between the
     integrator nodes left 20 mV. Outside its window each current is now split evenly over both nodes, and the
     short opens only when the flop arms. The same split keeps the cascode nodes charged, which removed a
     charge kick at the window start.
   - The integrator leaked with a time constant of 1.7 ns through the output conductance of the sources.
     Cascodes and 80 fF raised it to about 5 ns, and the headroom at 0.665 V limits it there, with a gain of
     9 to 10 mV/ps.
   - The true path, taken through a transmission gate, led the complement by 2.8 ps at both edges and gave
     +1.2 ps of offset. Both now come from identical inverters behind a delay-matched pair.
   - A single-phase flop glitched at every clock edge and cut the sink each period. C2MOS flops replaced it.
   - A residual of -1.05 ps at tt was trimmed with a 3:2 P/N driver on the true path. At 2 GHz the flip point
     still lies at -1.05 ps (tt) and -2.60 ps (ff) from ``duty_det_seed``, an error that grows with the period
     and is open.
   - dup was not resolved by its read at ss. The dump delay and the comparator clock path were shortened.

4.17 The taps' duty moved with the delay code
   At ss the duty search left t4 0.26 ps long at duty code 6, with the line at its starting delay code 16.
   The delay search then set code 3, and t4 came out 2.9 ps short, because the line's duty drift along its
   stages changes with the load on ``mid``: about 0 ps a stage at code 16 and -0.55 ps a stage at code 3 (t0
   -0.6 ps, t4 -2.9 ps). At tt, ss_cold, ff and ff_hot the delay code moves less or not at all, and t4 moved by
   at most 0.4 ps (clock waves of the blocks decks of the CI run of commit 5da5bf7, t0 and t4 high time over
   each nanosecond). That left -3.6 ps at position 4 and -7.4 ps at position 7 at ss, and the 15 to 0 wrap
   at 12.82 ps. Fix: after the delay search the duty code tracks for two decisions of duty_det, one code
   a decision, as the trim logic will track both codes after its searches. At ss the code moves from 6 to 8
   and the duty error falls from 7.38 to 3.11 ps, with wraps of 7.19 and 9.90 ps (blocks bench, ss,
   development run of this tree through ``signoff sim``). Tracking costs the clock deck 14 ns: the first
   window waits for the next duty step boundary after the delay search. Tracking ends within one code of
   duty_det's flip point either way: at ff_hot it went from 9 to 11 where code 10 lay on the flip point,
   and the duty error there is 3.84 ps.

4.18 Delay line for the lane's real tap loads
   With every tap loaded by three tap_in, as the lane loads it, the stage of 4.15 put the T/2 code beyond its
   range at ss (150 ps for 7.5 stages at code 0, 2x wire). The stage now has drive devices of 24 N and 30 P
   fins with a 42/52 and 40/50-fin leg on each inverter, its own leg enables for each inverter, six switched
   gate-capacitor bits on ``mid`` and no keepers, and t8 carries one tap's share of three tap_in. Failures met
   on the way, each fixed (``dl_trim``, 64 codes, five corners, 1x and 2x wire):

   - Varactor bits 0 to 3 carried most of the mismatch of the trim and were worth less than their weights.
     Every bit is now a switched gate capacitor.
   - Varactor bits 0 and 1 alone still gave non-monotonic steps at some corners.
   - A wire load on each switched node broke the step 31 to 32 at 2x wire. The capacitor sizes now count the
     wire.
   - Small switches made the trim convex, with short steps at the top of the code. The switches scale with
     the bit weight.
   - A leg enable shared by both inverters of a stage gave half-speed ratios of 1.68 to 1.78. Each inverter
     has its own enable, and the ratio is 2.01 to 2.07.
   - Sizes tuned with stand-in code buffers moved the step 31 to 32 when the real buffers were put back. The
     buffers are 4, 6, 10, 20, 40 and 80 fins by bit, and the tuning was repeated on them.

   The T/2 code is 34.45, 16.86, 23.31, 47.86 and 39.33 at tt, ss, ss_cold, ff and ff_hot at 1x wire, 15 or
   more codes from each end, with every step at most 2.63 ps and the span 113.7 to 115.0 ps (``make trim``).

4.19 Clock-path model
   The model of knitphase.clockmodel predicts every position's delay and both detectors' decisions from one
   characterisation deck. Its first forms failed on the following, each fixed:

   - The duty code's bits do not add, because each bit changes the drive ratio of clk_rx's second stage. The
     duty is fitted through that ratio on the duty sweep, and the bit sum is kept as a figure beside it.
   - The delay bits do not add either. The weights carry a pairwise term set by the full-scale hold.
   - dl_pd's flip point moves with the delay code. It is measured at codes 0 and 32 and taken as linear in the
     code between.
   - The coupling node of clk_rx was started from a fixed value, but the clock lane's pad sits at its static
     level until the TX phases have run once, and the node relaxes toward the replica meanwhile. The start is
     found by secant steps on the bias error over short runs of the clock lane and clk_rx (3 ns each).
   - Holds of one fixed length were too short at the slow codes, where the last edge launched could not run
     7.5 stages to mid8 before its hold ended. Each hold lasts two periods or more, as its code's delay needs.

4.20 The line's edge races drifted apart with the code
   With the stage of 4.18 (first inverter 82:66 P:N fins) the rise race less the fall race at the T/2 code
   was -1.2 ps at ss (code 17), +2.6 at ss_cold, +5.3 at tt, +6.0 at ff_hot and +11.2 at ff (48), so the taps'
   duty drifted along the line and the data mux outputs carried a 6.2 ps duty error at ff against 4 ps, with
   both ring wraps out of their window (blocks bench, ff). The difference did not follow a fixed slope in the
   code: measured at codes 8 and 56 it grew by 0.23 ps a code at ff, 0.15 at tt and not at ss, and lay within
   1 ps of zero at code 0 at every corner (``dl_race``). Moving the capacitors toward P lowered the slope
   about evenly at every corner, so the spread from ss to ff stayed near 9 ps. Equal N and P fins in both
   inverters gave -9.1 to -1.3 ps. From there, one step of each of four sizes gave nearly independent levers:
   the first inverter's P:N moves every corner alike, the second inverter's threshold on mid's slow edges
   moves it the other way, and the capacitor and switch ratios move ff more than ss. Fix: equal fins in the
   first inverter, 82:64 N:P in the second, capacitors at 52:48 N:P and switches at 3:2 with as many fins as
   their capacitors. The race difference is -1.17 to +0.97 ps at the five corners at 1x and 2x wire, with the
   T/2 code 14.76 or more codes from each end, every step at most 2.67 ps and monotonic (``make trim``). At half
   speed the races still differ by +7.0 ps at tt and +9.5 ps at ss at the half-speed T/2 code (``dl_race``,
   half_mode = 1), which is open with the half-speed bench.

4.21 dl_pd read mid8 late on its slow edge
   Both races of dl_pd flipped when the line's 7.5 stages were short of T/2 by 3.2 to 4.0 ps at every corner's
   T/2 code (``flip_dl_pd``, line of 4.18, doc/records/6678746.flip_dl_pd), because mid8 carries the trim
   capacitors and its slow edge costs the first buffer of dl_pd more delay than t0's fast one. The line was
   trimmed short, every ring step with it, and both wraps came out at 13 to 16 ps against 8.3 +- 4 ps (blocks
   bench, tt, ss, ff). A third inverter in each input path moved the rise race from -3.41 to -2.87 ps at tt and
   left the fall race, so the buffers' slew dependence is not the lever. Fix: gate load on t0's first buffer
   output, which delays t0's side by about as much as mid8's edge costs. With 3+3 fins the flips at code 32 were
   -0.58 to +1.12 ps over the five corners, and +2.0 to +4.1 ps at code 0 and -0.6 to -3.5 ps at code 63. A gate
   load's delay scales with the corner, about twice as much at ss as at ff, while the slew penalty is nearly the
   same everywhere, so no fixed load centres both races at both ends. A phase blender of t7 and t8, which would
   give both inputs a tap's edge, was not tried. The load was raised again for 4.22.

4.22 Ring wraps a picosecond or two long
   With the races balanced (4.20) and dl_pd centred (4.21), the wrap 7 to 8 was still 12.46 ps at ff against 12.3
   ps, and the mean of the two wraps 8.7 to 11.2 ps over the corners against the 8.3 ps of half a step (blocks
   bench, five corners, commit 38b63f3, doc/records/38b63f3.blocks). The wrap is T/2 less seven steps, which is the
   delay from t7 to mid8 when dl_pd flips at T/2, and that is the stage's first inverter, which carries the trim
   load: 9.2 to 12.3 ps at the T/2 code against a stage of 16.4 ps (``dl_race`` with t7 probed, five corners,
   doc/records/4ddae7d.dl_race). The
   line's 7.5-stage point therefore lies past mid8. Fix: more load on dl_pd's t0 side than the slew offset needs,
   so the loop sets the line 1 to 4 ps longer than t0 to mid8 = T/2. 4+4 fins left ff at the same code, because the
   rise race's search stayed at 47, and broke the operating point at ss_cold (1.18). 6 N and 3 P fins solved at
   ss_cold but left ff at code 48 again, since the rise race's flip at code 48 did not move on dl_pd's 1 ps walk.
   With 6 N and 5 P fins the two searches end at 48 and 50 at ff, and the code at 49. The rise race's flip at code
   16 at ss then lay past the walk's late end of 6 ps, and the walk now starts at 10 ps. Equal delays in the two
   inverters of a stage would be the cleaner fix, but they move every trim code and need the trim re-centred.

4.23 clk_rx mismatch beyond the duty trim
   One sigma of threshold mismatch on one 4-fin device of clk_rx's first stage or replica moved the duty by
   about 5 ps, so about one lane in five needed more than the four-bit trim's -13.5 to +11.9 ps. The first stage
   and replica now have 32 fins a device (4.6 mV sigma), the second stage 20 P and 8 N fins, skewed so that the
   ff lane's code sits below the top end, and the trim six binary legs of 2 to 64 fins on the second stage, so a
   code acts within one period. Over mismatch seeds 1 to 40 (every device of clk_rx) the trimming code is 27.81
   with sigma 6.03 at ss and 43.48 with sigma 4.88 at ff, every seed at least 11.7 codes from either end, and the
   LSB at the trimmed codes at most 0.54 ps (``make clk_rx_seeds``, doc/records/65f4c49.clk_rx_seeds). Holds of two
   periods left no whole period after the code had acted, so each seed holds its five codes for three periods.

4.24 Wrap 7 to 8 short at ss after the six-bit duty trim
   With the six-bit duty code the wrap 7 to 8 was 3.94 ps at ss against 4.3 ps (blocks bench, ss, commit
   65f4c49, doc/records/65f4c49.blocks_ss). The duty is searched at the mid delay code 32 and the delay code ends
   at 19, and t4's duty moves about 2.9 ps, six codes of 0.5 ps, between the two. Two tracking decisions
   recovered two codes. Duty tracking now takes eight decisions, and the wraps are 5.80 and 4.82 ps with a duty
   error of 2.64 ps (blocks bench, ss, commit 6be4600, doc/records/6be4600.blocks_ss).

4.25 duty_det on t4 alone, chopped at its input
   The H-bridge cell's offset (4.13, 4.16) lay mostly in its complement path and steering switches, which a chop
   behind them cannot cancel. The cell now integrates t4 alone on a stacked 4+4-fin pump into 160 fF, with chop
   switches ahead of the pump, and the logic inverts the decision taken with chop high. The first cell took its
   reference vm from 24 and 16 kohm with 80 fF, which needed about 3.8 ns to recover from each dump, so each
   window started up to 50 mV off and at 2 GHz the two phases' gains differed (1.39 against 0.23 mV/ps); a 6 and
   4 kohm divider with 400 fF and a dump of four periods fixed it. Without mismatch the chopped flip is then +0.04
   ps at ss and +0.004 ps at ff at 4 GHz, and +0.53 ps at ss at 2 GHz. A second input inverter of 1P+2N or 3P+2N
   fins, meant to cancel the first's asymmetry, moved the chopped flip to +4.5 and -2.9 ps at ss and does not track
   over corner and speed, so both inverters stay 1+1 fins.

   Over mismatch seeds the chop removes everything behind its switches but not the input inverter, its copy and
   the switches themselves: on seed 3 at ss those alone give -2.52 ps of the seed's -2.61 ps, and the rest -0.11
   ps (development runs of the seed deck with mismatch on part of the cell, not recorded). |mean| + 3 sigma of the
   chopped flip is 4.85 ps at ss at 4 GHz (seeds 1 to 20) and 5.09 ps at ss and 2.22
   ps at ff at 2 GHz (seeds 1 to 20 and 1 to 12), against 1 ps (``make duty_det_seeds``, commit 15e1673,
   doc/records/15e1673.duty_det_seeds). Meeting 1 ps needs a larger input than the 1+1-fin tap load, and with it
   larger dummies on every tap. The pump's own mismatch gives each phase an offset of about 10 ps sigma at 4 GHz
   and 16 to 18 ps at 2 GHz, and without mismatch the phases flip at +5.4 and -5.4 ps at ss, so the two phase codes
   lie far apart. At ff at 4 GHz seed 12's operating point failed and the run stopped; the seed table now lists a
   failed seed and fails.

4.26 Chopped duty tracking stood still between the flips
   Tracking that decided both chop phases at the applied mean code moved each phase's code away from the other
   while the applied code stood still, so at ss the code stayed at 6 where the chopped flip lay at 7.2 and the
   wrap 7 to 8 came out at 2.58 ps against 4.3 ps (blocks bench, ss, four-bit clk_rx, commit 96ce424). Each phase
   now decides with its own code applied. The applied code then alternates between the two phase codes while
   decisions are taken, which moves the data clock's duty by half their distance (section 2 of the README).

4.27 dl_pd_offset walked past the loaded detector
   With the gate load on dl_pd's t0 side both flips lie at +4.7 to +7.8 ps of skew with equal edges, and the
   development deck's walk of +-4 ps started with the vote already set, so its measures failed at every corner
   (``dl_pd_offset``, ff_hot_lowv and ss_rc_low). The walk now runs from +30 to -8 ps.

4.28 Carry step over 3 ps at ss_rc_low, open
   The delay line's largest code step is 3.04 ps at ss_rc_low, on the falling race at the carry 31 to 32, against
   2.62 ps at ss (``make trim``, doc/records/5d4df89.make_trim). Each bit's weight includes its node's wire load,
   which scales with C and is a larger share of the small bits, so at C x 0.85 bit 5 outweighs the lower five by
   more. One fin off each of bit 5's load devices would take about 0.3 ps off the carry at every corner. It was
   not run. The figures are from the cells before junction areas (4.29), which changed every bit, and the
   crossed corners were not run again.

4.29 No junction capacitance on any device
   The kit's cards set bulkmod = 1 and leave the source and drain junctions to the instance parameters asej,
   adej, psej and pdej, which default to zero, and no device of the tree set them. Every junction capacitance
   was zero and every transistor figure optimistic. Fix: the device symbols and the SPICE levels give every
   device a source and a drain per fin (section 2 of the README), 0.0137 fF a fin at zero bias against the
   0.0129 fF a fin of the kit's extracted INVx1, and tests/test_junctions.py fails on a device without them.

   With the junctions alone, t0 to mid8 at code 0 was 127.8 ps at ss against T/2 = 125 ps, so no code reached
   T/2 there, and the T/2 code at ff fell from 48 to 32 (``dl_race`` at codes 0, 21, 42 and 63). The trim
   switches' junctions and overlap load mid at every code. Attempts, each run with ``dl_race`` at ss and ff on a
   copy of the cells, not recorded:

   - Switches at a half, a third and a quarter of their fins, the capacitors kept: code 0 at ss fell to 105.8,
     97.8 and 93.8 ps, but each bit lost its switches' far-side capacitance and more of its capacitor behind
     the switch's resistance, so ff reached T/2 only with half (T/2 codes 11.7 at ss and 53.9 at ff), and with
     a third or a quarter t0 to mid8 at code 63 was 120.3 and 111.3 ps at ff.
   - Half switches with capacitors 1.3 and 1.5 times as large: T/2 codes 10.2 and 9.4 at ss.
   - A quarter with capacitors 1.8 and 2.0 times as large: 20.7 and 19.8 at ss, 55.7 and 52.7 at ff.
   - A third with capacitors 1.6 and 2.0 times as large: 16.1 and 14.4 at ss, 51.3 and 45.1 at ff, with the rise
     race 1.8 to 3.7 ps behind the fall race at the T/2 codes.
   - A third with capacitors 1.8 times as large and one more fin on the first inverter's N and the second
     inverter's P: T/2 codes 15.9, 22.6, 48.7 and 40.0 at ss, ss_cold, ff and ff_hot, races within -0.90 to
     +0.10 ps. Two more fins on each overshot, to -2.8 and -3.7 ps at ff and ss.

   The last was kept. ``make trim`` then gave carry steps of 2.98 ps (15 to 16) and 3.16 ps (31 to 32) on the
   fall race at ss, and bits 4 and 5 lost 3 % of their capacitor fins.

   Elsewhere the junctions slow every block. The sampler resolves 10 mV in 46.1 ps at ss, against 34.9 ps before
   and the plan's 45 ps (limit 60), and the p3 complement select reaches its leaf 102.7 to 104.8 ps after the
   edge at ss, against 86.4 to 88.2 ps before and the 116.7 ps window. The listed miss of duty tracking (4.26)
   went from 8.23 to 9.06 ps at ss, a tenth more, and from 6.62 to 6.31 ps at ff. The applied codes now swing
   over 14 to 34 at ss, against 12 to 37 before, and each code moves the duty more. The re-centring touched only
   dl_stage and dl_pd, and whether the increase comes from the junctions of clk_rx and duty_det or from the
   re-centred line was not separated.

4.30 Ring wraps short at the slow corners after the junction areas
   With the line of 4.29, the blocks bench gave the wrap 7 to 8 as 2.54 ps at ss and 3.10 ps at ss_cold against
   4.3 ps, and the wrap 15 to 0 4.34 and 4.81 ps, while ff gave 8.32 and 9.55 ps (blocks bench on a copy of the
   cells, ss, ss_cold, tt, ff, ff_hot, not recorded). dl_pd's slew load of 6 N and 5 P fins on t0_b now delayed
   t0's side more than mid8's edge costs, and the loop set t0 to mid8 4.6 to 7.1 ps longer than T/2 at ss and
   ss_cold. dl_pd's flips at codes 16 and 48 (``dl_pd_flip`` at ss and ff) were measured with loads of 3+3, 4+3,
   4+4 and 5+3 fins. With 4 N and 3 P fins the wraps were 5.27 and 5.84 ps at ss but 11.12 and 12.17 ps at ff,
   against 12.3 ps. The N gates set the rise race, which moves mostly the wrap 15 to 0. With 5 N and 3 P fins the
   logic's delay code at ff rose from 48 to 49 and the wraps lie at 5.27 to 10.79 ps over the five corners
   (blocks bench on a copy of the cells of commit 8041783, not recorded; the sign-off run in the README).

4.31 The model's duty tracking stopped short of the flips
   On the tables of the cells of 4.30 the logic bench failed its cold case at ss (duty code 25 where the model's
   search gave 23) and its parked case (24 to 25 against 23). The delay search now moves t4's duty by about five
   codes at ss after the duty search, from 19 to 24, and the model's emulation tracked for eight decisions, four
   a phase, so it stopped at 23 while the logic tracks on. With twelve decisions or more the emulation settles
   at 24 to 25 at ss and is unchanged at the other corners. Fix: the emulation and ``benches/dev/search.sp``
   track for sixteen decisions.

5. Tap multiplexer
------------------

5.1 Operating point failed
   Deselected tap nodes and stack nodes float at DC, and the OSDI devices add no gmin. Fix: every bench with a
   tap_mux sets ``rshunt=1e12`` (under 1 pA a node), and the large decks start from zero (``uic``).

5.2 Bus fight
   Cross-coupled keepers on the bus splitters fought the weak 2-fin tap drivers, the bus sat near 0.35 V and
   ck stayed high 141 ps. The keepers were removed.

5.3 Duty error in the inverted path
   The merge NAND received a slow edge from the pass gate (-7 ps). The paths were reordered (two inverters on
   ``bus_true``, pass gate then inverter on ``bus_inverted``) with a 6-fin NAND PMOS. +4.1 ps remains at
   inv = 1 (``tap_mux_sweep``, tt) and is open.

5.4 Moves too late with the flops clocked from ck
   From the stage delays, a move landed about 95 ps after the old tap's falling edge at tt, against a window
   that ends at 108 ps. The flops are clocked from ``merged``, 20 ps ahead of ck.

5.5 Four-input merge
   A NAND4 merge of the four leg groups made positions 0, 4 and 8 differ by 0, 7.5 and 13 ps by stack place
   and stretched ck's high time by 17 ps at tt. A split-stack NAND2 pair and a NOR2 replaced it.

5.6 ck and ckb skew
   ckb rose 3.6 ps after ck fell at tt. The output inverter went from 3 to 4 fins, leaving at most 2.3 ps
   (``tap_mux_static``, tt).

5.7 Timing differs by position
   The legs of a group shared one pull-up chain, and a leg's place in it shifted its delay by about 3 ps and its
   duty by about 5 ps a place: the tap-to-ck delay spanned 52.0 to 63.6 ps over the sixteen positions and the
   mux's duty error reached -12.7 ps (``tap_mux_static``, tt). A second attempt tried clocked-inverter legs
   with a shared group header and footer (spread 12 to 15 ps, because idle legs connect the bus to floating
   header nodes) and a full minterm stack in every leg (spread 0.14 ps and duty within +-2.1 ps at tt with ideal
   taps, but 290 transistors against 250, a register-to-leg delay of 113 ps at tt and 136 ps at ss_cold against
   T/2 less one step, 108 ps, and positions 13 and 14 off by 5 ps at ss_cold). Neither was adopted.

   The third attempt, adopted, replaces legs, merge and decode by a 16:1 tree of 2:1 multiplexers addressed
   directly by the four Gray bits (5.11). Every position passes the same gates and loads, and the tap-to-ck
   delay spreads by 0.67, 1.50, 1.82, 0.43 and 0.38 ps at tt, ss, ss_cold, ff and ff_hot, with the mux's own
   duty error between -1.70 and +1.67 ps (``tap_mux_static``). The aims of 1.5 ps are missed by up to 0.3 ps
   at ss_cold (spread) and at ss and ff (duty), because a complement leaves its splitter inverter with a
   sharper edge than the pass gate gives the true tap and runs 1.1 to 1.4 ps faster at the slow corners. This
   is open.

5.8 Reset release with a jump
   The first reset deck released rst_n with the code already at position 8, which moves the register two bits
   at once; 2 of 60 releases at ss_cold had not reached their position 620 ps later. The logic holds its
   positions at 0 in reset and then steps one Gray code at a time, and the deck now does the same.

5.9 Kit inverters as the clock source
   The kit's INVx2 and INVx4 driving the test taps lost the operating point at ss_cold. The dev decks use
   transistor inverters of the same fins.

5.10 Span and wraps at the data mux output
   With the searched codes the span of positions 0 to 7 at ckd is 103.6 to 105.8 ps over the corners, against
   110 ps at ff and ff_hot, while the taps of the line span 113.7 to 116.5 ps at the code nearest T/2. The
   position-dependent tap-to-ck delay of 5.7 shortens it and stretches single steps to 24.5 to 38.8 ps. It also
   sets the duty error at ckd (15.1 to 24.4 ps over the sixteen positions, after the duty trim, which centres t4
   and cannot correct a position-dependent error) and the wraps (16.1 to 19.7 ps from 7 to 8, 23.8 to 31.3 ps
   from 15 to 0, against 8.3 ± 4 ps). Every ring step still runs forward (smallest 4.5 ps, ss). Blocks part of
   the lane bench, all five corners, schematic. The tree of 5.11 brings the span at ff to 114.8 ps, the wraps
   to 11.35 and 11.64 ps and the duty error to 4.79 ps (blocks bench at ff, first duty_det).

   With the tree and the H-bridge duty_det the span is 114.8 to 118.3 ps and the largest step 16.6 to 17.4 ps
   at every corner, and the 7 to 8 wrap lies within 4.37 to 11.33 ps. The duty error is still 4.02 to 7.38 ps
   and the 15 to 0 wrap reaches 12.82 ps at ss (blocks bench, five corners). The duty search centres t4, but
   at ss the ring is best three codes higher: forcing the duty code from 6 to 9 gives wraps of 9.07 and 8.02 ps
   and a duty error of 5.61 ps (``make trim_offset`` at ss). The duty error at ckd therefore does not follow t4
   alone there; the complement path of the tree runs 1.1 to 1.4 ps ahead of the true path at ss, and the line's
   taps carry their own duty error. The two causes were then found outside tap_mux: unequal loads on ckd and
   ckdb (5.12) and a duty at the taps that moved with the delay code (4.17). With both fixed, the duty error
   is 1.87 to 3.84 ps and the wraps 5.98 to 11.63 ps at the five corners.

5.11 Multiplexer tree
   Each leaf chooses on p3 between tap n and the complement of tap 7 - n, so polarity is decided first and
   never after the 8:1 select, and a one-step move, a wrap included, switches exactly one 2:1 multiplexer on
   the selected path. The leaf, p1 and p2 levels are clocked inverters and the p0 level is a pass-gate pair,
   with the select lines and their complements driven by inverters sized for each level's gate count. The
   register and the reset synchroniser are those of the first attempt (250 transistors in all). Failures met:

   - The first sizing gave a duty error of +5.5 ps at tt, because the root's PMOS stack fell 3.5 ps behind its
     NMOS and the ckb path ran 2.2 ps behind the ck pass gate. A 5-fin root PMOS and a 6-fin split inverter
     bring it to -0.81 to -0.19 ps.
   - The development deck searched for the ckb fall only after the ck rise, so a ckb fall that led showed as
     250 ps of skew. The search starts 50 ps earlier.
   - The one-step moves at the deck's fixed trim code 16 gave a 95.9 ps pulse at ss_cold and 67.7 ps with a
     lost clkdiv count at ss, because at the slow corners the untrimmed line's wraps run backwards, which the
     first cell's position-dependent delays had hidden. At the line's own codes for T/2 (10 at ss_cold, 6 at
     ss) the shortest pulse is 101.1 and 100.2 ps and clkdiv keeps its count. ``make mux_moves`` runs each
     corner at its trimmed code, since positions move only after the trims have converged.
   - The complement of the p3 select line reaches its leaf 119.2 ps after the capturing edge at ss, against a
     window that ends at T/2 less half a step (116.7 ps) for a backward wrap (``tap_mux_window``). The moves at
     ss showed no short pulse. Larger p3 select drivers (latch output and complement inverter of 6 and 10, 4
     and 9, and 3 and 8 fins, against 4 and 6) gave 123.3, 119.5 and 119.2 ps (``tap_mux_window``, ss), so the
     driver is not what sets the time. The register of 5.13 closed this.

5.12 ckd and ckdb carried unequal loads
   Across the sixteen positions the duty error at the data mux had a part of the same sign at every position
   and corner, -2.1 to -3.4 ps (mean of each position and its complement), besides the line's duty that flips
   with the polarity. With equal loads on ck and ckb, ``tap_mux_static`` gives the mux's own error as -0.2 to
   -0.8 ps at tt. The rest came from the receiver: ckd alone clocks both data demux4 and clkdiv, so it drove
   26+24 gate fins and ckdb only the falling sampler's 6+4, and ckdb rose early. Fix: dummy gate loads tied to
   the rails, 20+20 fins on ckdb and 6+6 fins on ckeb and cklb, for the demux4 and clkdiv inputs that only the
   true outputs drive (spice/rx_lane.sp, spice/rx_clock.sp). The common part is now -0.95 ps at tt, +0.54 ps at
   ss, -0.68 ps at ss_cold, -1.55 ps at ff and -1.19 ps at ff_hot, and with the tracking of 4.17 the duty error is
   1.87, 3.11, 2.01, 2.91 and 3.84 ps at tt, ss, ss_cold, ff and ff_hot against 4 ps (blocks bench, development
   run of this tree through ``signoff sim``).

5.13 Static first position stage
   The dynamic first stage of the position register regenerated only at the falling edge, when the storage
   flops open, so a late select had no time to resolve (design review F4). A static latch on the rising edge with
   the storage flops behind it, and a p3 flop of its own, cost 273 transistors in the old latch style, against
   250. The bit 0 to 2 flops now have a dynamic master, which holds for half a period as the old first stage did,
   and a static slave whose second inverter gives the complement. p3 has a static master and two slaves, so its
   true and complement selects each come from one 6-fin inverter. The p3 complement now reaches its leaf 86.4 to
   88.2 ps after the capturing edge at ss, against 119.2 ps before and a window of 116.7 ps (``tap_mux_window``),
   which closes the open item of 5.11. Forward wraps stepped in 1 ps steps through +-5 ps around the capturing
   edge at ss_cold give no pulse under 113.9 ps, and clkdiv keeps its count (``make mux_wrap``). Drawn with
   splitter and leaf sub-cells, tap_in had the same devices in another node order, and source stepping failed in
   the characterisation deck at ss_cold (1.18), so tap_in is drawn flat in its old device order. ``make
   mux_reset`` ran at the deck's default code 34, 15 codes below the T/2 code at ff, where a backward wrap of mux
   15 gave a 95.99 ps pulse, and it now runs at the corner's trimmed code as ``make mux_moves`` does (114.57 ps).

6. Sampler
----------

6.1 Wrong decision at ±10 mV with a 32-fin tail
   The inner nodes fell 0.7 V in about 4 ps, which left no integration time, and common-mode kickback decided
   the result. A 4-fin tail fixed it.

6.2 12 mV of hysteresis
   The SR-latch NAND had the StrongARM outputs on its top NMOS, whose gate capacitance depends on the latch
   state. Moving them to the NMOS next to vss gives 0.2 to 0.7 mV.

6.3 Offset deck too slow
   The first offset deck solved a fresh operating point and lead period for each of the eight search trials,
   2.8 to 2.9 CPU minutes a corner. One transient a seed now pauses after each decision, moves the input and
   resumes (1.33 to 1.61 CPU minutes). Deciding back to back moved the result by at most one search step of
   0.5 mV (tt, no mismatch: 0.75 to 1.25 mV).

6.4 Offset search without new clock edges
   ngspice's ``stop when time > t`` stays true after the first pause, so each resume stopped after one time
   step, no clock edge arrived and every trial gave the same decision. ``stop when time = t`` sets an exact
   breakpoint and fixed it.

7. Demultiplexer and divider
----------------------------

7.1 Hold race on the falling-edge data demux4
   This instance captures on the ckd falling edge, the same instant at which its sampler launches the next
   bit, so it takes the previous bit with a hold slack of the sampler's clock-to-output plus 9 ps, not in the
   middle of the valid window. Its flops keep a negative hold time (buffered input, gates driven from the
   clock pin through one local inverter), checked with data 35 ps after the edge (``demux4_stream``, tt).
   The lean demux4 of 7.2 keeps a negative hold time with the master's NMOS gate on the clk pin, with at least
   41 ps of hold margin at ss (``demux4_timing``, ``demux4_stream``).

7.2 Lean demux4 and clkdiv
   Static flops of 20 transistors made demux4 124 transistors. Dynamic flops (two clocked inverters and an
   output inverter) make it 64, and true single-phase flops make clkdiv 54, with its reset released through
   two flops on the falling data clock. With floating storage nodes the operating point failed at tt and came
   out NaN with a 1 Tohm shunt, hence the 100 Mohm shunt of 1.4. The flops held every bit at data-clock periods
   up to 8 ns at ff_hot.

7.3 Release sweep inside one deck
   After ``reset`` in a control loop, the fifth release point at ss came out NaN at the bench clock driver.
   ``clkdiv_reset`` runs one ngspice process per release point.

8. Logic
--------

8.1 Early sampler past the eye edge at ss
   An earlier version of the logic set data to the middle of the last clean early and late pair counted in
   positions, and the benches took the codes at the first good word. At ss centring ended at data 1 with early
   three positions away across the wrap (N5), 41.7 ps before data and 3 ps past the transistor eye's edge, and
   the transistor lane's early sampler erred on 5 bits (positions 1, 14 and 3). Two changes followed. The middle
   is taken in time, each wrap counting one half step and every other step two, a tie going to the later
   position; at ss the last clean pair (14, 4) still puts data at 1. The benches now take the codes after 64
   word clocks of tracking, in which the early sampler's votes move data to 2 and early to 0 (word clock 199 of
   ``make train CORNER=ss``), and the lane at 2, 0 and 4 sees no early error.

8.2 The crossing walk never stopped in a narrow eye
   With an 80 ps eye early or late always sits in a crossing, so mixed votes never stop, and a start near
   position 0 timed out. The walk now steps later only until a word clock's votes stop pointing both ways,
   and the mixed-vote count restarts at every data move, so a dither between two positions does not start it.

8.3 The wrap rule during acquisition
   Three positions across a wrap during acquisition pushed early or late out of an 80 ps eye near the 15 to 0
   wrap, and lock never came. Acquisition keeps two positions; the three-position rule holds in centring and
   tracking only.

8.4 Register writes lost after reset
   The logic bench wrote registers in the first word clock after the release, while the word clock's reset
   synchroniser still held them, so every start-position case ran from position 4. Writes now start at word
   clock 4 and are read back.

8.5 Retraining never realigned
   After a retrain the lane model kept sending PRBS7 while the logic's transmitter returns to the preamble, so
   alignment never matched. The bench returns the model to the preamble when aligned falls.

8.6 Icarus quirks
   Icarus 13 needs a cast on an enum in a ternary, miscounts ``$countones`` of an expression (11 for a one-bit
   difference), and gives no asynchronous edge to a reset that is low from time 0. The reset bench drives the
   reset high and then low at time 0, and the training bench counts from a held variable.

9. Lane model
-------------

9.1 An aggressor's pulse held the victim's run of ones
   ``pick.pulse_of`` cuts 20 UI after a launch, and the pulse run starts the victim's ones 18 UI after
   aggressor 2's bit, so that response read 0.233 V where it is 11 mV. Both aggressor responses are cut at
   16 UI.

9.2 Forked workers and the pulse deck
   The table command ran the pulse deck in a thread beside the clock characterisation's forked process pool,
   whose workers can inherit the pulse deck's output pipe and leave it waiting. The command now runs the pulse
   and aperture decks before the characterisation.

9.3 A skew run that moved only the aggressors
   Moving ``TPHASE`` to skew the data against the clock moved only the aggressors, because the serialiser
   retimes its inputs on the TX phases. A skewed transistor lane needs the data serialiser's phases delayed
   against the clock lane's, which the lane deck does not offer yet, so the lanes at the worst skew of R8 were
   not run.
