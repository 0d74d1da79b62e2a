# ----------------------------------------------------------------------------
# clockmodel.py    clock-path model, trim search emulation, characterisation
# ----------------------------------------------------------------------------

import argparse
import json
import math
import sys
from dataclasses import asdict, dataclass, field
from pathlib import Path
from time import monotonic

import numpy as np

from . import measure, spice

PERIOD  = 250e-12
PS_UNIT = 1e-12

# tap nodes of the line in the order an edge runs down it; mid8 is inverted from t7
NODES = ("t0", "t1", "t2", "t3", "t4", "t5", "t6", "t7", "mid8")
EDGES = ("rise", "fall")
RISE, FALL = 0, 1
T0, T4, MID8 = 0, 4, 8


class ModelError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Search rules of the trim logic
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Rules:
    """Code widths and search order of the trim logic.

    Each chop phase of duty_det gets its own binary search, and the duty code is the mean of
    them rounded up; tracking takes the phases in turn, each deciding with its own code applied
    and moving it by one, and the mean of the phase codes is applied between decisions."""
    delay_bits:  int   = 6
    duty_bits:   int   = 6
    chop_phases: int   = 2
    # The delay search moves t4's duty by up to five codes at ss after the duty search, and each
    # decision moves one phase's code by one, so tracking takes sixteen decisions to settle on
    # the flips.
    tracking:    int   = 16
    race_order:  tuple = ("rise", "fall")

    @property
    def delay_mid(self):
        return 1 << (self.delay_bits - 1)

    @property
    def duty_mid(self):
        return 1 << (self.duty_bits - 1)

    @property
    def delay_full(self):
        return (1 << self.delay_bits) - 1

    @property
    def duty_full(self):
        return (1 << self.duty_bits) - 1


RULES = Rules()


def bits(code, width):
    return np.array([(int(code) >> bit) & 1 for bit in range(width)], dtype=float)


def mean_up(codes):
    """Mean of integer codes, rounded up, as the logic forms it."""
    return -(-sum(codes) // len(codes))


# ----------------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------------

@dataclass
class Model:
    """Edge times of every tap at any pair of codes, and the flip points of the detectors.

    Times are in seconds against the TX phase ph0 rising, unwrapped down the line, indexed
    [node, edge]. The delay weights come from a sweep at duty code duty_ref, and each is the
    move of every edge when its one bit is set, with a pairwise term on top (pair_term()). The
    duty terms come from a sweep at delay code delay_ref, see duty_basis()."""
    period:            float
    rules:             Rules
    base:              np.ndarray    # edges at (duty_ref, delay 0)
    delay_weights:     np.ndarray    # [delay bit, node, edge]
    delay_pairs:       np.ndarray    # [node, edge], see pair_term()
    duty_strengths:    tuple         # pull-up and pull-down of clk_rx's second stage at duty code zero, in legs
    duty_coefficients: np.ndarray    # [term, node, edge], the terms of duty_basis() after the constant
    duty_ref:          int
    delay_ref:         int
    flips:             dict          # skew of mid8 on t0 per race, duty error of t4 per chop phase
    mux:               dict          # tap edge to ckd and ckdb, per polarity
    checks:            dict = field(default_factory=dict)


def pair_sum(code, weights):
    """Sum over every pair of set bits of the product of their weights, [node, edge]."""
    set_bits = bits(code, len(weights))
    total = np.tensordot(set_bits, weights, axes=1)
    return (total ** 2 - np.tensordot(set_bits, weights ** 2, axes=1)) / 2


def pair_term(code, weights, pairs):
    """The bits' loads switch in separately, so their weights add; but a stage's delay grows a
    little less than its load at large totals (15 ps short over 7.5 stages at full scale, tt).
    Every pair of set bits therefore adds pairs x W_i x W_j, pairs being set for each edge so that
    the full-scale hold is met exactly. The term is zero at code zero and at every single bit."""
    return pairs * pair_sum(code, weights)


def duty_basis(code, strengths, full):
    """Terms of an edge's time in the duty code: 1, 1/(p + d) and 1/(q + D - d).

    Each duty leg of clk_rx moves the drive of one binary-weighted share of fins from the second
    stage's pull-down to its pull-up, so at code d the pull-up holds p + d leg units and the
    pull-down q + D - d, D being full scale. An edge's delay through the stage goes as the load
    over the current that drives it, so every later edge moves as a sum of the two reciprocals.
    The legs are not separate loads, and their effects do not add as the delay bits' do."""
    pull_up, pull_down = strengths
    code = np.asarray(code, dtype=float)
    return np.stack([np.ones_like(code), 1 / (pull_up + code), 1 / (pull_down + full - code)])


def edges(model, duty, delay):
    """Every tap's rising and falling edge at the code pair (duty, delay), [node, edge]."""
    rules = model.rules
    if not (0 <= delay <= rules.delay_full and 0 <= duty <= rules.duty_full):
        raise ModelError(f"codes (duty {duty}, delay {delay}) outside the code range")
    delay_term = (np.tensordot(bits(delay, rules.delay_bits), model.delay_weights, axes=1)
                  + pair_term(delay, model.delay_weights, model.delay_pairs))
    move = (duty_basis(duty, model.duty_strengths, rules.duty_full)
            - duty_basis(model.duty_ref, model.duty_strengths, rules.duty_full))[1:]
    return model.base + delay_term + np.tensordot(move, model.duty_coefficients, axes=1)


def flip_at(flip, delay):
    """A race's flip point at a delay code: one value, or a straight line through (code, value)
    pairs measured at two codes or more, carried on beyond them."""
    if np.isscalar(flip):
        return float(flip)
    codes, values = np.array(flip, dtype=float).T
    slope, intercept = np.polyfit(codes, values, 1)
    return float(intercept + slope * delay)


def races(model, duty, delay, at=None):
    """7.5-stage delays, the skews dl_pd sees and its two votes.

    The rise race sets mid8 rising, 7.5 stages after t0 falls, against t0 rising, and the fall
    race mid8 falling against t0 falling. A vote is up (more delay) when mid8 comes early. Each
    race sees the t0 edge nearest its mid8 edge, so a skew is folded into half a period either
    side: a line slower than 3T/4 a race reads mid8 as early on the next t0 edge."""
    at = edges(model, duty, delay) if at is None else at
    high = at[T0, FALL] - at[T0, RISE]
    low = model.period - high
    delay_rise = at[MID8, FALL] - at[T0, RISE]
    delay_fall = at[MID8, RISE] - at[T0, FALL]
    skew_rise = float(measure.signed(delay_fall - low, model.period))
    skew_fall = float(measure.signed(delay_rise - high, model.period))
    return {"delay_rise": delay_rise, "delay_fall": delay_fall,
            "skew_rise": skew_rise, "skew_fall": skew_fall,
            "up_rise": bool(skew_rise < flip_at(model.flips["rise"], delay)),
            "up_fall": bool(skew_fall < flip_at(model.flips["fall"], delay))}


def duty(model, duty_code, delay, phase=0, at=None):
    """Duty error of t4 (high time less T/2) and duty_det's decision in one chop phase.

    The decision is up (a longer high time) while the error lies below the phase's flip point."""
    at = edges(model, duty_code, delay) if at is None else at
    error = at[T4, FALL] - at[T4, RISE] - model.period / 2
    return {"error": error, "dup": bool(error < model.flips["duty"][phase])}


def positions(model, duty_code, delay, at=None):
    """Rising and falling edges of ckd and ckdb at the sixteen positions.

    Position p < 8 passes tap p and p >= 8 its complement, each leg with the delay the data mux
    showed at position 0 or 8. ckdb is ckd inverted, so it rises as the selected tap falls."""
    at = edges(model, duty_code, delay) if at is None else at
    found = {name: np.zeros(16) for name in ("ckd_rise", "ckd_fall", "ckdb_rise", "ckdb_fall")}
    for position in range(16):
        tap, inverted = position % 8, position >= 8
        leg = model.mux[1 if inverted else 0]
        same, other = (FALL, RISE) if inverted else (RISE, FALL)
        found["ckd_rise"][position] = at[tap, same] + leg["ckd_rise"]
        found["ckd_fall"][position] = at[tap, other] + leg["ckd_fall"]
        found["ckdb_rise"][position] = at[tap, other] + leg["ckdb_rise"]
        found["ckdb_fall"][position] = at[tap, same] + leg["ckdb_fall"]
    return found


def ring(model, duty_code, delay):
    """Phases of ckd and ckdb rising against ph0 rising, positions 0..15 and 0 again, in [0, T)."""
    found = positions(model, duty_code, delay)
    order = list(range(16)) + [0]
    return {"rise": [float(np.mod(found["ckd_rise"][p], model.period)) for p in order],
            "bar_rise": [float(np.mod(found["ckdb_rise"][p], model.period)) for p in order]}


# ----------------------------------------------------------------------------
# Search emulation
# ----------------------------------------------------------------------------

def binary_search(decide, width):
    """Successive approximation from the top bit: a trial keeps its bit while the vote is up."""
    code, trials, decisions = 0, [], []
    for bit in reversed(range(width)):
        trial = code | (1 << bit)
        decision = bool(decide(trial))
        trials.append(trial)
        decisions.append(int(decision))
        if decision:
            code = trial
    return {"trials": trials, "decisions": decisions, "code": code}


def emulate(model, rules=None, duty_offset=0):
    """The trim logic's searches run on the model's decisions.

    Duty first at mid-scale delay, one search per chop phase; then one search on each race at
    that duty code, the delay code being their mean rounded up; then duty tracking at the final
    delay code, one code per duty_det decision. A duty_offset forces the searched duty code off
    by that many codes and holds it there, with no tracking, as the offset runs of search.sp do."""
    rules = rules or model.rules
    if rules.delay_bits != model.rules.delay_bits or rules.duty_bits != model.rules.duty_bits:
        raise ModelError("the rules' code widths differ from the model's")

    # duty search, one per chop phase
    searches = {}
    phase_codes = []
    for phase in range(rules.chop_phases):
        found = binary_search(lambda code: duty(model, code, rules.delay_mid, phase)["dup"], rules.duty_bits)
        searches[f"duty{phase}" if rules.chop_phases > 1 else "duty"] = found
        phase_codes.append(found["code"])
    searched = mean_up(phase_codes)
    held = min(rules.duty_full, max(0, searched + duty_offset))

    # delay search, one per race
    for race in rules.race_order:
        searches[race] = binary_search(lambda code: races(model, held, code)[f"up_{race}"], rules.delay_bits)
    if set(rules.race_order) != {"rise", "fall"}:
        raise ModelError("the delay search needs both races")
    delay = mean_up([searches["rise"]["code"], searches["fall"]["code"]])

    # duty tracking at the final delay code, each phase deciding at its own code, so that each
    # follows its own flip; a decision taken at the mean code would stop anywhere between the flips
    code, decisions, codes = held, [], []
    for step in range(rules.tracking if duty_offset == 0 else 0):
        phase = step % rules.chop_phases
        decision = duty(model, phase_codes[phase], delay, phase)["dup"]
        phase_codes[phase] = min(rules.duty_full, max(0, phase_codes[phase] + (1 if decision else -1)))
        code = mean_up(phase_codes) if rules.chop_phases > 1 else phase_codes[0]
        decisions.append(int(decision))
        codes.append(code)
    return {"duty": code, "delay": delay, "rise": searches["rise"]["code"], "fall": searches["fall"]["code"],
            "duty_searched": searched,
            "tracking": {"decisions": decisions, "codes": codes, "applied": code},
            "searches": searches}


# ----------------------------------------------------------------------------
# Characterisation schedule
# ----------------------------------------------------------------------------

SETTLE = 2.5e-9

# A code reaches the line and clk_rx through 1 kohm and the code buffers, the duty bits through
# 1-fin inverters, and takes up to LAUNCH to act. The edges of a hold start at the first t0 edge
# LAUNCH after its code change, and holds are placed so that t0 rises about LEAD after each change.
LAUNCH = 150e-12
LEAD   = 180e-12
MARGIN = 20e-12

# The holds are planned on the delay of stage 4 of the duty_det deck, at mid-scale with a tap's
# loads, taken STAGE_SPREAD long; the line's other stages differ from it by a few percent.
STAGE_SPREAD = 0.1

def dl_pd_codes(rules):
    """Delay codes at which dl_pd's flips are measured, a quarter and three quarters of full scale,
    which bracket the T/2 code at every corner. Between and beyond them the model takes a straight
    line in the code, since mid8's load grows linearly with it."""
    return (rules.delay_mid // 2, rules.delay_mid + rules.delay_mid // 2)


# the pick and its four neighbours, one code off in each direction
CHECK_MOVES = ((0, 0), (0, -1), (0, 1), (-1, 0), (1, 0))


def sweep_codes(rules):
    """(duty, delay) of every sweep hold.

    The delay code at zero, at each single bit and at full scale with the duty code at mid-scale,
    then the duty code likewise at the mid-scale delay code. Both mid-scale codes are single bits,
    so their pair belongs to both sweeps; it is held once, last in the delay sweep."""
    delay = [0] + [1 << bit for bit in range(rules.delay_bits) if 1 << bit != rules.delay_mid]
    delay += [rules.delay_full, rules.delay_mid]
    duty = [0] + [1 << bit for bit in range(rules.duty_bits) if 1 << bit != rules.duty_mid] + [rules.duty_full]
    return [(rules.duty_mid, code) for code in delay] + [(code, rules.delay_mid) for code in duty]


def hold_periods(delay, period=PERIOD):
    """Periods a hold lasts: two, or more where the edge launched last, half a period after the
    first, cannot run 7.5 stages of delay to mid8 before the hold ends."""
    return max(2, int(np.ceil((LEAD + period / 2 + delay + MARGIN) / period)))


def line_delay(code, delay_mid, rules):
    """An estimate of the 7.5-stage delay at a code, from the one at mid-scale, for planning holds.
    The delay at code zero is taken as 55 % of mid-scale's, and it grows linearly with the code."""
    return delay_mid * (0.55 + 0.45 * code / rules.delay_mid)


def sweep_schedule(rules, settle=SETTLE, delay_mid=125e-12):
    """Start of every sweep hold and the time the sweep ends.

    The first hold's codes are set from the start and it ends when the clock has settled; every
    later hold lasts hold_periods() for its delay code."""
    codes = sweep_codes(rules)
    starts, moment = [0.0], settle
    for _, delay in codes[1:]:
        starts.append(moment)
        moment += hold_periods(line_delay(delay, delay_mid, rules)) * PERIOD
    return starts, codes, moment


def aligned_settle(t0_phase, settle=SETTLE, period=PERIOD):
    """The first hold's end moved later by under a period, so that t0 rises LEAD after it."""
    return settle + float(np.mod(t0_phase - LEAD - settle, period))


def check_codes(pick, rules):
    """The picked codes and their neighbours, each clipped to the code range."""
    return [(min(rules.duty_full, max(0, pick["duty"] + duty_move)),
             min(rules.delay_full, max(0, pick["delay"] + delay_move))) for duty_move, delay_move in CHECK_MOVES]


# ----------------------------------------------------------------------------
# Edges of a hold
# ----------------------------------------------------------------------------

def reference_edge(time, wave, vdd):
    """First rising edge of the TX phase ph0, the zero of every phase."""
    return float(measure.window_edges(time, wave["ph0"], vdd / 2, "rise", (time[0], time[-1]), "v(ph0)")[0])


def hold_edges(time, wave, vdd, start, end, label="hold"):
    """Absolute times [node, edge] of one rising and one falling edge run down the line in a hold.

    Each starts at the first t0 edge LAUNCH after the code change and is followed tap by tap,
    each tap's edge the first of its kind after the one before, mid8's the first of the other
    kind after t7's. Every edge must arrive before the hold ends, so none saw two codes."""
    level = vdd / 2
    found = np.zeros((len(NODES), len(EDGES)))
    for edge_index, edge in enumerate(EDGES):
        moment = start + LAUNCH
        for node_index, node in enumerate(NODES):
            kind = edge if node != "mid8" else EDGES[1 - edge_index]
            edges_of = measure.crossings(time, wave[node], level, kind)
            later = edges_of[edges_of > moment]
            if len(later) == 0 or later[0] >= end:
                raise measure.MeasureError(f"{label}: the {edge} edge launched at {start * 1e9:.3f} ns does not reach "
                                           f"{node} before the hold ends at {end * 1e9:.3f} ns")
            moment = later[0]
            found[node_index, EDGES.index(kind)] = moment
    return found


def place(times, reference, anchor, period=PERIOD):
    """Edge times against the ph0 reference, t0 rising taken nearest the anchor.

    The rise runs down the taps from t0 rising and ends as mid8 falls, the fall the other way;
    t0 falls one high time after it rises."""
    taps = slice(T0, MID8)
    placed = np.zeros_like(times)
    phase = np.mod(times[T0, RISE] - reference, period)
    rise = anchor + measure.signed(phase - anchor, period)
    fall = rise + np.mod(times[T0, FALL] - times[T0, RISE], period)
    placed[taps, RISE] = rise + times[taps, RISE] - times[T0, RISE]
    placed[MID8, FALL] = rise + times[MID8, FALL] - times[T0, RISE]
    placed[taps, FALL] = fall + times[taps, FALL] - times[T0, FALL]
    placed[MID8, RISE] = fall + times[MID8, RISE] - times[T0, FALL]
    return placed


def hold_ends(starts, end):
    return list(starts[1:]) + [end]


# ----------------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------------

def build(points, reference, flips, mux, rules=RULES, period=PERIOD):
    """The model from the sweep holds, {(duty, delay): absolute edge times [node, edge]}.

    Each delay weight is the move of every edge from delay code zero to its one bit, at the mid
    duty code; each duty weight the move from duty code zero to its one bit, at the mid delay
    code. The full-scale delay hold sets the pairwise term, and the full-scale duty hold is one
    of the six points the duty fit takes."""
    duty_ref, delay_ref = rules.duty_mid, rules.delay_mid
    for code in sweep_codes(rules):
        if code not in points:
            raise ModelError(f"the sweep has no hold at duty {code[0]}, delay {code[1]}")
    if len(flips.get("duty", [])) != rules.chop_phases:
        raise ModelError(f"duty_det needs {rules.chop_phases} flip points, one for each chop phase")
    anchor = float(np.mod(points[(duty_ref, 0)][T0, RISE] - reference, period))
    times = {code: place(value, reference, anchor, period) for code, value in points.items()}
    base = times[(duty_ref, 0)]
    delay_weights = np.stack([times[(duty_ref, 1 << bit)] - base for bit in range(rules.delay_bits)])
    full_miss = times[(duty_ref, rules.delay_full)] - base - delay_weights.sum(axis=0)
    full_pairs = pair_sum(rules.delay_full, delay_weights)
    delay_pairs = np.divide(full_miss, full_pairs, out=np.zeros_like(full_miss), where=np.abs(full_pairs) > 1e-30)
    duty_codes = sorted(code for code, delay in times if delay == delay_ref)
    duty_edges = np.stack([times[(code, delay_ref)] for code in duty_codes])
    strengths, coefficients, spread = fit_duty(duty_codes, duty_edges, rules.duty_full)
    for race in ("rise", "fall"):
        if not np.isscalar(flips[race]) and len({code for code, _ in flips[race]}) < 2:
            raise ModelError(f"the {race} race's flip needs one value or values at two codes or more")
    model = Model(period=period, rules=rules, base=base, delay_weights=delay_weights, delay_pairs=delay_pairs,
                  duty_strengths=strengths,
                  duty_coefficients=coefficients[1:], duty_ref=duty_ref, delay_ref=delay_ref,
                  flips={"rise": flips["rise"], "fall": flips["fall"],
                  "duty": [float(value) for value in flips["duty"]]},
                  mux={int(key): dict(value) for key, value in mux.items()})
    model.checks = {"delay_bits": float(np.max(np.abs(full_miss))), "duty_fit": spread,
                    "duty_bits": duty_bits_residual(duty_codes, duty_edges, rules)}
    return model


def fit_duty(codes, edges_by_code, full):
    """Strengths (p, q) and the coefficients [term, node, edge] of duty_basis() for every edge.

    p and q are fitted on t4's high time, and every edge then by linear least squares on the
    three terms. Returns them with the largest residual of any edge at any code."""
    from scipy.optimize import least_squares

    codes = np.asarray(codes, dtype=float)
    if len(codes) < 5:
        raise ModelError(f"the duty fit needs five duty codes or more, not {len(codes)}")
    high = edges_by_code[:, T4, FALL] - edges_by_code[:, T4, RISE]

    def misfit(logs):
        terms = duty_basis(codes, np.exp(logs), full).T
        solution, *_ = np.linalg.lstsq(terms, high, rcond=None)
        return (terms @ solution - high) / PS_UNIT

    starts = [np.log([up, down]) for up in (1.0, 4.0, 16.0) for down in (1.0, 4.0, 16.0)]
    best = min((least_squares(misfit, start, bounds=(np.log(0.2), np.log(1000.0))) for start in starts),
               key=lambda found: found.cost)
    strengths = tuple(float(value) for value in np.exp(best.x))
    terms = duty_basis(codes, strengths, full).T
    flat = edges_by_code.reshape(len(codes), -1)
    coefficients, *_ = np.linalg.lstsq(terms, flat, rcond=None)
    spread = float(np.max(np.abs(terms @ coefficients - flat)))
    return strengths, coefficients.reshape((3,) + edges_by_code.shape[1:]), spread


def duty_bits_residual(codes, edges_by_code, rules):
    """Largest miss of t4's high time at full scale if the duty bits' moves from code zero added
    up as the delay bits' do, shown beside the fit."""
    table = dict(zip(codes, edges_by_code[:, T4, FALL] - edges_by_code[:, T4, RISE]))
    summed = table[0] + sum(table[1 << bit] - table[0] for bit in range(rules.duty_bits))
    return float(abs(table[rules.duty_full] - summed))


def residual(model, duty_code, delay, measured):
    """Measured less predicted at one code pair: every edge, both race delays and t4's duty error."""
    predicted = edges(model, duty_code, delay)
    found, expected = races(model, duty_code, delay, measured), races(model, duty_code, delay, predicted)
    return {"duty": int(duty_code), "delay": int(delay),
            "edge_max": float(np.max(np.abs(measured - predicted))),
            "delay_rise": float(found["delay_rise"] - expected["delay_rise"]),
            "delay_fall": float(found["delay_fall"] - expected["delay_fall"]),
            "t4_duty": float(duty(model, duty_code, delay, 0, measured)["error"]
                             - duty(model, duty_code, delay, 0, predicted)["error"])}


def flip_codes(model, pick):
    """Codes, with a fraction, at which each race's skew and t4's duty error cross their flip
    points, each between its search's code and the next, at the codes the search held. The duty
    flip is the chopped one, the mean of the phases' flips."""
    rules = model.rules

    def crossing(value, code, flip, full):
        upper = min(code + 1, full)
        low, high = value(code), value(upper)
        return float(code + (flip - low) / (high - low)) if upper > code and high != low else float(code)

    found = {}
    for race in ("rise", "fall"):
        found[race] = crossing(lambda code: races(model, pick["duty_searched"], code)[f"skew_{race}"]
                               - flip_at(model.flips[race], code), pick[race], 0.0, rules.delay_full)
    found["duty"] = crossing(lambda code: duty(model, code, pick["delay"])["error"], pick["duty"],
                             float(np.mean(model.flips["duty"])), rules.duty_full)
    return found


def model_figures(model, pick):
    """Figures the model predicts at the picked codes, in ps."""
    at = edges(model, pick["duty"], pick["delay"])
    predicted = ring(model, pick["duty"], pick["delay"])
    shape = measure.ring(predicted["rise"], predicted["bar_rise"], model.period)
    race = races(model, pick["duty"], pick["delay"], at)
    flips = flip_codes(model, pick)
    return {"model_duty_code": pick["duty"],
            "model_duty_code_searched": pick["duty_searched"],
            "model_trim_code": pick["delay"],
            "model_trim_code_rise": pick["rise"],
            "model_trim_code_fall": pick["fall"],
            "model_tap_step_max_ps": shape["tap_step_max"] * 1e12,
            "model_tap_span_ps": shape["tap_span"] * 1e12,
            "model_duty_error_max_ps": shape["duty_error_max"] * 1e12,
            "model_ring_step_min_ps": shape["ring_step_min"] * 1e12,
            "model_ring_step_max_ps": shape["ring_step_max"] * 1e12,
            "model_ring_wrap_7_8_ps": shape["ring_wrap_7_8"] * 1e12,
            "model_ring_wrap_15_0_ps": shape["ring_wrap_15_0"] * 1e12,
            "model_half_period_error_rise_ps": (race["delay_rise"] - model.period / 2) * 1e12,
            "model_half_period_error_fall_ps": (race["delay_fall"] - model.period / 2) * 1e12,
            "model_t4_duty_error_ps": duty(model, pick["duty"], pick["delay"], 0, at)["error"] * 1e12,
            "model_flip_code_rise": flips["rise"], "model_flip_code_fall": flips["fall"],
            "model_flip_code_duty": flips["duty"]}


# ----------------------------------------------------------------------------
# ASCII rawfile for ngspice's load
# ----------------------------------------------------------------------------

def write_rawfile(path, title, vectors):
    """An ASCII rawfile of real vectors, the first the scale, all of one length."""
    names = list(vectors)
    length = {len(values) for values in vectors.values()}
    if len(length) != 1 or not length.pop():
        raise ModelError(f"{path}: rawfile vectors need one common length, at least 1")
    count = len(vectors[names[0]])
    lines = [f"Title: {title}", "Date: -", f"Plotname: {title}", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {count}", "Variables:"]
    lines += [f"\t{index}\t{name}\tnotype" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(count):
        for index, name in enumerate(names):
            value = float(vectors[name][point])
            if not math.isfinite(value):
                raise ModelError(f"{path}: {name}[{point}] is not a number")
            lines.append(f" {point}\t{value:.12g}" if index == 0 else f"\t{value:.12g}")
    partial = Path(str(path) + ".partial")
    partial.write_text("\n".join(lines) + "\n")
    partial.rename(path)


def read_rawfile(path):
    """Vectors of an ASCII rawfile written by write_rawfile."""
    text = Path(path).read_text().split("\n")
    try:
        count = int(next(line for line in text if line.startswith("No. Points:")).split(":")[1])
        names_at = text.index("Variables:")
        values_at = text.index("Values:")
    except (StopIteration, ValueError):
        raise ModelError(f"{path}: not an ASCII rawfile") from None
    names = [line.split()[1] for line in text[names_at + 1:values_at]]
    numbers = [float(line.split()[-1]) for line in text[values_at + 1:] if line.strip()]
    if len(numbers) != count * len(names):
        raise ModelError(f"{path}: {len(numbers)} values for {count} points of {len(names)} vectors")
    table = np.array(numbers).reshape(count, len(names))
    return {name: table[:, index] for index, name in enumerate(names)}


# ----------------------------------------------------------------------------
# Pick inside the characterisation run
# ----------------------------------------------------------------------------

SWEEP_PROBES = ("ph0",) + NODES
CHECK_PROBES = SWEEP_PROBES + ("in", "rep", "ck", "crx")


def rules_of(table):
    return Rules(**{**table, "race_order": tuple(table["race_order"])})


def sweep_points(time, wave, vdd, sweep):
    """Edge times of every sweep hold, {(duty, delay): [node, edge]}. The first hold's edges are
    those of its last two periods, once the clock has settled."""
    starts, codes = list(sweep["starts"]), [tuple(code) for code in sweep["codes"]]
    starts[0] = starts[1] - 2 * PERIOD
    return {code: hold_edges(time, wave, vdd, start, end, f"sweep hold {code}")
            for start, end, code in zip(starts, hold_ends(starts, sweep["end"]), codes)}


def check_schedule(model, holds, start):
    """Start and end of every check hold, each as long as its own predicted delay needs."""
    starts, ends, moment = [], [], start
    for duty_code, delay in holds:
        found = races(model, duty_code, delay)
        starts.append(moment)
        moment += hold_periods(max(found["delay_rise"], found["delay_fall"])) * PERIOD
        ends.append(moment)
    return starts, ends


def pick_from_sweep(folder):
    """Read the sweep the deck wrote, fit the model, emulate the searches and write the check holds.

    The deck loads pick.raw; a failure here leaves none, and the deck stops on it."""
    folder = Path(folder)
    for stale in ("pick.raw", "pick.json"):
        (folder / stale).unlink(missing_ok=True)
    inputs = json.loads((folder / "inputs.json").read_text())
    rules = rules_of(inputs["rules"])
    sweep = inputs["sweep"]
    time, columns = spice.read_wrdata(folder / "characterise_sweep.wave", len(SWEEP_PROBES), single_scale=True,
                                      stop=sweep["end"])
    wave = dict(zip(SWEEP_PROBES, columns))
    reference = reference_edge(time, wave, inputs["vdd"])
    points = sweep_points(time, wave, inputs["vdd"], sweep)
    model = build(points, reference, inputs["flips"], inputs["mux"], rules, inputs["period"])
    pick = emulate(model, rules)
    holds = check_codes(pick, rules)
    starts, ends = check_schedule(model, holds, sweep["end"])
    (folder / "pick.json").write_text(json.dumps({"pick": pick, "holds": holds, "starts": starts, "ends": ends},
                                                 indent=1))
    write_rawfile(folder / "pick.raw", "knitphase pick",
                  {"start": starts, "duty": [duty_code for duty_code, _ in holds], "delay": [code for _, code in holds],
                   "end": ends})
    return pick


# ----------------------------------------------------------------------------
# Characterisation
# ----------------------------------------------------------------------------

def printed_holds(values, prefix, count, first=0):
    """The (duty, delay) codes and starts the deck echoed for its holds."""
    holds = []
    for index in range(first, count):
        keys = [f"{prefix}_{name}_{index}" for name in ("start", "duty", "delay")]
        if any(key not in values for key in keys):
            raise spice.SimulationError(f"the characterisation deck printed no {prefix} hold {index}")
        holds.append((values[keys[0]], int(values[keys[1]]), int(values[keys[2]])))
    return holds


def settling(time, wave, vdd, end, period=PERIOD, tolerance=0.5e-12):
    """Duty error of t4 in each period up to end, and the first time after which every one stays
    within tolerance of the last."""
    rises = measure.crossings(time, wave["t4"], vdd / 2, "rise")
    falls = measure.crossings(time, wave["t4"], vdd / 2, "fall")
    rises = rises[rises < end - period]
    if len(rises) < 3:
        raise measure.MeasureError(f"v(xrx.t4): {len(rises)} rising edges before {end * 1e9:.2f} ns")
    high = measure.delays(rises, falls)
    errors = high - period / 2
    off = np.nonzero(np.abs(errors - errors[-1]) > tolerance)[0]
    settled = rises[off[-1] + 1] if len(off) else rises[0]
    return [(float(moment), float(error)) for moment, error in zip(rises, errors)], float(settled)


def characterise(point, folder, params=None, rules=RULES, settle=SETTLE, workers=2):
    """Short decks and the characterisation deck at one corner; the model's pick and its figures.

    Returns "pick" (codes as the trim logic would find them on the model), "ring" (the predicted
    phases of ckd and ckdb rising, positions 0..15 and 0 again), "figures" (model_ and sch_),
    "model", "checks" (the superposition residuals at every check hold), "settling", and "start",
    the start.sp text that starts clk_rx's coupling node at its running bias in any deck of this
    corner whose clock lane, channel and clk_rx are those of characterise.sp (instance xrx.xclk)."""
    from concurrent.futures import ProcessPoolExecutor
    from . import clockdecks

    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    params = dict(params or {})
    vdd = point["vdd"]

    # Every run goes to a worker process, workers at a time, so the CPU time each records
    # counts its own ngspice alone even where the caller runs other decks in threads beside it.
    with ProcessPoolExecutor(max_workers=workers) as pool:
        jobs = {f"dl_pd{code}": pool.submit(clockdecks.dl_pd_flip, point, folder / f"dl_pd{code}", params, code)
                for code in dl_pd_codes(rules)}
        jobs["duty_det"] = pool.submit(clockdecks.duty_det_flip, point, folder / "duty_det", params)
        jobs["mux"] = pool.submit(clockdecks.mux_delay, point, folder / "mux", params)
        jobs["start"] = pool.submit(clockdecks.clock_start, point, folder / "start", params)
        short = {name: job.result() for name, job in jobs.items()}
        flips = {race: [[short[f"dl_pd{code}"]["code"], short[f"dl_pd{code}"][race]] for code in dl_pd_codes(rules)]
                 for race in ("rise", "fall")}
        flips["duty"] = short["duty_det"]["flips"]
        mux = short["mux"]["legs"]

        # the characterisation deck, which calls the model between its sweep and its check
        run = folder / "characterise"
        run.mkdir(parents=True, exist_ok=True)
        settle = aligned_settle(short["start"]["t0_phase"], settle)
        delay_mid = 7.5 * short["duty_det"]["stage"] * (1 + STAGE_SPREAD)
        starts, codes, end = sweep_schedule(rules, settle, delay_mid)
        # the check stops itself as its last hold ends; tstop only bounds it
        longest = max(4, hold_periods(line_delay(rules.delay_full, delay_mid, rules)))
        stop = end + len(CHECK_MOVES) * longest * PERIOD
        sweep = {"starts": starts, "codes": codes, "end": end}
        (run / "inputs.json").write_text(json.dumps({"period": PERIOD, "vdd": vdd, "rules": asdict(rules),
                                                     "sweep": sweep, "flips": flips, "mux": mux}, indent=1))
        write_rawfile(run / "schedule.raw", "knitphase sweep",
                      {"start": starts, "duty": [code[0] for code in codes], "delay": [code[1] for code in codes]})
        (run / "start.sp").write_text(short["start"]["text"])
        for stale in ("pick.raw", "pick.json"):
            (run / stale).unlink(missing_ok=True)
        python = f"env PYTHONPATH={spice.ROOT} {sys.executable}"
        body = spice.body(spice.ROOT / "benches" / "characterise.sp").replace("$PYTHON", python)
        deck_params = params | {"sweep_end": f"{end:.6e}", "tstop": f"{stop:.6e}",
                                "delay_bits": rules.delay_bits, "duty_bits": rules.duty_bits}
        values = pool.submit(spice.run, body, run, "characterise", point, deck_params, 60, spice.START_NUDGES).result()
    return analyse(point, run, values, rules, sweep, flips, mux, short)


def analyse(point, run, values, rules, sweep, flips, mux, short):
    """Figures of one characterisation run, its pick checked against the one the deck applied."""
    vdd = point["vdd"]
    if not (run / "pick.json").exists():
        raise ModelError("the characterisation run left no pick.json")
    applied = json.loads((run / "pick.json").read_text())
    stop = applied["ends"][-1]
    time, columns = spice.read_wrdata(run / "characterise.wave", len(CHECK_PROBES), single_scale=True, stop=stop)
    wave = dict(zip(CHECK_PROBES, columns))
    reference = reference_edge(time, wave, vdd)

    # the model again from the whole run's sweep, which must give the pick the deck applied
    model = build(sweep_points(time, wave, vdd, sweep), reference, flips, mux, rules, PERIOD)
    pick = emulate(model, rules)
    if pick["duty"] != applied["pick"]["duty"] or pick["delay"] != applied["pick"]["delay"]:
        raise ModelError(f"the pick in the run ({applied['pick']['duty']}, {applied['pick']['delay']}) differs from "
                         f"the pick after it ({pick['duty']}, {pick['delay']})")
    holds = [tuple(hold) for hold in applied["holds"]]
    if holds != check_codes(pick, rules):
        raise ModelError("the check holds in the run are not the pick and its neighbours")
    swept = printed_holds(values, "sweep", len(sweep["codes"]), first=1)
    for (moment, duty_code, delay), start, code in zip(swept, sweep["starts"][1:], sweep["codes"][1:]):
        if (duty_code, delay) != tuple(code) or abs(moment - start) > 1e-13:
            raise spice.SimulationError(f"the deck held ({duty_code}, {delay}) at {moment:g}, the sweep wants "
                                        f"{tuple(code)} at {start:g}")
    checked = printed_holds(values, "check", len(holds))
    for (moment, duty_code, delay), start, code in zip(checked, applied["starts"], holds):
        if (duty_code, delay) != tuple(code) or abs(moment - start) > 1e-13:
            raise spice.SimulationError(f"the deck checked ({duty_code}, {delay}) at {moment:g}, the model wrote "
                                        f"{tuple(code)} at {start:g}")

    # superposition at the check holds
    starts = applied["starts"]
    checks, measured = [], []
    for start, end, code in zip(starts, applied["ends"], holds):
        times = hold_edges(time, wave, vdd, start, end, f"check hold {code}")
        measured.append(place(times, reference, float(model.base[T0, RISE]), PERIOD))
        checks.append(residual(model, code[0], code[1], measured[-1]))
    history, settled = settling(time, wave, vdd, sweep["starts"][1])
    found = races(model, pick["duty"], pick["delay"], measured[0])

    figures = model_figures(model, pick)
    figures |= {
        "model_residual_edge_max_ps": max(check["edge_max"] for check in checks) * 1e12,
        "model_residual_race_max_ps": max(max(abs(check["delay_rise"]), abs(check["delay_fall"]))
                                          for check in checks) * 1e12,
        "model_residual_duty_max_ps": max(abs(check["t4_duty"]) for check in checks) * 1e12,
        "model_residual_delay_bits_ps": model.checks["delay_bits"] * 1e12,
        "model_residual_duty_fit_ps": model.checks["duty_fit"] * 1e12,
        "model_residual_duty_bits_ps": model.checks["duty_bits"] * 1e12,
        "model_duty_strength_up": model.duty_strengths[0],
        "model_duty_strength_down": model.duty_strengths[1],
        "sch_half_period_error_rise_ps": (found["delay_rise"] - PERIOD / 2) * 1e12,
        "sch_half_period_error_fall_ps": (found["delay_fall"] - PERIOD / 2) * 1e12,
        "sch_t4_duty_error_ps": duty(model, pick["duty"], pick["delay"], 0, measured[0])["error"] * 1e12,
        "sch_duty_det_flip_ps": float(np.mean(flips["duty"])) * 1e12,
        **{f"sch_duty_det_flip_phase{phase}_ps": value * 1e12 for phase, value in enumerate(flips["duty"])},
        "sch_settled_ns": settled * 1e9,
        "sch_start_bias_v": short["start"]["bias"],
        "sch_char_simulated_ns": stop * 1e9,
        "sch_char_transistors": spice.transistors(run / "characterise.sp"),
        "sch_char_cpu_minutes": spice.cpu_seconds(run, "characterise") / 60,
        "sch_short_cpu_minutes": sum(deck["cpu"] for deck in short.values()) / 60,
    }
    for code in dl_pd_codes(rules):
        for race in ("rise", "fall"):
            figures[f"sch_dl_pd_flip_{race}_code{code}_ps"] = short[f"dl_pd{code}"][race] * 1e12
            figures[f"sch_dl_pd_hysteresis_{race}_code{code}_ps"] = short[f"dl_pd{code}"][f"hysteresis_{race}"] * 1e12
    for leg, position in ((0, 0), (1, 8)):
        for name, value in mux[leg].items():
            figures[f"sch_mux_{name}_{position}_ps"] = value * 1e12
    return {"pick": pick, "ring": ring(model, pick["duty"], pick["delay"]), "figures": figures, "model": model,
            "checks": checks, "settling": history, "settled": settled, "short": short,
            "start": short["start"]["text"]}


# ----------------------------------------------------------------------------
# Transistor searches of search.sp
# ----------------------------------------------------------------------------

def transistor_searches(values, rules=RULES):
    """Trials, decisions and codes of the searches search.sp printed, each code worked out again
    from the printed decisions, so that a slip in the deck's control block shows as an error.

    The duty search runs once in each chop phase, its decisions already inverted in phase 1, and
    tracking takes the phases in turn as emulate() does."""
    found = {}
    duty_names = [f"duty{phase}" for phase in range(rules.chop_phases)]
    for name, detector, width in ([(name, "dup", rules.duty_bits) for name in duty_names]
                                  + [("rise", "up", rules.delay_bits), ("fall", "up", rules.delay_bits)]):
        trials = [values.get(f"{name}_trial_{step}") for step in range(width)]
        decisions = [values.get(f"{name}_{detector}_{step + 1}") for step in range(width)]
        if any(value is None for value in trials + decisions):
            raise spice.SimulationError(f"search.sp printed an incomplete {name} search")
        code = 0
        for step, decision in enumerate(decisions):
            bit = 1 << (width - 1 - step)
            if int(trials[step]) != code | bit:
                raise spice.SimulationError(f"{name} search: trial {step} is {trials[step]:g}, expected {code | bit}")
            code |= bit if decision > 0.5 else 0
        found[name] = {"trials": [int(value) for value in trials], "decisions": [int(value) for value in decisions],
                       "code": code}
    phase_codes = [found[name]["code"] for name in duty_names]
    searched = mean_up(phase_codes)
    printed = {name: values.get(f"{name}_code") for name in duty_names}
    printed |= {"duty": values.get("duty_code"), "rise": values.get("delay_rise_code"),
                "fall": values.get("delay_fall_code")}
    expected = {name: found[name]["code"] for name in duty_names} | {"duty": searched, "rise": found["rise"]["code"],
                                                                      "fall": found["fall"]["code"]}
    for name, value in printed.items():
        if value is None or int(value) != expected[name]:
            raise spice.SimulationError(f"search.sp's {name} code {value} disagrees with its decisions")
    delay = mean_up([found["rise"]["code"], found["fall"]["code"]])
    if values.get("delay_code") is None or int(values["delay_code"]) != delay:
        raise spice.SimulationError("search.sp's delay code is not the mean of its two searches rounded up")

    # tracking from the searched codes, the phases in turn; none where the code was forced off
    offset = int(values.get("duty_offset_codes", 0))
    code = min(rules.duty_full, max(0, searched + offset))
    decisions, codes = [], []
    if "track_start" in values:
        if int(values["track_start"]) != searched:
            raise spice.SimulationError("search.sp's tracking does not start at the searched duty code")
        for step in range(1, rules.tracking + 1):
            decision, printed_code = values.get(f"track_dup_{step}"), values.get(f"track_code_{step}")
            if decision is None or printed_code is None:
                raise spice.SimulationError(f"search.sp printed no tracking step {step}")
            phase = (step - 1) % rules.chop_phases
            phase_codes[phase] = min(rules.duty_full, max(0, phase_codes[phase] + (1 if decision > 0.5 else -1)))
            code = mean_up(phase_codes)
            if int(printed_code) != code:
                raise spice.SimulationError(f"search.sp's tracking step {step} gives {printed_code:g}, expected {code}")
            decisions.append(int(decision))
            codes.append(code)
    if values.get("duty_applied") is None or int(values["duty_applied"]) != code:
        raise spice.SimulationError(f"search.sp applied duty code {values.get('duty_applied')}, its decisions give {code}")
    return {"duty": code, "delay": delay, "rise": found["rise"]["code"], "fall": found["fall"]["code"],
            "duty_searched": searched, "tracking": {"decisions": decisions, "codes": codes, "applied": code},
            "searches": found}


def compare_picks(transistor, model):
    """Rows of (name, transistor code, model code, faulty) for the codes both picked. A model code
    more than one code from the transistors' is a model fault."""
    rows = []
    for name in ("duty_searched", "rise", "fall", "delay", "duty"):
        rows.append((name, transistor[name], model[name], abs(transistor[name] - model[name]) > 1))
    return rows


def search(point, folder, params=None, rules=RULES, workers=2):
    """The model's pick and the transistor searches of search.sp at one corner, side by side."""
    folder = Path(folder).resolve()
    params = dict(params or {})
    offset = int(float(params.get("duty_offset", 0)))
    found = characterise(point, folder / "model", {key: value for key, value in params.items()
                                                   if key not in ("park", "duty_offset")}, rules, workers=workers)
    model_pick = emulate(found["model"], rules, duty_offset=offset)
    run = folder / "search"
    run.mkdir(parents=True, exist_ok=True)
    (run / "start.sp").write_text(found["short"]["start"]["text"])
    values = spice.run(spice.body(spice.ROOT / "benches" / "dev" / "search.sp"), run, "search", point, params,
                       minutes=180)
    values["duty_offset_codes"] = offset
    transistor = transistor_searches(values, rules)
    return {"transistor": transistor, "model": model_pick, "rows": compare_picks(transistor, model_pick),
            "figures": found["figures"], "cpu": spice.cpu_seconds(run, "search"),
            "simulated": values.get("schedule_end")}


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description="knitphase clock-path model")
    commands = parser.add_subparsers(dest="command", required=True)
    inside = commands.add_parser("pick", help="pick the codes inside a characterisation run (the deck calls it)")
    inside.add_argument("folder")
    alone = commands.add_parser("characterise", help="characterise the clock path at one corner, outside signoff")
    alone.add_argument("--corner", default="tt")
    alone.add_argument("--dir", default=None)
    alone.add_argument("--settle", type=float, default=SETTLE, help="end of the first hold, s")
    alone.add_argument("--workers", type=int, default=2, help="simulations at once")
    both = commands.add_parser("search", help="transistor searches beside the model's pick, outside signoff")
    both.add_argument("--corner", default="tt")
    both.add_argument("--dir", default=None)
    both.add_argument("--param", action="append", default=[], metavar="NAME=VALUE",
                      help="a search.sp parameter (park=12, duty_offset=3)")
    both.add_argument("--workers", type=int, default=2, help="simulations at once while characterising")
    args = parser.parse_args(argv)

    if args.command == "pick":
        try:
            pick = pick_from_sweep(args.folder)
        except (ModelError, measure.MeasureError, spice.SimulationError, OSError, KeyError, ValueError) as error:
            print(f"error: clock model: {error}", flush=True)
            return 1
        print(f"model_pick_duty = {pick['duty']}\nmodel_pick_delay = {pick['delay']}", flush=True)
        return 0

    point = spice.corner(args.corner)
    started = monotonic()
    if args.command == "search":
        params = dict(text.split("=", 1) for text in args.param)
        label = "".join(f".{name}{value}" for name, value in params.items())
        folder = Path(args.dir or spice.ROOT / "build" / "dev" / f"search.{point['name']}{label}")
        try:
            found = search(point, folder, params, workers=args.workers)
        except (ModelError, measure.MeasureError, spice.SimulationError) as error:
            print(f"search failed: {error}", file=sys.stderr)
            return 1
        print_figures(found["figures"])
        print(f"# {'code':<14}{'transistors':>12}{'model':>8}")
        for name, transistor, model, faulty in found["rows"]:
            print(f"# {name:<14}{transistor:>12}{model:>8}{'   model fault' if faulty else ''}")
        print(f"# transistor tracking {json.dumps(found['transistor']['tracking'])}")
        print(f"# model tracking {json.dumps(found['model']['tracking'])}")
        print(f"search_cpu_minutes = {found['cpu'] / 60:.3g}")
        print(f"# wall {monotonic() - started:.0f} s")
        return 0
    folder = Path(args.dir or spice.ROOT / "build" / "dev" / f"characterise.{point['name']}")
    try:
        found = characterise(point, folder, settle=args.settle, workers=args.workers)
    except (ModelError, measure.MeasureError, spice.SimulationError) as error:
        print(f"characterise failed: {error}", file=sys.stderr)
        return 1
    print_figures(found["figures"])
    print(f"# pick {json.dumps({key: found['pick'][key] for key in ('duty', 'delay', 'rise', 'fall', 'duty_searched')})}")
    print(f"# tracking {json.dumps(found['pick']['tracking'])}")
    print("# ring rise (ps) " + " ".join(f"{value * 1e12:.2f}" for value in found["ring"]["rise"]))
    print("# ring bar_rise (ps) " + " ".join(f"{value * 1e12:.2f}" for value in found["ring"]["bar_rise"]))
    for check in found["checks"]:
        print(f"# check ({check['duty']}, {check['delay']}): edges {check['edge_max'] * 1e12:.3f} ps, "
              f"races {check['delay_rise'] * 1e12:+.3f} {check['delay_fall'] * 1e12:+.3f} ps, "
              f"t4 duty {check['t4_duty'] * 1e12:+.3f} ps")
    print("# t4 duty error by period (ns: ps) " + " ".join(f"{moment * 1e9:.2f}:{error * 1e12:+.2f}"
                                                          for moment, error in found["settling"]))
    print(f"# wall {monotonic() - started:.0f} s")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
