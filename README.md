# knitphase

knitphase is one data bit of a chiplet-to-chiplet link with its forwarded-clock path. It carries 8 Gb/s
single-ended NRZ beside a 4 GHz half-rate clock over an organic-package trace, on ASAP7 low-threshold FinFETs
at 0.7 V ±5 % and 0 to 105 °C. The receiver runs the forwarded clock down a trimmed eight-tap delay line and
picks one of sixteen phases (eight taps on either clock edge) for its data, early and late samplers.

## 1. Block diagram

```
 TX die                                   package                   RX die
 d[3:0] @ 2 GHz -> tx_ser4 -> tx_sst -> pad --- data line --- pad -+- rx_term
  ph0..ph270 ----^                                                 +- sampler x4 -> demux4 x4 -> q[3:0] x4
 "1010" -------> tx_ser4 -> tx_sst -> pad --- clock line --- pad -+- rx_term             ^ clk2g
                                                                   +- clk_rx -> delay_line -> tap_mux x3
                                                                                  |  t0..t7      (data, early, late)
                                                                                  +- dl_pd (trim)    ckd -> clkdiv
```

| Block | Kind | Function |
|---|---|---|
| tx_ser4 | xschem leaf | 4:1 serialiser on four 2 GHz phases |
| tx_sst | xschem leaf | pre-driver and source-series-terminated driver, idle parks the pad high |
| channel | bench model | three coupled RLGC lines with skin and dielectric loss, 150 fF pads |
| rx_term | xschem leaf | 50 Ω to vdd |
| clk_rx | xschem leaf | AC-coupled self-biased clock receiver |
| dl_stage | xschem leaf | inverter pair with a 5-bit trim load and a half-speed device load |
| delay_line | SPICE | nine dl_stage, taps t0 to t7, dummy t8, trim node mid8 |
| dl_pd | xschem leaf | edge race that compares t0 with mid8 |
| tap_mux | xschem leaf | one-hot 8:1 clock mux with polarity, select retiming and reset |
| sampler | xschem leaf | StrongARM with SR latch, 48-fin input pair, clock gate |
| demux4 | xschem leaf | 1:2 on the sampler clock, then the clk2g stage |
| clkdiv | xschem leaf | divide by 2 and 4 of the data clock, reset released in its low phase |

## 2. Results

The figures below come from the schematic (transistors with estimated wire loads), except where a row says
model. The sign-off run is `signoff run signoff/knitphase.toml` on commit c74afe0, whose benches (`blocks` and
`lane`, `python3 -m knitphase.bench`) are unchanged since. A lane run compares 134 bits of PRBS7 after settling, so it proves
no low error rate. The ring figures come from `make ring`, a longer sweep that sign-off does not run.

Table 1 gives the typical-corner lane.

| Figure | Value | Limit | Source |
|---|---|---|---|
| PRBS7 errors, received against sent | 0 in 134 bits | 0 in 127 or more | schematic, lane bench, tt |
| Eye height at the picked instant, worse data sampler | 186.3 mV | 90 mV (row at ss) | schematic, lane bench, tt |
| Margin to the earlier eye edge | 53.5 ps | 19 ps (row at ss) | schematic, lane bench, tt |
| Margin to the later eye edge | 55.1 ps | 19 ps (row at ss) | schematic, lane bench, tt |
| Energy, data lane plus a sixteenth of the clock lane | 0.36 pJ/bit | 1.8 pJ/bit (stretch) | schematic, lane bench, tt |
| Trim code, data, early and late positions | trim 16, positions 6, 4 and 8 | | schematic, blocks part of the lane bench, tt |
| Eye height of the superposed pulse response at the eye centre | 198.2 mV | | model (first-cut pick, no crosstalk, no jitter), tt |

At ss the same run gave 0 errors in 134 bits, an eye height of 158.4 mV and margins of 44.7 ps and 55.8 ps
(schematic, lane bench, ss). The aggressors run PRBS7 of other seeds through 50 Ω on both sides of the victim.
No error rate is claimed from these runs.

Table 2 gives the block figures at each corner where the blocks bench ran.

| Corner | Trim code | t0 to mid8 minus T/2 | Largest tap step | Span t0 to t7 | Mux polarity skew | Sampler aperture | Positions D, E, L |
|---|---|---|---|---|---|---|---|
| tt | 16 | +0.10 ps | 16.8 ps | 115.7 ps | 3.2 ps | 13.8 ps | 6, 4, 8 |
| ss | 4 | +0.89 ps | 16.9 ps | 116.9 ps | 3.8 ps | 18.2 ps | 4, 2, 6 |
| ss_cold | stopped: no data-mux clock edge in the position run | | | | | | |
| ff | stopped: the time step of the position run collapsed | | | | | | |
| ff_hot | 19 | -1.53 ps | 16.6 ps | 114.1 ps | 2.1 ps | 12.0 ps | 14, 12, 0 |

The limits are a tap step of at most 41 ps at ss and ss_cold and a span of at least 110 ps at ff and ff_hot.
The step and span are taken at the tap nodes, each loaded by the input stages of the three tap_mux, at the
picked trim code. The aperture is the sampling instant after the clock edge at vdd/2.

Table 3 gives the ring of sixteen positions from `make ring` (the forward steps 0 to 15 and back to 0, with
clkdiv attached), as run in the blocks bench of the first sign-off run (trapezoidal integration).

| Corner | Largest step | Smallest step (wrap) | Duty error at ckd | Shortest ckd pulse |
|---|---|---|---|---|
| tt | 17.2 ps | 5.2 ps | 3.2 ps | 121.7 ps |
| ss | 245 ps (the wrap 7 to 8 runs 5 ps backwards) | 14.8 ps | 16.4 ps | 111.4 ps |
| ss_cold | 17.1 ps | 0.1 ps | 6.1 ps | 118.9 ps |

The channel is the project's own model, and no compliance with a standard is claimed. Its trace is 20 mm of
50 Ω line at 6.5 ps/mm with 4.01 dB of loss at 4 GHz (4.18 dB with the 150 fF pads), from the exact
multiconductor solution of its RLGC values in `knitphase.channel` (model). The ngspice ladder's pulse response
matches an FFT of that solution's S21 within 0.24 % rms of the pulse peak (`python3 -m knitphase.channel
check`, tt). Near- and far-end crosstalk at 4 GHz are -33.4 dB and -33.8 dB per aggressor (model).

![channel loss](doc/channel_loss.png)

Every row of the specification that is not met stands in `signoff/pending` with its reason. The rows at the
slow and fast corners are open. At ss_cold the blocks bench found no data-mux clock edge 1.7 ns into its
position run, because the clock path starts more slowly there than the bench's 1.5 ns settling time. At ff the
time step of the position run collapsed with both integration methods. At ss the ring wraps backwards
(Table 3), a duty-cycle defect recorded in doc/failures.rst.

## 3. Use

Two commands set up a fresh machine and run the main job and the tests:

```
make lane CORNER=tt     # builds, then runs the transistor lane at one corner
make test               # builds, then runs the tests
```

`make lane` and `make test` install the Python packages the project imports when they are missing (NumPy,
SciPy, scikit-rf, Matplotlib, pytest). `make blocks CORNER=ss` runs the block bench alone. `make build`
netlists every schematic with xschem and regenerates the channel from its generator.

The project needs these tools on the PATH: ngspice 45 with OSDI, xschem, and `signoff`, the sign-off command.
`signoff run signoff/knitphase.toml` judges every row of the specification at every corner. Only a last line of
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending`.

## 4. Layout of the tree

| Path | Contents |
|---|---|
| cells/ | xschem leaf cells, symbols and xschemrc |
| spice/ | hand-written levels above the leaf cells |
| channel/ | the channel subcircuit, generated by `python3 -m knitphase.channel write` |
| benches/ | ngspice decks of the command benches; benches/dev holds development decks that sign-off never runs |
| knitphase/ | bench script, measurements, first-cut pick and channel model (Python) |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | pytest; tests/cases holds inputs the project writes, tests/fixtures files taken from elsewhere |
| doc/ | failures, design review, plots |
