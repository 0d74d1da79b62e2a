# ----------------------------------------------------------------------------
# lanemodel.py    behavioural lane model for the logic bench
# ----------------------------------------------------------------------------

import argparse
import csv
import json
import math
import resource
import sys
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from . import bench, clockmodel, measure, pick, prbs, spice

FORMAT  = 2
TABLES  = spice.ROOT / "tests" / "cases" / "tables"
BATHTUB = spice.ROOT / "doc" / "lanemodel_bathtub_ss.png"
RECORD  = spice.ROOT / "doc" / "records" / "f5b757e.knitphase" / "figures.csv"

UI     = bench.UI
PERIOD = bench.PERIOD
STEP   = 1e-12

# pulse responses run from two unit intervals ahead of launch to twenty after it
BEFORE = 2
AFTER  = 20

# The aggressors' responses stop 16 unit intervals after launch, because the pulse run starts the
# victim's run of ones 18 after the second aggressor's bit.
CROSSTALK = 16

# figures no block run gives yet
ASSUMED = {"rj_rms": 1e-12, "noise_rms": 1e-3}
SAMPLER = {"offset_sigma": 5.3e-3, "resolution": 34e-12}

PREAMBLE = 0xF350
WORD     = 16
PERIODS  = 8
SAMPLERS = ("rise", "fall", "early", "late")
LINES    = ("victim", "aggressor1", "aggressor2")

# statistical eye: error rate, sampler offset taken at this many sigma, voltage bin
TARGET_BER     = 1e-12
OFFSET_SIGMAS  = 3.0
VOLTAGE_BIN    = 0.05e-3

# pulse check: a bench pulse with the serialiser's edge, and the span compared
TX_EDGE     = 15e-12
CHECK_FLOOR = 0.01


class LaneModelError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Block runs behind the tables
# ----------------------------------------------------------------------------

def run_plan(point, folder):
    """bench.plan's decks at one corner, one after the other.

    The pulse and aperture decks run before the clock-path characterisation rather than beside it,
    because a worker forked by characterise() can inherit the pulse deck's output pipe and stall it."""
    folder = Path(folder)
    bench.check_ports()
    table = bench.pulse_and_aperture(point, folder)
    bench.progress(f"clock path model at {point['name']}")
    model = bench.checked_model(bench.characterise(point, folder / "model"))
    table["positions"] = bench.predicted_positions(model["ring"])
    choice = pick.positions(table, point["vdd"], UI, PERIOD)
    choice["code"] = model["pick"]["delay"]
    choice["duty"] = model["pick"]["duty"]
    table["choice"] = choice
    return model, table


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def clock_table(model):
    """A clockmodel.Model as plain lists and numbers."""
    rules = asdict(model.rules)
    rules["race_order"] = list(rules["race_order"])
    flips = {}
    for race in ("rise", "fall"):
        flip = model.flips[race]
        flips[race] = float(flip) if np.isscalar(flip) else [[float(code), float(value)] for code, value in flip]
    flips["duty"] = [float(value) for value in model.flips["duty"]]
    return {"period": float(model.period), "rules": rules,
            "base": np.asarray(model.base, dtype=float).tolist(),
            "delay_weights": np.asarray(model.delay_weights, dtype=float).tolist(),
            "delay_pairs": np.asarray(model.delay_pairs, dtype=float).tolist(),
            "duty_strengths": [float(value) for value in model.duty_strengths],
            "duty_coefficients": np.asarray(model.duty_coefficients, dtype=float).tolist(),
            "duty_ref": int(model.duty_ref), "delay_ref": int(model.delay_ref), "flips": flips,
            "mux": {str(leg): {name: float(value) for name, value in delays.items()}
                    for leg, delays in model.mux.items()}}


def _array(table, name, shape, what="clock"):
    if name not in table:
        raise LaneModelError(f"the {what} table has no {name}")
    try:
        values = np.asarray(table[name], dtype=float)
    except (TypeError, ValueError):
        raise LaneModelError(f"the {what} table's {name} is not numeric") from None
    if (shape is not None and values.shape != shape) or not np.all(np.isfinite(values)):
        raise LaneModelError(f"the {what} table's {name} has shape {values.shape}, not {shape} of finite values")
    return values


def clock_model(table):
    """The clockmodel.Model of a clock table, refused unless every field is there, shaped and finite."""
    if not isinstance(table, dict):
        raise LaneModelError("the clock table is not a mapping")
    try:
        rules = clockmodel.rules_of(table["rules"])
    except (KeyError, TypeError) as error:
        raise LaneModelError(f"the clock table's rules are incomplete ({error})") from None
    nodes = len(clockmodel.NODES)
    base = _array(table, "base", (nodes, 2))
    weights = _array(table, "delay_weights", (rules.delay_bits, nodes, 2))
    pairs = _array(table, "delay_pairs", (nodes, 2))
    coefficients = _array(table, "duty_coefficients", (2, nodes, 2))
    strengths = _array(table, "duty_strengths", (2,))
    if np.any(strengths <= 0):
        raise LaneModelError("the clock table's duty strengths must be positive")
    flips = table.get("flips")
    if not isinstance(flips, dict) or not all(key in flips for key in ("rise", "fall", "duty")):
        raise LaneModelError("the clock table's flips need rise, fall and duty")
    for race in ("rise", "fall"):
        try:
            values = np.asarray(flips[race], dtype=float)
        except (TypeError, ValueError):
            raise LaneModelError(f"the clock table's {race} flip is not numeric") from None
        if not np.all(np.isfinite(values)) or values.ndim not in (0, 2) or (values.ndim == 2 and values.shape[1] != 2):
            raise LaneModelError(f"the clock table's {race} flip is neither one value nor (code, value) pairs")
    duty_flips = _array(flips, "duty", (rules.chop_phases,), "duty flip")
    mux = table.get("mux")
    legs = {"ckd_rise", "ckd_fall", "ckdb_rise", "ckdb_fall"}
    if not isinstance(mux, dict) or set(mux) != {"0", "1"} or \
            any(not isinstance(mux[leg], dict) or set(mux[leg]) != legs for leg in mux):
        raise LaneModelError("the clock table's mux needs legs 0 and 1 with ckd and ckdb rise and fall")
    for leg in mux:
        for name in legs:
            _array(mux[leg], name, (), "mux leg")
    period = table.get("period")
    if not isinstance(period, (int, float)) or not math.isclose(period, PERIOD, rel_tol=1e-9):
        raise LaneModelError(f"the clock table's period {period!r} is not {PERIOD:g} s")
    for name in ("duty_ref", "delay_ref"):
        if not isinstance(table.get(name), int):
            raise LaneModelError(f"the clock table's {name} is not a code")
    return clockmodel.Model(period=float(period), rules=rules, base=base, delay_weights=weights, delay_pairs=pairs,
                            duty_strengths=tuple(float(value) for value in strengths),
                            duty_coefficients=coefficients, duty_ref=table["duty_ref"], delay_ref=table["delay_ref"],
                            flips={"rise": flips["rise"], "fall": flips["fall"],
                                   "duty": [float(value) for value in duty_flips]},
                            mux={int(leg): {name: float(value) for name, value in mux[leg].items()} for leg in mux})


def pulse_table(pulse):
    """Victim and aggressor responses on a 1 ps grid, the baseline, and the run of ones beside its superposition."""
    responses = {name: pick.pulse_of(pulse, name, UI, BEFORE, AFTER if name == "victim" else CROSSTALK)
                 for name in ("victim", "aggressor1", "aggressor2")}
    steps = int(round(UI / STEP))
    # np.arange on a float grid can give one point more than the span holds
    responses = {name: response[:len(response) - len(response) % steps] for name, response in responses.items()}
    base = pick.baseline(pulse, UI)
    time, pad = pulse["time"], pulse["pad"]
    settled = time > (pulse["bits"]["ones"] + AFTER) * UI
    if np.count_nonzero(settled) < 2:
        raise LaneModelError("the pulse run ends before its run of ones has settled")
    return {"step": STEP, "start": -BEFORE * UI, "baseline": base,
            **{name: [round(float(value), 7) for value in response] for name, response in responses.items()},
            "ones_level": float(np.mean(pad[settled])),
            "ones_superposed": base + float(np.sum(responses["victim"])) / steps}


def tables_from_plan(point, model, table, sampler=None, generator=None, cpu_minutes=None):
    """The lane model's tables from what bench.plan() returns at one corner (JSON-able)."""
    vdd = float(point["vdd"])
    if sampler is None:
        sampler = dict(SAMPLER) | {"source": {"offset_sigma": "assumed, no blocks bench measurement yet",
                                              "resolution": "assumed, no blocks bench measurement yet"}}
    else:
        sampler = {"offset_sigma": float(sampler["offset_sigma"]), "resolution": float(sampler["resolution"]),
                   "source": {"offset_sigma": sampler.get("source", "blocks bench"),
                              "resolution": sampler.get("source", "blocks bench")}}
    choice = table["choice"]
    found = {
        "format": FORMAT,
        "generator": generator or f"python -m knitphase.lanemodel tables --corner {point['name']}",
        "note": "generated file, do not edit; times in s, voltages in V",
        "corner": {key: point[key] for key in ("name", "process", "vdd", "temp", "rspread", "cspread")},
        "vdd": vdd, "vref": 0.75 * vdd, "unit": UI, "period": PERIOD,
        "reference": float(-table["pulse"]["time"][0]),
        "aperture": float(table["aperture"]), "aperture_rise": float(table["aperture_rise"]),
        "aperture_fall": float(table["aperture_fall"]),
        "pulse": pulse_table(table["pulse"]),
        "clock": clock_table(model["model"]),
        "sampler": sampler,
        "assumed": dict(ASSUMED) | {"source": "assumed: random jitter of every sampling instant and noise at the "
                                              "sampler input, Gaussian, seeded"},
        "first_cut": {"data": int(choice["data"]), "early": int(choice["early"]), "late": int(choice["late"]),
                      "code": int(choice["code"]), "duty": int(choice["duty"]),
                      "eye_centre": float(choice["eye_centre"]), "eye_height": float(choice["eye_height"]),
                      "eye_width": float(choice["eye_width"])},
    }
    if cpu_minutes is not None:
        found["cpu_minutes"] = round(float(cpu_minutes), 2)
    checked(found)
    return found


@dataclass
class Lane:
    """Tables read back and checked."""
    corner:    str
    vdd:       float
    vref:      float
    aperture:  float
    reference: float
    base:      float
    start:     float
    step:      float
    pulses:    dict
    stack:     np.ndarray
    clock:     clockmodel.Model
    sampler:   dict
    assumed:   dict
    first_cut: dict


def checked(tables):
    """A Lane from the tables, refused unless every field the model reads is there and sound."""
    if not isinstance(tables, dict):
        raise LaneModelError("the tables are not a mapping")
    if tables.get("format") != FORMAT:
        raise LaneModelError(f"the tables are format {tables.get('format')!r}, not {FORMAT}")
    for name in ("generator", "corner", "vdd", "vref", "unit", "period", "aperture", "reference", "pulse", "clock",
                 "sampler", "assumed", "first_cut"):
        if name not in tables:
            raise LaneModelError(f"the tables have no {name}")
    numbers = {name: _array(tables, name, (), "lane") for name in ("vdd", "vref", "unit", "period", "aperture",
                                                                    "reference")}
    if not math.isclose(numbers["unit"], UI, rel_tol=1e-9) or not math.isclose(numbers["period"], PERIOD, rel_tol=1e-9):
        raise LaneModelError(f"the tables' unit and period are {numbers['unit']:g} and {numbers['period']:g} s, "
                             f"not {UI:g} and {PERIOD:g}")
    if not 0 < numbers["vref"] < numbers["vdd"]:
        raise LaneModelError("the tables' vref lies outside the supply")
    if not 0 < numbers["aperture"] < PERIOD / 2:
        raise LaneModelError(f"the tables' aperture {numbers['aperture']:g} s is not within half a period")
    pulse = tables["pulse"]
    if not isinstance(pulse, dict):
        raise LaneModelError("the tables' pulse is not a mapping")
    step = float(_array(pulse, "step", (), "pulse"))
    start = float(_array(pulse, "start", (), "pulse"))
    base = float(_array(pulse, "baseline", (), "pulse"))
    if not math.isclose(step, STEP, rel_tol=1e-9):
        raise LaneModelError(f"the pulse grid is {step:g} s, not {STEP:g}")
    steps = int(round(UI / step))
    pulses = {}
    for name in ("victim", "aggressor1", "aggressor2"):
        response = _array(pulse, name, None, "pulse")
        if response.ndim != 1 or len(response) < 4 * steps or len(response) % steps:
            raise LaneModelError(f"the {name} pulse holds {response.size} points, not a whole number of unit "
                                 f"intervals (four or more)")
        pulses[name] = np.append(response, response[-1])
    if start > 0 or -start >= len(pulses["victim"]) * step:
        raise LaneModelError("the pulse start must lie at or before launch, inside the response")
    sampler = tables["sampler"]
    assumed = tables["assumed"]
    for name, limit in (("offset_sigma", 0.1), ("resolution", PERIOD)):
        value = float(_array(sampler, name, (), "sampler"))
        if not 0 <= value < limit:
            raise LaneModelError(f"the sampler's {name} {value:g} is out of range")
    for name, limit in (("rj_rms", UI / 4), ("noise_rms", 0.1)):
        value = float(_array(assumed, name, (), "assumed"))
        if not 0 <= value < limit:
            raise LaneModelError(f"the assumed {name} {value:g} is out of range")
    first = tables["first_cut"]
    if not isinstance(first, dict):
        raise LaneModelError("the tables' first cut is not a mapping")
    for name, top in (("data", 16), ("early", 16), ("late", 16), ("code", 64), ("duty", 64)):
        if not isinstance(first.get(name), int) or isinstance(first.get(name), bool) or not 0 <= first[name] < top:
            raise LaneModelError(f"the first cut's {name} is not one of 0 to {top - 1}")
    for name in ("eye_centre", "eye_width", "eye_height"):
        _array(first, name, (), "first cut")
    return Lane(corner=str(tables["corner"].get("name") if isinstance(tables["corner"], dict) else tables["corner"]),
                vdd=float(numbers["vdd"]), vref=float(numbers["vref"]), aperture=float(numbers["aperture"]),
                reference=float(numbers["reference"]), base=base, start=start, step=step, pulses=pulses,
                stack=stacked(pulses),
                clock=clock_model(tables["clock"]),
                sampler={name: float(sampler[name]) for name in ("offset_sigma", "resolution")},
                assumed={name: float(assumed[name]) for name in ("rj_rms", "noise_rms")}, first_cut=dict(first))


def stacked(pulses):
    """The lines' responses in LINES order, each padded with zeros to the longest."""
    width = max(len(response) for response in pulses.values())
    table = np.zeros((len(LINES), width))
    for row, name in enumerate(LINES):
        table[row, :len(pulses[name])] = pulses[name]
    return table


def load(corner, folder=TABLES):
    path = Path(folder) / f"{corner}.json"
    if not path.exists():
        raise LaneModelError(f"no tables at {path}: run python -m knitphase.lanemodel tables --corner {corner}")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise LaneModelError(f"{path.name}: not JSON ({error})") from None


# ----------------------------------------------------------------------------
# Superposition
# ----------------------------------------------------------------------------

def response_at(lane, name, offsets):
    """One line's pulse response at offsets after its bit's launch, zero outside the table."""
    response = lane.pulses[name]
    position = (np.asarray(offsets, dtype=float) - lane.start) / lane.step
    index = np.floor(position).astype(np.int64)
    fraction = position - index
    inside = (index >= 0) & (index < len(response) - 1)
    index = np.clip(index, 0, len(response) - 2)
    return np.where(inside, response[index] * (1 - fraction) + response[index + 1] * fraction, 0.0)


def cursors(lane):
    return (lane.stack.shape[1] - 1) // int(round(UI / lane.step))


def superpose(lane, times, lines, skew=0.0):
    """Pad voltage at the given times (against ph0) from every line's bits.

    lines maps victim, aggressor1 and aggressor2 to (bits, periodic): bit n launches at n UI, bits
    before the first are zeros, and a periodic line repeats its bits. skew delays every line, or
    each line by its own where it maps line names to skews."""
    if isinstance(skew, dict):
        return lane.base + sum(superpose(lane, times, {name: line}, skew.get(name, 0.0)) - lane.base
                               for name, line in lines.items())
    times = np.asarray(times, dtype=float) - skew
    count = cursors(lane)
    newest = np.floor((times - lane.start) / UI).astype(np.int64)
    index = newest[..., None] - np.arange(count)
    position = (times[..., None] - index * UI - lane.start) / lane.step
    cell = np.floor(position).astype(np.int64)
    fraction = position - cell
    inside = (cell >= 0) & (cell < lane.stack.shape[1] - 1)
    cell = np.clip(cell, 0, lane.stack.shape[1] - 2)
    table = lane.stack[[LINES.index(name) for name in lines]]
    responses = np.where(inside, table[:, cell] * (1 - fraction) + table[:, cell + 1] * fraction, 0.0)
    chosen = []
    for bits, periodic in lines.values():
        bits = np.asarray(bits)
        if periodic:
            chosen.append(bits[index % len(bits)])
        else:
            chosen.append(np.where((index >= 0) & (index < len(bits)), bits[np.clip(index, 0, len(bits) - 1)], 0))
    return lane.base + np.sum(np.stack(chosen) * responses, axis=(0, -1))


# ----------------------------------------------------------------------------
# Clock path
# ----------------------------------------------------------------------------

def clock_at(lane, duty_code, delay_code, shift=0.0, line=0.0):
    """Edges of ckd and ckdb at the sixteen positions, dl_pd's votes and duty_det's decisions.

    shift delays every clock edge, and line stretches the delay line's taps from t0 by that fraction."""
    model = lane.clock
    try:
        edges = clockmodel.edges(model, duty_code, delay_code)
    except clockmodel.ModelError as error:
        raise LaneModelError(str(error)) from None
    edges = edges[clockmodel.T0] + (edges - edges[clockmodel.T0]) * (1 + line) + shift
    found = clockmodel.positions(model, duty_code, delay_code, edges)
    race = clockmodel.races(model, duty_code, delay_code, edges)
    decisions = [clockmodel.duty(model, duty_code, delay_code, phase, edges)["dup"]
                 for phase in range(model.rules.chop_phases)]
    return {"ckd": found["ckd_rise"], "ckdb": found["ckdb_rise"], "up_rise": int(race["up_rise"]),
            "up_fall": int(race["up_fall"]), "duty_up": [int(decision) for decision in decisions]}


def fold(offset):
    return float(measure.signed(offset, PERIOD))


def phases(clock, data, early, late):
    """Offsets of the falling, early and late sampling instants from the rising data instant.

    The falling sampler fires as ckdb next rises. Early and late take the ring distance from the data
    position folded into half a period either side, so they sample the data sampler's own bit."""
    ckd = clock["ckd"]
    return {"fall": float(np.mod(clock["ckdb"][data] - ckd[data], PERIOD)),
            "early": fold(ckd[early] - ckd[data]), "late": fold(ckd[late] - ckd[data])}


# ----------------------------------------------------------------------------
# Link
# ----------------------------------------------------------------------------

def eye_scale_for(tables, width):
    """The Link eye_scale that narrows the tables' first-cut eye to width seconds."""
    lane = checked(load(tables) if isinstance(tables, str) else tables)
    scale = width / lane.first_cut["eye_width"]
    if not 0 < scale <= 1:
        raise LaneModelError(f"an eye of {width * 1e12:.1f} ps is not within the first cut's "
                             f"{lane.first_cut['eye_width'] * 1e12:.1f} ps")
    return scale


def _position(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or not 0 <= value < 16:
        raise LaneModelError(f"{name} position {value!r} is not one of 0 to 15")
    return int(value)


class Link:
    """The lane as the logic sees it, one word clock (eight periods) a call.

    Samples follow ckd continuously, as clkdiv and every demux4 run on the data clock: a move
    of the data position shifts the instants by its folded ring step, so a whole forward turn of the
    ring moves the samplers two bits later in the stream."""

    def __init__(self, tables, skew=0.0, seed=1, eye_scale=1.0, transitions=True, preamble=PREAMBLE):
        self.lane = checked(load(tables) if isinstance(tables, str) else tables)
        if not abs(skew) <= 1e-9:
            raise LaneModelError(f"skew {skew!r} is not a time in seconds within 1 ns")
        if not 0 < eye_scale <= 1:
            raise LaneModelError(f"eye_scale {eye_scale!r} is not in (0, 1]")
        if not 0 <= preamble < 1 << WORD:
            raise LaneModelError(f"preamble {preamble!r} is not a 16-bit word")
        self.skew = float(skew)
        # A narrower eye is modelled as extra bounded jitter of every instant: a uniform spread of
        # half the lost width either side closes the eye from both edges by that much.
        self.spread = (1 - eye_scale) * self.lane.first_cut["eye_width"] / 2
        self.rng = np.random.default_rng(seed)
        self.offsets = self.rng.normal(0.0, self.lane.sampler["offset_sigma"], len(SAMPLERS))
        self.transitions = bool(transitions)
        self.preamble = np.array([(preamble >> (WORD - 1 - bit)) & 1 for bit in range(WORD)], dtype=np.int8)
        self.prbs7 = prbs.prbs7(127)
        self.prbs_on = False
        self.prbs_next = 0
        self.buffer = np.zeros(1024, dtype=np.int8)
        self.count = 0
        self.aggressors = {"aggressor1": bench.sequence("aggressor1", 511), "aggressor2": bench.sequence("aggressor2", 2047)}
        self.words = 0
        self.phase = None
        self.target = None
        self.shift = 0.0
        self.line = 0.0
        self.cache = {}
        self.ladder = np.arange(PERIODS) * PERIOD

    # bit source

    def send_prbs(self):
        """PRBS7 from the first word not yet sent, as the TX's generator starts it."""
        self.prbs_on = True

    @property
    def bits(self):
        """Every bit sent so far, serial order."""
        return self.buffer[:self.count]

    def _extend(self, count):
        while self.count < count:
            if self.count + WORD > len(self.buffer):
                self.buffer = np.concatenate([self.buffer, np.zeros(max(1024, len(self.buffer)), dtype=np.int8)])
            if not self.transitions:
                word = 1
            elif self.prbs_on:
                word = self.prbs7[(self.prbs_next + np.arange(WORD)) % len(self.prbs7)]
                self.prbs_next = (self.prbs_next + WORD) % len(self.prbs7)
            else:
                word = self.preamble
            self.buffer[self.count:self.count + WORD] = word
            self.count += WORD

    # clock path

    def drift(self, ps, line=0.0):
        """Moves every clock edge ps picoseconds later and stretches the delay line by the fraction line."""
        if not math.isfinite(ps) or (ps != 0 and abs(ps) < 1e-6):
            raise LaneModelError(f"drift {ps!r} is in picoseconds")
        self.shift += ps * 1e-12
        self.line += line
        self.cache.clear()

    def clock(self, duty_code, delay_code):
        key = (int(duty_code), int(delay_code))
        if key not in self.cache:
            self.cache[key] = clock_at(self.lane, key[0], key[1], self.shift, self.line)
        return self.cache[key]

    def instants(self, duty_code, delay_code, data, early, late):
        """Phases of the four samplers against the rising data instant, and that instant's phase."""
        clock = self.clock(duty_code, delay_code)
        found = phases(clock, data, early, late)
        found["rise"] = 0.0
        found["target"] = float(clock["ckd"][data] + self.lane.aperture)
        return found

    # one word clock

    def word(self, duty_code, delay_code, chop, data, early, late):
        """Samples, votes and sent bits of the next word clock at binary positions and the applied codes.

        dup is the port value before the logic's chop inversion, duty_up its meaning (1 = a longer
        high time). expected holds the bits an open eye gives in serial order (rise[0], fall[0], ...)."""
        data, early, late = (_position(value, name) for value, name in ((data, "data"), (early, "early"), (late, "late")))
        if chop not in (0, 1, False, True):
            raise LaneModelError(f"chop {chop!r} is not 0 or 1")
        clock = self.clock(duty_code, delay_code)
        lane = self.lane
        offsets = phases(clock, data, early, late)
        target = float(clock["ckd"][data] + lane.aperture)
        if self.phase is None:
            self.phase = float(np.mod(target, PERIOD))
        else:
            self.phase += fold(target - self.target)
        self.target = target

        rise = (PERIODS * self.words) * PERIOD + self.ladder + self.phase
        instants = np.concatenate([rise, rise + offsets["fall"], rise + offsets["early"], rise + offsets["late"]])
        jitter = self.rng.normal(0.0, lane.assumed["rj_rms"], instants.shape)
        if self.spread:
            jitter += self.rng.uniform(-self.spread, self.spread, instants.shape)
        sampled = instants + jitter
        self._extend(int(np.floor((sampled.max() - self.skew - lane.start) / UI)) + 1)
        self._extend(WORD * (self.words + 1))
        lines = {"victim": (self.bits, False)} | {name: (bits, True) for name, bits in self.aggressors.items()}
        volts = superpose(lane, sampled, lines, self.skew) + self.rng.normal(0.0, lane.assumed["noise_rms"], instants.shape)
        decided = (volts > lane.vref + np.repeat(self.offsets, PERIODS)).astype(int).reshape(len(SAMPLERS), PERIODS)

        # the bits an open eye gives, in serial order
        centre = lane.first_cut["eye_centre"]
        both = np.stack([rise, rise + offsets["fall"]], axis=1).reshape(-1)
        sent_index = np.floor((both - self.skew - centre) / UI + 0.5).astype(np.int64)
        expected = np.where(sent_index >= 0, self.bits[np.clip(sent_index, 0, None)], 0)

        duty_up = clock["duty_up"][int(chop)]
        found = {name: decided[index].tolist() for index, name in enumerate(SAMPLERS)}
        found |= {"up_rise": clock["up_rise"], "up_fall": clock["up_fall"], "dup": int(duty_up ^ int(chop)),
                  "duty_up": duty_up,
                  "sent": self.bits[WORD * self.words:WORD * (self.words + 1)].astype(int).tolist(),
                  "expected": expected.astype(int).tolist(), "word": self.words}
        self.words += 1
        return found


# ----------------------------------------------------------------------------
# Replay of the lane run
# ----------------------------------------------------------------------------

def lane_bits():
    return {"victim": bench.sequence("victim", bench.LANE_BITS),
            "aggressor1": bench.sequence("aggressor1", bench.LANE_BITS),
            "aggressor2": bench.sequence("aggressor2", bench.LANE_BITS)}


def codes_of(codes):
    for name, top in (("data", 16), ("early", 16), ("late", 16), ("code", 64), ("duty", 64)):
        value = codes.get(name) if isinstance(codes, dict) else None
        if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or not 0 <= value < top:
            raise LaneModelError(f"code {name} {value!r} is not one of 0 to {top - 1}")
    return {name: int(codes[name]) for name in ("data", "early", "late", "code", "duty")}


def clock_edges(phase, window):
    """Every time phase + m T inside [window[0], window[1])."""
    first = math.ceil((window[0] - phase) / PERIOD - 1e-12)
    moments = phase + PERIOD * np.arange(first, first + int((window[1] - window[0]) / PERIOD) + 2)
    return moments[(moments >= window[0]) & (moments < window[1])]


def replay(tables, codes, victim_bits=None, aggressor_bits=None, skew=0.0, window=None):
    """Eye height and margins of the lane run on the model, measured as analyse_lane measures the transistors.

    The bits default to the lane run's own (victim PRBS7 and both aggressors); the window is that of
    the lane run's schedule at the same positions, against ph0. skew delays the data against the
    clock, every line alike or each by its own (a mapping of line names). No noise or jitter is added."""
    lane = checked(tables) if isinstance(tables, dict) else tables
    codes = codes_of(codes)
    bits = lane_bits()
    if victim_bits is not None:
        bits["victim"] = np.asarray(victim_bits)
    if aggressor_bits is not None:
        bits["aggressor1"], bits["aggressor2"] = (np.asarray(line) for line in aggressor_bits)
    if window is None:
        schedule = bench.lane_schedule(codes)
        window = (schedule["window"][0] - lane.reference, schedule["window"][1] - lane.reference)
    lines = {name: (line, False) for name, line in bits.items()}
    clock = clock_at(lane, codes["duty"], codes["code"])
    instants = {"rise": clock_edges(clock["ckd"][codes["data"]], window) + lane.aperture,
                "fall": clock_edges(clock["ckdb"][codes["data"]], window) + lane.aperture}
    instants = {name: moments[moments <= window[1]] for name, moments in instants.items()}

    grid = np.arange(window[0] - 2 * UI, window[1] + 2 * UI, lane.step)
    wave = superpose(lane, grid, lines, skew)
    crossings = measure.crossings(grid, wave, lane.vref)
    crossings = crossings[(crossings >= window[0] - UI) & (crossings <= window[1] + UI)]
    if len(crossings) == 0:
        raise LaneModelError("the replayed pad never crosses vref in the window")
    centre = lane.first_cut["eye_centre"] + (skew.get("victim", 0.0) if isinstance(skew, dict) else skew)
    found = {}
    for name, moments in instants.items():
        if len(moments) == 0:
            raise LaneModelError(f"no {name} sampling instant in the window")
        index = np.floor((moments - centre) / UI + 0.5).astype(np.int64)
        if index.min() < 0 or index.max() >= len(bits["victim"]):
            raise LaneModelError("the window samples bits outside the victim's pattern")
        volts = superpose(lane, moments, lines, skew)
        found[f"eye_height_{name}"] = measure.eye_height(volts, bits["victim"][index])
        found[f"margin_early_{name}"], found[f"margin_late_{name}"] = measure.margins(crossings, moments, UI)
    found["eye_height"] = min(found["eye_height_rise"], found["eye_height_fall"])
    found["margin_early"] = min(found["margin_early_rise"], found["margin_early_fall"])
    found["margin_late"] = min(found["margin_late_rise"], found["margin_late_fall"])
    found["margin"] = min(found["margin_early"], found["margin_late"])
    found["samples"] = sum(len(moments) for moments in instants.values())
    return found


def recorded(corner, path=RECORD):
    """The lane run's picks and eye figures at one corner from a sign-off record."""
    path = Path(path)
    if not path.exists():
        raise LaneModelError(f"no record at {path}")
    rows = {}
    with path.open() as handle:
        for row in csv.DictReader(handle):
            if row.get("bench") == "lane" and row.get("corner") == corner:
                rows[row["figure"]] = float(row["value"])
    names = {"data": "model_data_position", "early": "model_early_position", "late": "model_late_position",
             "code": "model_trim_code", "duty": "model_duty_code"}
    wanted = list(names.values()) + ["sch_eye_height_mv", "sch_margin_early_ps", "sch_margin_late_ps"]
    missing = [name for name in wanted if name not in rows]
    if missing:
        raise LaneModelError(f"the record has no lane {', '.join(missing)} at {corner}")
    return {"codes": {key: int(rows[name]) for key, name in names.items()},
            "eye_height": rows["sch_eye_height_mv"] * 1e-3,
            "margin_early": rows["sch_margin_early_ps"] * 1e-12, "margin_late": rows["sch_margin_late_ps"] * 1e-12}


def agreement(tables, record):
    """Model against the transistor lane at the same codes: |model - schematic| / schematic in percent,
    the margin being the smaller of early and late on each side."""
    found = replay(tables, record["codes"])
    schematic_margin = min(record["margin_early"], record["margin_late"])
    if record["eye_height"] <= 0 or schematic_margin <= 0:
        raise LaneModelError("the transistor lane's eye is closed, so no agreement can be formed")
    return {"model_replay_eye_height_mv": found["eye_height"] * 1e3,
            "sch_eye_height_mv": record["eye_height"] * 1e3,
            "model_eye_error_pct": abs(found["eye_height"] - record["eye_height"]) / record["eye_height"] * 100,
            "model_replay_margin_early_ps": found["margin_early"] * 1e12,
            "model_replay_margin_late_ps": found["margin_late"] * 1e12,
            "sch_margin_early_ps": record["margin_early"] * 1e12,
            "sch_margin_late_ps": record["margin_late"] * 1e12,
            "model_margin_error_pct": abs(found["margin"] - schematic_margin) / schematic_margin * 100}


def compare_lane(tables, codes, figures):
    """The agreement figures of a lane run, from its own analyse_lane figures at the codes it ran."""
    names = ("sch_eye_height_mv", "sch_margin_early_ps", "sch_margin_late_ps")
    if any(name not in figures for name in names):
        raise LaneModelError("the lane figures lack the eye height or a margin")
    record = {"codes": codes_of(codes), "eye_height": figures["sch_eye_height_mv"] * 1e-3,
              "margin_early": figures["sch_margin_early_ps"] * 1e-12,
              "margin_late": figures["sch_margin_late_ps"] * 1e-12}
    return {name: value for name, value in agreement(tables, record).items() if not name.startswith("sch_")}


# ----------------------------------------------------------------------------
# Statistical eye
# ----------------------------------------------------------------------------

def _q(x):
    from scipy.special import erfc
    return 0.5 * erfc(np.asarray(x) / math.sqrt(2))


def isi_density(amplitudes, low, bins, width):
    """Probability of each voltage bin for a sum of terms each present with probability 1/2.

    Each term is rounded to a whole bin, so a sum of many carries up to half a bin of error per term."""
    density = np.zeros(bins)
    density[int(round(-low / width))] = 1.0
    for amplitude in amplitudes:
        shift = int(round(amplitude / width))
        if shift == 0:
            continue
        moved = np.zeros(bins)
        if shift > 0:
            moved[shift:] = density[:-shift]
        else:
            moved[:shift] = density[-shift:]
        density = 0.5 * (density + moved)
    return density


def error_rate(lane, offset, threshold, noise):
    """Bit error rate of a bit sampled `offset` after its launch, every other bit and aggressor random."""
    count = cursors(lane)
    victim = np.arange(-count, count + 1)
    victim = victim[victim != 0]
    terms = list(response_at(lane, "victim", offset - victim * UI))
    for name in ("aggressor1", "aggressor2"):
        terms += list(response_at(lane, name, offset - np.arange(-count, count + 1) * UI))
    terms = np.array(terms)
    terms = terms[np.abs(terms) > VOLTAGE_BIN / 2]
    low, high = float(np.sum(terms[terms < 0])), float(np.sum(terms[terms > 0]))
    bins = int(round((high - low) / VOLTAGE_BIN)) + 1
    density = isi_density(terms, low, bins, VOLTAGE_BIN)
    volts = lane.base + low + np.arange(bins) * VOLTAGE_BIN
    main = float(response_at(lane, "victim", [offset])[0])
    sigma = max(noise, 1e-9)
    one = np.sum(density * _q((volts + main - threshold) / sigma))
    zero = np.sum(density * _q((threshold - volts) / sigma))
    return 0.5 * (one + zero)


def bathtub(lane, instant, span=UI, rj=None, noise=None, offset=None):
    """Error rate against the time from a sampling instant (offsets on a 1 ps grid), the worse of the
    sampler's offset taken either side of vref, with random jitter folded in."""
    rj = lane.assumed["rj_rms"] if rj is None else rj
    noise = lane.assumed["noise_rms"] if noise is None else noise
    offset = OFFSET_SIGMAS * lane.sampler["offset_sigma"] if offset is None else offset
    reach = int(math.ceil(7 * rj / lane.step)) if rj > 0 else 0
    shifts = np.arange(-int(round(span / lane.step)) - reach, int(round(span / lane.step)) + reach + 1) * lane.step
    rates = np.array([max(error_rate(lane, instant + shift, lane.vref + offset, noise),
                          error_rate(lane, instant + shift, lane.vref - offset, noise)) for shift in shifts])
    if reach:
        kernel = np.exp(-0.5 * (np.arange(-reach, reach + 1) * lane.step / rj) ** 2)
        rates = np.convolve(rates, kernel / kernel.sum(), mode="same")
        shifts, rates = shifts[reach:-reach], rates[reach:-reach]
    return shifts, rates


def tub_margins(shifts, rates, target=TARGET_BER):
    """Time from the instant back and forward to the first offset whose error rate reaches target."""
    middle = int(np.argmin(np.abs(shifts)))
    if rates[middle] >= target:
        return 0.0, 0.0
    bad = rates >= target
    before = np.nonzero(bad[:middle])[0]
    after = np.nonzero(bad[middle:])[0]
    early = -shifts[before[-1]] if len(before) else -shifts[0]
    late = shifts[middle + after[0]] if len(after) else shifts[-1]
    return float(early), float(late)


def statistical_eye(tables, codes, target=TARGET_BER, rj=None, noise=None):
    """Timing margin at the target error rate in UI at the data position, the worse sampler taken (an estimate).

    It assumes Gaussian random jitter and input noise (the tables' assumed figures), every other bit
    and both aggressors random, the sampler offset at three sigma on its worse side, and linear
    superposition of the pulse responses."""
    lane = checked(tables) if isinstance(tables, dict) else tables
    codes = codes_of(codes)
    clock = clock_at(lane, codes["duty"], codes["code"])
    centre = lane.first_cut["eye_centre"]
    found = {"assumed": {"rj_rms": lane.assumed["rj_rms"] if rj is None else rj,
                         "noise_rms": lane.assumed["noise_rms"] if noise is None else noise,
                         "offset": OFFSET_SIGMAS * lane.sampler["offset_sigma"], "target": target}}
    for name, edge in (("rise", clock["ckd"][codes["data"]]), ("fall", clock["ckdb"][codes["data"]])):
        instant = edge + lane.aperture
        offset = instant - UI * math.floor((instant - centre) / UI + 0.5)
        shifts, rates = bathtub(lane, offset, rj=rj, noise=noise)
        early, late = tub_margins(shifts, rates, target)
        found[name] = {"offset": offset, "shifts": shifts, "rates": rates, "early": early / UI, "late": late / UI}
    found["margin_early"] = min(found["rise"]["early"], found["fall"]["early"])
    found["margin_late"] = min(found["rise"]["late"], found["fall"]["late"])
    found["margin"] = min(found["margin_early"], found["margin_late"])
    return found


def eye_figures(tables, codes):
    """The statistical eye's figures at the codes, in UI (an estimate)."""
    found = statistical_eye(tables, codes)
    return {"model_margin_1e12_ui": found["margin"], "model_margin_1e12_early_ui": found["margin_early"],
            "model_margin_1e12_late_ui": found["margin_late"]}


def plot_bathtub(found, corner, path=BATHTUB):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(5.5, 3.4), dpi=90)
    for name in ("rise", "fall"):
        tub = found[name]
        axes.semilogy(tub["shifts"] / UI, np.clip(tub["rates"], 1e-30, 1), label=f"{name} sampler")
    axes.axhline(found["assumed"]["target"], color="grey", linestyle="--", linewidth=0.8)
    axes.set_ylim(1e-30, 1)
    axes.set_xlabel("time from the sampling instant (UI)")
    axes.set_ylabel("bit error rate (estimate)")
    assumed = found["assumed"]
    axes.set_title(f"{corner}: rj {assumed['rj_rms'] * 1e12:.1f} ps, noise {assumed['noise_rms'] * 1e3:.1f} mV, "
                   f"offset {assumed['offset'] * 1e3:.1f} mV", fontsize=9)
    axes.legend(fontsize=8)
    axes.grid(True, which="major", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


# ----------------------------------------------------------------------------
# Pulse check and skew sweep
# ----------------------------------------------------------------------------

def pulse_check(tables):
    """The victim pulse against an FFT of the channel's S21, gain and delay fitted (shape error in percent of peak).

    The transistor pulse carries the driver's and termination's impedances and swing, which the
    50 ohm S-parameters do not, so only its shape is compared."""
    from . import channel
    lane = checked(tables) if isinstance(tables, dict) else tables
    network = channel.network(channel.grid().f)
    time, expected = channel.pulse_response(network, channel.TX + channel.VIC, channel.RX + channel.VIC,
                                            width=UI, rise=TX_EDGE, start=0.0)
    model = lane.pulses["victim"][:-1]
    offsets = lane.start + np.arange(len(model)) * lane.step
    peak = np.max(np.abs(model))
    above = np.flatnonzero(np.abs(model) > CHECK_FLOOR * peak)
    span = slice(above[0], above[-1] + 1)
    best = None
    for delay in np.arange(-UI, 8 * UI, lane.step):
        shape = np.interp(offsets - delay, time, expected, left=0.0, right=0.0)
        energy = float(np.dot(shape[span], shape[span]))
        if energy <= 0:
            continue
        gain = float(np.dot(model[span], shape[span])) / energy
        error = float(np.sqrt(np.mean((model[span] - gain * shape[span]) ** 2)))
        if best is None or error < best[0]:
            best = (error, gain, delay)
    if best is None:
        raise LaneModelError("the FFT pulse never overlaps the model's")
    return {"model_pulse_fft_error_pct": best[0] / peak * 100, "model_pulse_fft_gain": best[1],
            "model_pulse_fft_delay_ps": best[2] * 1e12}


def picked_position(lane, clock, skew):
    """The data position whose instants lie nearest the eye centre moved by skew, as the first cut picks it."""
    centre = lane.first_cut["eye_centre"] + skew
    costs = [max(abs(pick.wrap(clock["ckd"][position] + lane.aperture - centre, UI)),
                 abs(pick.wrap(clock["ckdb"][position] + lane.aperture - centre, UI))) for position in range(16)]
    return int(np.argmin(costs))


def skew_sweep(tables, corner=None, step=1e-12):
    """Eye height at the picked data position over one UI of clock-to-data skew, noise-free, on the lane's bits."""
    lane = checked(tables) if isinstance(tables, dict) else tables
    if corner is not None and corner != lane.corner:
        raise LaneModelError(f"the tables are those of {lane.corner}, not {corner}")
    first = lane.first_cut
    clock = clock_at(lane, first["duty"], first["code"])
    rows = []
    for skew in np.arange(int(round(UI / step))) * step:
        data = picked_position(lane, clock, skew)
        codes = {"data": data, "early": (data - 2) % 16, "late": (data + 2) % 16, "code": first["code"],
                 "duty": first["duty"]}
        found = replay(lane, codes, skew=skew)
        rows.append({"skew": float(skew), "data": data, "eye_height": found["eye_height"], "margin": found["margin"]})
    worst = min(rows, key=lambda row: row["eye_height"])
    return {"rows": rows, "worst": worst}


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def _print(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)


def write_tables(found, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_suffix(".partial")
    partial.write_text(json.dumps(found, indent=None, separators=(",", ":")) + "\n")
    partial.rename(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description="knitphase lane model")
    commands = parser.add_subparsers(dest="command", required=True)
    make = commands.add_parser("tables", help="run the block decks at one corner and write its tables")
    make.add_argument("--corner", default="ss")
    make.add_argument("--dir", default=None)
    for name, text in (("replay", "the lane replayed at the recorded picks, against the transistor lane"),
                       ("bathtub", "the statistical eye at the first-cut picks, and its bathtub plot"),
                       ("skew", "eye height at the picked position over one UI of skew"),
                       ("pulse", "the victim pulse against an FFT of the channel's S21")):
        command = commands.add_parser(name, help=text)
        command.add_argument("--corner", default="ss")
    args = parser.parse_args(argv)

    try:
        if args.command == "tables":
            return make_tables(args)
        tables = load(args.corner)
        if args.command == "replay":
            _print(agreement(tables, recorded(args.corner)) | pulse_check(tables))
        elif args.command == "bathtub":
            found = statistical_eye(tables, tables["first_cut"])
            assumed = found["assumed"]
            print(f"# estimate: rj {assumed['rj_rms'] * 1e12:g} ps rms, noise {assumed['noise_rms'] * 1e3:g} mV rms, "
                  f"sampler offset {assumed['offset'] * 1e3:.1f} mV (3 sigma), target {assumed['target']:g}")
            _print({"model_margin_1e12_ui": found["margin"], "model_margin_1e12_early_ui": found["margin_early"],
                    "model_margin_1e12_late_ui": found["margin_late"]})
            if args.corner == "ss":
                plot_bathtub(found, args.corner)
                print(f"# bathtub written to {BATHTUB.relative_to(spice.ROOT)}")
        elif args.command == "skew":
            found = skew_sweep(tables, args.corner)
            for row in found["rows"][::5]:
                print(f"# skew {row['skew'] * 1e12:5.1f} ps  data {row['data']:2d}  eye {row['eye_height'] * 1e3:6.1f} mV  "
                      f"margin {row['margin'] * 1e12:5.1f} ps")
            worst = found["worst"]
            _print({"model_skew_worst_eye_height_mv": worst["eye_height"] * 1e3, "model_skew_worst_ps": worst["skew"] * 1e12,
                    "model_skew_worst_position": worst["data"]})
        elif args.command == "pulse":
            _print(pulse_check(tables))
    except (LaneModelError, measure.MeasureError, pick.PickError) as error:
        print(f"lanemodel {args.command} failed: {error}", file=sys.stderr)
        return 1
    return 0


def make_tables(args):
    point = spice.corner(args.corner)
    folder = Path(args.dir or spice.ROOT / "build" / "lanemodel" / point["name"])
    folder.mkdir(parents=True, exist_ok=True)
    try:
        model, table = run_plan(point, folder)
    except (spice.SimulationError, measure.MeasureError, pick.PickError, clockmodel.ModelError) as error:
        print(f"lanemodel tables failed: {error}", file=sys.stderr)
        return 1
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    minutes = (usage.ru_utime + usage.ru_stime) / 60
    found = tables_from_plan(point, model, table, cpu_minutes=minutes)
    path = TABLES / f"{point['name']}.json"
    write_tables(found, path)
    print(f"# tables written to {path.relative_to(spice.ROOT)}, decks {minutes:.1f} CPU minutes")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
