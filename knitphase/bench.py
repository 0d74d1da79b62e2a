# ----------------------------------------------------------------------------
# bench.py    blocks and lane command benches
# ----------------------------------------------------------------------------

import argparse
import os
import re
import resource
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

# PRBS order and seed of each line; the aggressors use other polynomials than the victim
SEQUENCES = {"victim": (7, 0x7F), "aggressor1": (9, 0x0A5), "aggressor2": (11, 0x2C3)}

# bounds on the time from a bit's launch (TPHASE + k UI) to its sampling instant and to its demux4 read
FLIGHT  = (0.1e-9, 0.6e-9)
LATENCY = (0.4e-9, 2.4e-9)

# Reset, mux moves and clock settling, shared by the position and lane decks. The moves keep the
# spacing that make mux_moves checked, and the first comes a nanosecond after the release, as it did
# when the release was at 1 ns. A code change reaches the mux output within two periods.
CLOCK_SETTLE = 3e-9
RELEASE      = 0.5e-9
MOVE_START   = RELEASE + 1e-9
MOVE_STEP    = 0.5e-9
MOVE_PASS    = 2 * PERIOD

# position run: seventeen holds, the first window opening as the clock settles
HOLD            = 3 * PERIOD
POSITIONS_START = CLOCK_SETTLE + PERIOD - HOLD
POSITIONS_STOP  = POSITIONS_START + 17 * HOLD + PERIOD

# Lane: the window opens once the clock has settled (LANE_SETTLE at the earliest) and the last move has
# passed, and ends LANE_TAIL before the stop. Every source carries LANE_BITS, enough for the longest
# schedule. 129 UI hold 127 bits at the samplers, but the analysis
# reads whole nibbles on every second clk2g edge and the falling stream lags the rising one by a bit,
# so it compares 126 bits in 129 UI and 134 in 134 UI, whatever the phase of clk2g.
LANE_WINDOW = 134 * UI
LANE_TAIL   = 0.6e-9
LANE_BITS   = 188
LANE_SETTLE = CLOCK_SETTLE

# port orders the decks and spice/rx_lane.sp are written for
PORTS = {
    "clk_rx":   "pad ck duty0 duty1 duty2 duty3 duty4 duty5 rst_n vdd vss",
    "duty_det": "t4 dump chop dup vdd vss",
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
DUTY_BITS = len(re.findall(r"\bduty\d+\b", PORTS["clk_rx"]))
TRIM_BITS = len(re.findall(r"\btrim\d+\b", PORTS["dl_stage"]))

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

    The deck's control block writes DECK.wave with exactly the probes given, and the waveform must reach stop."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    name = Path(deck).stem
    (folder / "stimulus.sp").write_text(stimulus or "* no stimulus\n")
    (folder / "codes.sp").write_text(codes or "* no codes\n")
    (folder / "start.sp").write_text(start or "* no operating point hints\n")
    if stop is None:
        raise spice.SimulationError(f"{deck}: no stop time to hold its waveform to")
    text = spice.body(BENCHES / deck)
    written = re.search(rf"(?im)^\s*wrdata\s+{name}\.wave\s+(.*)$", text)
    if not written or written[1].split() != list(probes):
        raise spice.SimulationError(f"{deck} does not write {name}.wave with the probes {' '.join(probes)}")
    values = spice.run(text, folder, name, point, params, minutes=150, start_nudges=spice.START_NUDGES)
    time, columns = spice.read_wrdata(folder / f"{name}.wave", len(probes), single_scale=True, stop=stop)
    wave = dict(zip(probes, columns))
    for probe, values_of in wave.items():
        if not np.all(np.isfinite(values_of)):
            raise measure.MeasureError(f"{probe}: the waveform holds a value that is not a number")
    return values, time, wave


# ----------------------------------------------------------------------------
# Clock path model
# ----------------------------------------------------------------------------

PICK_CODES = {"duty": DUTY_BITS, "duty_searched": DUTY_BITS, "delay": TRIM_BITS, "rise": TRIM_BITS, "fall": TRIM_BITS}


def characterise(point, folder, params=None):
    """Codes that the logic's searches find on the clock path model, its predicted ring and its figures."""
    try:
        from . import clockmodel
    except ImportError as error:
        raise spice.SimulationError(f"the clock path model cannot be loaded: {error}") from None
    return clockmodel.characterise(point, folder, params)


def checked_model(model):
    """The result of characterise(), refused unless every code, phase and figure is there and in range."""
    if not isinstance(model, dict) or not all(isinstance(model.get(key), dict) for key in ("pick", "ring", "figures")):
        raise spice.SimulationError("the clock path model returned no pick, ring and figures")
    chosen = model["pick"]
    if "tracking" not in chosen:
        raise spice.SimulationError("the clock path model's pick has no tracking")
    for name, bits in PICK_CODES.items():
        code = chosen.get(name)
        if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code < 2 ** bits:
            raise spice.SimulationError(f"the clock path model picked {name} code {code!r}, not one of 0 to {2 ** bits - 1}")
    for name in ("rise", "bar_rise"):
        phases = np.asarray(model["ring"].get(name, []), dtype=float)
        if phases.shape != (17,) or not np.all(np.isfinite(phases)):
            raise spice.SimulationError(f"the clock path model's ring {name} does not hold positions 0 to 15 and 0 again")
    if model.get("model") is None:
        raise spice.SimulationError("the clock path model gave no model to predict other codes with")
    if not isinstance(model.get("start"), str):
        raise spice.SimulationError("the clock path model gave no start for the coupling node")
    for name, value in model["figures"].items():
        number = isinstance(value, (int, float, np.number)) and not isinstance(value, bool)
        if not re.fullmatch(r"(model|sch)_\w+", name) or not number or not np.isfinite(value):
            raise spice.SimulationError(f"the clock path model printed {name} = {value!r}")
    return model


def predicted_positions(ring):
    """The model's ring as the position table of pick.positions()."""
    return [{"position": position, "delay": float(ring["rise"][position]), "bar_delay": float(ring["bar_rise"][position])}
            for position in range(16)]


def pick_figures(model, choice):
    """Codes and positions that the bench runs at."""
    chosen = model["pick"]
    return {"model_duty_code": chosen["duty"],
            "model_duty_code_searched": chosen["duty_searched"],
            "model_trim_code": chosen["delay"],
            "model_trim_code_rise": chosen["rise"],
            "model_trim_code_fall": chosen["fall"],
            "model_data_position": choice["data"],
            "model_early_position": choice["early"],
            "model_late_position": choice["late"],
            "model_eye_height_mv": choice["eye_height"] * 1e3}


def plan(point, folder, params=None):
    """Model, pulse response and aperture, then the positions picked on the model's eye.

    The pulse and aperture decks need nothing from the model, so they run beside it."""
    check_ports()
    with ThreadPoolExecutor(max_workers=1) as pool:
        side = pool.submit(pulse_and_aperture, point, folder)
        progress(f"clock path model at {point['name']}")
        model = checked_model(characterise(point, Path(folder) / "model", params))
        table = side.result()
    table["positions"] = predicted_positions(model["ring"])
    progress("positions on the model's eye")
    choice = pick.positions(table, point["vdd"], UI, PERIOD)
    choice["code"] = model["pick"]["delay"]
    choice["duty"] = model["pick"]["duty"]
    table["choice"] = choice
    return model, table


# ----------------------------------------------------------------------------
# Training: the logic under Verilator on the lane model
# ----------------------------------------------------------------------------

STAGES = ("reset", "trim", "acquisition", "coarse_lock", "centring", "alignment", "data")


def trained(point, folder, model, table, sampler=None):
    """Lane model tables from this bench's own decks, and the codes the logic finds on them.

    The first-cut pick stays in table["first_cut"]; table["choice"] becomes the logic's codes, which
    the position and lane decks then run at."""
    try:
        from . import lanemodel, logic
    except ImportError as error:
        raise spice.SimulationError(f"the lane model or the logic harness cannot be loaded: {error}") from None
    try:
        progress("lane model tables")
        tables = lanemodel.tables_from_plan(point, model, table, sampler=sampler)
        progress("logic under Verilator on the lane model")
        result = logic.train(tables, Path(folder) / "logic")
    except (lanemodel.LaneModelError, logic.LogicError) as error:
        raise spice.SimulationError(f"training on the lane model: {error}") from None
    found = checked_training(result)
    table["first_cut"] = table["choice"]
    table["choice"] = {"data": found["d"], "early": found["e"], "late": found["l"], "code": found["trim"],
                       "duty": found["duty"], "eye_height": table["first_cut"]["eye_height"]}
    figures = {"model_train_word_clocks": found["train_word_clocks"],
               "rtl_trained": int(bool(found["trained"])),
               "rtl_duty_code": found["duty"],
               "rtl_trim_code": found["trim"],
               "rtl_data_position": found["d"],
               "rtl_early_position": found["e"],
               "rtl_late_position": found["l"],
               "rtl_word_offset": found["offset"]}
    for stage in STAGES:
        figures[f"rtl_{stage}_word_clocks"] = found["stage_word_clocks"].get(stage, 0)
    return tables, figures


def checked_training(result):
    """The logic's result, refused unless every code and position is there and in range."""
    if not isinstance(result, dict):
        raise spice.SimulationError("the logic harness returned no result")
    ranges = {"d": 16, "e": 16, "l": 16, "duty": 2 ** DUTY_BITS, "trim": 2 ** TRIM_BITS, "offset": 16}
    for name, size in ranges.items():
        value = result.get(name)
        if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or not 0 <= value < size:
            raise spice.SimulationError(f"the logic gave {name} = {value!r}, not one of 0 to {size - 1}")
    clocks = result.get("train_word_clocks")
    if isinstance(clocks, bool) or not isinstance(clocks, (int, np.integer)) or clocks <= 0:
        raise spice.SimulationError(f"the logic gave {clocks!r} word clocks of training")
    stages = result.get("stage_word_clocks")
    if not isinstance(stages, dict) or not set(stages) <= set(STAGES):
        raise spice.SimulationError(f"the logic gave the stages {stages!r}")
    if "trained" not in result:
        raise spice.SimulationError("the logic did not say whether it trained")
    return result


def pulse_and_aperture(point, folder):
    folder = Path(folder)
    pulse = pulse_response(point, folder / "pulse")
    mean, rising, falling = aperture(point, folder / "aperture")
    decks = deck_figures(folder / "pulse", "pulse", pulse["stop"]) | deck_figures(folder / "aperture", "aperture", APERTURE_NS * 1e-9)
    return {"pulse": pulse, "aperture": mean, "aperture_rise": rising, "aperture_fall": falling, "decks": decks}


# ----------------------------------------------------------------------------
# Position run
# ----------------------------------------------------------------------------

POSITION_PROBES = ["v(ph0)", "v(xrx.ckd)", "v(xrx.ckdb)", "v(xrx.t0)", "v(xrx.mid8)"]


def position_steps(chosen, vdd):
    """Codes held from the start, and the data mux stepped from reset position 0 through 1..15 to 0."""
    held = binary_codes("trim", chosen["delay"], TRIM_BITS) | binary_codes("duty", chosen["duty"], DUTY_BITS)
    steps = [(0.0, held | position_codes("pd", 0))]
    for index, position in enumerate(list(range(1, 16)) + [0], start=1):
        steps.append((POSITIONS_START + index * HOLD, held | position_codes("pd", position)))
    return code_sources(steps, vdd)


def positions(point, folder, model, params=None, choice=None):
    """The data mux at every position with the clock path at the logic's codes, and the line's half period."""
    progress(f"position run at {point['name']}: {POSITIONS_STOP * 1e9:.2f} ns")
    vdd = point["vdd"]
    codes = model["pick"] if choice is None else {"delay": choice["code"], "duty": choice["duty"]}
    schedule = {"tstop": f"{POSITIONS_STOP:.4e}", "release": f"{RELEASE:.4e}"}
    _, time, wave = run_deck("positions.sp", folder, point, (params or {}) | schedule, POSITION_PROBES, POSITIONS_STOP,
                             codes=position_steps(codes, vdd), start=model["start"])
    rows = position_run(time, wave, vdd, POSITIONS_START, HOLD, POSITIONS_STOP)
    rows["half_period"] = half_periods(time, wave, vdd, (CLOCK_SETTLE, POSITIONS_STOP))
    rows["decks"] = deck_figures(folder, "positions", POSITIONS_STOP)
    return rows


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


def half_periods(time, wave, vdd, window):
    """t0 to mid8 on each race (t0 rising to mid8 falling, t0 falling to mid8 rising), mean over window."""
    level = vdd / 2
    found = {}
    for race, first, second in (("rise", "rise", "fall"), ("fall", "fall", "rise")):
        starts = measure.window_edges(time, wave["v(xrx.t0)"], level, first, window, "v(xrx.t0)")
        ends = measure.window_edges(time, wave["v(xrx.mid8)"], level, second, window, "v(xrx.mid8)")
        delays = measure.delays(starts, ends)
        if len(delays) < len(starts) - 1 or np.any(delays >= PERIOD):
            raise measure.MeasureError(f"v(xrx.mid8): an edge is missing after a t0 {first} edge")
        found[race] = float(np.mean(delays))
    return found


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
    return {"time": time - reference, "pad": wave["v(drx)"], "stop": stop,
            "bits": {"victim": 24, "aggressor1": 48, "aggressor2": 72, "ones": 90}}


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
# Decks and CPU time
# ----------------------------------------------------------------------------

# the aperture deck steps 41 offsets in each direction, 650 ps a run
APERTURE_NS = 2 * 41 * 0.65


def deck_figures(folder, name, simulated):
    """Simulated time, transistors and CPU minutes of one deck run by spice.run()."""
    return {f"deck_{name}_ns": simulated * 1e9,
            f"deck_{name}_transistors": spice.transistors(Path(folder) / f"{name}.sp"),
            f"deck_{name}_cpu_minutes": spice.cpu_seconds(folder, name) / 60}


def model_decks(model, folder):
    """Deck figures of the model's runs: its own list where it gives one, else each run found in its folder,
    with the simulated time of the runs that left a waveform."""
    if "decks" in model:
        figures = {}
        for name, deck in model["decks"].items():
            figures |= {f"deck_{name}_{key}": deck[key] for key in ("ns", "transistors", "cpu_minutes")}
        return figures
    figures = {}
    for record in sorted(Path(folder).rglob("*.cpu")):
        name = record.stem
        figures[f"deck_{name}_cpu_minutes"] = figures.get(f"deck_{name}_cpu_minutes", 0.0) + spice.cpu_seconds(record.parent, name) / 60
        figures[f"deck_{name}_transistors"] = spice.transistors(record.with_suffix(".sp"))
        wave = record.with_suffix(".wave")
        if wave.exists():
            figures[f"deck_{name}_ns"] = figures.get(f"deck_{name}_ns", 0.0) + last_time(wave) * 1e9
    return figures


def last_time(path):
    """Time of the last point of a wrdata file, which is where its run stopped."""
    lines = Path(path).read_text().split("\n")
    last = next((line for line in reversed(lines) if line.strip()), "")
    try:
        return float(last.split()[0])
    except (IndexError, ValueError):
        raise spice.SimulationError(f"{Path(path).name}: no time in its last line") from None


def cpu_minutes(own, children):
    """User and system time of the bench's own process and of every simulation it waited for."""
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60


def merge(figures, more):
    """figures with more added; a name given twice must carry the same value."""
    for name, value in more.items():
        if name in figures and not np.isclose(figures[name], value, rtol=1e-9, atol=0):
            raise spice.SimulationError(f"{name} is given as {figures[name]:g} and as {value:g}")
        figures[name] = value
    return figures


# ----------------------------------------------------------------------------
# Blocks
# ----------------------------------------------------------------------------

def blocks(point, folder, params=None):
    """Sampler rows, then the logic's codes on the lane model, and the ring of the data mux at those codes
    beside the model's prediction."""
    folder = Path(folder)
    with ThreadPoolExecutor(max_workers=1) as pool:
        side = pool.submit(sampler_rows, point, folder)
        model, table = plan(point, folder, params)
        sampler = side.result()
    tables, training = trained(point, folder, model, table, sampler["model"])
    choice = table["choice"]
    rows = positions(point, folder / "positions", model, params, choice)

    # the model's ring at the codes the logic found stands in for its ring at the emulated pick
    predicted = {name.replace("sch_", "model_", 1): value for name, value in ring_figures(*ring_at(model, choice)).items()}
    figures = merge({}, {name: value for name, value in model["figures"].items() if name not in predicted})
    figures = merge(figures, ring_figures(rows["rise"], rows["bar_rise"]))
    figures["sch_shortest_ckd_pulse_ps"] = rows["shortest"] * 1e12
    figures["sch_positions_half_period_error_rise_ps"] = (rows["half_period"]["rise"] - PERIOD / 2) * 1e12
    figures["sch_positions_half_period_error_fall_ps"] = (rows["half_period"]["fall"] - PERIOD / 2) * 1e12
    figures = merge(figures, predicted)
    figures = merge(figures, pick_figures(model, table["first_cut"]))
    figures = merge(figures, training)
    figures = merge(figures, margin_estimate(tables, choice))
    figures["sch_sampler_aperture_ps"] = table["aperture"] * 1e12
    figures["sch_sampler_aperture_spread_ps"] = abs(table["aperture_rise"] - table["aperture_fall"]) * 1e12
    figures = merge(figures, sampler["figures"])
    figures = merge(figures, model_decks(model, folder / "model"))
    figures = merge(figures, table["decks"])
    return merge(figures, rows["decks"])


def sampler_rows(point, folder):
    """Offset over the fixed mismatch seeds and resolve time of the sampler, and the figures the lane
    model takes from them."""
    try:
        from . import samplerseeds
    except ImportError as error:
        raise spice.SimulationError(f"the sampler runs cannot be loaded: {error}") from None
    progress(f"sampler offset seeds and resolve time at {point['name']}")
    try:
        offset = samplerseeds.offset(point, Path(folder) / "sampler_offset")
        resolve = samplerseeds.resolve(point, Path(folder) / "sampler_resolve")
    except samplerseeds.SamplerError as error:
        raise spice.SimulationError(f"sampler: {error}") from None
    model = {"offset_sigma": offset["sch_sampler_offset_sigma_mv"] * 1e-3,
             "resolution": resolve["sch_sampler_resolve_ps"] * 1e-12,
             "source": f"blocks bench at {point['name']} (schematic)"}
    return {"figures": merge(dict(offset), resolve), "model": model}


def ring_at(model, choice):
    """The model's ring at the codes the bench runs at."""
    if (choice["duty"], choice["code"]) == (model["pick"]["duty"], model["pick"]["delay"]):
        return model["ring"]["rise"], model["ring"]["bar_rise"]
    from . import clockmodel
    ring = clockmodel.ring(model["model"], choice["duty"], choice["code"])
    return ring["rise"], ring["bar_rise"]


def margin_estimate(tables, choice):
    """Timing margins at a bit error rate of 1e-12 from the lane model's statistical eye (an estimate)."""
    from . import lanemodel
    return lanemodel.eye_figures(tables, choice)


# ----------------------------------------------------------------------------
# Lane
# ----------------------------------------------------------------------------

LANE_PROBES = (["v(drx)", "v(vref)", "v(xrx.ckd)", "v(xrx.ckdb)", "v(clk2g)"]
               + [f"v({name}{bit})" for name in ("qr", "qf", "qe", "ql") for bit in range(4)]
               + ["i(vdd)", "i(vddr)", "i(vddc)"])


def lane_schedule(choice):
    """Each mux's path from reset position 0, the time of every move, and the settling, window and stop.

    The lane has settled once the clock has and the last move has passed the mux's register."""
    paths = {prefix: moves(choice[name]) for prefix, name in (("pd", "data"), ("pe", "early"), ("pl", "late"))}
    times = [MOVE_START + index * MOVE_STEP for index in range(max(len(path) for path in paths.values()) - 1)]
    settle = max([LANE_SETTLE] + [moment + MOVE_PASS for moment in times])
    window = (settle, settle + LANE_WINDOW)
    return {"paths": paths, "moves": times, "settle": settle, "window": window, "stop": window[1] + LANE_TAIL}


def lane_codes(choice, schedule, vdd):
    """Trim and duty codes held from the start, and each mux moved from reset position 0 to its own."""
    held = binary_codes("trim", choice["code"], TRIM_BITS) | binary_codes("duty", choice["duty"], DUTY_BITS)
    steps = []
    for index, moment in enumerate([0.0] + schedule["moves"]):
        codes = dict(held)
        for prefix, path in schedule["paths"].items():
            codes |= position_codes(prefix, path[min(index, len(path) - 1)])
        steps.append((moment, codes))
    return code_sources(steps, vdd)


def lane(point, folder, table, start, params=None):
    """The whole transistor lane at the picked codes: PRBS7 compared bit for bit, eye, margins, energy."""
    vdd = point["vdd"]
    schedule = lane_schedule(table["choice"])
    stop = schedule["stop"]
    if TPHASE + LANE_BITS * UI < stop:
        raise spice.SimulationError(f"the lane's {LANE_BITS} bits end before its stop at {stop * 1e9:.3f} ns")
    progress(f"lane at {point['name']}: {stop * 1e9:.3f} ns, window from {schedule['settle'] * 1e9:.2f} ns")
    victim = sequence("victim", LANE_BITS)
    stimulus = "\n".join(data_lanes(victim, vdd)
                         + [serial_source("vag1", "ag1s", sequence("aggressor1", LANE_BITS), vdd),
                            serial_source("vag2", "ag2s", sequence("aggressor2", LANE_BITS), vdd)])
    codes = lane_codes(table["choice"], schedule, vdd)
    deck_params = (params or {}) | {"tstop": f"{stop:.4e}", "release": f"{RELEASE:.4e}"}
    _, time, wave = run_deck("lane.sp", folder, point, deck_params, LANE_PROBES, stop, stimulus=stimulus, codes=codes,
                             start=start)
    progress("lane analysis")
    figures = analyse_lane(time, wave, vdd, table["aperture"], sequence("victim", 127), schedule["window"])
    figures["sch_lane_transistors"] = spice.transistors(Path(folder) / "lane.sp", ["xrx", "xtxd"])
    figures["sch_deck_transistors"] = spice.transistors(Path(folder) / "lane.sp")
    figures["sch_cpu_s_per_bit"] = spice.cpu_seconds(folder, "lane") / (stop / UI)
    figures["sch_lane_settle_ns"] = schedule["settle"] * 1e9
    return figures | deck_figures(folder, "lane", stop)


def lane_bench(point, folder, params=None):
    """The logic's codes on the lane model, the lane at them, and the same bits replayed on the model;
    the blocks figures are left to the blocks bench."""
    folder = Path(folder)
    model, table = plan(point, folder, params)
    tables, training = trained(point, folder, model, table)
    figures = merge(pick_figures(model, table["first_cut"]), training)
    figures = merge(figures, lane(point, folder / "lane", table, model["start"], params))
    figures = merge(figures, replayed(tables, table["choice"], figures))
    figures = merge(figures, model_decks(model, folder / "model"))
    return merge(figures, table["decks"])


def replayed(tables, choice, figures):
    """The lane's bits and aggressor patterns replayed on the lane model at the lane's codes, and the
    model's error against the transistors on eye height and on the smaller margin."""
    from . import lanemodel
    measured = min(figures["sch_margin_early_ps"], figures["sch_margin_late_ps"])
    if figures["sch_eye_height_mv"] <= 0 or measured <= 0:
        raise measure.MeasureError("the lane's eye or margin is closed, so the model's error against it has no scale")
    progress("lane replayed on the model")
    try:
        return lanemodel.compare_lane(tables, choice, figures)
    except lanemodel.LaneModelError as error:
        raise spice.SimulationError(f"replay on the lane model: {error}") from None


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
    args = parser.parse_args(argv)
    try:
        point = spice.corner(args.corner)
        folder = Path(os.environ.get("SIGNOFF_DIR") or spice.ROOT / "build" / "bench" / f"{args.bench}.{point['name']}")
        params = {"wire_clk": "0.3f"} if args.bench == "lane_wire2x" else {}
        progress(f"bench {args.bench} at {point['name']} in {folder}")
        figures = blocks(point, folder, params) if args.bench == "blocks" else lane_bench(point, folder, params)
    except (spice.SimulationError, measure.MeasureError, pick.PickError) as error:
        print(f"bench {args.bench} failed: {error}", file=sys.stderr)
        return 1
    figures["cpu_minutes"] = cpu_minutes(resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN))
    _print(figures)
    progress(f"bench {args.bench} done")
    return 0


def _print(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)


if __name__ == "__main__":
    raise SystemExit(main())
