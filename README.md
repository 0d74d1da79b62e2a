# knitphase

knitphase is one data bit of a chiplet-to-chiplet link with its forwarded-clock path. It carries 8 Gb/s
single-ended NRZ beside a 4 GHz half-rate clock over an organic-package trace, on ASAP7 low-threshold FinFETs
at 0.7 V ±5 % and 0 to 105 °C. The receiver runs the forwarded clock down a trimmed eight-tap delay line and
picks one of sixteen positions (eight taps on either clock edge) for its data, early and late samplers.

## 1. Status

The tree holds every leaf cell of the data path and the clock path on transistors, the compact channel, the
clock-path model, the lane model, the training and tracking logic in SystemVerilog with both gearboxes, the logic
bench (the RTL under Verilator against the lane model), the Icarus reset test, the blocks and lane benches, and
the measurements with their tests. lane_wire2x, half-speed mode, idle and wake, the logic's OpenROAD flow and the
datasheet are not built yet (signoff/pending lists them).

Every blocks and lane bench trains the logic on its own corner. It runs its decks, builds the lane model from
them, runs the logic under Verilator on that model, and runs the position deck and the transistor lane at the
positions and codes the logic found. The lane then carries PRBS7 without error at all five corners, the early
and late samplers see no error either, and the eye height and both margins are met at ss and ss_cold. The lane
model replays the lane's own bits within 0.94 % of the transistors on eye height and 11.4 % on the smaller margin
(limit 20 %). Cold training reaches the first good word in 185 to 198 word clocks at the five corners' own
tables, and in at most 225 over every start position in the logic bench (limit 256). The sampler's offset is
15.9 to 17.8 mV at 3 sigma over 40 mismatch seeds (limit 30), and it resolves 10 mV in 46.1 ps at ss (limit 60).

In the blocks bench the tap step and the span are met at every corner where they are judged, every ring step
runs forward, both wraps are within 8.3 ± 4 ps and the duty-cycle error is within 4 ps at every corner
(section 3.2). The wrap 7 to 8 keeps 0.97 ps of margin at ss and the wrap 15 to 0 1.51 ps at ff.

The bench figures of sections 3.1, 3.2 and 3.4 come from `.ci/run` on a clean clone of commit df19d0b (8 cores,
empty HOME), the last full run, whose values and printed figures are in doc/records/df19d0b.knitphase. Every
device of that commit carries junction areas. It ended in SIGNOFF OPEN, with 24 of the 39 specification items
passed, both planted faults caught and every other item in signoff/pending, in 41 minutes (2441 s) and 255 CPU
minutes, with one model run of under a CPU minute beside it.

clk_rx trimmed every one of 40 mismatch seeds with two codes to spare at ss and ff, and duty_det missed its 1 ps
resolution over mismatch seeds (4.85 ps at ss), in runs on cells without junction areas that were not repeated
with them (section 3.3). duty_det's two chop phases flip far apart, so duty tracking moves
the data clock's duty while it decides (section 2.2). The operating point of the decks that hold the clock start
still fails for some codes and start values (doc/failures.rst 1.18, 1.21), and the decks move the start by up to
3 mV until it solves.

## 2. Block diagram

```
 TX die                                   package                   RX die
 d[3:0] @ 2 GHz -> tx_ser4 -> tx_sst -> pad --- data line --- pad -+- rx_term
  ph0..ph270 ----^                                                 +- sampler x4 -> demux4 x4 -> q[3:0] x4
 "1010" -------> tx_ser4 -> tx_sst -> pad --- clock line --- pad -+- rx_term             ^ clk2g
                                                                   +- clk_rx -> delay_line -> tap_mux x3
                                                                      duty[5:0]   |  t0..t7    (data, early, late)
                                                                                  +- dl_pd (delay trim votes)
                                                                                  +- duty_det on t4 (duty votes, chop)
                                                                                          ckd -> clkdiv
```

The blocks are listed in the following table. Transistor counts of tap_tree, demux4 and clkdiv include the flop
and latch cells placed in them.

| Block | Kind | Function | Transistors |
|---|---|---|---|
| tx_ser4 | xschem leaf | 4:1 serialiser on four 2 GHz phases | 28 |
| tx_sst | xschem leaf | pre-driver and source-series-terminated driver, idle parks the pad high | 10 |
| channel | bench model | three coupled RLGC lines with skin and dielectric loss, 150 fF pads | |
| rx_term | xschem leaf | 50 Ω to vdd | 0 |
| clk_rx | xschem leaf | AC-coupled receiver biased from a replica of its 32-fin first stage, 6-bit duty trim on its second stage | 46 |
| duty_det | xschem leaf | integrate and dump of t4 alone over 16 periods (8 at half speed), chopped at its input, then a StrongARM | 87 |
| dl_stage | xschem leaf | inverter pair, 6-bit switched trim load on its inner node, a half-speed leg on each inverter | 36 |
| delay_line | SPICE | nine dl_stage, shared code buffers, taps t0 to t7, t8 loaded as one tap, trim node mid8 | 378 |
| dl_pd | xschem leaf | two edge races of t0 against mid8, one vote each, t0's side loaded for mid8's slow edge | 46 |
| tap_in | xschem leaf | tap_mux's input network: each tap's splitter, always-on pass gate and first-level leaf gates | 96 |
| tap_tree | xschem leaf | tap_mux's 4-bit Gray position register (a static stage on the rising edge, flops on the falling edge), the rest of the 16:1 tree, reset synchroniser | 154 |
| tap_mux | SPICE | tap_in joined to tap_tree | 250 |
| sampler | xschem leaf | StrongARM with SR latch, 48-fin input pair, clock gate | 25 |
| demux4 | xschem leaf | dynamic 1:2 on the sampler clock, then the clk2g stage | 64 |
| clkdiv | xschem leaf | divide by 2 and 4 of the data clock, reset released through two flops | 54 |
| mux_select, mux_pass, mux_latch, mux_flop, mux_polarity_flop | xschem leaf | select drivers, tree pass pair and the position register's latch and flops, placed in tap_tree | 8, 4, 8, 13, 14 |
| dyn_flop4g, dyn_flop2g | xschem leaf | dynamic flops of demux4's first and second stage | 10, 10 |
| tspc_fall_set, tspc_fall_clear, tspc_rise_pre, tspc_rise_clear | xschem leaf | true single-phase flops of clkdiv | 11 each |

Every transistor carries its source and drain junctions, set per fin in the device symbols and the SPICE
levels. Each fin's source and drain is one fin pitch (27 nm) wide and 17 nm long, half the gap between two
gates at the 54 nm gate pitch, with one fin pitch of perimeter away from the gate (asej = adej = 459e-18 m² and
psej = pdej = 27 nm a fin). With the model's default junction coefficients, which the kit's cards leave in
force, that is 0.0137 fF a fin at zero bias, against 0.0129 fF a fin on the 3-fin drain of the kit's extracted
INVx1_ASAP7_75t_L. The drain-to-gate fringe, which the cards leave to extraction (cfs = cfd = 0), is not
modelled. Every local net carries 0.15 fF of estimated wire load. The kit's standard cells that the benches use
as drivers and loads are the kit's extracted netlists and carry its own diffusion capacitance.

Position n of a tap_mux is the reflected Gray code n ^ (n >> 1) on p[3:0], with p3 the polarity: positions 0 to 7
select taps 0 to 7 and positions 8 to 15 their complements. The reset forces position 0, and the code then moves
one step at a time.

### 2.1 Logic

The logic is synthesisable SystemVerilog in rtl/, one block a file. Every block but the gearboxes runs on the
500 MHz word clock, which rx_gearbox divides from clkdiv's 1 GHz output. Each clock domain asserts its reset
asynchronously and releases it through two flops. Yosys synthesises the top to 3792 cells with 429 flops and no
latch, and Verilator lints it clean with ``-Wall`` (two waivers, each with its reason in the source).

| Block | Function |
|---|---|
| tx_gearbox | 16-bit words at 500 MHz to tx_ser4's four quarter-rate lanes at 2 GHz, word bit 15 first on the line |
| rx_gearbox | the four demux4 nibbles at 1 GHz to 16-bit words (rising bit n, then falling bit n + 1), eight early and eight late bits in the rising bits' slots, barrel shift by the word offset |
| trim | duty and delay searches and their tracking (section 2.2), chop and dump of duty_det |
| phase | vote rule, confidence counter, acquisition, coarse lock, centring and tracking of the three positions |
| word | preamble detector and word aligner |
| prbs | PRBS7 generator of the transmitter and checker of the receiver |
| regs | control and status registers |
| knitphase_top | the blocks joined, with the transmitter's word source (preamble until aligned, then PRBS7) |

For each rising-edge bit the vote is later when the early sample differs from the data sample and the late one
does not, and earlier the other way round. A confidence counter moves the positions one step after four equal
votes in a row; an opposite vote restarts it and a bit with no vote leaves it. Votes are ignored for the loop
latency after every move. Training runs the trims first (72 word clocks), then walks the data position to the
start position with early and late two positions away and acquires. Coarse lock counts 32 transitions on which
early, late and data agree while data stays within two adjacent positions; after 32 transitions of mixed votes
the positions step later one at a time until the votes stop pointing both ways, so a start on the data crossing
still locks. Centring walks early and late out until each first disagrees with data and puts data at the middle
of the last clean pair, taken in time: every step counts two half steps and each wrap one.
In tracking early and late sit two positions from data, or three where two would span a wrap's half step. Word
alignment slips one bit after two failed preambles in a row. A channel without transitions gives no votes, and
the phase stage times out after 128 word clocks with train_timeout set while both trims still converge.
Retraining starts from the held position and moves in single steps. At a wrap only the position code changes.

The registers are listed in the following table. Half-speed and idle are bits only so far.

| Address | Register | Reset value | Fields |
|---|---|---|---|
| 0x00 | control | 0 | 0 retrain (clears itself), 1 half_speed, 2 idle |
| 0x01 | loop_latency | 3 | word clocks ignored after a move, 2 bits |
| 0x02 | start_position | 4 | data position at which acquisition starts |
| 0x03 | phase_timeout | 128 | word clocks of the phase stage without lock, 8 bits |
| 0x04 | word_timeout | 16 | slips without a match, 8 bits |
| 0x05 | preamble | 0xF350 | 16 bits, sent MSB first; it matches none of its own rotations |
| 0x06 | prbs_control | 1 | 0 checker enable, 1 clear the error count (a level) |
| 0x10 | status_trim | | [5:0] delay code, [13:8] duty code |
| 0x11 | status_positions | | [3:0] data, [7:4] early, [11:8] late, binary |
| 0x12 | status_word | | [3:0] word offset, 8 aligned, 9 locked, 10 train_timeout, 11 trained |
| 0x13 | status_errors | | PRBS7 error count, saturating |
| 0x14 | status_stage | | 0 reset, 1 trim, 2 acquisition, 3 coarse lock, 4 centring, 5 alignment, 6 data |

Both gearboxes stay at the lane's boundary, each with its own Icarus test against the lane's bit order
(tests/rtl): the lane deck drives tx_ser4's lanes from sources and the lane bench reads the four demux4 outputs.
Co-simulating them in the lane would serve nothing: training takes about 190 word clocks (380 ns), twenty
times the lane deck, so the lane runs at the codes the logic found on the model and its window of about eight
words is compared bit by bit.

### 2.2 Clock path codes

The clock path takes the following codes from the training logic. Their widths are final, and the logic
implements the search and tracking rules given here. The clock-path model (``knitphase.clockmodel``) emulates the
same searches, and ``benches/dev/search.sp`` runs them on transistors.

| Code | Width | Acts on | Search in training | Tracking |
|---|---|---|---|---|
| duty | 6 bits | clk_rx's second stage: code d puts d leg units of 2 fins on its pull-up and 63 - d on its pull-down, within a period | one binary search on duty_det in each chop phase at delay code 32; the code is their mean rounded up | the chop phases in turn, each decided with its own phase's code applied for 4 word clocks and moved by one; the mean of the phase codes, rounded up, is applied for the 4 word clocks between decisions |
| chop | 1 bit | duty_det's input: low integrates t4, high its complement | the decision taken with chop high is inverted | as in the search |
| delay | 6 bits | the trim loads of every dl_stage | one binary search on each dl_pd race at the searched duty code; the code is their mean rounded up | on four agreeing votes of both races, by half the zone width found in training (at least 1) |
| position | 4 bits a multiplexer | tap_mux p[3:0], reflected Gray, p3 the polarity | acquisition, coarse lock and centring (section 2.1) | one step at a time, at least the loop latency apart |
| dump | 1 bit | duty_det's window: it integrates from the first rise of t4 after dump falls, for 16 periods (8 at half speed) | | |
| half | 1 bit | half-speed loads of every dl_stage | | |

A duty_det decision takes 4 word clocks in the logic: one for the code to act, two of integration and one of
dump while the comparator decides. Because each chop
phase is tracked at its own code, the data clock's duty moves by half the distance between the two phase codes
while a decision is taken, which is 5 ps or more at ss with this duty_det (section 3.3). The rule stands as the
plan gives it, and signoff/pending lists the item.

## 3. Results

The figures below come from the schematic (transistors with junction areas and estimated wire loads), except
where a row says model. A lane run compares 134 bits of PRBS7 after settling, so it proves no low error rate,
and no error rate is claimed.

### 3.1 Lane

Table 1 gives the transistor lane at every corner, from the lane benches of the sign-off run of df19d0b. Each lane bench builds
the lane model from its own decks, trains the logic on it under Verilator, and runs the lane deck at the
positions and codes the logic found (Table 2 gives the same codes from the blocks bench). The aggressors run
PRBS9 and PRBS11 through 50 Ω on both sides of the victim, and the lane compares 134 bits after its last
position move. The samplers' reference vref is held at 0.75 × vdd through 1 kΩ, with 200 fF at the pin.

| Figure | tt | ss | ss_cold | ff | ff_hot | Limit |
|---|---|---|---|---|---|---|
| PRBS7 errors, received against sent | 0 | 0 | 0 | 0 | 0 | 0 |
| Bits compared | 134 | 134 | 134 | 134 | 134 | 127 or more |
| Early and late sampler errors, 68 bits each | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0 |
| Eye height at the picked instant, worse data sampler | 189.5 mV | 153.8 mV | 168.1 mV | 195.5 mV | 201.5 mV | 90 mV at ss, ss_cold |
| Margin to the earlier eye edge | 58.9 ps | 45.3 ps | 56.0 ps | 46.7 ps | 57.5 ps | 19 ps at ss, ss_cold |
| Margin to the later eye edge | 53.1 ps | 52.0 ps | 50.8 ps | 65.9 ps | 56.9 ps | 19 ps at ss, ss_cold |
| Delay code, duty code found by the logic | 37, 31 | 18, 25 | 24, 27 | 49, 42 | 41, 38 | |
| Positions D, E, L found by the logic | 3, 1, 5 | 0, 13, 2 | 1, 14, 3 | 4, 2, 6 | 4, 2, 6 | |
| Positions D, E, L of the first-cut pick on the superposed pulse response (model) | 11, 9, 13 | 0, 14, 2 | 9, 7, 11 | 13, 11, 15 | 12, 10, 14 | |
| Energy | 0.575 pJ/bit | 0.426 pJ/bit | 0.434 pJ/bit | 0.783 pJ/bit | 0.778 pJ/bit | 1.8 pJ/bit at tt (stretch) |
| Lane deck, simulated | 21.35 ns | 20.35 ns | 20.35 ns | 21.85 ns | 21.85 ns | |

Positions p and p + 8 sample the same instant of the eye with the two data samplers swapped, so the logic's 3 at
tt and the first cut's 11, its 1 at ss_cold and 9, and its 4 at ff_hot and 12 are the same picks. At ff the
logic's data position lies one position from the first cut's equivalent, since the first cut takes the middle
of the superposed eye on a 1 ps grid and the logic the middle of the last clean early and late pair. At ss and
ss_cold the early sampler sits three positions from data across the wrap 15 to 0.

The early and late samplers are compared with the data they must see at the one word offset that the data
sampler's latency fixes. The energy at tt is 0.346 pJ/bit in the data path, 0.208 pJ/bit in the RX clock path
(clk_rx, delay line, dl_pd and duty_det, counted with the data lane) and 0.021 pJ/bit for a sixteenth of the
clock lane. The lane holds 1761 transistors (receiver and data
transmitter; 1851 in the whole deck) and ran with the trapezoidal rule at a 1 ps maximum step, the setting of
doc/convergence.rst, section 4.

### 3.2 Clock path

Table 2 gives the clock path at each corner, from the blocks benches of the sign-off run of df19d0b (schematic, with the
model's prediction at the same codes in parentheses). A characterisation deck (the clock lane and channel,
clk_rx, the delay line with three tap_in, dl_pd and duty_det) holds the delay code at zero, each single bit and
full scale and the duty code likewise, and short decks find both detectors' flip points with dl_stage cells
driving them (duty_det in both chop phases) and the data mux delay. From these the clock-path model predicts
dl_pd's and duty_det's decisions and every position's delay at any codes, and the lane model adds the pulse
responses, the aperture and the sampler. The logic then trains on the lane model under Verilator, and the
position deck steps the data mux through its sixteen positions at the logic's codes, with its real output loads
and the early and late taps loaded by tap_in, every delay measured at the data mux output ckd. The clock-path
model's own emulation of the searches (duty searched and tracked, delay) is given beside the logic's codes.

| Corner | Duty code, model searched / tracked, logic | Delay code, model (rise, fall), logic | Largest tap step | Span 0 to 7 | Duty error | Wrap 7 to 8 | Wrap 15 to 0 | Positions D, E, L |
|---|---|---|---|---|---|---|---|---|
| tt | 31 / 31, 31 | 36 (36, 36), 37 | 17.1 (16.7) ps | 118.0 (116.7) ps | 0.77 (1.16) ps | 6.48 (7.55) ps | 7.23 (8.77) ps | 3, 1, 5 |
| ss | 19 / 24, 25 | 18 (19, 16), 18 | 17.8 (17.0) ps | 119.6 (118.8) ps | 2.47 (2.32) ps | 5.27 (6.31) ps | 5.84 (6.66) ps | 0, 13, 2 |
| ss_cold | 25 / 27, 27 | 25 (25, 24), 24 | 17.2 (16.7) ps | 118.3 (116.7) ps | 1.41 (1.39) ps | 6.05 (7.63) ps | 8.20 (9.69) ps | 1, 14, 3 |
| ff | 41 / 41, 42 | 49 (49, 49), 49 | 16.8 (16.6) ps | 116.1 (115.8) ps | 3.40 (2.81) ps | 9.77 (10.47) ps | 10.79 (10.62) ps | 4, 2, 6 |
| ff_hot | 37 / 37, 38 | 41 (41, 41), 41 | 17.0 (16.5) ps | 117.3 (115.4) ps | 2.27 (2.58) ps | 9.45 (11.49) ps | 8.67 (10.00) ps | 4, 2, 6 |

The logic's delay code equals the model's emulation at ss, ff and ff_hot, is one code higher at tt and one lower
at ss_cold, and its duty code lies within one code of the emulation's tracked code at every corner; the logic tracks each chop phase on
its own for as long as the bench runs, where the emulation stops after sixteen decisions.

The tap step (at most 41 ps at ss and ss_cold) and the span (at least 110 ps at ff and ff_hot) are met, every
ring step runs forward, and the project's own rows are met at every corner: the duty error (at most 4 ps) and
both wraps (8.3 ± 4 ps). The wrap 7 to 8 at ss keeps 0.97 ps of margin and the wrap 15 to 0 at ff 1.51 ps. The
model's wraps lie up to 2.04 ps above the transistors' (ff_hot). The sampler aperture is 18.8, 25.2, 23.7, 14.5
and 15.1 ps at tt, ss, ss_cold, ff and ff_hot, and the shortest ckd pulse over the position run is 121.19 ps
(ss). duty_det's flips in the two chop phases, with dl_stage cells driving t4, lie at +4.17 and -4.02, +5.39 and
-5.91, +5.31 and -5.20, +3.32 and -2.99, and +2.95 and -2.77 ps (tt, ss, ss_cold, ff, ff_hot), with means of
+0.07, -0.26, +0.06, +0.16 and +0.09 ps.

dl_pd is loaded on its t0 side so that the loop sets t0 to mid8 longer than T/2 at the low codes of the slow
corners (doc/failures.rst 4.21, 4.22, 4.30), because mid8 lies past the middle of its stage. The position deck's
t0 to mid8, less T/2, is +1.20/+4.12, +2.77/+4.22, +1.22/+2.35, -0.44/-0.57 and +0.71/+0.66 ps (rise, fall) at
tt, ss, ss_cold, ff and ff_hot.

`make search CORNER=...` runs the same searches on transistors (``benches/dev/search.sp``: the clock path of the
characterisation deck with dl_pd's and duty_det's own decisions driving the searches and tracking of section 2)
and prints their codes beside the model's. Table 3 gives the runs at the five corners on the cells of commit 4ddae7d.

| Corner | Duty code searched, transistors (model) | Rise race | Fall race | Delay code | Duty code after tracking | CPU minutes |
|---|---|---|---|---|---|---|
| tt | 10 (10) | 35 (35) | 36 (36) | 36 (36) | 10 (10) | 14.5 |
| ss | 6 (6) | 19 (19) | 18 (18) | 19 (19) | 8 (8) | 12.8 |
| ss_cold | 8 (8) | 25 (25) | 25 (25) | 25 (25) | 10 (10) | 16.5 |
| ff | 12 (13) | 49 (48) | 49 (50) | 49 (49) | 12 (13) | 15.6 |
| ff_hot | 11 (11) | 40 (40) | 41 (41) | 41 (41) | 11 (11) | 14.6 |

The model's codes lie within one code of the transistor searches at every corner, and its delay code equals
theirs. At ff duty_det's flip lies between duty codes 12 and 13 (the model puts it at 12.65), and the
transistor search and tracking ended at 12 where the model's ended at 13. The runs used the cells of commit
4ddae7d (the four-bit duty code and the H-bridge duty_det), and their figures are in doc/records/4ddae7d.make_search.
``make search`` was not rerun on this revision, whose search.sp runs one six-bit search in each chop phase and
sixteen tracking decisions, and whose devices carry junction areas.

### 3.3 Block runs and crossed corners

Table 4 gives the block runs outside sign-off. Each is a development deck in benches/dev or a make target, run
once on the schematic at the corners named. The rows marked with a dagger ran on the cells of commit 8041783,
whose devices carry junction areas. Every other row ran on cells without junction areas and was not repeated:
clk_rx of commit 65f4c49, duty_det of 15e1673 and tap_mux of 9d21002, and in the rows marked with an asterisk
the cells of commit 7c3bec3, with the four-bit duty code, the first duty_det and the five-bit line. The
junctions slow every node, so those rows do not describe the present cells.

| Run | Corners | Result |
|---|---|---|
| clk_rx start-up from zero volts (``clk_rx_start``, code 32) | ss_cold, ff, tt | ck toggles by 2, 1.5 and 1.5 ns and settles by 5, 3 and 3.5 ns; duty error at 20 ns 2.40, 0.55 and 1.32 ps (doc/records/65f4c49.clk_rx_start) |
| clk_rx duty trim (``clk_rx_trim``, 64 codes, sine at the pad) | five corners | monotonic; range -16.5 to +32.1, -20.5 to +44.5, -15.6 to +34.2, -15.7 to +28.3 and -20.9 to +40.1 ps (tt, ss, ss_cold, ff, ff_hot); steps 0.11 to 4.86 ps, at most 1.5 ps from code 1 up to codes 56 to 58 (doc/records/65f4c49.clk_rx_trim) |
| clk_rx over mismatch seeds 1 to 40, ``make clk_rx_seeds`` (every device, driven by the clock lane through the channel) | ss, ff | trimming code 27.81 with sigma 6.03 (ss) and 43.48 with sigma 4.88 (ff); worst seed 15.32 codes from 0 and 23.78 from 63 (ss), 32.49 and 11.71 (ff); LSB at the trimmed codes at most 0.54 ps; every seed has two codes to spare (doc/records/65f4c49.clk_rx_seeds) |
| duty_det over mismatch seeds in both chop phases, ``make duty_det_seeds`` | ss, ff, both speeds | \|mean\| + 3 sigma of the chopped flip 4.85 ps at ss at 4 GHz (seeds 1 to 20, mean -0.70, sigma 1.38 ps), 5.09 ps at ss (seeds 1 to 20) and 2.22 ps at ff (seeds 1 to 12) at 2 GHz, against 1 ps; without mismatch +0.04 and +0.53 ps at ss, the phases at +5.4 and -5.4 ps; at ff at 4 GHz the run stopped at seed 12, whose operating point failed (doc/records/15e1673.duty_det_seeds) |
| delay line trim, ``make trim`` (64 codes, three tap_in on every tap, 1x and 2x wire)† | five corners | code for T/2 at 35.33, 16.19, 23.02, 49.34 and 40.57 (tt, ss, ss_cold, ff, ff_hot, 1x wire), 13.66 or more codes from each end at both wire loads; every step at most 2.85 ps, monotonic; LSB at the T/2 code 1.47 to 1.89 ps at 1x wire; rise less fall race -2.62 to +0.35 ps (doc/records/8041783.make_trim) |
| dl_pd flip points with dl_stage cells driving both inputs (``flip_dl_pd``, 1 ps walk, in the blocks bench of the sign-off run of df19d0b)† | five corners | rise / fall at code 16: +3.02/+1.89, +4.02/+2.37, +4.03/+1.95, +3.02/+1.88 and +2.98/+1.83 ps; at code 48: +0.87/-1.82, +0.96/-1.88, +0.55/-2.59, +1.28/-0.90 and +1.78/-0.95 ps (tt, ss, ss_cold, ff, ff_hot); positive means the line is set longer than t0 to mid8 = T/2 |
| delay line races with t7 probed (``dl_race``, five codes around the T/2 code) | five corners | t7 to mid8 at the T/2 code 9.2 to 10.3 ps on the rising race and 10.8 to 12.3 ps on the falling one, against a 16.4 ps stage (doc/records/4ddae7d.dl_race) |
| tap_mux delay and duty at sixteen positions (``tap_mux_static``) | five corners | tap-to-ck spread 0.87, 1.72, 1.75, 0.34 and 0.37 ps (tt, ss, ss_cold, ff, ff_hot); the mux's own duty error -1.20 to +2.16 ps, the largest on the complement positions at ss (doc/records/9d21002.tap_mux) |
| tap_mux select timing at each tree level (``tap_mux_window``, delay code 18)† | ss | the tree's levels switch 62.5 to 104.8 ps after the capturing edge, the p3 complement's leaf last at 102.7 to 104.8 ps, against 116.7 ps for a backward wrap (doc/records/8041783.tap_mux); at ff it was not repeated |
| tap_mux reset, ``make mux_reset`` (20 releases, line at the trimmed code) | ss_cold, ff | every output toggles after every release; shortest pulse 115.67 and 114.57 ps |
| tap_mux moves, ``make mux_moves`` (60 moves at 10 phases, both wraps, line at the trimmed code) | ss_cold, ss, ff | shortest ck and ckb pulse 105.87, 104.82 and 107.73 ps; clkdiv keeps its count |
| tap_mux forward wraps, ``make mux_wrap`` (7 to 8 and 15 to 0, the code changed in 1 ps steps through +-5 ps around the mux clock's rising edge) | ss_cold | no pulse under 113.90 ps at any offset, every wrap taken, clkdiv keeps its count (clk2g period 490.3 to 509.7 ps) |
| duty search with the data mux parked at position 12, ``make duty_parked``* | ss | duty code 6 searched and 8 tracked, delay code 3, and every ring figure equal to the run parked at 0 (duty error 3.11 ps); the deck walks the mux back to 0 during the delay search, so tracking ran at position 0 |
| duty code forced off its search, ``make trim_offset``* | ss (+3, -3), ff (-3, +3) | step 17.4, 16.9, 16.9 and 16.9 ps, span 118.6, 115.6, 116.6 and 116.7 ps; wraps 9.07/8.02, 1.08/21.81, 6.02/13.02 and 14.50/4.60 ps; duty error 5.61, 12.12, 6.05 and 7.92 ps (ss +3 before the dummy clock loads) |
| demux4 stream (``demux4_stream``) | five corners | 0 errors in 280 bits each, hold margin at least 22 ps; at tt on the redrawn schematic the same figures as before |
| clkdiv reset release (``clkdiv_reset``, 10 points over 250 ps) | ss, ff | every nibble in its bit slot at every release point |

The crossed corners are ff at 105 °C and 0.665 V (ff_hot_lowv), ss with R and C at 0.85 (ss_rc_low) and ff with R
and C at 1.15 (ff_rc_high). Table 5 gives each block's shortest bench there (records doc/records/5d4df89.*), and
the blocks bench at the three crossings (commit ef1112f, doc/records/ef1112f.blocks_crossed, run with ``python -m
knitphase.bench blocks --corner``). Every run of Table 5 was made on cells without junction areas and was not
repeated with them. The tap_mux runs hold the line at the T/2 code that ``make trim`` found at each crossing.

| Block and run | ff_hot_lowv | ss_rc_low | ff_rc_high |
|---|---|---|---|
| clk_rx start-up at code 32, ck toggling by / duty error at 20 ns | 1.5 ns / 1.97 ps | 1.5 ns / 3.38 ps | 1.5 ns / 0.54 ps |
| clk_rx duty trim, range / steps, monotonic | -19.1 to +37.9 / 0.50 to 3.90 ps, yes | -20.1 to +44.2 / 0.45 to 4.77 ps, yes | -15.9 to +28.4 / 0.24 to 3.26 ps, yes |
| delay line (``make trim``), T/2 code / codes from each end / largest step (rise, fall) / span | 33.24 / 33.2, 29.8 / 2.34, 2.76 ps / 114.1 ps | 17.04 / 17.0, 46.0 / 2.46, 3.04 ps / 114.9 ps | 47.93 / 47.9, 15.1 / 1.85, 2.10 ps / 113.7 ps |
| dl_pd race offsets with equal bench edges (rise, fall) | +6.40, +5.50 ps | +7.72, +7.25 ps | +5.78, +4.72 ps |
| tap_mux reset, 20 releases, shortest pulse | 113.26 ps | 111.92 ps | 113.67 ps |
| tap_mux forward wraps stepped through the capturing edge, shortest pulse | 111.66 ps | 110.18 ps | 112.09 ps |
| sampler, 10 mV resolved (rising, falling) | 25.0, 24.1 ps | 32.2, 31.5 ps | 21.5, 19.5 ps |
| tx_sst output impedance, pad high / low | 44.2 / 47.4 Ω | 55.2 / 75.3 Ω | 49.3 / 49.8 Ω |
| tx_ser4, setup (rising, falling) / hold (rising, falling) | -2.7, -3.6 / -18.1, -15.5 ps | -3.1, -4.4 / -21.6, -21.5 ps | -2.6, -3.4 / -16.7, -12.9 ps |
| clkdiv with four demux4, release points passed | 10 of 10 | 10 of 10 | 10 of 10 |
| demux4 stream, errors in 280 bits / smallest hold margin | 0 / 26.5 ps | 0 / 33.9 ps | 0 / 23.1 ps |
| blocks bench: duty code searched / tracked, delay code | 33 / 33, 35 | 19 / 23, 19 | 45 / 44, 49 |
| blocks bench: largest tap step / span 0 to 7 | 17.10 / 117.57 ps | 17.28 / 119.30 ps | 16.86 / 116.28 ps |
| blocks bench: duty error / wrap 7 to 8 / wrap 15 to 0 | 1.65 / 7.89 / 8.02 ps | 1.39 / 5.58 / 6.80 ps | 2.80 / 9.37 / 9.93 ps |
| blocks bench: duty_det flips, chop low / high / their mean | +3.98 / -4.08 / -0.05 ps | +7.62 / -8.43 / -0.40 ps | +2.50 / -2.13 / +0.19 ps |

No block stopped working at a crossed corner. One figure misses the plan's budget there: the delay line's largest
code step is 3.04 ps at ss_rc_low (the falling race at the carry 31 to 32), against 3 ps, where ss gives 2.62 ps
(``make trim``, doc/records/5d4df89.make_trim). Each trim bit's weight includes its node's wire load, which scales
with C and is a larger share of the small bits, so at C x 0.85 the lower five bits lose more than bit 5. Taking
one fin off each of bit 5's load devices would take about 0.3 ps off the carry step at every corner; it was not
run, and signoff/pending lists the case. tx_sst's pull-down impedance at ss_rc_low (75.3 Ω) is again the highest
of all corners, with no limit on it. The dl_pd offsets are the t0-side load's intended offset (doc/failures.rst
4.21), not an error. The blocks bench meets every clock-path row of the locked corners at the three crossings: step, span, duty error within 4 ps and both wraps within 8.3 ± 4 ps. The lane bench was not run at the crossed corners.

The channel is the project's own model, and no compliance with a standard is claimed. Its trace is 20 mm of
50 Ω line at 6.5 ps/mm with 4.01 dB of loss at 4 GHz (4.18 dB with the 150 fF pads), from the exact
multiconductor solution of its RLGC values in ``knitphase.channel`` (model). The ngspice ladder (48 LC sections,
loss branches lumped every four, 798 unknowns) matches an FFT of that solution's S21 within 0.208 % rms of the
pulse peak (channel check, tt). Near- and far-end crosstalk at 4 GHz are -33.4 dB and -33.8 dB per aggressor
(model).

![channel loss](doc/channel_loss.png)

### 3.4 Cost

Every BSIM-CMG instance is evaluated at every Newton iteration, so a deck costs about its transistors times its
simulated nanoseconds. Each bench prints its CPU minutes (user and system time of its simulations) and each
deck's transistors, nanoseconds and CPU minutes. Table 6 gives the figures of the sign-off run of df19d0b, whose
twelve bench runs shared the 8 cores with one model run of under a CPU minute.

| Figure | tt | ss | ss_cold | ff | ff_hot | Budget |
|---|---|---|---|---|---|---|
| blocks bench, CPU minutes | 20.9 | 19.7 | 21.9 | 21.0 | 20.2 | 25 |
| lane bench, CPU minutes | 29.0 | 25.9 | 29.4 | 32.4 | 28.8 | 35 |
| characterisation deck, ns / CPU minutes (889 transistors) | 12.32 / 4.29 | 12.35 / 3.86 | 12.34 / 3.99 | 12.05 / 4.13 | 12.05 / 3.98 | 14 / 6 |
| short decks (clock start, both flips, mux delay), CPU minutes | 5.91 | 5.74 | 5.96 | 5.99 | 5.80 | |
| position deck, ns / CPU minutes (1271 transistors) | 15.5 / 7.54 | 15.5 / 6.81 | 15.5 / 8.61 | 15.5 / 7.71 | 15.5 / 7.19 | 16 / 13 |
| lane deck, ns / CPU minutes (1851 transistors) | 21.35 / 17.30 | 20.35 / 14.84 | 20.35 / 17.93 | 21.85 / 20.80 | 21.85 / 17.59 | 20 / 25 |
| lane, CPU s per simulated bit | 6.08 | 5.47 | 6.61 | 7.14 | 6.04 | |

The logic bench took 0.90 CPU minutes and the reset test 0.01 (budget 20 in all). The blocks bench also runs the
sampler's 81 offset runs (1.7 CPU minutes) and resolve deck, and the logic under Verilator (about 2 CPU s). The
lane decks at ss_cold and ff solved their operating point at the second and the seventh start offset
(doc/failures.rst 1.21). Each bench runs its characterisation and short decks beside its pulse, aperture and
sampler decks, so a bench's wall time is shorter than its CPU time.

The whole run took 41 minutes (2441 s) of wall time and 255 CPU minutes (user and system time of the script and
its children) on 8 cores, over the plan's 40. The lane deck runs 20.35 to 21.85 ns against its 20 ns budget,
because the window holds 134 UI, not 129 (doc/failures.rst 1.17), and opens at 3 to 4.5 ns, after the last
position move; signoff/pending lists it. The figures are CPU time, so they move with the machine's load.

## 4. Use

Two commands set up a fresh machine and run the main job and the tests:

```
make lane CORNER=tt     # builds, then runs the transistor lane at one corner
make test               # builds, then runs the tests
```

`make build` puts the Python packages of requirements.txt (NumPy, SciPy, scikit-rf, Matplotlib, pytest, cocotb)
into a virtual environment under build/venv, netlists every schematic with xschem, regenerates the channel from
its generator and builds the logic's Verilator model in build/logic. `make test` also lints and synthesises the
RTL (`make rtl`) and runs the gearbox and training tests under Icarus. `make blocks CORNER=ss` runs the block bench alone, `make mux_reset` and `make mux_moves` run the
tap_mux transistor runs, and `make help` lists every target. `make duty_parked` runs the clock path with the data
mux parked at position 12 during the duty search, and `make trim_offset OFFSET=3` with the duty code forced
three codes off its search result. `make trim CORNER=ss WIRE=2` measures all 64 delay codes with the lane's tap
loads at 1x or 2x wire. `make clk_rx_seeds CORNER=ss` and `make duty_det_seeds CORNER=ss SPEED=half` run clk_rx
and duty_det over mismatch seeds 1 to 40, and `make mux_wrap CORNER=ss_cold` steps both forward wraps through
the mux clock's rising edge. `make train CORNER=ss` trains the logic under Verilator on that corner's lane
model tables and prints the positions, codes, word offset and word clocks of each stage, and writes
doc/training_trace.png. `make logic` runs the logic bench, `make reset` the Icarus reset test, `make
sampler_offset CORNER=ss` the sampler over its 40 seeds, and `make tables CORNER=ss` regenerates a corner's
lane model tables in tests/cases/tables from the block decks. `make eye` and `make datasheet` are not built yet
and exit with an error.

Each bench runs its own decks in its own run folder and prints only the figures it made. No bench reads
another's results, and nothing is cached between runs. The blocks bench runs the characterisation deck, the
short decks of the detectors and the data mux, the pulse response, the sampler aperture and the sampler's offset
seeds and resolve deck, builds the clock-path model (``knitphase.clockmodel``) and the lane model
(``knitphase.lanemodel``) from them, trains the logic under Verilator on the lane model, and runs the position
deck at the codes the logic holds 64 word clocks after its first good word, once tracking has settled. The lane bench runs the same decks up to the training, with the sampler's
offset and resolution taken as stated in its tables, then the transistor lane at the logic's codes, and replays
the lane's bits on the lane model. `make search CORNER=ss` runs
the trim searches on transistors (``benches/dev/search.sp``) and prints their codes beside the model's.

The project needs these tools on the PATH: ngspice 45 with OSDI, xschem, and `signoff`, the sign-off command.
`signoff run signoff/knitphase.toml` judges every row of the specification at every corner. Only a last line of
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending`.

The channel check compares the ngspice ladder's pulse response with an FFT of the exact solution's S21:

```
build/venv/bin/python -m knitphase.channel check --dir build/channel_check
```

## 5. Layout of the tree

| Path | Contents |
|---|---|
| cells/ | xschem leaf cells, the symbols of the cells placed in other cells (cells/sym), and xschemrc |
| spice/ | hand-written levels above the leaf cells |
| channel/ | the channel subcircuit, generated by `python3 -m knitphase.channel write` |
| benches/ | ngspice decks of the command benches; benches/dev holds development decks that sign-off never runs |
| rtl/ | the logic in SystemVerilog |
| knitphase/ | bench script, measurements, clock-path model and its decks, lane model, first-cut pick, logic harness and its cases, reset test, sampler seeds, channel model, convergence check and mismatch driver |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | pytest; tests/rtl and tests/reset hold the Icarus benches, tests/faults the planted faults, tests/cases inputs the project writes (the lane model's tables among them), tests/fixtures files taken from elsewhere |
| doc/ | failures, design review, convergence study, plots; doc/records holds the values of each run the docs cite |



