Transient convergence of the large decks
========================================

The clock and lane decks simulate up to about 1700 ASAP7 FinFETs through the OSDI BSIM-CMG with two package
channels. This note gives what is known of the time-step collapse seen at the fast corners, the way those
decks reach a solved operating point, and the transient setting chosen by the convergence check
(``python3 -m knitphase.converge``). Sections 1 and 3.1 to 3.2 come from the schematic netlists of the first
lane (about 3000 transistors) with the compact channel of section 5; sections 3.3 to 3.5 come from the new cells.
The clock deck named in sections 1 to 3 has since been replaced by the characterisation and position decks
(doc/failures.rst 1.12), which start and run the same way.

1. Time-step collapse at the fast corners
-----------------------------------------

1.1 Symptom
   With Gear and a 4 ps maximum step the clock deck stops with "timestep too small" at ff. From zero volts
   (``uic``, as the decks start today) it stopped at 610 ps and named the data pad ``drx``. From a solved
   operating point it stopped at 561 ps and named a junction of the clock channel ladder
   (``xchc.xtrace.vic_46``). With a 1 ps maximum step the same deck from zero volts ran through 1.5 ns.
   All runs are ``step_clock`` decks at ff.

1.2 Where it happens
   In both starts the step is lost within 12 ps of the first rising edge of the data mux output ``ckd``, which
   is the first clock that the four samplers, the demux4 and clkdiv receive. At that instant the edge has
   reached t0 only (t4 is still low), so the delay line's trim capacitors are not switching. The run from the
   operating point with every source-drain-tied capacitor of ``dl_stage`` replaced by an ideal capacitor lost
   the step at the same instant (561.2 ps) and named ``drx``.

   The named nodes are most likely not the failing ones. ngspice names the first node, in the order the netlist created
   them, that misses the convergence test, and ``drx`` and the ladder junction are linear nodes created before
   the receiver. The ``#t`` nodes named in older logs are internal drains printed with the names shifted by
   one (four-terminal instances of a five-terminal model), so the singular thermal node blamed in the first
   lane does not exist, because every model card has ``shmod = 0``.

   With the samplers' clocks gated (``en`` low) the deck from zero ran past the first ``ckd`` edge and lost
   the step on the second rising one, at 847 ps, naming another ladder junction (``xchc.xtrace.vic_30``). The
   collapse therefore follows the ``ckd`` edges into the cells they clock (samplers, demux4, clkdiv), and the
   samplers' first decision is not the only trigger. The device that loses convergence inside those cells was
   not isolated, so the cause is open below the block level. A 1 ps maximum step avoids it (section 1.4).

1.3 Start from zero
   A start from zero is a separate hazard. Powering up every node at once leaves floating stack nodes outside
   the rails for the rest of the run (the clock lane's serialiser at 1.02 V and -0.26 V, demux4 stack nodes at
   -61 mV, ``step_clock_uic``, ff), because only leakage and the 1 TOhm shunt can discharge them. The
   operating-point start of section 2 removes it, but it does not remove the collapse of section 1.1.

1.4 Fix in the deck
   The decks use a 1 ps maximum step, which keeps the clock deck running through the first edges at ff, and
   start from the operating point of section 2. The retry with the trapezoidal rule in
   ``knitphase.spice.run`` can then go, since it hides the failure instead of reporting it.

2. Operating point
------------------

2.1 Why the solve is hard
   The OSDI BSIM-CMG has no voltage limiting and adds no gmin, so a direct Newton solve from zero fails even
   for a chain of four inverters (156 iterations with gmin stepping at ff). With every node preset near its
   logic level the same chain solves in 5 iterations. Latches without reset (the samplers' StrongARM and SR
   latch, the demux4 flops) add states that Newton cannot choose. In the clock deck the direct solve and both
   gmin-stepping methods also stop on singular pivots at the internal drains of source-drain-tied capacitors
   (``NCA*``, ``NCB*``, ``NMRE`` in ``dl_stage``, the dummy load ``Ndummyp`` of the line), and only source
   stepping completes. With the default procedure the whole clock deck did not solve in 830 CPU s at ff.

2.2 Method
   The sign-off decks solve their operating point in one pass, with ``rst_n`` low and every code at its DC
   value. The control block starts with ``optran 0 0 1 2p 0.5n 0``, so ngspice skips the direct solve and
   gmin stepping, tries source stepping, and otherwise finds the operating point by a transient from zero to
   0.5 ns with every source held at its t = 0 value. The transient proper then starts from that point, with
   no ``uic``. The lane and position decks hold clk_rx's coupling node at its running bias by an ``.ic``
   through the solve. The pseudo-transient alone (``optran 0 0 0``) did not keep that ``.ic``, and t0's duty
   was still 3.6 ps off at 3.1 ns (lane, tt); with source stepping first it settled by 1.1 ns. Where source
   stepping fails at the found start, the deck moves it by up to 2 mV first (doc/failures.rst 1.18).
   A 100 Mohm shunt on every node (``rshunt=1e8``, 7 nA at vdd) gives the dynamic flops of demux4 and clkdiv
   and the switched trim loads a DC path; with 1 Tohm the operating point came out NaN. The clock deck of the
   new cells solves in 24 CPU s at tt this way, where source stepping had not finished after several minutes.

   An earlier two-pass form (``optran`` then ``.nodeset`` lines from its result, then the true operating
   point) was tried on the first lane's clock deck at ff. Its second pass still needed source stepping (about
   1170 iterations), so the decks keep the one-pass form. Device-internal nodes (``#di``, ``#t``) cannot be
   named in a nodeset in any case.

3. Settings compared
--------------------

3.1 Check
   ``python3 -m knitphase.converge DECK --corner C --edge PROBE --level PROBE`` runs the deck's first 3 ns at a
   candidate setting and again at a reference with a quarter of its maximum step and a tenth of its reltol
   (Gear), and compares them from 0.75 ns on. Every vdd/2 crossing of an edge probe is paired with the nearest
   crossing of the other run, and a crossing without a partner within a quarter period fails. Level probes
   are compared on the reference's time points. A setting passes within 0.5 ps on the edges and 2 mV on the
   levels. The bench's stimulus and code files go in with ``--file NAME=PATH``. Every call runs its
   own candidate and reference, and no run is kept for another call.

3.2 Results
   The first lane's deck (``benches/lane.sp`` with the cells and levels as committed, compact channel, start
   from zero as that deck does) was run at tt with trim code 16 and positions 6, 4 and 8. The probes were the
   data clocks ``xrx.ckd`` and ``xrx.ckdb`` and the data pad ``drx``. The following table gives each setting
   against the reference (Gear, 0.25 ps, reltol 1e-4, 12308 time points, 2354 s). Times are ngspice's
   analysis time on the shared machine under a load of 9 to 13 on 8 cores.

   ============================  ============  ==========  ============  ==========  ========
   Setting                       Clock edges   Pad         Time points   Time        Result
   ============================  ============  ==========  ============  ==========  ========
   Gear, 2 ps, reltol 1e-3       3.22 ps       12.7 mV     2006          533 s       fails
   Gear, 1 ps, reltol 1e-3       1.01 ps       4.8 mV      3286          752 s       fails
   Gear, 1 ps, reltol 1e-4       0.85 ps       3.5 mV      4308          696 s       fails
   Trapezoidal, 1 ps, 1e-3       0.26 ps       1.1 mV      3274          459 s       passes
   ============================  ============  ==========  ============  ==========  ========

   The worst edge was on ``xrx.ckd`` in every run. Gear at 2 ps rejected 193 steps, Gear at 1 ps 19 (781 at
   reltol 1e-4) and the trapezoidal rule 1. The Gear run at reltol 1e-4 was compared with the same reference,
   not with one at reltol 1e-5.
   The ff corner was not run through the check, because at ff the deck as committed loses the step at 4 ps
   and the time left went to finding why (section 1).

3.3 The lane of the new cells
   The check was run again on ``benches/lane.sp`` with the new cells (1637 transistors in the receiver and the
   data transmitter, the one-pass operating point of section 2.2, trim code 17, duty code 8, positions 2, 0
   and 4) at tt and ff. The reference is Gear at 0.25 ps and reltol 1e-4. The following table gives the
   trapezoidal rule at 1 ps against it.

   ======  ============  ==========  ============  ==========  ========
   Corner  Clock edges   Pad         Time points   CPU time    Result
   ======  ============  ==========  ============  ==========  ========
   tt      0.136 ps      1.07 mV     3329          301 s       passes
   ff      0.161 ps      1.48 mV     3329          312 s       passes
   ======  ============  ==========  ============  ==========  ========

   The worst edge was on ``xrx.ckdb`` at both corners. The references took 1044 s and 1078 s.

3.4 Longer steps for cost
   To cut the lane's cost, the trapezoidal rule was run at 1.5 ps and 2 ps against the check's references
   (Gear at a quarter of each step and reltol 1e-4), on ``benches/lane.sp`` with the codes, positions and
   stimulus of the lane decks of the CI run of commit 5da5bf7 (multiplexer tree, H-bridge duty_det), the
   receiver as then committed, before the dummy clock loads of doc/failures.rst 5.12. Times are ngspice's
   analysis time on the shared machine, three runs side by side.

   ======  ===========  ============  ==========  ============  ==========  ==========
   Corner  Step         Clock edges   Pad         Time points   CPU time    Result
   ======  ===========  ============  ==========  ============  ==========  ==========
   tt      trap 1.5 ps  0.284 ps      2.36 mV     2366          229 s       fails
   tt      trap 2 ps    0.535 ps      4.00 mV     1889          213 s       fails
   ff      trap 2 ps    0.836 ps      5.05 mV     1895          219 s       fails
   ======  ===========  ============  ==========  ============  ==========  ==========

   Both fail, 1.5 ps on the pad alone. They would also save little: at 2 ps the run took 3.7 Newton iterations a
   time point, and 82 % of its time went into loading the matrix, that is into evaluating the BSIM-CMG
   devices (about 12 us a transistor an iteration), so the cost follows transistors times iterations more
   than time points. The decks stay at 1 ps.

3.5 Relaxed tolerances over whole runs
   abstol 1e-10 A and vntol 1e-5 V (ngspice's defaults are 1e-12 A and 1e-6 V), with the trapezoidal rule at
   1 ps and reltol 1e-3, were run through the check over whole sign-off decks of commit 44f961d, before the
   race balance and the dl_pd load, with the codes, positions and stimulus that the benches wrote for them: the
   lane deck at tt (21.85 ns) and at ff_hot (22.35 ns) and the position deck at ff_hot (15.5 ns), each compared
   from 1 ns to its end against Gear at 0.25 ps and reltol 1e-4. The probes were ``xrx.ckd``, ``xrx.ckdb`` and
   ``clk2g`` as edges and the data pad ``drx`` as a level in the lane, and ``xrx.ckd``, ``xrx.ckdb``,
   ``xrx.t0`` and ``xrx.mid8`` as edges and the clock pad ``crx`` as a level in the position deck. The
   following table gives the results (schematic, doc/records/44f961d.converge). CPU times are from a machine
   shared with other runs.

   ======================  ============  ==========  ======================  ======================  ========
   Deck                    Clock edges   Pad         Candidate               Reference               Result
   ======================  ============  ==========  ======================  ======================  ========
   lane, tt                0.229 ps      1.49 mV     1061 s, 24097 points    4263 s, 89878 points    passes
   lane, ff_hot            0.212 ps      1.46 mV     1042 s, 24646 points    4293 s, 91932 points    passes
   positions, ff_hot       0.212 ps      1.02 mV     405 s, 16426 points     1375 s, 62924 points    passes
   ======================  ============  ==========  ======================  ======================  ========

   The worst edge was ``clk2g`` in both lanes and ``xrx.ckdb`` in the position deck. The tolerances pass
   everywhere they were run, but the sign-off decks keep ngspice's defaults in this revision. A change of
   tolerance changes the Newton path of the operating point, which failed at ss_cold after small changes to a
   cell (doc/failures.rst 1.18), and the relaxed setting has not been through a full sign-off run at the five
   corners. The saving was not measured over whole runs, since the default setting was not run beside the
   candidates; over 2 ns at tt the review found 9 % fewer Newton iterations (doc/design_review.rst, C3).

4. Chosen setting
-----------------

The trapezoidal rule with a 1 ps maximum step and reltol 1e-3 (``.options method=trap``, ``.tran 1p STOP 0
1p``) is the only setting that passed on the first lane, and it passes on the new lane at tt and ff (section
3.3). Every sign-off deck (characterisation, short decks, position, lane, pulse and aperture) uses it, with no
retry under another method, at ngspice's default abstol and vntol (section 3.5). Gear
at the same step stayed about 1 ps off the reference on the first lane, even at reltol 1e-4.

5. Channel model and solver
---------------------------

5.1 Compact ladder
   The channel (``channel/channel.sp``, written by ``python3 -m knitphase.channel write``) is a ladder of 48
   LC sections with one shunt at each junction (half at the two ends). The skin-effect and dielectric-loss
   branches of four sections are lumped into the middle section and junction of each group of four, because
   the loss changes slowly along the line while the L and C set the delay and need the fine sections. The
   trace, its 4.01 dB at 4 GHz (4.18 dB with pads) and its crosstalk are unchanged. The check is
   ``python3 -m knitphase.channel check --dir DIR``, which compares the ngspice pulse response with an FFT of
   the exact multiconductor solution.

   The following table compares the ladders in the check's pulse deck (tt). Errors are in percent of the
   pulse peak. CPU time is ngspice's analysis time on the shared machine, two runs of each under different
   load, so only the ratio of about 4 is meaningful.

   =====================================  ===================  ===================
   Quantity                               40 pi sections       48 sections, loss
                                                               every 4
   =====================================  ===================  ===================
   unknowns, three lines                  2526                 798
   CPU time of the pulse deck             12.7 s, 19.5 s       3.8 s, 4.7 s
   pulse error, rms                       0.245 %              0.208 %
   pulse error, peak                      1.14 %               0.94 %
   near-end crosstalk error, peak         0.150 %              0.163 %
   far-end crosstalk error, peak          0.257 %              0.177 %
   =====================================  ===================  ===================

   The lane deck falls from 13255 to 9799 unknowns with the compact ladder.

5.2 Single line for the clock
   ``channel_single tx rx`` is the victim's trace alone, with its whole capacitance to ground and the same
   pads. It has 244 unknowns and matches its own exact solution within 0.216 % rms (check, tt). Against the
   victim of the three-line model with both neighbours quiet and terminated, as in the clock lane, it differs
   by 0.46 % rms and 1.9 % at the peak of the pulse, and it delays a 4 GHz clock by 0.55 ps with 1.1 mV more
   swing (model, FFT). The neighbours' loading is therefore small but above the 0.5 ps edge tolerance of
   section 3, so the clock lane of the sign-off decks keeps the three-line channel. The single line serves
   development decks where 0.55 ps does not matter.

5.3 KLU
   ``.options klu`` gives the same pulse waveforms as the default Sparse solver within 1e-11 V, in the same
   time (19.3 s against 19.5 s, both under load). In the first lane's clock deck at ff, started with the
   two-pass nodeset, it could not solve the operating point: the pivots of section 1.2 stayed singular through
   gmin stepping, source stepping and the transient operating point (``step_clock``).

   With the one-pass operating point of section 2.2 it solves. The lane deck of the new cells (the codes and
   positions of the sign-off run of 4ddae7d) was run over its first 2 ns at ff, ff_hot and ss_cold and its first 4 ns
   at tt with each solver. Every probe agreed within 30 uV, and the measured first edges of ``ckd`` and ``clk2g``
   were equal to seven digits at tt. The clock deck at ff solved its operating point with KLU and ran on past
   20 ns. The following table gives the CPU time of each pair, run side by side on the shared machine.

   =========  ============  ==========  =========
   Corner     Sparse        KLU         Change
   =========  ============  ==========  =========
   tt (4 ns)  399 s         343 s       -14 %
   ff         211 s         192 s       -9 %
   ff_hot     158 s         163 s       +3 %
   ss_cold    154 s         112 s       -27 %
   =========  ============  ==========  =========

   The sign-off decks used KLU for one CI run (commit 5da5bf7), in which the lane deck stopped with
   "timestep too small" at 13.09 ns at all five corners, past the stretch these comparisons covered
   (doc/failures.rst, 1.11). The decks are back on Sparse.
