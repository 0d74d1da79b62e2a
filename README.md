# knitphase

knitphase is one data bit of a chiplet-to-chiplet link with its forwarded-clock path. It carries 8 Gb/s
single-ended NRZ beside a 4 GHz half-rate clock over an organic-package trace, on ASAP7 low-threshold FinFETs
at 0.7 V ±5 % and 0 to 105 °C. The receiver runs the forwarded clock down a trimmed eight-tap delay line and
picks one of sixteen positions (eight taps on either clock edge) for its data, early and late samplers.

## 1. Status

The tree holds every leaf cell of the data path and the clock path on transistors, the compact channel, the
clock-path and lane benches with their trim searches, and the measurements with their tests. The logic, the
model, lane_wire2x, half-speed mode, idle and the datasheet are not built yet (signoff/pending lists them).

The last sign-off run of this tree is `.ci/run` on a clean clone of commit f7f3197 (8 cores, empty HOME), whose
cells, decks and bench scripts are unchanged since. The lane bench ran to the end at all five corners. The blocks
bench, whose clock deck is the same deck at the same codes, was stopped after about 35 minutes to give the lanes
the cores, so that run ended in SIGNOFF FAIL with the blocks rows unmeasured. The figures below are those of that
run, the blocks figures as the lane bench printed them, and the rows that it missed stand in `signoff/pending`.
No complete sign-off run of this tree has been made yet.

The lane carries PRBS7 without error at all five corners, and the eye height and both margins are met at ss and
ss_cold. The tap step is met at ss and ss_cold. The span at ff and ff_hot, the duty-cycle error and both ring
wraps are missed, because the tap_mux delay depends on the position (section 3.2).

## 2. Block diagram

```
 TX die                                   package                   RX die
 d[3:0] @ 2 GHz -> tx_ser4 -> tx_sst -> pad --- data line --- pad -+- rx_term
  ph0..ph270 ----^                                                 +- sampler x4 -> demux4 x4 -> q[3:0] x4
 "1010" -------> tx_ser4 -> tx_sst -> pad --- clock line --- pad -+- rx_term             ^ clk2g
                                                                   +- clk_rx -> delay_line -> tap_mux x3
                                                                      duty[3:0]   |  t0..t7    (data, early, late)
                                                                                  +- dl_pd (delay trim votes)
                                                                                  +- duty_det on t4 (duty votes)
                                                                                          ckd -> clkdiv
```

The blocks are listed in the following table.

| Block | Kind | Function | Transistors |
|---|---|---|---|
| tx_ser4 | xschem leaf | 4:1 serialiser on four 2 GHz phases | 28 |
| tx_sst | xschem leaf | pre-driver and source-series-terminated driver, idle parks the pad high | 10 |
| channel | bench model | three coupled RLGC lines with skin and dielectric loss, 150 fF pads | |
| rx_term | xschem leaf | 50 Ω to vdd | 0 |
| clk_rx | xschem leaf | AC-coupled receiver biased from a replica of its first stage, 4-bit duty trim | 34 |
| duty_det | xschem leaf | integrate and dump of t4's high-time error over 16 periods, then a StrongARM | 42 |
| dl_stage | xschem leaf | inverter pair, 5-bit trim load on its inner node, split drive for half speed | 31 |
| delay_line | SPICE | nine dl_stage, shared code buffers, taps t0 to t7, dummy t8, trim node mid8 | 319 |
| dl_pd | xschem leaf | two edge races of t0 against mid8, one vote each | 44 |
| tap_mux | xschem leaf | 4-bit Gray position register, sixteen one-hot legs, reset synchroniser | 250 |
| sampler | xschem leaf | StrongARM with SR latch, 48-fin input pair, clock gate | 25 |
| demux4 | xschem leaf | dynamic 1:2 on the sampler clock, then the clk2g stage | 64 |
| clkdiv | xschem leaf | divide by 2 and 4 of the data clock, reset released through two flops | 54 |

Position n of a tap_mux is the reflected Gray code n ^ (n >> 1) on p[3:0], with p3 the polarity: positions 0 to 7
select taps 0 to 7 and positions 8 to 15 their complements. The reset forces position 0, and the code then moves
one step at a time.

## 3. Results

The figures below come from the schematic (transistors with estimated wire loads), except where a row says
model. A lane run compares 134 bits of PRBS7 after settling, so it proves no low error rate, and no error rate
is claimed.

### 3.1 Lane

Table 1 gives the transistor lane at every corner, from the lane bench of the run named in section 1. The
aggressors run PRBS9 and PRBS11 through 50 Ω on both sides of the victim, and the lane uses the codes and
positions that its own blocks part found.

| Figure | tt | ss | ss_cold | ff | ff_hot | Limit |
|---|---|---|---|---|---|---|
| PRBS7 errors, received against sent | 0 | 0 | 0 | 0 | 0 | 0 |
| Bits compared | 134 | 134 | 134 | 134 | 134 | 127 or more |
| Eye height at the picked instant, worse data sampler | 198.7 mV | 163.5 mV | 171.5 mV | 218.0 mV | 211.0 mV | 90 mV at ss, ss_cold |
| Margin to the earlier eye edge | 68.2 ps | 57.8 ps | 53.1 ps | 70.1 ps | 70.0 ps | 19 ps at ss, ss_cold |
| Margin to the later eye edge | 41.7 ps | 33.6 ps | 36.0 ps | 39.1 ps | 44.4 ps | 19 ps at ss, ss_cold |
| Positions D, E, L | 12, 10, 14 | 11, 9, 13 | 3, 1, 5 | 14, 12, 0 | 13, 11, 15 | |
| Eye height of the superposed pulse response (model, first-cut pick) | 196.0 mV | 174.7 mV | 182.8 mV | 204.7 mV | 201.9 mV | |

The early sampler agreed with the data it must see in all 68 bits at every corner; the late sampler, two
positions after the data sampler, disagreed in 14 and 24 bits at ss and ss_cold, where it sits near the later
eye edge. The energy at tt is 0.375 pJ/bit against the stretch limit of 1.8 pJ/bit: 0.324 pJ/bit in the data
path, 0.031 pJ/bit in the RX clock path (clk_rx, delay line, dl_pd and duty_det, counted with the data lane) and
0.020 pJ/bit for a sixteenth of the clock lane. The lane holds 1637 transistors (receiver and data transmitter;
1727 with the clock lane's transmitter), and it cost 12.5 CPU s per simulated bit at tt against the aim of 2,
with the trapezoidal rule at a 1 ps maximum step, the setting that the convergence check of doc/convergence.rst
chose (0.14 ps and 1.1 mV from a tight reference at tt, 0.16 ps and 1.5 mV at ff).

### 3.2 Clock path

Table 2 gives the clock path at each corner, from the blocks part of the lane bench in the sign-off run of
the run named in section 1 (schematic). Each code is the result of the bench's own binary searches on duty_det and on both races of
dl_pd, and every delay is measured at the data mux output ckd with the mux stepped one position at a time.

| Corner | Duty code | Delay code (rise, fall) | Largest tap step | Span 0 to 7 | Duty error | Wrap 7 to 8 | Wrap 15 to 0 | Smallest ring step | Positions D, E, L |
|---|---|---|---|---|---|---|---|---|---|
| tt | 9 | 12 (12, 12) | 26.3 ps | 104.8 ps | 16.7 ps | 17.1 ps | 24.8 ps | 10.9 ps | 12, 10, 14 |
| ss | 6 | 3 (3, 2) | 38.8 ps | 103.6 ps | 24.4 ps | 16.3 ps | 31.3 ps | 4.5 ps | 11, 9, 13 |
| ss_cold | 8 | 6 (6, 6) | 33.6 ps | 105.1 ps | 18.9 ps | 16.1 ps | 25.4 ps | 8.4 ps | 3, 1, 5 |
| ff | 12 | 20 (20, 20) | 24.5 ps | 105.8 ps | 15.1 ps | 19.7 ps | 23.8 ps | 11.2 ps | 14, 12, 0 |
| ff_hot | 9 | 16 (16, 15) | 26.2 ps | 105.0 ps | 17.8 ps | 19.7 ps | 25.7 ps | 10.7 ps | 13, 11, 15 |

The limits are a tap step of at most 41 ps at ss and ss_cold, met, and a span of at least 110 ps at ff and
ff_hot, missed by about 5 ps. The project's own rows hold the duty error to 4 ps and both wraps to 8.3 ± 4 ps,
and all three are missed at every corner; every ring step runs forward. The delay line itself is not the
cause: at the searched codes 7.5 stages are within 2.3 ps of T/2 on the rising race and 4.4 ps on the falling
one, and its taps span 113.7 to 116.5 ps at the code nearest T/2 (``dl_trim``). The tap_mux delay from tap to ck differs by position
(52.0 to 63.6 ps at tt, ``tap_mux_static``), which shortens the span, stretches some steps to 26 to 39 ps and
sets the duty error and the wraps (doc/failures.rst 5.7).

The sampler aperture is 13.8, 18.2, 16.6, 10.5 and 12.1 ps at tt, ss, ss_cold, ff and ff_hot, and the shortest
ckd pulse over the position run is 101.5 ps (ss).

### 3.3 Block runs and crossed corners

Table 3 gives the block runs outside sign-off. Each is a development deck in benches/dev or a make target, run
once on the schematic of this revision at the corners named.

| Run | Corners | Result |
|---|---|---|
| clk_rx start-up from zero volts (``clk_rx_start``) | ss_cold, ff, tt | ck toggles by 2.5, 1.5 and 1.5 ns; duty error at 20 ns 0.45, 0.73 and -0.34 ps at the best code |
| clk_rx duty trim (``clk_rx_trim``) | five corners | monotonic, range at least -13.5 to +11.9 ps, steps 0.7 to 4.0 ps |
| duty_det flip point (``duty_det_flip``) | tt, ss, ff | -1.43, -3.25 and -0.72 ps at 4 GHz, moving 1.5 to 3 ps with the phase of t4 |
| duty_det over mismatch seeds (``duty_det_seed``) | ss, ff | \|mean\| + 3 sigma 14.6 ps (13 seeds) and 6.7 ps (15 seeds) at 4 GHz, against 1 ps |
| delay line trim (``dl_trim``) | five corners | code for T/2 at 17.2, 5.5, 10.0, 25.9 and 20.2 (tt, ss, ss_cold, ff, ff_hot), 5 or more codes from each end; LSB 2.1 to 2.8 ps |
| dl_pd races (``dl_pd_offset``) | tt, ss | offsets -0.05 and -0.08 ps, hysteresis 0.8 to 1.0 ps |
| tap_mux reset, ``make mux_reset`` (10 releases) | ss_cold, ff | every output toggles after every release and reaches its position; shortest pulse 105.5 and 108.4 ps |
| tap_mux moves, ``make mux_moves`` (60 moves at 10 phases, both wraps) | ss_cold, ff | shortest ck and ckb pulse 102.4 and 102.5 ps; clkdiv keeps its count |
| demux4 stream (``demux4_stream``) | five corners | 0 errors in 280 bits each, hold margin at least 22 ps |
| clkdiv reset release (``clkdiv_reset``, 10 points over 250 ps) | ss, ff | every nibble in its bit slot at every release point |

The crossed corners are ff at 105 °C and 0.665 V (ff_hot_lowv), ss with R and C at 0.85 (ss_rc_low) and ff with R
and C at 1.15 (ff_rc_high). Table 4 gives what ran there.

| Block and run | ff_hot_lowv | ss_rc_low | ff_rc_high |
|---|---|---|---|
| clk_rx start-up, ck toggling by / duty error at 20 ns | 1.5 ns / 0.09 ps | 2 ns / 0.85 ps | 2 ns / -0.82 ps |
| duty_det flip point at 4 GHz | -1.50 ps | -2.69 ps | -0.53 ps |
| delay line, code for T/2 / span at that code | 16.7 / 111.5 ps | 6.5 / 112.8 ps | 25.1 / 115.4 ps |
| dl_pd race offsets | -0.05, -0.07 ps | -0.05, -0.05 ps | -0.05, -0.07 ps |
| tap_mux reset, 10 releases at trim code 16, shortest pulse | 112.7 ps | 85.4 ps | 110.6 ps |
| sampler, 10 mV resolved (rising, falling) | 25.0, 24.1 ps | 32.2, 31.5 ps | 21.5, 19.5 ps |
| tx_sst output impedance, pad high / low | 44.2 / 47.5 Ω | 55.2 / 75.9 Ω | 49.3 / 49.9 Ω |
| clkdiv with four demux4, release points passed | 2 of 2 run | 2 of 2 run | 2 of 2 run |

No block stopped working at a crossed corner: every mux output toggled after every release, and every run
reached its end. Three figures are worse there than at the locked corners: the tap_mux's shortest pulse after
release at ss_rc_low (85.4 ps, with the line left at code 16 and no duty trim, against 105.5 ps at ss_cold),
tx_sst's pull-down impedance at ss_rc_low (75.9 Ω, against 71.4 Ω at ss and 53.6 Ω at tt) and the span at
ff_hot_lowv (111.5 ps at the taps, 1.5 ps above the limit before the mux). demux4's stream run, tx_ser4's timing
run and 8 of the 10 clkdiv release points were not run at the crossed corners.

The channel is the project's own model, and no compliance with a standard is claimed. Its trace is 20 mm of
50 Ω line at 6.5 ps/mm with 4.01 dB of loss at 4 GHz (4.18 dB with the 150 fF pads), from the exact
multiconductor solution of its RLGC values in ``knitphase.channel`` (model). The ngspice ladder (48 LC sections,
loss branches lumped every four, 798 unknowns) matches an FFT of that solution's S21 within 0.208 % rms of the
pulse peak (channel check, tt). Near- and far-end crosstalk at 4 GHz are -33.4 dB and -33.8 dB per aggressor
(model).

![channel loss](doc/channel_loss.png)

### 3.4 Cost

The clock deck of a bench costs 42 to 47 CPU minutes (52 simulated ns, about 1100 transistors) and the lane deck
about 41 CPU minutes (24.6 ns, 1727 transistors), so a lane bench takes about 90 CPU minutes and a whole sign-off
run about 10 CPU hours. The run named in section 1 took 97 minutes on 8 cores and 443 CPU minutes (user time of
`.ci/run` and its children), with the blocks benches stopped early and other runs sharing the machine, so no
full CI time is recorded for this tree. At these costs CI takes about 100 minutes on 8 cores, three times the
aim of 30 minutes, and would not fit its 120-minute limit on 2 cores; signoff/pending lists this. The last complete CI run on record is that
of the first lane (46 minutes on 8 cores, 3018 transistors at a 4 ps maximum step).


## 4. Use

Two commands set up a fresh machine and run the main job and the tests:

```
make lane CORNER=tt     # builds, then runs the transistor lane at one corner
make test               # builds, then runs the tests
```

`make build` puts the Python packages of requirements.txt (NumPy, SciPy, scikit-rf, Matplotlib, pytest) into a
virtual environment under build/venv, netlists every schematic with xschem and regenerates the channel from its
generator. `make blocks CORNER=ss` runs the block bench alone, `make mux_reset` and `make mux_moves` run the
tap_mux transistor runs, and `make help` lists every target. `make duty_parked` runs the clock path with the data
mux parked at position 12 during the duty search, and `make trim_offset OFFSET=3` with the duty code forced
three codes off its search result. `make train`, `make eye` and `make datasheet` are not built yet and exit with
an error.

The blocks and lane benches share one run of the blocks decks (clock path, pulse response, sampler aperture) at
each corner. The first bench to start runs them and stores the results in build/shared under a digest of the
corner, the parameters and every file the decks read, and the other bench waits for it and reads them. A lane
run after a blocks run at the same corner therefore reruns only the lane, and any change to a cell, deck or
script starts afresh.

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
| cells/ | xschem leaf cells, symbols and xschemrc; cells/gen holds the scripts that draw the generated schematics |
| spice/ | hand-written levels above the leaf cells |
| channel/ | the channel subcircuit, generated by `python3 -m knitphase.channel write` |
| benches/ | ngspice decks of the command benches; benches/dev holds development decks that sign-off never runs |
| knitphase/ | bench script, measurements, first-cut pick, channel model, convergence check and mismatch driver |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | pytest; tests/cases holds inputs the project writes, tests/fixtures files taken from elsewhere |
| doc/ | failures, design review, convergence study, plots |
