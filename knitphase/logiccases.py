# ----------------------------------------------------------------------------
# logiccases.py    self-checking cases of the logic bench
# ----------------------------------------------------------------------------

from dataclasses import dataclass, field

import numpy as np

from . import clockmodel, lanemodel, logic, pick
from .logic import POSITIONS, UNTRAINED, ring_half_steps

CORNERS     = ("tt", "ss", "ss_cold", "ff", "ff_hot")
TRAIN_LIMIT = 256
UI          = lanemodel.UI
PERIOD      = lanemodel.PERIOD

# registers, and the phase stage's time-out in word clocks
REG_CONTROL = 0
REG_START   = 2
PHASE_LIMIT = 128

# Trim codes may sit one code from the model's own emulation of the searches, since tracking
# dithers about each flip; the delay code may sit half the zone width off, as tracking steps by it.
DUTY_SLACK  = 1
DELAY_SLACK = 2

# the delay search's mode in the trim block, for the duty-forcing case
DELAY_SEARCH = ["trims", "mode", 1]

# duty-cycle error budget at the data mux outputs
DUTY_LIMIT = 4e-12


@dataclass
class Case:
    name:      str
    review:    str
    rule:      str
    runs:      list = field(default_factory=list)
    judge_run: object = None
    trains:    bool = True
    note_run:  object = None

    def judge(self, results, tables):
        faults = []
        for run, result in zip(self.runs, results):
            found = [f"{result['name']}: {fault}" for fault in result["move_faults"]]
            found += [f"{result['name']}: {fault}" for fault in self.judge_run(run, result, tables[run["tables"]])]
            faults += found
        return faults

    def notes(self, results, tables):
        if not self.note_run:
            return []
        return [f"{result['name']}: {self.note_run(run, result, tables[run['tables']])}"
                for run, result in zip(self.runs, results)]


def present(tables, corners):
    """The corners of a case that the run holds tables for; the bench itself loads every corner."""
    return [corner for corner in corners if corner in tables]


def default_run():
    return {"registers": {}, "skew": 0.0, "seed": 1}


# ----------------------------------------------------------------------------
# Lane facts from the model tables
# ----------------------------------------------------------------------------

def first_cut(tables):
    return tables["first_cut"]


def instants(tables, duty=None, delay=None):
    """Rising and falling data sampling instants of every position at the given codes."""
    lane = lanemodel.checked(tables)
    cut = lane.first_cut
    clock = lanemodel.clock_at(lane, cut["duty"] if duty is None else duty, cut["code"] if delay is None else delay)
    return (np.asarray(clock["ckd"]) + lane.aperture, np.asarray(clock["ckdb"]) + lane.aperture,
            float(cut["eye_centre"]))


def distance(tables, position, skew, duty=None, delay=None):
    """Worse distance of the position's two sampling instants from the eye centre moved by skew."""
    rise, fall, centre = instants(tables, duty, delay)
    return max(abs(pick.wrap(rise[position] - centre - skew, UI)), abs(pick.wrap(fall[position] - centre - skew, UI)))


def skew_for(tables, position):
    """Skew in 0.5 ps steps over one UI that puts the eye centre nearest the position's instants."""
    skews = np.arange(0.0, UI, 0.5e-12)
    return float(skews[int(np.argmin([distance(tables, position, skew) for skew in skews]))])


def crossing(tables, skew=0.0):
    """The position whose instants lie nearest the data crossing, half a UI from the eye centre."""
    return int(np.argmin([distance(tables, position, skew + UI / 2) for position in range(POSITIONS)]))


def best_positions(tables, skew, duty, delay):
    """Every position within a step of the best one for the eye centre at skew (both polarities alike)."""
    costs = [distance(tables, position, skew, duty, delay) for position in range(POSITIONS)]
    best = min(costs)
    step = PERIOD / 15
    return {position for position in range(POSITIONS) if costs[position] <= best + step + 1e-15}


# ----------------------------------------------------------------------------
# Rules shared by the cases
# ----------------------------------------------------------------------------

def trained_cleanly(result, limit=TRAIN_LIMIT):
    faults = []
    if result["train_word_clocks"] > limit:
        shown = "no good word" if result["train_word_clocks"] == UNTRAINED else f"{result['train_word_clocks']}"
        faults.append(f"first good word {shown}, limit {limit}")
    if result["word_errors"]:
        faults.append(f"{result['word_errors']} word errors after the first good word")
    if not result["trained"]:
        faults.append("not trained at the end")
    return faults


def trims_converged(result, tables):
    cut = first_cut(tables)
    faults = []
    if abs(result["duty"] - cut["duty"]) > DUTY_SLACK:
        faults.append(f"duty code {result['duty']}, the model's search gives {cut['duty']}")
    if abs(result["trim"] - cut["code"]) > DELAY_SLACK:
        faults.append(f"delay code {result['trim']}, the model's search gives {cut['code']}")
    return faults


def spacing(result, latency=logic.LATENCY):
    """Early and late at least two whole steps (four half steps) from data in time, wherever all
    three have rested for the loop latency in the data stage."""
    trace = result["trace"]
    faults = []
    for index in range(latency, len(trace["d"])):
        if trace["stage"][index] != 6:
            continue
        window = slice(index - latency, index + 1)
        if any(len(set(trace[name][window])) > 1 for name in ("d", "e", "l")):
            continue
        d, e, l = trace["d"][index], trace["e"][index], trace["l"][index]
        before, after = ring_half_steps(e, d), ring_half_steps(d, l)
        if not 4 <= before <= 6 or not 4 <= after <= 6:
            faults.append(f"word clock {index}: early {e}, data {d}, late {l} lie {before} and {after} half steps apart")
            break
    return faults


def centred(result, tables, skew):
    allowed = best_positions(tables, skew, result["duty"], result["trim"])
    if result["d"] not in allowed:
        return [f"data position {result['d']} is not within a step of the eye centre ({sorted(allowed)})"]
    return []


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

def cold(tables):
    """Cold training at every corner's tables from every start position."""
    case = Case("cold", "R10, train_time", "every run reaches its first good word within 256 word clocks with no "
                "word error after it, the trims within a code or two of the model's searches and data within a "
                "step of the eye centre")
    for corner in present(tables, CORNERS):
        for start in range(POSITIONS):
            case.runs.append({"name": f"cold_{corner}_start{start}", "tables": corner, "skew": 0.0,
                              "registers": {str(REG_START): start}})
    case.judge_run = lambda run, result, table: (trained_cleanly(result) + trims_converged(result, table)
                                                 + centred(result, table, run["skew"]))
    return case


def on_crossing(tables):
    """Acquisition that starts on the data crossing, at every corner."""
    case = Case("crossing", "N1", "starting on the data crossing, every run reaches its first good word within 256 "
                "word clocks with no word error after it and data within a step of the eye centre")
    for corner in present(tables, CORNERS):
        start = crossing(tables[corner])
        case.runs.append({"name": f"crossing_{corner}_start{start}", "tables": corner, "skew": 0.0,
                          "registers": {str(REG_START): start}})
    case.judge_run = lambda run, result, table: trained_cleanly(result) + centred(result, table, run["skew"])
    return case


def narrow_eye(tables, corner="ss", width=80e-12, step=3e-12):
    """An 80 ps eye at the ss tables, skew swept over one UI in 3 ps steps."""
    case = Case("eye80", "R3", "with the eye narrowed to 80 ps, every skew of a UI in 3 ps steps reaches its first "
                "good word within 256 word clocks with no word error after it")
    if corner not in tables:
        return case
    scale = lanemodel.eye_scale_for(tables[corner], width)
    for index, skew in enumerate(np.arange(0.0, UI, step)):
        start = index % POSITIONS
        case.runs.append({"name": f"eye80_{corner}_skew{skew * 1e12:.0f}_start{start}", "tables": corner,
                          "skew": float(skew), "eye_scale": scale, "registers": {str(REG_START): start}})
    case.judge_run = lambda run, result, table: trained_cleanly(result)
    return case


def skew_sweep(tables, corners=("ss", "tt", "ff"), step=5e-12):
    """Clock-to-data skew over one UI in 5 ps steps, every start, at the ss, tt and ff tables."""
    case = Case("skew", "R1, R8", "every skew of a UI in 5 ps steps, the starts taking every position in turn, "
                "reaches its first good word within 256 word clocks with no word error after it and data within a "
                "step of the eye centre")
    for corner in present(tables, corners):
        for index, skew in enumerate(np.arange(0.0, UI + 1e-15, step)):
            start = (index * 5) % POSITIONS
            case.runs.append({"name": f"skew_{corner}_skew{skew * 1e12:.0f}_start{start}", "tables": corner,
                              "skew": float(skew), "registers": {str(REG_START): start}})
    case.judge_run = lambda run, result, table: trained_cleanly(result) + centred(result, table, run["skew"])
    return case


def wrap_while_tracking(tables, corners=("ss", "ff")):
    """A wrap forced while tracking: the clock path drifts until data crosses 7 to 8 or 15 to 0."""
    case = Case("wrap", "R6", "data trains near a wrap (7 and 8, or 15 and 0), the clock path then drifts 50 ps "
                "in 1 ps steps in the direction that takes data across it; tracking must cross the wrap after the "
                "first good word, with no word error and the word offset unchanged from alignment to the end")
    for corner in present(tables, corners):
        for rest in (6, 7, 14, 15):
            skew = skew_for(tables[corner], rest)
            below = 7 if rest in (6, 7) else 15
            drift = [[16 + 3 * index, 1.0] for index in range(50)]
            case.runs.append({"name": f"wrap_{corner}_rest{rest}", "tables": corner, "skew": skew,
                              "registers": {str(REG_START): rest}, "drift": drift, "tracking": 16 + 3 * 50 + 64,
                              "wrap": [below, (below + 1) % POSITIONS]})
    case.judge_run = lambda run, result, table: trained_cleanly(result) + wrapped(run, result)
    case.note_run = lambda run, result, table: wrap_note(run, result)
    return case


def wrap_note(run, result):
    trace = result["trace"]
    start = max(1, result["train_word_clocks"])
    moves = [f"{trace['d'][index - 1]} to {trace['d'][index]}" for index in range(start, len(trace["d"]))
             if trace["d"][index] != trace["d"][index - 1]]
    return f"data moves after the first good word: {', '.join(moves) or 'none'}"


def wrapped(run, result):
    trace = result["trace"]
    below, above = run["wrap"]
    start = max(1, result["train_word_clocks"])
    faults = []
    crossed = [(trace["d"][index - 1], trace["d"][index]) for index in range(start, len(trace["d"]))
               if {trace["d"][index - 1], trace["d"][index]} == {below, above}]
    if not crossed:
        faults.append(f"data never crossed the wrap between {below} and {above} after the first good word")
    aligned = [trace["offset"][index] for index in range(len(trace["d"])) if trace["aligned"][index]]
    if len(set(aligned)) > 1:
        faults.append(f"the word offset changed after alignment ({sorted(set(aligned))})")
    return faults


def retrain_from_twelve(tables, corners=("ss", "tt")):
    """Retraining while data rests at position 12."""
    case = Case("retrain", "N4", "data rests at 12 and retraining is requested 32 word clocks after training; every "
                "position then moves in single steps, data leaves 12 only by a step, and the retrained lane reaches "
                "a good word within 256 word clocks of the request with no word error after it")
    for corner in present(tables, corners):
        skew = skew_for(tables[corner], 12)
        case.runs.append({"name": f"retrain_{corner}", "tables": corner, "skew": skew,
                          "registers": {str(REG_START): 12}, "writes": [[32, REG_CONTROL, 1]], "tracking": 32 + 320,
                          "retrain_after": 32})
    case.judge_run = lambda run, result, table: retrained(run, result)
    case.note_run = lambda run, result, table: retrain_note(run, result)
    return case


def retrain_note(run, result):
    trace = result["trace"]
    first = next((index for index, value in enumerate(trace["trained"]) if value), None)
    if first is None:
        return "never trained"
    request = first + run["retrain_after"]
    again = [index for index in range(request + 1, len(trace["trained"]))
             if trace["trained"][index] and not trace["trained"][index - 1]]
    if not again:
        return "not retrained"
    return f"trained again {again[0] - request} word clocks after the request, data {trace['d'][request]} at the request"


def retrained(run, result):
    trace = result["trace"]
    faults = []
    trained = trace["trained"]
    first = next((index for index, value in enumerate(trained) if value), None)
    if first is None:
        return ["never trained before the retrain request"]
    request = first + run["retrain_after"]
    if trace["d"][request] != 12:
        faults.append(f"data rests at {trace['d'][request]}, not 12, when retraining is requested")
    dropped = next((index for index in range(request, len(trained)) if not trained[index]), None)
    if dropped is None:
        return faults + ["trained never dropped after the retrain request"]
    again = next((index for index in range(dropped, len(trained)) if trained[index]), None)
    if again is None:
        return faults + ["the lane never retrained"]
    good, _ = logic.first_good_word(trace["rx_word"][again:], trace["valid"][again:], trace["sent"][again:])
    if good is None or again + good - request > TRAIN_LIMIT:
        faults.append(f"no good word within {TRAIN_LIMIT} word clocks of the retrain request")
    else:
        errors, _ = logic.word_errors(trace["rx_word"], trace["valid"], trace["sent"], again + good)
        if errors:
            faults.append(f"{errors} word errors after retraining")
    return faults


def resting(tables, corner="ss", rests=(0, 7, 8, 15)):
    """Tracking from the worst resting positions, beside the wraps, through the wake drift and back."""
    case = Case("resting", "N5", "data rests beside a wrap (0, 7, 8, 15), then the clock path drifts 10 ps later, "
                "20 ps earlier and 10 ps later again in 1 ps steps; no word error, and wherever all three positions "
                "rest, early and late lie two or three steps (four to six half steps) from data")
    for rest in rests if corner in tables else ():
        skew = skew_for(tables[corner], rest)
        drift = [[16 + 4 * index, 1.0 if index < 10 or index >= 30 else -1.0] for index in range(40)]
        case.runs.append({"name": f"resting_{corner}_rest{rest}", "tables": corner, "skew": skew,
                          "registers": {str(REG_START): rest}, "drift": drift, "tracking": 16 + 4 * 40 + 32})
    case.judge_run = lambda run, result, table: trained_cleanly(result) + spacing(result)
    case.note_run = lambda run, result, table: rest_note(result)
    return case


def rest_note(result):
    trace = result["trace"]
    held = sorted({(trace["e"][index], trace["d"][index], trace["l"][index])
                   for index in range(len(trace["d"])) if trace["stage"][index] == 6})
    return "early, data, late in the data stage: " + ", ".join(f"{e} {d} {l}" for e, d, l in held)


def duty_parked(tables, corners=("ss", "ff")):
    """The duty loop with the data mux parked at 12, on a channel with no transitions."""
    case = Case("duty_parked", "E1", "data is parked at 12 (no transitions, so no votes); data never leaves 12, and "
                "the duty code over the last 64 word clocks stays within a code of the model's search, where the model's duty "
                "error at position 12 stays within 4 ps", trains=False)
    for corner in present(tables, corners):
        case.runs.append({"name": f"duty_parked_{corner}", "tables": corner, "skew": 0.0, "transitions": False,
                          "registers": {str(REG_START): 12}})
    case.judge_run = lambda run, result, table: parked(result, table)
    case.note_run = lambda run, result, table: parked_note(result, table)
    return case


def parked_note(result, tables):
    late = result["trace"]["duty"][-logic.TRACKING:]
    error = duty_error(tables, late, result["trim"])
    return (f"duty code {min(late)} to {max(late)} over the last {logic.TRACKING} word clocks, the model's search "
            f"gives {first_cut(tables)['duty']}, model duty error at 12 up to {error * 1e12:.2f} ps")


def parked(result, tables):
    trace = result["trace"]
    faults = []
    arrived = next((index for index, position in enumerate(trace["d"]) if position == 12), None)
    if arrived is None:
        return ["data never reached 12"]
    if set(trace["d"][arrived:]) != {12}:
        faults.append(f"data left 12 ({sorted(set(trace['d'][arrived:]))})")
    duty = first_cut(tables)["duty"]
    late = trace["duty"][-logic.TRACKING:]
    if max(abs(code - duty) for code in late) > DUTY_SLACK:
        faults.append(f"duty code {min(late)} to {max(late)} over the last word clocks, the model's search gives {duty}")
    error = duty_error(tables, late, result["trim"])
    if error > DUTY_LIMIT:
        faults.append(f"the model's duty error at position 12 reaches {error * 1e12:.2f} ps over the last word clocks")
    return faults


def duty_error(tables, codes, delay, positions=(12,)):
    """Largest |ckd rise to ckdb rise - T/2| at the positions over the duty codes, from the model."""
    lane = lanemodel.checked(tables)
    worst = 0.0
    for code in set(codes):
        clock = lanemodel.clock_at(lane, code, delay)
        for position in positions:
            high = float(np.mod(clock["ckdb"][position] - clock["ckd"][position], PERIOD))
            worst = max(worst, abs(high - PERIOD / 2))
    return worst


def duty_swing(tables, corners=("ss", "ff")):
    """The duty code that duty tracking applies, phase by phase, against the duty budget."""
    case = Case("duty_swing", "duty tracking", "over the 64 word clocks of tracking after training, the duty codes "
                "applied to clk_rx keep the model's duty error within 4 ps at every position")
    for corner in present(tables, corners):
        case.runs.append({"name": f"duty_swing_{corner}", "tables": corner, "skew": 0.0, "registers": {}})
    case.judge_run = lambda run, result, table: trained_cleanly(result) + swing(result, table)
    case.note_run = lambda run, result, table: swing_note(result, table)
    return case


def applied(result):
    trace = result["trace"]
    first = next((index for index, value in enumerate(trace["trained"]) if value), len(trace["d"]))
    return trace["applied_duty"][first:]


def swing(result, tables):
    codes = applied(result)
    error = duty_error(tables, codes, result["trim"], range(POSITIONS)) if codes else 0.0
    if error > DUTY_LIMIT:
        return [f"applied duty codes {min(codes)} to {max(codes)} give a duty error of {error * 1e12:.2f} ps"]
    return []


def swing_note(result, tables):
    codes = applied(result)
    if not codes:
        return "never trained"
    error = duty_error(tables, codes, result["trim"], range(POSITIONS))
    return (f"applied duty codes {sorted(set(codes))}, mean code {result['duty']}, model duty error up to "
            f"{error * 1e12:.2f} ps")


def duty_forced(tables, corners=("ss", "ff"), offsets=(3, -3)):
    """The duty code forced three codes off during the delay search."""
    case = Case("duty_forced", "E3, G4", "the model sees the duty code three codes off while the delay is searched; "
                "the delay code found is within a code of the model's search at that forced duty and within "
                "two of the unforced code, its rising race code equals the model's, and training still reaches a good "
                "word within 256 word clocks")
    for corner in present(tables, corners):
        for offset in offsets:
            case.runs.append({"name": f"duty_forced_{corner}_{offset:+d}", "tables": corner, "skew": 0.0,
                              "registers": {}, "duty_force": {"offset": offset, "while": DELAY_SEARCH}})
    case.judge_run = lambda run, result, table: trained_cleanly(result) + forced(run, result, table)
    case.note_run = forced_note
    return case


def forced_note(run, result, tables):
    model = lanemodel.checked(tables).clock
    expected = clockmodel.emulate(model, duty_offset=run["duty_force"]["offset"])
    rise = result["trace"]["rise_code"][search_end(result)] if search_end(result) is not None else None
    return (f"delay code {searched(run, result)} (rising race {rise}) after the forced search, the model's search "
            f"gives {expected['delay']} (rising race {expected['rise']}) forced and {first_cut(tables)['code']} unforced")


def search_end(result):
    """The first word clock after the forced delay search."""
    trace = result["trace"]
    return next((index for index in range(1, len(trace["d"]))
                 if trace["applied_duty"][index - 1] != trace["duty_code"][index - 1]
                 and trace["applied_duty"][index] == trace["duty_code"][index]), None)


def searched(run, result):
    end = search_end(result)
    return None if end is None else result["trace"]["trim"][end]


def forced(run, result, tables):
    offset = run["duty_force"]["offset"]
    found = searched(run, result)
    if found is None:
        return ["the duty code was never forced"]
    model = lanemodel.checked(tables).clock
    reference = clockmodel.emulate(model, duty_offset=offset)
    expected = reference["delay"]
    faults = []
    if abs(found - expected) > 1:
        faults.append(f"delay code {found} after the forced search, the model's search gives {expected}")
    rise = result["trace"]["rise_code"][search_end(result)]
    if rise != reference["rise"]:
        faults.append(f"rising race code {rise} in the forced search, the model's search gives {reference['rise']}")
    if abs(found - first_cut(tables)["code"]) > DELAY_SLACK:
        faults.append(f"delay code {found} after the forced search, {first_cut(tables)['code']} unforced")
    return faults


def no_transitions(tables, corners=("ss", "tt", "ff")):
    """A channel with no transitions: training must time out while both trims converge."""
    case = Case("no_transitions", "calibration that cannot succeed", "with a constant channel the phase stage times "
                "out within its 128 word clocks with train_timeout set and never trained, and both trim codes end "
                "within a code or two of the model's searches", trains=False)
    for corner in present(tables, corners):
        case.runs.append({"name": f"no_transitions_{corner}", "tables": corner, "skew": 0.0, "transitions": False,
                          "registers": {}})
    case.judge_run = lambda run, result, table: timed_out(result) + trims_converged(result, table)
    case.note_run = lambda run, result, table: timeout_note(result, table)
    return case


def timeout_note(result, tables):
    raised = next((index for index, value in enumerate(result["trace"]["timeout"]) if value), None)
    cut = first_cut(tables)
    return (f"train_timeout from word clock {raised}, duty {result['duty']} and delay {result['trim']} against the "
            f"model's {cut['duty']} and {cut['code']}")


def timed_out(result):
    trace = result["trace"]
    faults = []
    if not result["train_timeout"]:
        faults.append("train_timeout is not set")
    if any(trace["trained"]):
        faults.append("trained was set")
    phase = [index for index, stage in enumerate(trace["stage"]) if stage in (2, 3, 4)]
    raised = next((index for index, value in enumerate(trace["timeout"]) if value), None)
    if phase and raised is not None and raised - phase[0] > PHASE_LIMIT + logic.LATENCY:
        faults.append(f"the time-out came {raised - phase[0]} word clocks into the phase stage")
    return faults


def confidence(tables, corners=("ss", "ff")):
    """The confidence counter while tracking, on forced early and late bits."""
    case = Case("confidence", "spec: four equal decisions", "while tracking, 24 word clocks of votes repeating three "
                "later and one earlier must leave data where it is; four later votes in a row must then move it one "
                "step later within eight word clocks")
    for corner in present(tables, corners):
        case.runs.append({"name": f"confidence_{corner}", "tables": corner, "skew": 0.0, "registers": {},
                          "votes": [[16, 24, "LLLELLLE"], [56, 1, "LLLL...."]], "tracking": 96})
    case.judge_run = lambda run, result, table: trained_cleanly(result) + counted(run, result)
    return case


def counted(run, result):
    trace = result["trace"]
    trained = next((index for index, value in enumerate(trace["trained"]) if value), None)
    if trained is None:
        return ["never trained"]
    (first, words, _), (second, _, _) = run["votes"]
    start, end = trained + first, trained + first + words + 4
    faults = []
    if len(set(trace["d"][start:end])) > 1:
        faults.append(f"data moved on votes that never ran to four equal ({trace['d'][start:end]})")
    before = trace["d"][trained + second]
    after = next((position for position in trace["d"][trained + second:trained + second + 8] if position != before),
                 None)
    if after != (before + 1) % POSITIONS:
        faults.append(f"four later votes moved data from {before} to {after}")
    return faults


def cases(tables):
    return [cold(tables), on_crossing(tables), narrow_eye(tables), skew_sweep(tables), wrap_while_tracking(tables),
            retrain_from_twelve(tables), resting(tables), duty_parked(tables), duty_forced(tables),
            no_transitions(tables), confidence(tables), duty_swing(tables)]


# Cases that fail for a known and recorded reason. They run and print their misses, and count
# in rtl_listed_misses instead of rtl_failures; a listed case that passes counts as a failure, so
# that the list is kept true.
LISTED = {
    "duty_swing": "duty tracking decides each chop phase at its own code, so the applied code swings between the "
                  "two phase codes (the open item duty_tracking_duty_swing)",
}
