# ----------------------------------------------------------------------------
# clockdecks.py    short clock-path decks and the clock start
# ----------------------------------------------------------------------------

from pathlib import Path

import numpy as np

from . import measure, prbs, spice

PERIOD  = 250e-12
EDGE    = 15e-12
BENCHES = spice.ROOT / "benches"

# dl_pd walk: mid8's edges start WALK_LATE on t0's and walk WALK_STEP a period to WALK_EARLY and back.
# The flips move by some picoseconds with the delay code, because mid8's slew does, and the load on
# t0's side puts them at about +6 ps at code 16 at ss, so the walk is wide and its step coarse.
WALK_LATE   = 10.0e-12
WALK_EARLY  = -6.0e-12
WALK_STEP   = 1.0e-12
WALK_SETTLE = 2

# duty_det windows: sixteen periods of integration each, four of dump between, two in each chop phase
# with t4's error either side of that phase's flip. The cell retimes dump on its own input, so a
# window's error is held from a period before it opens to two periods after it closes.
OPEN      = 1.5e-9
PERIODS   = 16
DUMP      = 4
HOLD_LATE = 2
DUTY_WIDE = 10e-12
DUTY_STEP = 3.0e-12
PHASES    = (0, 0, 1, 1)

# The comparator's inputs take its kickback as its clock rises, so the integrator is read as the
# clock leaves the rail.
FIRE = 0.1

# clock start: the coupling node's bias error is read over these periods after ck first rises
START_TRIALS    = (0.0, 0.3)
START_PERIODS   = (1, 5)
START_TOLERANCE = 2e-3
START_STEPS     = 3
START_STOP      = 3e-9


# ----------------------------------------------------------------------------
# Stimulus
# ----------------------------------------------------------------------------

def clock_points(rises, falls, vdd, edge=EDGE):
    """PWL points of a clock with the given rising and falling edge centres, low before the first."""
    marks = sorted([(moment, 1) for moment in rises] + [(moment, 0) for moment in falls])
    levels = [level for _, level in marks]
    if any(first == second for first, second in zip(levels, levels[1:])) or levels[0] != 1:
        raise spice.SimulationError("a clock's edges must alternate, rising first")
    if any(later - earlier < 2 * edge for (earlier, _), (later, _) in zip(marks, marks[1:])):
        raise spice.SimulationError("two clock edges overlap")
    points = [(0.0, 0.0)]
    for moment, level in marks:
        points += [(moment - edge / 2, (1 - level) * vdd), (moment + edge / 2, level * vdd)]
    return points


def run(deck, folder, point, params, stimulus=None, start=None):
    """One short deck in its own folder; the values it printed and its waveform columns."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "stimulus.sp").write_text(stimulus or "* no stimulus\n")
    (folder / "start.sp").write_text(start or "* no operating point hints\n")
    name = Path(deck).stem
    values = spice.run(spice.body(BENCHES / deck), folder, name, point, params, minutes=30)
    return values


def read(folder, name, probes, stop):
    time, columns = spice.read_wrdata(Path(folder) / f"{name}.wave", len(probes), single_scale=True, stop=stop)
    return time, dict(zip(probes, columns))


# ----------------------------------------------------------------------------
# Clock start
# ----------------------------------------------------------------------------

def start_text(bias, instance="xrx.xclk"):
    """start.sp for a deck whose clk_rx is instance: its coupling node at the operating point.

    The deck must solve its operating point by source stepping (optran 0 0 1 ...), which keeps an
    .ic exactly; the pseudo-transient blends it with its own solution."""
    return f"* clk_rx coupling node started at its running bias\n.ic v({instance}.in)={bias:.5f}\n"


def bias_error(time, wave, vdd, periods=START_PERIODS, period=PERIOD):
    """Mean of the coupling node less the replica's over whole periods after ck first rises.

    At the running bias no charge flows through the bias resistor over a period."""
    rises = measure.crossings(time, wave["ck"], vdd / 2, "rise")
    if len(rises) < periods[1] + 1:
        raise measure.MeasureError(f"v(ck): {len(rises)} rising edges, the bias needs {periods[1] + 1}")
    span = (rises[periods[0]], rises[periods[1]])
    inside = (time >= span[0]) & (time <= span[1])
    difference = wave["in"] - wave["rep"]
    return float(np.trapezoid(difference[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def clock_start(point, folder, params=None, instance="xrx.xclk"):
    """The value of clk_rx's coupling node at the operating point that starts the clock settled.

    The clock lane's pad sits at its static level until the TX phases have run once, and the
    node relaxes toward the replica meanwhile, so the value is found rather than assumed: short
    runs of the clock lane and clk_rx from two values, then secant steps on the bias error after
    ck starts until it lies within START_TOLERANCE."""
    folder = Path(folder)
    probes = ["crx", "in", "rep", "ck", "ph0", "t0"]
    trials, waves = [], []

    def trial(bias):
        where = folder / f"bias{len(trials)}"
        run("clock_start.sp", where, point, params, start=start_text(bias, "xclk"))
        waves.append(read(where, "clock_start", probes, stop=START_STOP))
        trials.append((bias, bias_error(*waves[-1], point["vdd"])))
        return trials[-1][1]

    points = [(value, trial(value)) for value in START_TRIALS]
    for _ in range(START_STEPS):
        (first, first_error), (second, second_error) = points[-2:]
        if first_error == second_error:
            raise measure.MeasureError("clock start: the bias error does not move with the coupling node's start")
        bias = second - second_error * (second - first) / (second_error - first_error)
        points.append((bias, trial(bias)))
        if abs(points[-1][1]) <= START_TOLERANCE:
            break
    bias, left = points[-1]
    if abs(left) > START_TOLERANCE:
        raise measure.MeasureError(f"clock start: {left * 1e3:.2f} mV of bias error left at {bias:.4f} V")
    cpu = sum(spice.cpu_seconds(folder / f"bias{index}", "clock_start") for index in range(len(trials)))
    return {"bias": bias, "error": left, "trials": trials, "text": start_text(bias, instance), "cpu": cpu,
            "t0_phase": t0_phase(*waves[-1], point["vdd"])}


def t0_phase(time, wave, vdd, count=3, period=PERIOD):
    """Phase of stage 0's output rising against ph0 rising over the last count periods."""
    reference = measure.window_edges(time, wave["ph0"], vdd / 2, "rise", (time[0], time[-1]), "v(ph0)")[0]
    rises = measure.window_edges(time, wave["t0"], vdd / 2, "rise", (time[-1] - (count + 0.5) * period, time[-1]),
                                 "v(t0)")
    return measure.circular_mean(rises - reference, period)


# ----------------------------------------------------------------------------
# dl_pd flip points
# ----------------------------------------------------------------------------

def walk(late=WALK_LATE, early=WALK_EARLY, step=WALK_STEP, settle=WALK_SETTLE):
    """Skew of mid8 on t0 for every period: late, walked early, walked back late."""
    count = int(round((late - early) / step))
    down = [late - step * index for index in range(count + 1)]
    return [late] * settle + down + down[::-1][1:]


def dl_pd_stimulus(vdd, shift_rise, shift_fall, skews, start=0.2e-9, period=PERIOD):
    """t0_src and mid8_src sources. t0 inverts its source and mid8 follows its own, so mid8's
    rising edge k is placed at t0_src's falling edge k, moved by the shift and the walk."""
    count = len(skews)
    t0_rises = [start + index * period for index in range(count + 1)]
    t0_falls = [moment + period / 2 for moment in t0_rises]
    mid_rises = [t0_falls[index] + shift_rise + skews[index] for index in range(count)]
    mid_falls = [t0_rises[index + 1] + shift_fall + skews[index] for index in range(count)]
    return "\n".join([prbs.pwl_source("vt0src", "t0_src", clock_points(t0_rises, t0_falls, vdd)),
                      prbs.pwl_source("vm8src", "mid8_src", clock_points(mid_rises, mid_falls, vdd))]) + "\n"


def pair_skews(time, wave, vdd, edge, span):
    """Skew of each mid8 edge on its t0 edge of the same direction, and the vote after it.

    The vote is read half a period after the pair's later edge."""
    t0 = measure.window_edges(time, wave["t0"], vdd / 2, edge, span, "v(t0)")
    mid = measure.window_edges(time, wave["mid8"], vdd / 2, edge, (span[0] - PERIOD / 2, span[1] + PERIOD / 2),
                               "v(mid8)")
    vote = wave["up_rise" if edge == "rise" else "up_fall"]
    skews, votes = [], []
    for moment in t0:
        nearest = mid[np.argmin(np.abs(mid - moment))]
        if abs(nearest - moment) > PERIOD / 4:
            raise measure.MeasureError(f"v(mid8): no {edge} edge within a quarter period of t0's")
        read = max(moment, nearest) + PERIOD / 2
        if read > time[-1]:
            break
        skews.append(nearest - moment)
        votes.append(int(measure.logic_levels(time, vote, [read], vdd, f"v(up_{edge})")[0]))
    return np.array(skews), np.array(votes)


def flip_of(skews, votes, edge):
    """Flip point of one race from a walk early and back: the mean of the two switching skews.

    Walking early the vote must rise once and walking back fall once; each switching skew is
    the middle of the last pair before the change and the first after it."""
    turn = int(np.argmin(skews))
    found = []
    for part, rising in ((slice(0, turn + 1), True), (slice(turn, None), False)):
        part_skews, part_votes = skews[part], votes[part]
        changes = np.nonzero(np.diff(part_votes))[0]
        if len(changes) != 1 or part_votes[changes[0] + 1] != int(rising):
            raise measure.MeasureError(f"up_{edge}: the vote changes {len(changes)} times walking "
                                       f"{'early' if rising else 'back'}, not once {'up' if rising else 'down'}")
        found.append((part_skews[changes[0]] + part_skews[changes[0] + 1]) / 2)
    return {"flip": float(np.mean(found)), "hysteresis": float(found[1] - found[0])}


def dl_pd_flip(point, folder, params=None, code=32, late=WALK_LATE, early=WALK_EARLY, step=WALK_STEP):
    """Skew of mid8 on t0 at which each race's vote flips, with the line's own slews at one
    delay code. mid8's slew, and with it the flip, moves with the code's load on it."""
    folder = Path(folder)
    vdd = point["vdd"]
    probes = ["t0", "mid8", "up_rise", "up_fall"]
    params = (params or {}) | {"code": code}

    # skews with the sources aligned, to centre the walk
    skews = [0.0] * 5
    run("flip_dl_pd.sp", folder / "align", point, (params or {}) | {"tstop": "1.45n"},
        stimulus=dl_pd_stimulus(vdd, 0.0, 0.0, skews))
    time, wave = read(folder / "align", "flip_dl_pd", probes, stop=1.45e-9)
    span = (time[-1] - 2 * PERIOD, time[-1] - PERIOD / 2)
    centre = {edge: float(np.mean(pair_skews(time, wave, vdd, edge, span)[0])) for edge in ("rise", "fall")}

    # the walk
    skews = walk(late, early, step)
    stop = 0.2e-9 + (len(skews) + 1) * PERIOD
    run("flip_dl_pd.sp", folder / "walk", point, (params or {}) | {"tstop": f"{stop:.4e}"},
        stimulus=dl_pd_stimulus(vdd, -centre["rise"], -centre["fall"], skews))
    time, wave = read(folder / "walk", "flip_dl_pd", probes, stop=stop)
    found = {}
    for edge in ("rise", "fall"):
        pairs, votes = pair_skews(time, wave, vdd, edge, (0.2e-9 + WALK_SETTLE * PERIOD,
                                                          0.2e-9 + (len(skews) + 0.5) * PERIOD))
        found[edge] = flip_of(pairs, votes, edge)
    cpu = spice.cpu_seconds(folder / "align", "flip_dl_pd") + spice.cpu_seconds(folder / "walk", "flip_dl_pd")
    return {"code": code, "rise": found["rise"]["flip"], "fall": found["fall"]["flip"],
            "hysteresis_rise": found["rise"]["hysteresis"], "hysteresis_fall": found["fall"]["hysteresis"],
            "centre": centre, "cpu": cpu, "simulated": 1.45e-9 + stop,
            "transistors": spice.transistors(folder / "walk" / "flip_dl_pd.sp")}


# ----------------------------------------------------------------------------
# duty_det flip point
# ----------------------------------------------------------------------------

def duty_schedule(open_=OPEN, period=PERIOD, count=len(PHASES)):
    """Opening and deciding instants of the windows."""
    opens = [open_ + index * (PERIODS + DUMP) * period for index in range(count)]
    return opens, [moment + PERIODS * period for moment in opens]


def duty_stimulus(vdd, offset, errors, opens, phases=PHASES, period=PERIOD, start=0.05e-9, stop=None):
    """t4_src, dump and chop. t4 inverts its source, so the source's low time sets t4's high time:
    T/2 plus the window's error less the chain's own. Outside the windows the error is zero. Chop
    takes each window's phase halfway through the dump before it."""
    decides = [moment + PERIODS * period for moment in opens]
    stop = stop or decides[-1] + 3 * period
    rises, falls = [start], []
    moment = start + period / 2
    while moment < stop:
        error = next((value for opened, value in zip(opens, errors)
                      if opened - period < moment < opened + (PERIODS + HOLD_LATE) * period), 0.0)
        falls.append(moment)
        rises.append(moment + period / 2 + error - offset)
        moment += period
    dump = [(0.0, vdd)]
    for opened, decided in zip(opens, decides):
        dump += [(opened, vdd), (opened + EDGE, 0.0), (decided, 0.0), (decided + EDGE, vdd)]
    chop = [(0.0, phases[0] * vdd)]
    for before, phase, opened in zip(phases, phases[1:], opens[1:]):
        if phase != before:
            middle = opened - DUMP * period / 2
            chop += [(middle, before * vdd), (middle + EDGE, phase * vdd)]
    return "\n".join([prbs.pwl_source("vt4src", "t4_src", clock_points(rises, falls, vdd)),
                      prbs.pwl_source("vdump", "dumps", dump), prbs.pwl_source("vchop", "chops", chop)]) + "\n"


def t4_errors(time, wave, vdd, span, period=PERIOD):
    """Rising edges of t4 inside span and the duty error of each period that starts there."""
    rises = measure.window_edges(time, wave["t4"], vdd / 2, "rise", span, "v(t4)")
    falls = measure.crossings(time, wave["t4"], vdd / 2, "fall")
    high = measure.delays(rises, falls)
    if len(high) != len(rises):
        raise measure.MeasureError("v(t4): a rising edge with no fall after it")
    return rises, high - period / 2


def flip_between(errors, states, decisions):
    """Duty error at which one chop phase of duty_det flips, from two windows either side of it.

    The first window's error is the lower, so the phase's decision, inverted by the logic in
    phase 1, must be up (a longer high time) there and down in the second; the flip is where the
    integrator's difference at the decision, interpolated between the two, crosses zero, and it
    must lie between them."""
    (low, high), (first, second) = errors, states
    if not low < high:
        raise measure.MeasureError("duty_det: the windows' duty errors are not in rising order")
    if tuple(decisions) != (1, 0):
        raise measure.MeasureError(f"duty_det decided {decisions[0]} at {low * 1e12:+.2f} ps and {decisions[1]} at "
                                   f"{high * 1e12:+.2f} ps, not up then down around its flip")
    if first == second:
        raise measure.MeasureError("duty_det: the integrator ends at one value in both windows")
    flip = low + (high - low) * first / (first - second)
    if not low <= flip <= high:
        raise measure.MeasureError(f"duty_det: the integrator crosses zero at {flip * 1e12:+.2f} ps, outside the "
                                   f"decisions' bracket {low * 1e12:+.2f} to {high * 1e12:+.2f} ps")
    return float(flip)


def duty_windows(time, wave, vdd, opens, decides, phases=PHASES, period=PERIOD):
    """t4's mean error, the integrator's difference as the comparator starts to fire and the
    decision of every window, the decision inverted in chop phase 1 as the logic does."""
    found = []
    for opened, decided, phase in zip(opens, decides, phases):
        error = float(np.mean(t4_errors(time, wave, vdd, (opened + period, decided - period / 2))[1]))
        instant = measure.window_edges(time, wave["ckc"], FIRE * vdd, "rise", (decided, decided + 2 * period),
                                       "v(xduty.ckc)")[0]
        state = float(measure.at(time, wave["x"] - wave["y"], [instant])[0])
        raw = int(measure.logic_levels(time, wave["dup"], [decided + 3 * period], vdd, "v(dup)")[0])
        found.append({"phase": phase, "error": error, "state": state, "decision": raw ^ phase})
    return found


def duty_det_flip(point, folder, params=None):
    """Duty error of t4 at which each chop phase of duty_det flips, with the line's own slews.

    A short run reads the chain's own duty error. A coarse run holds two windows of each phase
    DUTY_WIDE either side of zero, whose decisions must bracket each flip, and a last run holds
    them DUTY_STEP either side of the flip the coarse run interpolates. The integrator's difference
    as the comparator fires (ckc rising, once the window has closed) places each flip between its
    two windows. The chopped flip, the mean of the two, is what the duty code settles on."""
    folder = Path(folder)
    vdd = point["vdd"]
    probes = ["t4", "x", "y", "dup", "dump", "chop", "ckc", "t3"]
    opens, decides = duty_schedule()

    # the chain's own duty error, from a run before any window opens
    run("flip_duty_det.sp", folder / "align", point, (params or {}) | {"tstop": "1n"},
        stimulus=duty_stimulus(vdd, 0.0, [0.0] * len(PHASES), opens))
    time, wave = read(folder / "align", "flip_duty_det", probes, stop=1e-9)
    offset = float(np.mean(t4_errors(time, wave, vdd, (0.45e-9, 0.95e-9 - PERIOD / 2))[1]))
    stage = stage_delay(time, {"ck": wave["t3"], "t0": wave["t4"]}, vdd, (0.45e-9, 0.95e-9 - PERIOD / 2))

    # a coarse bracket, then windows close either side of each phase's flip
    stop = decides[-1] + 4 * PERIOD
    centres, found = [0.0, 0.0], {}
    for name, width in (("coarse", DUTY_WIDE), ("decide", DUTY_STEP)):
        errors = [centres[phase] + sign * width for phase, sign in zip(PHASES, (-1, 1, -1, 1))]
        run("flip_duty_det.sp", folder / name, point, (params or {}) | {"tstop": f"{stop:.4e}"},
            stimulus=duty_stimulus(vdd, offset, errors, opens))
        time, wave = read(folder / name, "flip_duty_det", probes, stop=stop)
        windows = duty_windows(time, wave, vdd, opens, decides)
        found[name] = windows
        centres = [flip_between([window["error"] for window in windows[2 * phase:2 * phase + 2]],
                                [window["state"] for window in windows[2 * phase:2 * phase + 2]],
                                [window["decision"] for window in windows[2 * phase:2 * phase + 2]])
                   for phase in (0, 1)]
    cpu = sum(spice.cpu_seconds(folder / name, "flip_duty_det") for name in ("align", "coarse", "decide"))
    return {"flips": centres, "flip": float(np.mean(centres)), "windows": found, "offset": offset, "stage": stage,
            "cpu": cpu, "simulated": 1e-9 + 2 * stop, "transistors": spice.transistors(folder / "decide" / "flip_duty_det.sp")}


# ----------------------------------------------------------------------------
# Data mux delay
# ----------------------------------------------------------------------------

def leg_delays(time, wave, vdd, span, inverted):
    """Delay from t0's edges to each edge of ckd and ckdb inside span, for one polarity leg.

    Position 0 passes t0, so ckd rises after t0 rises; position 8 passes t0's complement."""
    level = vdd / 2
    t0 = {edge: measure.crossings(time, wave["t0"], level, edge) for edge in ("rise", "fall")}
    same, other = ("fall", "rise") if inverted else ("rise", "fall")
    found = {}
    for name, probe, edge, source in (("ckd_rise", "ckd", "rise", same), ("ckd_fall", "ckd", "fall", other),
                                      ("ckdb_rise", "ckdb", "rise", other), ("ckdb_fall", "ckdb", "fall", same)):
        ends = measure.window_edges(time, wave[probe], level, edge, span, f"v({probe})")
        starts = t0[source][(t0[source] < span[1]) & (t0[source] > span[0] - PERIOD)]
        delays = measure.delays(starts, ends)
        delays = delays[delays < PERIOD / 2]
        if len(delays) == 0:
            raise measure.MeasureError(f"v({probe}): no {edge} edge within half a period of t0's {source}")
        found[name] = float(np.mean(delays))
    return found


def mux_delay(point, folder, params=None):
    """Tap to ckd and ckdb through the data mux with its real loads, at positions 0 and 8."""
    folder = Path(folder)
    values = run("mux_delay.sp", folder, point, params)
    for key in ("schedule_move", "schedule_stop"):
        if key not in values:
            raise spice.SimulationError(f"mux_delay printed no {key}")
    move, stop = values["schedule_move"], values["schedule_stop"]
    time, wave = read(folder, "mux_delay", ["t0", "ckd", "ckdb", "ck"], stop=stop)
    legs = {0: leg_delays(time, wave, point["vdd"], (move - 2 * PERIOD, move), False),
            1: leg_delays(time, wave, point["vdd"], (stop - 2 * PERIOD, stop), True)}
    return {"legs": legs, "stage": stage_delay(time, wave, point["vdd"], (move - 2 * PERIOD, move)),
            "cpu": spice.cpu_seconds(folder, "mux_delay"), "simulated": stop,
            "transistors": spice.transistors(folder / "mux_delay.sp")}


def stage_delay(time, wave, vdd, span):
    """Mean delay of one dl_stage, its input ck to its output t0, over both edges inside span."""
    found = []
    for edge in ("rise", "fall"):
        starts = measure.window_edges(time, wave["ck"], vdd / 2, edge, span, "v(ck)")
        found.extend(measure.delays(starts, measure.crossings(time, wave["t0"], vdd / 2, edge)))
    found = np.array(found)
    if len(found) == 0 or np.any(found > PERIOD / 2):
        raise measure.MeasureError("v(t0): no edge within half a period of ck's")
    return float(np.mean(found))
