# ----------------------------------------------------------------------------
# bench.py    blocks and lane command benches
# ----------------------------------------------------------------------------

import argparse
import fcntl
import hashlib
import os
import pickle
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from time import monotonic

import numpy as np

from . import measure, pick, prbs, spice

UI        = 125e-12
PERIOD    = 2 * UI
TX_PERIOD = 4 * UI
TPHASE    = 100e-12
BENCHES   = spice.ROOT / "benches"
SHARED    = spice.ROOT / "build" / "shared"

# PRBS order and seed of each line; the aggressors use other polynomials than the victim
SEQUENCES = {"victim": (7, 0x7F), "aggressor1": (9, 0x0A5), "aggressor2": (11, 0x2C3)}

# bounds on the time from a bit's launch (TPHASE + k UI) to its sampling instant and to its demux4 read
FLIGHT  = (0.1e-9, 0.6e-9)
LATENCY = (0.4e-9, 2.4e-9)

# lane schedule
LANE_BITS   = 196
LANE_SETTLE = 7e-9
MOVE_START  = 2e-9
MOVE_STEP   = 0.5e-9

# port orders the decks and spice/rx_lane.sp are written for
PORTS = {
    "clk_rx":   "pad ck duty0 duty1 duty2 duty3 rst_n vdd vss",
    "duty_det": "t4 dump clk dup vdd vss",
    "dl_pd":    "t0 mid8 up_rise up_fall vdd vss",
    "dl_stage": "in out mid half halfb trim0 trim1 trim2 trim3 trim4 trim5 trimb0 trimb1 trimb2 trimb3 trimb4 trimb5 vdd vss",
    "tap_in":   "t0 t1 t2 t3 t4 t5 t6 t7 select3 select_n3 leaf0 leaf1 leaf2 leaf3 leaf4 leaf5 leaf6 leaf7 vdd vss",
    "tap_tree": "leaf0 leaf1 leaf2 leaf3 leaf4 leaf5 leaf6 leaf7 p0 p1 p2 p3 rst_n select3 select_n3 ck ckb vdd vss",
    "sampler":  "in vref clk en q vdd vss",
    "demux4":   "d clk clk2g q0 q1 q2 q3 vdd vss",
    "clkdiv":   "ck rst_n clk2g clk1g vdd vss",
    "tx_ser4":  "d0 d1 d2 d3 ph0 ph90 ph180 ph270 out vdd vss",
    "tx_sst":   "in idle pad vdd vss",
    "rx_term":  "pad vdd vss",
}

_START = monotonic()


def progress(stage):
    """A progress line with the elapsed time, on stderr."""
    print(f"[{monotonic() - _START:8.1f} s] {stage}", file=sys.stderr, flush=True)


# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------

def check_ports(paths=None):
    """Every leaf cell the decks use, with the port order they are written for."""
    found = {}
    for path in paths or spice.netlist():
        for match in re.finditer(r"(?im)^\.subckt\s+(\w+)\s+([^\n]*)", Path(path).read_text()):
            found[match[1].lower()] = " ".join(word for word in match[2].split() if "=" not in word)
    for cell, ports in PORTS.items():
        if cell not in found:
            raise spice.SimulationError(f"no netlist defines {cell}")
        if found[cell] != ports:
            raise spice.SimulationError(f"{cell} has ports '{found[cell]}', the decks expect '{ports}'")


# ----------------------------------------------------------------------------
# Stimulus files
# ----------------------------------------------------------------------------

def data_lanes(bits, vdd):
    """PWL sources ds0..ds3 for the 4:1 serialiser.

    Lane i carries serial bits i, i + 4, ... and changes two quarters after its own window."""
    lines = []
    for lane, lane_bits in enumerate(prbs.quarter_rate(bits)):
        start = TPHASE + (lane - 2) * UI
        points = prbs.pwl(lane_bits, TX_PERIOD, vdd, edge=15e-12, start=start)
        lines.append(prbs.pwl_source(f"vds{lane}", f"ds{lane}", points))
    return lines


def serial_source(name, node, bits, vdd, skew=25e-12):
    """An aggressor's serial stream from a bench source, edges on the victim's bit boundaries."""
    return prbs.pwl_source(name, node, prbs.pwl(bits, UI, vdd, edge=15e-12, start=TPHASE + skew))


def sequence(name, count):
    order, seed = SEQUENCES[name]
    return prbs.prbs(order, count, seed)


def code_sources(steps, vdd):
    """Sources behind 1 kohm for the trim, duty and position codes.

    steps is a list of (time, codes) with codes a dict of node -> 0 or 1; a node held at one value is a
    DC source, one that changes is a PWL with 10 ps edges."""
    nodes = sorted(steps[0][1])
    lines = []
    for node in nodes:
        levels = [(moment, codes[node]) for moment, codes in steps]
        if all(level == levels[0][1] for _, level in levels):
            lines.append(f"v{node} {node}s 0 {levels[0][1] * vdd:g}")
        else:
            points = [(0.0, levels[0][1] * vdd)]
            for (moment, level), (_, before) in zip(levels[1:], levels[:-1]):
                if level != before:
                    points += [(moment, before * vdd), (moment + 10e-12, level * vdd)]
            lines.append(prbs.pwl_source(f"v{node}", f"{node}s", points))
        lines.append(f"r{node} {node}s {node} 1k")
    return "\n".join(lines) + "\n"


def gray(position):
    return position ^ (position >> 1)


def position_codes(prefix, position):
    """The four Gray code bits of one tap_mux (p3 is the polarity)."""
    code = gray(position % 16)
    return {f"{prefix}{bit}": (code >> bit) & 1 for bit in range(4)}


def binary_codes(prefix, code, bits):
    return {f"{prefix}{bit}": (code >> bit) & 1 for bit in range(bits)}


def moves(target):
    """Positions from 0 to target, one step at a time the shorter way round the ring."""
    forward = target % 16
    direction = 1 if forward <= 8 else -1
    count = forward if direction == 1 else 16 - forward
    return [(direction * step) % 16 for step in range(count + 1)]


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def run_deck(deck, folder, point, params, probes, stop, stimulus=None, codes=None, start=None):
    """Run a bench deck with its stimulus and code files; return values, time and probed waveforms.

    The deck's control block writes DECK.wave with exactly the probes given. The waveform must reach
    stop, or the schedule_stop the deck prints when stop is None."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    name = Path(deck).stem
    (folder / "stimulus.sp").write_text(stimulus or "* no stimulus\n")
    (folder / "codes.sp").write_text(codes or "* no codes\n")
    (folder / "start.sp").write_text(start or "* no operating point hints\n")
    text = spice.body(BENCHES / deck)
    written = re.search(rf"(?im)^\s*wrdata\s+{name}\.wave\s+(.*)$", text)
    if not written or written[1].split() != list(probes):
        raise spice.SimulationError(f"{deck} does not write {name}.wave with the probes {' '.join(probes)}")
    values = spice.run(text, folder, name, point, params, minutes=150)
    if stop is None:
        if "schedule_stop" not in values:
            raise spice.SimulationError(f"{deck} printed no schedule_stop")
        stop = values["schedule_stop"]
    time, columns = spice.read_wrdata(folder / f"{name}.wave", len(probes), single_scale=True, stop=stop)
    wave = dict(zip(probes, columns))
    for probe, values_of in wave.items():
        if not np.all(np.isfinite(values_of)):
            raise measure.MeasureError(f"{probe}: the waveform holds a value that is not a number")
    return values, time, wave


# ----------------------------------------------------------------------------
# Clock path: trim searches and the position run
# ----------------------------------------------------------------------------

CLOCK_PROBES = ["v(ph0)", "v(xrx.ckd)", "v(xrx.ckdb)", "v(xrx.t0)", "v(xrx.t4)",
                "v(up_rise)", "v(up_fall)", "v(dup)", "v(dump)", "v(dclk)"]


def searches(values):
    """Trials, decisions and results of the three binary searches the clock deck printed.

    Each result is worked out again from the printed decisions, so a slip in the deck's control
    block shows as an error rather than as a code."""
    found = {}
    for name, detector, bits in (("duty", "dup", 4), ("rise", "up", 5), ("fall", "up", 5)):
        trials = [values.get(f"{name}_trial_{step}") for step in range(bits)]
        decisions = [values.get(f"{name}_{detector}_{step + 1}") for step in range(bits)]
        if any(value is None for value in trials + decisions):
            raise spice.SimulationError(f"the clock deck printed an incomplete {name} search")
        code = 0
        for step, decision in enumerate(decisions):
            bit = 1 << (bits - 1 - step)
            if int(trials[step]) != code | bit:
                raise spice.SimulationError(f"{name} search: trial {step} is {trials[step]:g}, expected {code | bit}")
            code |= bit if decision > 0.5 else 0
        found[name] = {"trials": [int(value) for value in trials], "decisions": [int(value) for value in decisions], "code": code}
    found["delay"] = (found["rise"]["code"] + found["fall"]["code"] + 1) // 2
    printed = {"duty": values.get("duty_code"), "rise": values.get("delay_rise_code"), "fall": values.get("delay_fall_code")}
    for name, value in printed.items():
        if value is None or int(value) != found[name]["code"]:
            raise spice.SimulationError(f"the clock deck's {name} code {value} disagrees with its decisions")
    if int(values.get("delay_code", -1)) != found["delay"]:
        raise spice.SimulationError("the clock deck's delay code is not the mean of its two searches")
    found["tracking"] = tracking(values, found["duty"]["code"])
    return found


def tracking(values, searched):
    """Duty tracking after the delay search: each decision of duty_det moves the code one step.

    Returns the decisions and the code applied in the position run, worked out again from the
    printed decisions. A run with the duty code forced off its search prints no tracking."""
    applied = values.get("duty_applied")
    if applied is None:
        raise spice.SimulationError("the clock deck printed no duty_applied")
    if "track_start" not in values:
        return {"decisions": [], "codes": [], "applied": int(applied)}
    if int(values["track_start"]) != searched:
        raise spice.SimulationError(f"duty tracking starts at {values['track_start']:g}, not at the searched {searched}")
    code, decisions, codes = searched, [], []
    for step in range(1, 100):
        decision = values.get(f"track_dup_{step}")
        if decision is None:
            break
        printed = values.get(f"track_code_{step}")
        code = min(15, max(0, code + (1 if decision > 0.5 else -1)))
        if printed is None or int(printed) != code:
            raise spice.SimulationError(f"duty tracking step {step}: code {printed}, expected {code}")
        decisions.append(int(decision))
        codes.append(code)
    if not decisions:
        raise spice.SimulationError("the clock deck started duty tracking but printed no decision")
    if int(applied) != code:
        raise spice.SimulationError(f"the clock deck applied duty code {applied:g}, its tracking ended at {code}")
    return {"decisions": decisions, "codes": codes, "applied": code}


def clock_path(point, folder, params=None):
    """Trim searches and the position run of the data mux, in one transient of the clock path."""
    progress(f"clock path at {point['name']}: trim searches and position run")
    values, time, wave = run_deck("clock.sp", folder, point, params, CLOCK_PROBES, stop=None)
    for key in ("schedule_positions", "schedule_hold", "half_period_rise", "half_period_fall", "duty_applied",
                "duty_search_position"):
        if key not in values:
            raise spice.SimulationError(f"the clock deck printed no {key}")
    found = searches(values)
    rows = position_run(time, wave, point["vdd"], values["schedule_positions"], values["schedule_hold"], values["schedule_stop"])
    figures = ring_figures(rows["rise"], rows["bar_rise"])
    figures["sch_shortest_ckd_pulse_ps"] = rows["shortest"] * 1e12
    figures["sch_half_period_error_rise_ps"] = (values["half_period_rise"] - PERIOD / 2) * 1e12
    figures["sch_half_period_error_fall_ps"] = (values["half_period_fall"] - PERIOD / 2) * 1e12
    figures["sch_duty_code"] = found["duty"]["code"]
    figures["sch_duty_code_applied"] = values["duty_applied"]
    figures["sch_duty_search_position"] = values["duty_search_position"]
    figures["sch_trim_code"] = found["delay"]
    figures["sch_trim_code_rise"] = found["rise"]["code"]
    figures["sch_trim_code_fall"] = found["fall"]["code"]
    return figures, found, rows


def position_run(time, wave, vdd, start, hold, stop):
    """Phase of ckd and ckdb rising against the TX phase ph0, for positions 0..15 and 0 again.

    Position k is held from start + k * hold; each is measured over the last period of its hold, because
    a code change takes up to two periods to pass the mux's register."""
    level = vdd / 2
    reference = measure.window_edges(time, wave["v(ph0)"], level, "rise", (0.0, stop), "v(ph0)")[0]
    rise, bar_rise = [], []
    for index, position in enumerate(list(range(16)) + [0]):
        window = (start + (index + 1) * hold - PERIOD, start + (index + 1) * hold)
        if window[1] > stop - PERIOD:
            raise measure.MeasureError(f"position {position}: its window ends within a period of the run's end")
        ckd = measure.window_edges(time, wave["v(xrx.ckd)"], level, "rise", window, f"v(xrx.ckd) at position {position}")
        ckdb = measure.window_edges(time, wave["v(xrx.ckdb)"], level, "rise", window, f"v(xrx.ckdb) at position {position}")
        rise.append(measure.circular_mean(ckd - reference, PERIOD))
        bar_rise.append(measure.circular_mean(ckdb - reference, PERIOD))
    shortest = measure.shortest_pulse(time, wave["v(xrx.ckd)"], level, (start, start + 17 * hold), "v(xrx.ckd)")
    return {"rise": rise, "bar_rise": bar_rise, "shortest": shortest, "reference": reference}


def ring_figures(rise, bar_rise):
    ring = measure.ring(rise, bar_rise, PERIOD)
    return {"sch_tap_step_max_ps": ring["tap_step_max"] * 1e12,
            "sch_tap_span_ps": ring["tap_span"] * 1e12,
            "sch_duty_error_max_ps": ring["duty_error_max"] * 1e12,
            "sch_ring_step_min_ps": ring["ring_step_min"] * 1e12,
            "sch_ring_step_max_ps": ring["ring_step_max"] * 1e12,
            "sch_ring_wrap_7_8_ps": ring["ring_wrap_7_8"] * 1e12,
            "sch_ring_wrap_15_0_ps": ring["ring_wrap_15_0"] * 1e12}


# ----------------------------------------------------------------------------
# Pulse response and sampler aperture
# ----------------------------------------------------------------------------

def pulse_response(point, folder):
    """Pad waveform for an isolated one on the victim, then on each aggressor, then a run of ones."""
    progress(f"pulse response at {point['name']}")
    count = 112
    victim, first, second = (np.zeros(count, dtype=np.int8) for _ in range(3))
    victim[24] = 1
    victim[90:] = 1
    first[48] = 1
    second[72] = 1
    stimulus = "\n".join(data_lanes(victim, point["vdd"])
                         + [serial_source("vag1", "ag1s", first, point["vdd"]), serial_source("vag2", "ag2s", second, point["vdd"])])
    stop = TPHASE + count * UI
    _, time, wave = run_deck("pulse.sp", folder, point, {"tstop": f"{stop:.4e}"}, ["v(ph0)", "v(drx)"], stop, stimulus=stimulus)
    reference = measure.window_edges(time, wave["v(ph0)"], point["vdd"] / 2, "rise", (0.0, stop), "v(ph0)")[0]
    return {"time": time - reference, "pad": wave["v(drx)"], "bits": {"victim": 24, "aggressor1": 48, "aggressor2": 72, "ones": 90}}


def aperture(point, folder):
    """Sampling instant of the sampler after its clock edge, from both input step directions."""
    progress(f"sampler aperture at {point['name']}")
    values = spice.run(spice.body(BENCHES / "aperture.sp"), Path(folder), "aperture", point, {}, minutes=30)
    found = aperture_decisions(values, point["vdd"])
    rising = measure.aperture_flip(found["rise"], "rise")
    falling = measure.aperture_flip(found["fall"], "fall")
    return (rising + falling) / 2, rising, falling


def aperture_decisions(values, vdd):
    """(offset, decided high) pairs of each step direction from the aperture deck's printout."""
    found = {}
    for direction in ("rise", "fall"):
        names = sorted({key.split("_")[2] for key in values if key.startswith(f"q_{direction}_")}, key=int)
        if any(f"off_{direction}_{name}" not in values for name in names):
            raise measure.MeasureError(f"the aperture run printed a {direction} decision without its offset")
        found[direction] = [(values[f"off_{direction}_{name}"], values[f"q_{direction}_{name}"] > vdd / 2) for name in names]
    return found


# ----------------------------------------------------------------------------
# Blocks
# ----------------------------------------------------------------------------

def blocks(point, folder, params=None):
    """Block figures at the corner and the first-cut pick of the data, early and late positions."""
    check_ports()
    figures, table = {}, {"params": params or {}}

    # the pulse and aperture decks need nothing from the clock deck, so they run beside it
    with ThreadPoolExecutor(max_workers=2) as pool:
        pulse = pool.submit(pulse_response, point, folder / "pulse")
        sampler = pool.submit(aperture, point, folder / "aperture")
        clock_figures, found, rows = clock_path(point, folder / "clock", params)
        table["pulse"] = pulse.result()
        table["aperture"], rising, falling = sampler.result()
    figures |= clock_figures
    table["searches"] = found
    table["positions"] = [{"position": position, "delay": rows["rise"][position], "bar_delay": rows["bar_rise"][position]}
                          for position in range(16)]
    _print_searches(found)
    figures["sch_sampler_aperture_ps"] = table["aperture"] * 1e12
    figures["sch_sampler_aperture_spread_ps"] = abs(rising - falling) * 1e12

    progress("first-cut pick of the positions (model)")
    choice = pick.positions(table, point["vdd"], UI, PERIOD)
    choice["code"] = found["delay"]
    choice["duty"] = found["tracking"]["applied"]
    table["choice"] = choice
    figures["sch_data_position"] = choice["data"]
    figures["sch_early_position"] = choice["early"]
    figures["sch_late_position"] = choice["late"]
    figures["model_eye_height_mv"] = choice["eye_height"] * 1e3
    return figures, table


def _print_searches(found):
    for name in ("duty", "rise", "fall"):
        steps = " ".join(f"{trial}:{decision}" for trial, decision in zip(found[name]["trials"], found[name]["decisions"]))
        print(f"# {name} search (trial:decision) {steps} -> {found[name]['code']}", flush=True)
    print(f"# delay code {found['delay']} (mean of {found['rise']['code']} and {found['fall']['code']}, rounded up)", flush=True)
    steps = " ".join(f"{decision}->{code}" for decision, code in zip(found["tracking"]["decisions"], found["tracking"]["codes"]))
    print(f"# duty tracking (decision->code) {steps or 'none'}; applied {found['tracking']['applied']}", flush=True)


# ----------------------------------------------------------------------------
# Blocks results shared by the two benches
# ----------------------------------------------------------------------------

def inputs_key(point, params):
    """Digest of the corner, the parameters and every file the blocks decks read or are written by."""
    digest = hashlib.sha256(repr((sorted(point.items()), sorted((params or {}).items()))).encode())
    files = [*sorted(BENCHES.glob("*.sp")), *sorted((spice.ROOT / "spice").glob("*.sp")),
             *sorted((spice.ROOT / "channel").glob("*.sp")), *sorted((spice.ROOT / "knitphase").glob("*.py")),
             *spice.netlist()]
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    files.append(pdk / "asap7" / "models" / "ngspice" / f"7nm_{point['process'].upper()}.pm")
    if "SIGNOFF_HEADER" in os.environ:
        files.append(Path(os.environ["SIGNOFF_HEADER"]))
    for path in files:
        text = path.read_bytes()
        if path.suffix != ".py":
            # signoff heads each bench's copy of the netlist with a comment naming the bench
            text = b"\n".join(line for line in text.split(b"\n") if not line.lstrip().startswith(b"*"))
        digest.update(path.name.encode() + b"\0" + text + b"\0")
    return digest.hexdigest()[:20]


def shared_blocks(point, folder, params=None, store=None):
    """blocks(), run once for both benches at one corner and set of inputs.

    The first bench to take the lock runs the decks and stores the results, and the other waits on the
    lock and reads them. Results are stored only after a complete run, so a bench that fails leaves
    nothing behind for the other to read, and the other runs the decks itself."""
    store = Path(store or SHARED)
    store.mkdir(parents=True, exist_ok=True)
    entry = store / f"{point['name']}-{inputs_key(point, params)}"
    with open(entry.with_suffix(".lock"), "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        saved = entry.with_suffix(".pickle")
        if saved.exists():
            progress(f"blocks results at {point['name']} taken from {saved}")
            with open(saved, "rb") as stream:
                return pickle.load(stream)
        figures, table = blocks(point, folder, params)
        partial = entry.with_suffix(".partial")
        with open(partial, "wb") as stream:
            pickle.dump((figures, table), stream)
        partial.rename(saved)
        return figures, table


# ----------------------------------------------------------------------------
# Lane
# ----------------------------------------------------------------------------

LANE_PROBES = (["v(drx)", "v(vref)", "v(xrx.ckd)", "v(xrx.ckdb)", "v(clk2g)"]
               + [f"v({name}{bit})" for name in ("qr", "qf", "qe", "ql") for bit in range(4)]
               + ["i(vdd)", "i(vddr)", "i(vddc)"])


def lane_codes(choice, vdd):
    """Trim and duty codes held from the start, and each mux moved from reset position 0 to its own."""
    paths = {prefix: moves(choice[name]) for prefix, name in (("pd", "data"), ("pe", "early"), ("pl", "late"))}
    count = max(len(path) for path in paths.values())
    steps = []
    for index in range(count):
        codes = binary_codes("trim", choice["code"], 6) | binary_codes("duty", choice["duty"], 4)
        for prefix, path in paths.items():
            codes |= position_codes(prefix, path[min(index, len(path) - 1)])
        steps.append((0.0 if index == 0 else MOVE_START + (index - 1) * MOVE_STEP, codes))
    if steps[-1][0] + MOVE_STEP > LANE_SETTLE:
        raise spice.SimulationError("the mux moves do not end before the lane's measurement window")
    return code_sources(steps, vdd)


def lane(point, folder, table, params=None):
    """The whole transistor lane at the picked codes: PRBS7 compared bit for bit, eye, margins, energy."""
    vdd = point["vdd"]
    stop = TPHASE + LANE_BITS * UI
    progress(f"lane at {point['name']}: {stop * 1e9:.1f} ns")
    victim = sequence("victim", LANE_BITS)
    stimulus = "\n".join(data_lanes(victim, vdd)
                         + [serial_source("vag1", "ag1s", sequence("aggressor1", LANE_BITS), vdd),
                            serial_source("vag2", "ag2s", sequence("aggressor2", LANE_BITS), vdd)])
    codes = lane_codes(table["choice"], vdd)
    _, time, wave = run_deck("lane.sp", folder, point, {"tstop": f"{stop:.4e}"} | (params or {}), LANE_PROBES, stop,
                             stimulus=stimulus, codes=codes)
    progress("lane analysis")
    figures = analyse_lane(time, wave, vdd, table["aperture"], sequence("victim", 127), (LANE_SETTLE, stop - 0.6e-9))
    figures["sch_lane_transistors"] = spice.transistors(Path(folder) / "lane.sp", ["xrx", "xtxd"])
    figures["sch_deck_transistors"] = spice.transistors(Path(folder) / "lane.sp")
    figures["sch_cpu_s_per_bit"] = spice.cpu_seconds(folder, "lane") / (stop / UI)
    return figures


# the last bits of a lane run need this long to reach the demux4 outputs
LANE_TAIL = 0.6e-9


def _read_nibbles(time, wave, prefix, reads, vdd):
    """q3, q2, q1, q0 of one demux4 at every read, oldest bit first."""
    return np.stack([measure.logic_levels(time, wave[f"v({prefix}{bit})"], reads, vdd, f"v({prefix}{bit})")
                     for bit in (3, 2, 1, 0)], axis=1)


def _stream(nibbles):
    """One sampler's bits from the nibbles read on every second clk2g edge, and the count of reads
    whose q3 and q2 disagree with the q1 and q0 read one clk2g edge earlier."""
    mismatches = int(np.sum(nibbles[1:, :2] != nibbles[:-1, 2:]))
    return nibbles[::2].reshape(-1), mismatches


def analyse_lane(time, wave, vdd, aperture_time, pattern, window):
    """Figures of one lane run from its waveforms."""
    level = vdd / 2
    for probe in LANE_PROBES:
        if probe not in wave:
            raise measure.MeasureError(f"{probe}: not in the waveform file")
        if not np.all(np.isfinite(wave[probe])):
            raise measure.MeasureError(f"{probe}: the waveform holds a value that is not a number")
    if not window[0] < window[1]:
        raise measure.MeasureError(f"the lane window {window[0] * 1e9:.3f} to {window[1] * 1e9:.3f} ns is empty")
    if window[0] < LANE_SETTLE:
        raise measure.MeasureError(f"the lane window starts at {window[0] * 1e9:.3f} ns, before the lane settles "
                                   f"at {LANE_SETTLE * 1e9:.3f} ns")
    if window[0] < time[0]:
        raise measure.MeasureError(f"the lane window starts at {window[0] * 1e9:.3f} ns, before the waveform")
    # read_wrdata accepts a run that ends up to 1 ps short of its stop
    if window[1] > time[-1] - LANE_TAIL + 1e-12:
        raise measure.MeasureError(f"the lane window ends at {window[1] * 1e9:.3f} ns, less than "
                                   f"{LANE_TAIL * 1e9:.1f} ns before the run's end at {time[-1] * 1e9:.3f} ns")
    inside = (time >= window[0]) & (time <= window[1])
    vref = float(np.mean(wave["v(vref)"][inside]))
    pad = wave["v(drx)"]
    instants = {name: measure.window_edges(time, wave[probe], level, "rise", window, probe) + aperture_time
                for name, probe in (("rise", "v(xrx.ckd)"), ("fall", "v(xrx.ckdb)"))}
    for name in instants:
        instants[name] = instants[name][instants[name] <= window[1]]

    # eye at the instants of each data sampler, bits placed by the bounded flight time
    both = np.sort(np.concatenate(list(instants.values())))
    first = (both[0] - TPHASE - np.array(FLIGHT)) / UI
    shifts = range(int(np.floor(first[1])), int(np.ceil(first[0])) + 1)
    shift, agreement = measure.align(measure.at(time, pad, both), pattern, vref, shifts)
    sent = pattern[(np.arange(len(both)) + shift) % len(pattern)]
    heights, early, late = [], [], []
    crossings = measure.crossings(time, pad, vref)
    crossings = crossings[(crossings >= window[0] - UI) & (crossings <= window[1] + UI)]
    if len(crossings) == 0:
        raise measure.MeasureError("v(drx): no crossing of vref in the window")
    for name, moments in instants.items():
        mine = np.isin(both, moments)
        heights.append(measure.eye_height(measure.at(time, pad, both[mine]), sent[mine]))
        margin = measure.margins(crossings, moments, UI)
        early.append(margin[0])
        late.append(margin[1])

    # nibbles of every demux4, read half a clk2g period after each capture
    captures = measure.window_edges(time, wave["v(clk2g)"], level, "rise", window, "v(clk2g)")
    reads = captures[captures + TX_PERIOD / 2 < window[1]] + TX_PERIOD / 2
    if len(reads) < 4:
        raise measure.MeasureError("v(clk2g): fewer than four reads in the window")
    streams, mismatches = {}, {}
    for name in ("qr", "qf", "qe", "ql"):
        streams[name], mismatches[name] = _stream(_read_nibbles(time, wave, name, reads, vdd))

    # the falling sampler's demux4 captures on the ckd falling edge that fires it, so each
    # falling-edge bit comes out one bit of that sampler after the rising-edge bit ahead of it
    received = measure.interleave(streams["qr"], streams["qf"], 1)
    bound = (reads[0] - TPHASE - np.array(LATENCY)) / UI
    allowed = range(int(np.ceil(bound[1])), int(np.floor(bound[0])) + 1)
    errors, bits, offset = measure.compare(received, pattern)
    if bits < len(pattern):
        raise measure.MeasureError(f"only {bits} bits compared, fewer than one PRBS{SEQUENCES['victim'][0]} period")
    if offset not in [value % len(pattern) for value in allowed]:
        raise measure.MeasureError(f"the received bits match the sent ones at offset {offset}, outside the latency bound "
                                   f"{allowed.start % len(pattern)} to {(allowed.stop - 1) % len(pattern)}")

    # Early and late take qr's rising-edge bit 2T/15 before and after it. Their demux4 stage 1 switches
    # 2T/15 from qr's and stage 2 shares clk2g, so they hold qr's bit slots and their bit n is received
    # bit 2n. They are compared at the data's word offset with a stride of two, and at no other.
    side = {name: measure.compare(streams[name], pattern, [offset], stride=2) for name in ("qe", "ql")}

    energy = {}
    for supply in ("vdd", "vddr", "vddc"):
        current = wave[f"i({supply})"][inside]
        energy[supply] = -vdd * np.trapezoid(current, time[inside]) / (time[inside][-1] - time[inside][0]) * UI
    return {
        "sch_errors": errors + mismatches["qr"] + mismatches["qf"],
        "sch_bits": bits,
        "sch_eye_height_mv": min(heights) * 1e3,
        "sch_margin_early_ps": min(early) * 1e12,
        "sch_margin_late_ps": min(late) * 1e12,
        "sch_eye_height_rise_mv": heights[0] * 1e3,
        "sch_eye_height_fall_mv": heights[1] * 1e3,
        "sch_eye_alignment": agreement,
        "sch_word_offset": offset,
        "sch_demux_mismatches": mismatches["qr"] + mismatches["qf"],
        "sch_errors_early": side["qe"][0] + mismatches["qe"],
        "sch_errors_late": side["ql"][0] + mismatches["ql"],
        "sch_bits_early": side["qe"][1],
        "sch_bits_late": side["ql"][1],
        "sch_energy_pj_per_bit": (energy["vdd"] + energy["vddr"] + energy["vddc"] / 16) * 1e12,
        "sch_energy_data_pj_per_bit": energy["vdd"] * 1e12,
        "sch_energy_rx_clock_pj_per_bit": energy["vddr"] * 1e12,
        "sch_energy_clock_lane_pj_per_bit": energy["vddc"] / 16 * 1e12,
    }


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="knitphase command benches")
    parser.add_argument("bench", choices=["blocks", "lane", "lane_wire2x"])
    parser.add_argument("--corner", default=None, help="a locked or crossed corner, outside signoff")
    parser.add_argument("--param", action="append", default=[], metavar="NAME=VALUE",
                        help="a clock-deck parameter, outside signoff (park=12, duty_offset=3)")
    args = parser.parse_args(argv)
    try:
        point = spice.corner(args.corner)
        extra = dict(parse_param(text) for text in args.param)
        if extra and os.environ.get("SIGNOFF_DIR"):
            raise spice.SimulationError("--param is for runs outside signoff")
        label = "".join(f".{name}{value}" for name, value in extra.items())
        folder = Path(os.environ.get("SIGNOFF_DIR") or spice.ROOT / "build" / "bench" / f"{args.bench}.{point['name']}{label}")
        params = ({"wire_clk": "0.3f"} if args.bench == "lane_wire2x" else {}) | extra
        progress(f"bench {args.bench} at {point['name']} in {folder}")
        figures, table = shared_blocks(point, folder / "blocks", params)
        _print(figures)
        if args.bench != "blocks":
            _print(lane(point, folder / "lane", table, params))
    except (spice.SimulationError, measure.MeasureError, pick.PickError) as error:
        print(f"bench {args.bench} failed: {error}", file=sys.stderr)
        return 1
    progress(f"bench {args.bench} done")
    return 0


def parse_param(text):
    name, sign, value = text.partition("=")
    if not sign or not re.fullmatch(r"[a-z_]+", name) or not re.fullmatch(r"-?[0-9.]+[a-z]*", value):
        raise spice.SimulationError(f"--param {text}: expected NAME=VALUE")
    return name, value


def _print(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)


if __name__ == "__main__":
    raise SystemExit(main())
