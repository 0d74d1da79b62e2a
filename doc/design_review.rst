Design review findings
======================

The plan was reviewed before design work from the requirements and the plan alone, and again later by a second
reading of the plan. Each finding below gives the failing case, its severity, the fix, the test or run that covers
it, and its status in this tree. Status "open" means the covering test or run does not exist yet. Every open item
also stands in ``signoff/pending``.

1. First review
---------------

The first review's findings are R1 to R10. Their fixes are in the plan and in the blocks as built.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 22 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Status
   * - R1
     - An open-loop line with a 27 ps step at ss runs the wrap 7 to 8 backwards (64 ps earlier), so the loop
       dithers between positions 0 and 1 and times out.
     - high
     - 5-bit load trim in dl_stage; 7.5 stages (t0 to mid8) trimmed to T/2 at every corner, so the ring is
       uniform with a forward wrap of half a step.
     - ``make ring`` (every step of the 16-position ring, wrap included) at every corner. Logic bench with the
       corner tap tables and a skew sweep.
     - met on transistors: in the blocks bench of the sign-off run of 4ddae7d every ring step runs forward at every
       corner (smallest 4.91 ps, ss_cold) with both wraps within 8.3 +- 4 ps. In the logic bench of commit 2787abf (``make logic``, RTL under Verilator against the lane model) every cold
       training from each of the sixteen start positions locks at all five corners' tables, and the skew
       sweep over one UI in 5 ps steps at the ss, tt and ff tables trains in 129 to 220 word clocks
   * - R2
     - Four demux4 dividers released by one reset start on unrelated edges, so nibbles interleave out of order.
     - high
     - One divider chain (clkdiv) on the rising data clock clocks stage 2 of all four demux4; its reset is
       released by a flop on the falling data clock.
     - clkdiv reset release swept in 25 ps steps over one period (development bench ``clkdiv_reset``), and the
       transistor lane, whose bits are read at all four demux4.
     - met: ``clkdiv_reset`` at tt, ss and ff put every nibble in its bit slot at every release point (cells
       of commit 7c3bec3; clkdiv and demux4 are unchanged since)
   * - R3
     - Lock needs an eye three steps wide when early and late are one step from D.
     - high
     - Coarse lock accepts a data position within two adjacent positions; centring walks early and late out.
     - Logic bench with an 80 ps eye at the ss tap table.
     - met: in the logic bench of commit 2787abf (``make logic``, RTL under Verilator against the lane model) the 80 ps eye at the ss tables trains at each of 42 skews in 3 ps steps, in 129 to 216 word
       clocks
   * - R4
     - The falling-edge data sampler loses the duty-cycle error on top of a first-clean-pair pick.
     - high
     - Centred pick; duty-cycle error at the data mux outputs budgeted at 4 ps and measured.
     - ``make ring`` figure sch_duty_error_max_ps over all 16 positions; lane margins of both data samplers.
     - met: duty error 1.82 to 3.63 ps over the five corners in the blocks bench of the sign-off run of 4ddae7d, and
       both data samplers' margins in the lane (README, Tables 1 and 2)
   * - R5
     - A switched ideal half-speed capacitor scales with cspread while the stage does not, so the half-speed
       span falls short at ff.
     - high
     - Half-speed load is device gate capacitance, trimmed to T/15 at half speed.
     - Blocks figures half_tap_step and half_tap_span at the slow and fast corners.
     - open (half-speed blocks run not built)
   * - R6
     - A second bit-order swap at the wrap corrupts every later word.
     - high
     - The logic changes only the position code at a wrap.
     - Logic bench case forcing a wrap while tracking; transistor run of the clock and sampler path stepped
       7 to 8 and back.
     - met in the logic: in the logic bench of commit 2787abf (``make logic``, RTL under Verilator against the lane model) data crosses both wraps in both directions while tracking, after the first good
       word, with no word error and the word offset unchanged; the blocks position sweep steps 7 to 8 and 15
       to 0 on transistors
   * - R7
     - No single retiming instant switches the slow-corner wrap cleanly in both directions.
     - high
     - Trimmed ring, and select retiming on the falling edge of the selected clock.
     - Blocks run stepping every position at ss and ff with clkdiv attached: no mux output pulse under 100 ps.
     - met: ``make mux_moves`` steps both ways through both wraps at 10 phases of the mux clock with clkdiv
       attached, at each corner's searched delay code; shortest pulse 100.2 ps at ss, 102.5 ps at ss_cold and
       105.9 ps at ff, clkdiv count kept (five-bit line of commit 7c3bec3, not repeated on the six-bit line)
   * - R8
     - Eye height budgeted at the eye peak, not at the picked instant.
     - medium
     - Centred pick; vertical budget stated at the picked instant.
     - Model skew sweep at ss, then the ss and ss_cold lane at the worst skew.
     - partly met: the lane model's skew sweep over one UI in 1 ps steps (``python -m knitphase.lanemodel skew``,
       model, on the tables of commit 03936fb) gives a worst eye height of 148.5 mV at ss and 156.2 mV at ss_cold at the picked
       position; the lanes at the worst skew were not run, because the lane deck cannot yet delay the data
       serialiser's phases against the clock lane's (doc/failures.rst 9.3)
   * - R9
     - A 24-fin input pair gives 22.5 mV at 3 sigma alone.
     - medium
     - Input pair of 48 fins a side; budget as the root-sum-square of every pair.
     - Blocks figure sampler_offset over 40 seeds at every corner, and a run with mismatch on the input pair only.
     - met: |mean| + 3 sigma over seeds 1 to 40 is 16.72 to 19.33 mV at the five corners, and 16.23 to 17.50 mV
       with mismatch on the input pair alone, so the rest of the sampler adds 1.50 to 2.93 mV sigma
       (``make sampler_offset``, schematic, commit 60742a6; the blocks bench prints the same figures)
   * - R10
     - The training budget undercounted slips and moves.
     - medium
     - Budget recounted (197 word clocks) with a loop latency of 3 word clocks.
     - Logic bench printing the word clocks of each stage for the worst start and skew.
     - met: the logic bench of commit 2787abf (``make logic``, RTL under Verilator against the lane model) prints each stage of every run; the worst cold training is 224 word clocks (ff, start 10: trim
       72, acquisition 42, coarse lock 7, centring 30, alignment 71)

2. Second review
----------------

The second reading of the plan found the cases N1 to N5. Nothing had been simulated for them.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 22 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Status
   * - N1
     - Acquisition starting on the data crossing: E and L fall in neighbouring bits, the repeated preamble
       gives a fixed pattern of opposite votes, the counter never reaches four, coarse lock is declared on the
       crossing and word alignment times out.
     - high
     - Count towards coarse lock only transitions with E = D = L; after 32 transitions of mixed votes, step
       later one position at a time until they stop.
     - Logic bench case starting on the crossing at every corner's tap table.
     - met: in the logic bench of commit 2787abf (``make logic``, RTL under Verilator against the lane model) a start on the data crossing trains in 127 to 211 word clocks
   * - N2
     - The wrap 7 to 8 flips the polarity select while tap 7 is low and raw tap 0 is high; a 15 ps path
       mismatch puts a runt on the data clock, and clkdiv counting it shifts every later word by two bits.
     - high
     - Move the select only inside the common low window, and keep the mux output low while select and
       polarity change.
     - Transistor run of moves 7 to 8 and 15 to 0 in both directions with clkdiv attached.
     - met: the D5 run of section 3 moves through both wraps in both directions with clkdiv attached and keeps
       its count at ss, ss_cold and ff
   * - N3
     - Select flops clocked by the clock they select can capture a cleared old bit and not yet the new one,
       leaving no tap selected and the clock stopped forever; power-up with all flops at zero does the same.
     - high
     - Asynchronous reset of the select flops to tap 0, non-inverted.
     - The lane and the blocks runs start from that reset; a run that moves the select at the falling edge is
       open.
     - met: the Gray register changes one bit a move, so a capture during a change gives the old or the new
       position, and the reset synchroniser forces position 0 (the D1 and D5 runs of section 3)
   * - N4
     - Retraining sets position 4 from position 12, the inverse clock, with no common low window, so the data
       clock gets a runt while the logic runs on it.
     - high
     - Retrain from the held position, and move the data position in single steps separated by the loop
       latency.
     - Logic bench case retraining from position 12.
     - met: in the logic bench of commit 2787abf (``make logic``, RTL under Verilator against the lane model) retraining from position 12 moves in single steps only and trains 102 word clocks after the
       request at ss and 110 at tt
   * - N5
     - Tracking at D = 8 keeps early 25 ps away, and after drift the margin falls under 19 ps; wake can fail.
     - medium
     - Place early or late three positions from D where its offset spans the wrap's half step; run margin and
       wake cases from the worst resting position.
     - Model wake case from the worst resting position; lane at the corresponding codes.
     - partly met: in the logic bench of commit 2787abf (``make logic``, RTL under Verilator against the lane model) the resting case keeps early and late three positions from data across a wrap, at
       data 0, 8 and 15 on the ss tables, through a drift of +-10 ps with no word error; the model's wake case and
       the lane at those codes are not run

3. Review of the first transistor lane
--------------------------------------

The first lane (0 errors in 134 PRBS7 bits at tt and ss) was read netlist by netlist and its failing corners
were rerun in short decks, which gave D1 to D8. The plan was then revised and read again, which gave E1 to E5.
The status column names the run that covers each case in this tree.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 22 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Status
   * - D1
     - tap_mux locks itself up when reset is released near its own falling edge (the ss_cold late mux).
     - high
     - Storage nodes reset to position 0, release through two flops on the mux's own falling edge.
     - ``make mux_reset`` at ss_cold and ff: every output toggles after release.
     - met with the multiplexer tree and 20 releases at ss_cold and at ff: every output toggled, shortest pulse
       121.25 and 117.8 ps. An earlier run of the first cell, which jumped the code two bits at release, left 2
       of 60 releases at ss_cold short of their position
   * - D2
     - Duty error at the data clock of 16 ps at ss turns the 15 to 0 wrap backwards.
     - high
     - Replica-biased clk_rx with a 4-bit duty trim, duty_det, matched polarity legs.
     - Rows duty_error, ring_forward, wrap_7_8 and wrap_15_0 of the blocks bench at every corner.
     - met in the blocks bench of the sign-off run of 4ddae7d at every corner: duty error 1.82 to 3.63 ps, every ring
       step forward, wraps 4.91 to 11.29 ps (doc/failures.rst 4.17, 4.20 to 4.22, 5.12)
   * - D3
     - dl_pd races one edge while the bench picks the code from both.
     - medium
     - Two races, code from dl_pd's own outputs.
     - Two binary searches on up_rise and up_fall, code their mean: the model's emulation in both benches and
       the transistor searches of ``make search``.
     - met: the model's and the transistors' race codes agree within one code and their delay codes exactly at
       every corner (README, Table 3)
   * - D4
     - The step is lost at ff and ff_hot on the first full-swing edge at a 4 ps maximum step.
     - high
     - 1 ps maximum step, a solved operating point.
     - Blocks and lane benches at ff and ff_hot with one method, no retry.
     - met: every deck of both benches ran to the end at ff and ff_hot with the trapezoidal rule at 1 ps and no
       retry, 0 errors in 134 bits at both (sign-off run of 4ddae7d)
   * - D5
     - Seventeen independent select flops can capture a half-period jump, no tap or two taps.
     - high
     - 4-bit Gray register decoded after the flops.
     - ``make mux_moves`` at ss_cold and ff: no pulse under 100 ps, clkdiv count unchanged.
     - met with the multiplexer tree at each corner's searched delay code: shortest pulse 102.5 ps at ss_cold,
       100.2 ps at ss and 105.9 ps at ff, clkdiv count kept. At the untrimmed code 16 the slow corners fail
       (95.9 ps at ss_cold, 67.7 ps and a lost count at ss), because the line's wraps then run backwards. These
       runs drove the five-bit line of commit 7c3bec3 and were not repeated on the six-bit line
   * - D6
     - 3018 transistors make the lane cost about 11 CPU s per simulated bit.
     - high for CI
     - 2000-transistor budget, at most 2 CPU s per bit.
     - Lane bench prints its transistor count and CPU seconds per bit.
     - 1770 transistors, met; 5.8 to 6.8 CPU s per simulated bit in the sign-off run of 4ddae7d, open against 2; a 2 ps
       step fails the convergence check and would save about 30 % (doc/convergence.rst 3.4)
   * - D7
     - clk_rx starts only through a preset coupling capacitor; from power-up it needs 125 to 165 ns.
     - medium
     - Replica bias settling within the reset.
     - ``benches/dev/clk_rx_start.sp`` from zero volts at ss_cold and ff.
     - met: toggling by 2.5 ns (ss_cold) and 1.5 ns (ff), duty error 0.45 and 0.73 ps at 20 ns
   * - D8
     - Energy counts the RX clock path at a sixteenth while every bench loads it with one lane's muxes.
     - low
     - RX clock path counted with the data lane.
     - Lane energy figure with its split.
     - met: 0.529 pJ/bit at tt in the sign-off run of 4ddae7d, of which 0.165 pJ/bit is the RX clock path counted with
       the data lane
   * - E1
     - A duty detector on a mux output flips its sign with the polarity and runs the loop to a rail.
     - high
     - duty_det on t4, never on a mux output.
     - Duty loop with the data mux parked at position 12.
     - met: with the data mux parked at 12 through the duty search (``make duty_parked``, ss, five-bit line of commit 7c3bec3, not repeated on the six-bit line)
       the codes and every ring figure equal those of the run parked at 0 (duty code 6 searched and 8 tracked,
       delay code 3), and the duty error is 3.11 ps against 4 ps. The deck walks the mux back to position 0
       during the delay search, so the two tracking decisions ran at position 0, not 12. In the logic bench of commit 2787abf the duty loop with
       the data mux parked at 12 keeps the duty code within one of the model's search (24 to 25 at ss, 42 to 43
       at ff), where the model's duty error at position 12 is 1.90 ps at ss and 1.39 ps at ff
   * - E2
     - Polarity as a stage after the 8:1 select puts an extra edge on the clock at a wrap.
     - high
     - Sixteen one-hot legs enabled by the register's minterms.
     - The D5 run, wraps included.
     - met (D5 run). The adopted cell is a 16:1 multiplexer tree addressed by the Gray bits with p3 at the
       leaves, so tap and polarity change in one 2:1 multiplexer and never in two stages
   * - E3
     - Summing the two race votes leaves a dead zone of T/2 ± e.
     - high
     - Duty trim first, then the mean of one search on each race.
     - Trim run at ss and ff with the duty code forced 3 codes off.
     - partly met on the five-bit line of commit 7c3bec3, not repeated on the six-bit line (``make trim_offset``, OFFSET=+3 and -3 at ss and ff): the mean of the two races keeps the step
       (16.86 to 17.4 ps) and the span (115.6 to 118.6 ps) in all four runs, so the dead zone of E3 is absent;
       at ss -3 the races moved to 4 and 0 and at ff -3 to 22 and 19, and their mean held the line at T/2. The
       wraps follow the forced duty error itself: 9.07 and 8.02 ps at ss +3, 1.08 and 21.81 ps at ss -3, 6.02
       and 13.02 ps at ff -3 and 14.50 and 4.60 ps at ff +3, against 8.3 ± 4 ps. ss +3 predates the dummy clock
       loads (doc/failures.rst 5.12); the other three ran with them. A forced code is held, not tracked. In
       the logic bench of commit 2787abf the duty code forced three codes off through the delay search gives the same delay code as the
       model's forced search (19 at ss, 49 at ff)
   * - E4
     - A low-pass duty detector leaves 5 to 14 ps of error.
     - high
     - Integrate and dump over 16 periods, comparator offset referred under 1 ps.
     - duty_det resolution over 40 seeds at ss and ff, both speeds.
     - open: the chopped cell on t4 alone gives 4.85 ps at ss at 4 GHz and 5.09 and 2.22 ps at ss and ff at 2 GHz
       (seeds 1 to 20, 1 to 12 at ff), against 1 ps (F3); the H-bridge cell gave 7.00, 3.65, 9.01 and 8.55 ps over
       40 seeds and the first cell 14.6 and 6.7 ps
   * - E5
     - Searches and lanes overrun CI.
     - medium
     - Short search steps, budget as simulated ns × transistors.
     - CI time and CPU time in the README.
     - not met against the plan's 40 minutes on 8 cores: the sign-off run of f5b757e took 41 minutes and 276 CPU
       minutes, with every bench running its own decks and within its budget; the specification's 30 minutes is
       out of reach (README 3.4)

4. Review of the lane at five corners
-------------------------------------

The lane at five corners was read netlist by netlist, its measurements were checked with single slips planted
in a copy of the measurement code, and its cost was measured by block and by setting. That gave F1 to F5, C1 to
C3 and I1 to I4. The plan was then read again, which gave G1 to G5. The status column names the run that
covers each case in this tree.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 22 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Status
   * - F1
     - The clock deck loaded the early and late taps with a 2+2-fin inverter, far lighter than a tap_mux input,
       so at ss the line's code for T/2 was wrong for the lane by 19 ps.
     - high
     - tap_in as a leaf cell and the tap load of every deck; delay trim re-centred for those loads.
     - ``make trim`` at five corners at 1x and 2x wire; t0 to mid8 in the position deck within +-3 ps of T/2.
     - met for the trim: T/2 code 14.76 or more codes from each end (doc/failures.rst 4.20). t0 to mid8 in the
       position deck lies +0.9 to +4.9 ps from T/2, outside +-3 ps at ss and ss_cold, because dl_pd's load sets
       the line long on purpose to centre the wraps (doc/failures.rst 4.22)
   * - F2
     - One sigma of mismatch in clk_rx's first stage moves the duty by about 5 ps, beyond the trim range for
       about one lane in five.
     - high
     - Larger first stage and replica, duty code of 5 bits or more.
     - clk_rx over 40 seeds at ss and ff.
     - met: with a 32-fin first stage and replica and a six-bit trim, every seed is trimmable at least 11.7 codes
       from either end at ss and ff, LSB at most 0.54 ps at the trimmed codes (``make clk_rx_seeds``, commit
       65f4c49, doc/records/65f4c49.clk_rx_seeds)
   * - F3
     - duty_det's 40-seed offset is 7.0 ps at ss, mostly in the complement path and steering switches.
     - high
     - t4 integrated alone, chopped at the input.
     - duty_det over 40 seeds with the chop.
     - built, not met: t4 integrated alone and chopped at the input; |mean| + 3 sigma of the chopped flip 4.85 ps
       at ss at 4 GHz and 5.09 and 2.22 ps at ss and ff at 2 GHz over seeds 1 to 20 (1 to 12 at ff), against 1 ps,
       set by the input inverter ahead of the chop; at ff at 4 GHz the run stopped at seed 12 (doc/failures.rst
       4.25, doc/records/15e1673.duty_det_seeds). Seeds 21 to 40 were not run
   * - F4
     - tap_mux's dynamic first position stage gives a capture no resolution time; a late select on a forward
       wrap cuts a runt.
     - medium
     - Static first stage; p3 and its complement from their own latches.
     - tap_mux moves at ss_cold stepped through +-5 ps around the mux clock's rising edge.
     - met: on both forward wraps no pulse under 113.9 ps and clkdiv keeps its count at ss_cold (``make
       mux_wrap``, doc/failures.rst 5.13, doc/records/9d21002.tap_mux)
   * - F5
     - The five-bit trim stepped by 5.4 ps at its carries.
     - medium
     - Every code step at most 3 ps.
     - ``make trim`` at five corners.
     - met: largest step 2.67 ps over five corners at 1x and 2x wire, monotonic (doc/failures.rst 4.20)
   * - C1
     - Every BSIM-CMG instance is evaluated at every Newton iteration, so only fewer transistors or fewer
       simulated nanoseconds make a deck cheaper.
     - high
     - Decks hold only the transistors their figures need, with tap_in as tap loads.
     - CPU minutes printed by every bench, and each deck's transistors, nanoseconds and CPU minutes.
     - built: README section 3.4 gives the figures of the last full run
   * - C2
     - The blocks and lane benches shared one run of the clock deck through a cache.
     - high
     - Codes picked on a model of a short characterisation deck; every bench runs its own decks.
     - No cache in the tree; each bench's CPU minutes within budget.
     - met for the cache (doc/failures.rst 1.12); the budgets as README section 3.4 gives them
   * - C3
     - The lane's clock settled in about 5.5 ns; abstol 1e-10 with vntol 1e-5 cut the Newton iterations by 9 %
       with no measurable change, but over 2 ns at tt only.
     - medium
     - Coupling node started at its running bias; abstol 1e-10 and vntol 1e-5 once confirmed.
     - Convergence check of the lane at tt and ff_hot and of the position deck at ff_hot over a full run.
     - partly met: the clock settles by 1.11 to 1.18 ns with the coupling node started at its running bias
       (sch_settled_ns, blocks bench); the relaxed tolerances pass over the three whole runs (doc/convergence.rst
       3.5) but are not adopted in this revision, which signoff/pending lists
   * - I1
     - The early and late samplers' errors gated nothing and were compared at the best of three offsets.
     - medium
     - Rows of the project's configuration, compared at the one offset the latency fixes.
     - The lane at five corners.
     - built: rows early_errors and late_errors, README Table 1
   * - I2
     - 21 of 61 planted slips passed the tests.
     - medium
     - Tests with unequal values in both orders, a clock with a duty error, a run that stops short.
     - The same slips planted again at the next review.
     - built: tests for the seven slips the review named (worse of two eyes, swapped sampling instants, the
       pick's aperture sign and worse edge, a waveform read short, the lane window and stop, the early and late
       comparison, the tap step over seven positions), each planted once in a copy and caught; the 61 slips were
       not planted again
   * - I3
     - No record of a cited run was committed, and one claim of the README had not been measured.
     - medium
     - The values file of each cited run committed; claims match what was run.
     - Read at the next review.
     - built: doc/records holds the values of each run the README cites; the claim that every demux4 output
       matched its sampler is gone
   * - I4
     - The convergence tool kept a run cache, and development runs used another compatibility mode.
     - low
     - No cache; one mode.
     - Read at the next review.
     - built: no cache; every run writes sign-off's asap7 ``.spiceinit`` lines (``aperture`` gave the same 167
       values in both modes)
   * - G1
     - A duty code at clk_rx's bias point settles with the input's RC, so a short sweep reads it late.
     - high
     - A code acting on the second stage.
     - The model's predicted duty beside the measured one at every corner.
     - met: the duty code acts on clk_rx's second stage and takes effect within 150 ps; the blocks bench prints
       the model's duty error beside the position deck's (README Table 2)
   * - G2
     - A 5-bit code cannot keep the T/2 code 5 codes from each end at ss and ff.
     - high
     - 6 bits, checked at 1x and 2x wire.
     - ``make trim`` at five corners at both wire loads.
     - met (F1, F5)
   * - G3
     - A 4-bit duty code that covers 3 sigma has a 5.5 ps LSB.
     - high
     - 5 bits or more, LSB at most 1.5 ps.
     - Duty error at every corner in the position deck.
     - met for the code: six bits, LSB at most 0.54 ps at the trimmed codes of the clk_rx seeds; the duty error
       at five corners is 1.23 to 3.06 ps against 4 ps (README Table 2, sign-off run of f5b757e)
   * - G4
     - The first chop cancels only the switch offset, and "move when both decisions agree" stops in a dead band.
     - high
     - t4 alone, chop at the input, code the mean of one search per phase.
     - duty_det seeds with the chop; logic case with the duty code forced three codes off.
     - built: t4 alone, chopped at the input, one search per phase and the mean; each phase is tracked at its own
       code, which moves the data clock's duty while a decision is taken (doc/failures.rst 4.26). The seeds miss
       1 ps (F3). The logic case with the duty code forced three codes off gives the model's forced search codes
       (the logic bench of commit 2787abf)
   * - G5
     - The budget table did not add up, and half speed inside the blocks bench made it the longest job.
     - medium
     - tap_in as tap loads in the short decks, half speed as a bench of its own, budgets restated.
     - CPU minutes printed by every bench, CI time recorded.
     - built for the full-speed benches (README section 3.4); the half-speed bench is not built

5. Review of the trained lane
-----------------------------

The trained lane was read for its circuits, its logic and model, and its records. The table holds the finding
of that reading acted on in this tree.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 22 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Status
   * - J1
     - No device carried junction areas, so every junction capacitance was zero.
     - high
     - Junctions per fin on every device; trim re-centred.
     - tests/test_junctions.py; ``make trim``; every bench.
     - met (doc/failures.rst 4.29)
