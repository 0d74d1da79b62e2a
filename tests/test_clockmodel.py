# ----------------------------------------------------------------------------
# test_clockmodel.py    clock-path model, search emulation, short-deck measurements
# ----------------------------------------------------------------------------

import json

import numpy as np
import pytest

from knitphase import clockdecks, clockmodel, measure, spice
from knitphase.clockmodel import FALL, MID8, RISE, T0, T4

T = clockmodel.PERIOD
PS = 1e-12
RULES = clockmodel.Rules()
LEGS = {0: {"ckd_rise": 50 * PS, "ckd_fall": 51 * PS, "ckdb_rise": 52 * PS, "ckdb_fall": 53 * PS},
        1: {"ckd_rise": 56 * PS, "ckd_fall": 57 * PS, "ckdb_rise": 58 * PS, "ckdb_fall": 59 * PS}}
FLIPS = {"rise": -0.5 * PS, "fall": 0.0, "duty": [0.0, 0.0]}


# ----------------------------------------------------------------------------
# A synthetic line with known weights
# ----------------------------------------------------------------------------

# Per-stage weight of each delay bit. Bit 2 weighs less than bits 0 and 1 together, so the step
# from code 3 to code 4 runs backward, as a carry can.
STAGE_WEIGHTS = np.array([0.30, 0.55, 0.80, 1.90, 3.90, 7.80]) * PS

# clk_rx's second stage at duty code d: pull-up 3 + d legs, pull-down 5 + 63 - d
STRENGTHS = (3.0, 5.0)


def truth(duty, delay, launch=240 * PS):
    """Edges [node, edge] of a line whose stage delay is linear in the delay bits, fed by a clock
    whose edges move with the reciprocals of the second stage's drive strengths. Rising and
    falling edges run at different speeds."""
    delay_bits = clockmodel.bits(delay, 6)
    rise_stage = 14 * PS + delay_bits @ STAGE_WEIGHTS
    fall_stage = 13 * PS + 1.1 * (delay_bits @ STAGE_WEIGHTS)
    up, down = 1 / (STRENGTHS[0] + duty), 1 / (STRENGTHS[1] + 63 - duty)
    ck_rise = launch - 40 * PS * down + 4 * PS * up
    ck_fall = launch + T / 2 + 60 * PS * down - 50 * PS * up
    edges = np.zeros((9, 2))
    for tap in range(8):
        edges[tap, RISE] = ck_rise + (tap + 1) * rise_stage
        edges[tap, FALL] = ck_fall + (tap + 1) * fall_stage
    edges[MID8, FALL] = edges[7, RISE] + 0.5 * rise_stage
    edges[MID8, RISE] = edges[7, FALL] + 0.5 * fall_stage
    return edges


def sweep_times(reference=0.1e-9):
    """Absolute edge times of every sweep hold, each hold some periods after the last."""
    return {code: truth(*code) + reference + (10 + 2 * index) * T
            for index, code in enumerate(clockmodel.sweep_codes(RULES))}


def synthetic_model(flips=FLIPS):
    return clockmodel.build(sweep_times(), 0.1e-9, flips, LEGS, RULES)


def same_up_to_periods(found, expected):
    """found - expected is one whole number of periods for every edge."""
    shift = (found - expected)[T0, RISE]
    assert abs(shift / T - round(shift / T)) < 1e-9
    assert np.max(np.abs(found - expected - shift)) < 1e-16


# ----------------------------------------------------------------------------
# Superposition
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("duty, delay", [(32, 0), (32, 63), (0, 32), (63, 32), (13, 5), (50, 44), (0, 0), (63, 63)])
def test_edges_at_any_code_pair_are_the_sum_of_the_weights(duty, delay):
    same_up_to_periods(clockmodel.edges(synthetic_model(), duty, delay), truth(duty, delay))


def test_the_carry_step_backward_is_kept():
    model = synthetic_model()
    before = clockmodel.races(model, 32, 3)["delay_rise"]
    after = clockmodel.races(model, 32, 4)["delay_rise"]
    expected = 7.5 * (STAGE_WEIGHTS[2] - STAGE_WEIGHTS[0] - STAGE_WEIGHTS[1])
    assert after - before == pytest.approx(expected, abs=1e-16)
    assert after < before


def test_the_full_scale_hold_sets_the_pairwise_term_and_the_duty_fit_has_its_residual():
    model = synthetic_model()
    assert model.checks["delay_bits"] < 1e-16
    assert np.max(np.abs(clockmodel.pair_term(63, model.delay_weights, model.delay_pairs))) < 1e-18
    assert model.checks["duty_fit"] < 1e-16
    assert model.duty_strengths == pytest.approx(STRENGTHS, rel=1e-4)
    points = sweep_times()
    points[(32, 63)] = points[(32, 63)] - 0.7 * PS
    points[(2, 32)] = points[(2, 32)] + 0.3 * PS
    bent = clockmodel.build(points, 0.1e-9, FLIPS, LEGS, RULES)
    assert bent.checks["delay_bits"] == pytest.approx(0.7 * PS, abs=1e-16)
    assert 0.05 * PS < bent.checks["duty_fit"] < 0.3 * PS
    same_up_to_periods(clockmodel.edges(bent, 32, 63), truth(32, 63) - 0.7 * PS)
    for code in (0, 1, 2, 4, 8, 16, 32):
        same_up_to_periods(clockmodel.edges(bent, 32, code), truth(32, code))


def test_the_pairwise_term_follows_a_delay_that_bends_with_the_load():
    # a stage delay that grows as S - S^2 / 200 ps in the added load S, and no duty change
    def bent(delay):
        added = clockmodel.bits(delay, 6) @ STAGE_WEIGHTS
        stage = 14 * PS + added - added ** 2 / (200 * PS)
        edges = np.zeros((9, 2))
        edges[:8, RISE] = 240 * PS + np.arange(1, 9) * stage
        edges[:8, FALL] = edges[:8, RISE] + T / 2
        edges[MID8, FALL] = edges[7, RISE] + stage / 2
        edges[MID8, RISE] = edges[7, FALL] + stage / 2
        return edges
    points = {code: (bent(code[1]) if code[0] == 32 else truth(*code)) + 0.1e-9 + (10 + 2 * index) * T
              for index, code in enumerate(clockmodel.sweep_codes(RULES))}
    model = clockmodel.build(points, 0.1e-9, FLIPS, LEGS, RULES)
    for code in (31, 47, 55):
        found = clockmodel.edges(model, 32, code)[MID8, FALL] - clockmodel.edges(model, 32, 0)[MID8, FALL]
        expected = bent(code)[MID8, FALL] - bent(0)[MID8, FALL]
        summed = sum(bent(1 << bit)[MID8, FALL] - bent(0)[MID8, FALL] for bit in range(6) if code >> bit & 1)
        assert abs(found - expected) < 0.2 * abs(summed - expected)


def test_the_duty_bits_do_not_add_up_on_a_drive_ratio():
    model = synthetic_model()
    edges = {code: truth(code, 32) for code in (0, 1, 2, 4, 8, 16, 32, 63)}
    high = {code: value[T4, FALL] - value[T4, RISE] for code, value in edges.items()}
    summed = high[0] + sum(high[1 << bit] - high[0] for bit in range(6))
    assert model.checks["duty_bits"] == pytest.approx(abs(high[63] - summed), abs=1e-18)
    assert model.checks["duty_bits"] > 1 * PS


def test_a_sweep_without_a_hold_fails():
    points = sweep_times()
    del points[(32, 4)]
    with pytest.raises(clockmodel.ModelError, match="delay 4"):
        clockmodel.build(points, 0.1e-9, FLIPS, LEGS, RULES)


def test_race_delays_and_duty_error_from_their_edges():
    model = synthetic_model()
    edges = truth(21, 20)
    found = clockmodel.races(model, 21, 20)
    assert found["delay_rise"] == pytest.approx(edges[MID8, FALL] - edges[T0, RISE], abs=1e-16)
    assert found["delay_fall"] == pytest.approx(edges[MID8, RISE] - edges[T0, FALL], abs=1e-16)
    high = edges[T0, FALL] - edges[T0, RISE]
    assert found["skew_rise"] == pytest.approx(found["delay_fall"] - (T - high), abs=1e-16)
    assert found["skew_fall"] == pytest.approx(found["delay_rise"] - high, abs=1e-16)
    error = clockmodel.duty(model, 21, 20)["error"]
    assert error == pytest.approx(edges[T4, FALL] - edges[T4, RISE] - T / 2, abs=1e-16)


def test_edges_placed_across_the_period_boundary():
    times = truth(32, 0)
    placed = clockmodel.place(times + 7 * T, reference=0.0, anchor=2 * PS)
    assert placed[T0, RISE] == pytest.approx(times[T0, RISE] - T, abs=1e-16)
    assert np.max(np.abs(placed - times + T)) < 1e-16


# ----------------------------------------------------------------------------
# Decisions and searches on a line with known flips
# ----------------------------------------------------------------------------

def linear_model(duty_slope=1.5 * PS, t4_bit0=0.0):
    """A line whose 7.5-stage delays rise 2 ps a delay code and whose t4 duty error rises
    duty_slope a duty code, and t4_bit0 more with delay bit 0 set.

    Rise race: skew = 55 ps + 2 ps c - 125 ps, up below -0.5 ps, so up up to code 34.
    Fall race: skew = 60 ps + 2 ps c - 125 ps, up below 0, so up up to code 32.
    t4: error = -4.2 ps + (d - 32) duty_slope, up below 0, so up up to code 34 at 1.5 ps."""
    base = np.zeros((9, 2))
    base[:8, RISE] = np.arange(8) * 10 * PS
    base[:8, FALL] = base[:8, RISE] + T / 2
    base[T4, FALL] += -4.2 * PS
    base[MID8, FALL] = 60 * PS
    base[MID8, RISE] = T / 2 + 55 * PS
    delay_weights = np.zeros((6, 9, 2))
    # a pull-up so strong that 1/(p + d) is a straight line in d over the code range
    strength = 1e6
    duty_coefficients = np.zeros((2, 9, 2))
    duty_coefficients[0, T4, FALL] = -duty_slope * strength ** 2
    for bit in range(6):
        delay_weights[bit, :8, :] = (1 << bit) * 2 * PS * np.arange(8)[:, None] / 7.5
        delay_weights[bit, MID8, :] = (1 << bit) * 2 * PS
    delay_weights[0, T4, FALL] += t4_bit0
    return clockmodel.Model(period=T, rules=RULES, base=base, delay_weights=delay_weights,
                            delay_pairs=np.zeros((9, 2)), duty_strengths=(strength, strength), duty_coefficients=duty_coefficients,
                            duty_ref=32, delay_ref=32, flips=dict(FLIPS), mux=LEGS)


def test_a_vote_is_up_while_mid8_comes_early():
    model = linear_model()
    assert clockmodel.races(model, 32, 34)["up_rise"]
    assert not clockmodel.races(model, 32, 35)["up_rise"]
    assert clockmodel.races(model, 32, 32)["up_fall"]
    assert not clockmodel.races(model, 32, 33)["up_fall"]


def test_duty_det_votes_up_while_the_high_time_is_short():
    model = linear_model()
    assert clockmodel.duty(model, 34, 0)["dup"]
    assert not clockmodel.duty(model, 35, 0)["dup"]
    assert clockmodel.duty(model, 34, 0)["error"] == pytest.approx(-1.2 * PS, abs=0.001 * PS)


@pytest.mark.parametrize("order", [("rise", "fall"), ("fall", "rise")])
def test_the_searches_find_the_known_flips_in_either_race_order(order):
    pick = clockmodel.emulate(linear_model(), clockmodel.Rules(race_order=order))
    assert pick["rise"] == 34
    assert pick["fall"] == 32
    assert pick["delay"] == 33
    assert pick["duty_searched"] == 34
    assert pick["searches"]["rise"]["trials"] == [32, 48, 40, 36, 34, 35]
    assert pick["searches"]["rise"]["decisions"] == [1, 0, 0, 0, 1, 0]


def single_phase(model):
    model.flips = dict(FLIPS) | {"duty": [0.0]}
    return model, clockmodel.Rules(chop_phases=1)


def test_duty_tracking_steps_one_code_per_decision_at_the_final_delay_code():
    # delay bit 0 lengthens t4's high time by 2 ps, so at code 33 duty code 34 reads +0.8 ps and 33 -0.7 ps
    model, rules = single_phase(linear_model(t4_bit0=2.0 * PS))
    pick = clockmodel.emulate(model, rules)
    assert (pick["duty_searched"], pick["delay"]) == (34, 33)
    assert pick["tracking"]["decisions"] == [0, 1] * 8
    assert pick["tracking"]["codes"] == [33, 34] * 8
    assert pick["duty"] == 34
    model, rules = single_phase(linear_model(t4_bit0=-2.0 * PS))
    assert clockmodel.emulate(model, rules)["tracking"]["codes"] == [35, 36] + [37, 36] * 7
    model, rules = single_phase(linear_model())
    assert clockmodel.emulate(model, clockmodel.Rules(chop_phases=1, tracking=0))["duty"] == 34


def test_chopped_tracking_moves_each_phase_at_its_own_code():
    # phase 0 (flip 0) and phase 1 (flip +6 ps) end their searches at delay code 32 on 34 and 38;
    # at delay code 33 their flips lie between 33 and 34 and between 37 and 38, and each phase
    # follows its own
    model = linear_model(t4_bit0=2.0 * PS)
    model.flips = dict(FLIPS) | {"duty": [0.0, 6.0 * PS]}
    pick = clockmodel.emulate(model, clockmodel.Rules(tracking=4))
    assert [pick["searches"]["duty0"]["code"], pick["searches"]["duty1"]["code"]] == [34, 38]
    assert pick["delay"] == 33
    assert pick["tracking"]["decisions"] == [0, 0, 1, 1]
    assert pick["tracking"]["codes"] == [36, 35, 36, 36]
    assert pick["duty"] == 36


def test_chopped_tracking_does_not_drift_between_wide_flips():
    model = linear_model()
    model.flips = dict(FLIPS) | {"duty": [-5 * PS, 5 * PS]}
    pick = clockmodel.emulate(model, clockmodel.Rules(tracking=40))
    # the chopped flip lies at code 34.8; the applied code stays within a code of it
    assert [pick["searches"]["duty0"]["code"], pick["searches"]["duty1"]["code"]] == [31, 38]
    assert all(34 <= code <= 36 for code in pick["tracking"]["codes"])


def test_a_flip_moved_moves_the_pick_the_right_way():
    flips = dict(FLIPS) | {"rise": -4.5 * PS}
    model = linear_model()
    model.flips = flips
    assert clockmodel.emulate(model)["rise"] == 32


def test_the_searches_stop_at_the_code_range():
    model = linear_model()
    model.flips = dict(FLIPS) | {"rise": -200 * PS, "fall": 200 * PS}
    pick = clockmodel.emulate(model)
    assert (pick["rise"], pick["fall"]) == (0, 63)


def test_a_chopped_detector_searches_each_phase_and_takes_the_mean_up():
    model = linear_model()
    model.flips = dict(FLIPS) | {"duty": [0.0, 3.0 * PS]}
    rules = clockmodel.Rules(chop_phases=2, tracking=0)
    pick = clockmodel.emulate(model, rules)
    assert pick["searches"]["duty0"]["code"] == 34
    assert pick["searches"]["duty1"]["code"] == 36
    assert pick["duty_searched"] == 35


@pytest.mark.parametrize("codes, mean", [([3, 4], 4), ([3, 3], 3), ([0, 1], 1), ([62, 63], 63), ([10, 13], 12)])
def test_the_mean_of_the_races_is_rounded_up(codes, mean):
    assert clockmodel.mean_up(codes) == mean


def test_the_delay_code_is_the_mean_of_the_races_rounded_up():
    model = linear_model()
    model.flips = dict(FLIPS) | {"fall": -2 * PS}
    pick = clockmodel.emulate(model)
    assert (pick["rise"], pick["fall"], pick["delay"]) == (34, 31, 33)
    model.flips = dict(FLIPS) | {"fall": -4 * PS}
    assert clockmodel.emulate(model)["delay"] == 32


# ----------------------------------------------------------------------------
# Ring
# ----------------------------------------------------------------------------

def test_positions_eight_to_fifteen_pass_the_complement():
    model = synthetic_model()
    edges = clockmodel.edges(model, 6, 21)
    found = clockmodel.positions(model, 6, 21)
    for position in range(16):
        tap = position % 8
        if position < 8:
            assert found["ckd_rise"][position] == pytest.approx(edges[tap, RISE] + LEGS[0]["ckd_rise"], abs=1e-16)
            assert found["ckd_fall"][position] == pytest.approx(edges[tap, FALL] + LEGS[0]["ckd_fall"], abs=1e-16)
            assert found["ckdb_rise"][position] == pytest.approx(edges[tap, FALL] + LEGS[0]["ckdb_rise"], abs=1e-16)
            assert found["ckdb_fall"][position] == pytest.approx(edges[tap, RISE] + LEGS[0]["ckdb_fall"], abs=1e-16)
        else:
            assert found["ckd_rise"][position] == pytest.approx(edges[tap, FALL] + LEGS[1]["ckd_rise"], abs=1e-16)
            assert found["ckd_fall"][position] == pytest.approx(edges[tap, RISE] + LEGS[1]["ckd_fall"], abs=1e-16)
            assert found["ckdb_rise"][position] == pytest.approx(edges[tap, RISE] + LEGS[1]["ckdb_rise"], abs=1e-16)
            assert found["ckdb_fall"][position] == pytest.approx(edges[tap, FALL] + LEGS[1]["ckdb_fall"], abs=1e-16)


def test_the_ring_has_the_position_runs_form():
    model = synthetic_model()
    ring = clockmodel.ring(model, 6, 21)
    assert len(ring["rise"]) == 17 and len(ring["bar_rise"]) == 17
    assert ring["rise"][16] == ring["rise"][0] and ring["bar_rise"][16] == ring["bar_rise"][0]
    assert all(0 <= value < T for value in ring["rise"] + ring["bar_rise"])
    edges = clockmodel.edges(model, 6, 21)
    assert ring["rise"][9] == pytest.approx(np.mod(edges[1, FALL] + LEGS[1]["ckd_rise"], T), abs=1e-16)
    shape = measure.ring(ring["rise"], ring["bar_rise"], T)
    step = (14 * PS + clockmodel.bits(21, 6) @ STAGE_WEIGHTS)
    assert shape["tap_step_max"] == pytest.approx(step, abs=1e-15)


def test_a_code_outside_the_range_fails():
    with pytest.raises(clockmodel.ModelError):
        clockmodel.edges(synthetic_model(), 64, 3)
    with pytest.raises(clockmodel.ModelError):
        clockmodel.edges(synthetic_model(), 3, 64)


# ----------------------------------------------------------------------------
# Schedule and hold edges
# ----------------------------------------------------------------------------

def test_the_sweep_holds_each_bit_once_and_both_full_scales():
    codes = clockmodel.sweep_codes(RULES)
    assert codes[:8] == [(32, 0), (32, 1), (32, 2), (32, 4), (32, 8), (32, 16), (32, 63), (32, 32)]
    assert codes[8:] == [(0, 32), (1, 32), (2, 32), (4, 32), (8, 32), (16, 32), (63, 32)]
    starts, _, end = clockmodel.sweep_schedule(RULES, 2e-9, delay_mid=125 * PS)
    lengths = np.diff(starts[1:] + [end]) / T
    assert lengths == pytest.approx([2, 2, 2, 2, 2, 3, 2, 2, 2, 2, 2, 2, 2, 2])
    starts, _, end = clockmodel.sweep_schedule(RULES, 2e-9, delay_mid=206 * PS)
    lengths = np.diff(starts[1:] + [end]) / T
    assert lengths == pytest.approx([2, 2, 2, 2, 2, 3, 3, 3, 3, 3, 3, 3, 3, 3])


@pytest.mark.parametrize("delay, periods", [(100 * PS, 2), (174 * PS, 2), (176 * PS, 3), (424 * PS, 3), (426 * PS, 4)])
def test_a_hold_lasts_until_its_last_edge_reaches_mid8(delay, periods):
    # t0 rises LEAD (180 ps) after the change, falls half a period later, and mid8 follows by the
    # delay; MARGIN (20 ps) before the end
    assert clockmodel.hold_periods(delay) == periods


def test_the_first_hold_ends_as_t0_is_about_to_rise():
    settle = clockmodel.aligned_settle(30 * PS, 2e-9)
    assert settle == pytest.approx(2e-9 + 100 * PS, abs=1e-18)
    assert 2e-9 <= settle < 2e-9 + T
    assert np.mod(30 * PS - settle, T) == pytest.approx(clockmodel.LEAD, abs=1e-18)


def square(time, rises, high):
    """A clean 0 to 1 V square wave with 2 ps edges rising at rises."""
    value = np.zeros_like(time)
    for rise in rises:
        value += np.clip((time - rise + 1 * PS) / (2 * PS), 0, 1) - np.clip((time - rise - high + 1 * PS) / (2 * PS), 0, 1)
    return value


def line_wave(stage=20 * PS, start=0.0, count=12):
    time = np.arange(0, count * T, 0.25 * PS)
    rises = start + np.arange(-2, count) * T
    wave = {f"t{tap}": square(time, rises + tap * stage, T / 2) for tap in range(8)}
    wave["mid8"] = 1 - square(time, rises + 7.5 * stage, T / 2)
    return time, wave


def test_hold_edges_run_down_the_line_from_the_first_launch():
    time, wave = line_wave()
    found = clockmodel.hold_edges(time, wave, 1.0, 1.0e-9 - 160 * PS, 1.5e-9)
    assert found[T0, RISE] == pytest.approx(1.0e-9, abs=0.01 * PS)
    assert found[7, RISE] == pytest.approx(1.0e-9 + 140 * PS, abs=0.01 * PS)
    assert found[MID8, FALL] == pytest.approx(1.0e-9 + 150 * PS, abs=0.01 * PS)
    assert found[T0, FALL] == pytest.approx(1.125e-9, abs=0.01 * PS)
    assert found[MID8, RISE] == pytest.approx(1.275e-9, abs=0.01 * PS)


def test_an_edge_that_arrives_after_the_hold_fails():
    time, wave = line_wave(stage=40 * PS)
    with pytest.raises(measure.MeasureError, match="does not reach"):
        clockmodel.hold_edges(time, wave, 1.0, 1.0e-9 - 160 * PS, 1.40e-9)


def test_a_tap_that_never_toggles_fails():
    time, wave = line_wave()
    wave["t5"] = np.zeros_like(time)
    with pytest.raises(measure.MeasureError, match="t5"):
        clockmodel.hold_edges(time, wave, 1.0, 1.0e-9 - 160 * PS, 1.5e-9)


# ----------------------------------------------------------------------------
# Rawfile and the pick inside a run
# ----------------------------------------------------------------------------

def test_a_rawfile_reads_back(tmp_path):
    vectors = {"start": [8e-9, 8.5e-9], "duty": [7, 7], "delay": [33, 32]}
    clockmodel.write_rawfile(tmp_path / "pick.raw", "knitphase pick", vectors)
    found = clockmodel.read_rawfile(tmp_path / "pick.raw")
    assert list(found) == ["start", "duty", "delay"]
    assert found["delay"].tolist() == [33, 32]
    assert found["start"][1] == pytest.approx(8.5e-9, rel=1e-12)


@pytest.mark.parametrize("vectors", [{"start": [1.0, 2.0], "duty": [3.0]}, {"start": [], "duty": []},
                                     {"start": [1.0], "duty": [float("nan")]}])
def test_a_rawfile_that_cannot_be_written_fails(tmp_path, vectors):
    with pytest.raises(clockmodel.ModelError):
        clockmodel.write_rawfile(tmp_path / "pick.raw", "knitphase pick", vectors)
    assert not (tmp_path / "pick.raw").exists()


@pytest.mark.parametrize("text", ["", "Title: x\nNo. Points: 2\nVariables:\n\t0\tstart\tnotype\nValues:\n 0\t1\n",
                                  "garbage\n"])
def test_a_garbled_rawfile_fails(tmp_path, text):
    (tmp_path / "pick.raw").write_text(text)
    with pytest.raises(clockmodel.ModelError):
        clockmodel.read_rawfile(tmp_path / "pick.raw")


def write_inputs(folder, end=8e-9):
    starts, codes, _ = clockmodel.sweep_schedule(RULES, 2e-9)
    (folder / "inputs.json").write_text(json.dumps({"period": T, "vdd": 0.7, "rules": {
        "delay_bits": 6, "duty_bits": 6, "chop_phases": 2, "tracking": 8, "race_order": ["rise", "fall"]},
        "sweep": {"starts": starts, "codes": codes, "end": end}, "flips": FLIPS, "mux": LEGS}))


def test_a_missing_sweep_leaves_no_pick_and_the_run_fails(tmp_path, capsys):
    write_inputs(tmp_path)
    (tmp_path / "pick.raw").write_text("stale")
    assert clockmodel.main(["pick", str(tmp_path)]) == 1
    printed = capsys.readouterr().out
    assert not (tmp_path / "pick.raw").exists()
    with pytest.raises(spice.SimulationError, match="clock model"):
        spice.check("Doing analysis at TEMP = 25\n" + printed, "characterise")


def test_a_sweep_short_of_its_end_leaves_no_pick(tmp_path):
    write_inputs(tmp_path)
    np.savetxt(tmp_path / "characterise_sweep.wave", np.zeros((4, 11)) + np.arange(4)[:, None] * 1e-9)
    assert clockmodel.main(["pick", str(tmp_path)]) == 1
    assert not (tmp_path / "pick.raw").exists()


def test_missing_hold_printouts_fail():
    values = {"sweep_start_1": 2e-9, "sweep_duty_1": 8, "sweep_delay_1": 1, "sweep_start_2": 2.5e-9,
              "sweep_duty_2": 8}
    assert clockmodel.printed_holds(values, "sweep", 2, first=1) == [(2e-9, 8, 1)]
    with pytest.raises(spice.SimulationError, match="sweep hold 2"):
        clockmodel.printed_holds(values, "sweep", 3, first=1)


@pytest.mark.parametrize("pick", [None, "garbled"])
def test_a_run_whose_model_writes_no_pick_fails(tmp_path, pick):
    """The load-and-count part of characterise.sp, on an RC: no rawfile, or one ngspice cannot read."""
    if pick:
        (tmp_path / "pick.raw").write_text("Title: knitphase pick\nNo. Points: 3\nValues:\n 0 1\n")
    deck = """
v1 a 0 pulse(0 1 0 10p 10p 100p 200p)
r1 a b 1k
c1 b 0 10f
.tran 1p 1n
.control
stop when time > 0.5n
run
set run = $curplot
delete all
shell echo model done
load pick.raw
set check = $curplot
setplot $run
let count = 0
let count = length({$check}.start)
if count < 1
  echo "error: the clock model wrote no pick"
  quit 1
end
resume
quit
.endc
"""
    with pytest.raises(spice.SimulationError, match="no pick|RHS"):
        spice.run(deck, tmp_path, "load", {"name": "tt", "process": "tt", "vdd": 0.7, "temp": 25,
                                           "rspread": 1.0, "cspread": 1.0})


# ----------------------------------------------------------------------------
# Short decks: measurements
# ----------------------------------------------------------------------------

def test_clock_points_alternate_and_start_low():
    points = clockdecks.clock_points([100 * PS, 350 * PS], [225 * PS], 0.7)
    assert points[0] == (0.0, 0.0)
    assert points[1] == pytest.approx((92.5 * PS, 0.0))
    assert points[2] == pytest.approx((107.5 * PS, 0.7))
    assert points[4] == pytest.approx((232.5 * PS, 0.0))
    with pytest.raises(spice.SimulationError):
        clockdecks.clock_points([100 * PS, 200 * PS], [300 * PS], 0.7)
    with pytest.raises(spice.SimulationError):
        clockdecks.clock_points([100 * PS], [105 * PS], 0.7)


def test_the_walk_goes_early_and_back():
    skews = clockdecks.walk(late=1 * PS, early=-1 * PS, step=0.5 * PS, settle=2)
    assert np.allclose(np.array(skews) / PS, [1, 1, 1, 0.5, 0, -0.5, -1, -0.5, 0, 0.5, 1])


@pytest.mark.parametrize("late, early", [(1 * PS, -4 * PS), (3 * PS, -3 * PS)])
def test_a_race_flip_is_the_middle_of_its_two_switches(late, early):
    skews = np.array(clockdecks.walk(late=late, early=early, step=0.5 * PS, settle=0))
    down = -2.2 * PS
    up = -1.2 * PS
    turn = int(np.argmin(skews))
    votes = np.array([int(skew < down) if index <= turn else int(skew < up) for index, skew in enumerate(skews)])
    found = clockdecks.flip_of(skews, votes, "rise")
    assert found["flip"] == pytest.approx(-1.75 * PS, abs=0.26 * PS)
    assert found["hysteresis"] == pytest.approx(1.0 * PS, abs=0.51 * PS)


def test_a_race_whose_vote_never_changes_fails():
    skews = np.array(clockdecks.walk(settle=0))
    with pytest.raises(measure.MeasureError, match="0 times"):
        clockdecks.flip_of(skews, np.zeros(len(skews), dtype=int), "fall")


def test_a_race_that_votes_up_when_mid8_is_late_fails():
    skews = np.array(clockdecks.walk(settle=0))
    with pytest.raises(measure.MeasureError):
        clockdecks.flip_of(skews, (skews > -2 * PS).astype(int), "rise")


def test_the_duty_flip_lies_where_the_integrator_crosses_zero():
    flip = clockdecks.flip_between([-1.5 * PS, 1.5 * PS], [-0.017, 0.013], [1, 0])
    assert flip == pytest.approx(-1.5 * PS + 3 * PS * 0.017 / 0.030, abs=1e-18)
    assert flip == pytest.approx(0.2 * PS, abs=1e-15)


@pytest.mark.parametrize("states, decisions", [((-0.017, 0.013), (0, 1)), ((-0.017, 0.013), (1, 1)),
                                               ((0.010, 0.020), (1, 0)), ((0.01, 0.01), (1, 0))])
def test_duty_decisions_that_do_not_bracket_the_flip_fail(states, decisions):
    with pytest.raises(measure.MeasureError):
        clockdecks.flip_between([-1.5 * PS, 1.5 * PS], states, decisions)


def stimulus_lines(text, source):
    found = text.split(source)[1].split("\nv")[0]
    pairs = [line.split() for line in found.split("\n") if line.startswith("+ ") and len(line.split()) == 3]
    return np.array([float(words[1]) for words in pairs]), np.array([float(words[2]) for words in pairs])


def test_the_duty_windows_hold_their_errors():
    opens, decides = clockdecks.duty_schedule(0.5e-9)
    assert len(opens) == 4
    assert decides[0] == pytest.approx(0.5e-9 + 16 * T)
    assert opens[1] == pytest.approx(decides[0] + 4 * T)
    errors = [-1.5 * PS, 1.5 * PS, 4.0 * PS, 7.0 * PS]
    text = clockdecks.duty_stimulus(0.7, 0.4 * PS, errors, opens)
    moments, levels = stimulus_lines(text, "vt4src")
    centres = (moments[1::2] + moments[2::2]) / 2
    falls = centres[levels[2::2] == 0]
    rises = centres[levels[2::2] > 0]
    lows = np.array([rises[rises > fall][0] - fall for fall in falls[:-1]])
    for opened, error in zip(opens, errors):
        inside = (falls[:-1] > opened - T) & (falls[:-1] < opened + 17 * T)
        assert np.sum(inside) >= 17
        assert lows[inside] == pytest.approx(T / 2 + error - 0.4 * PS, abs=0.02 * PS)


def test_chop_changes_once_in_the_dump_between_the_phases():
    opens, decides = clockdecks.duty_schedule(0.5e-9)
    text = clockdecks.duty_stimulus(0.7, 0.0, [0.0] * 4, opens)
    moments, levels = stimulus_lines(text, "vchop")
    changes = moments[1:][np.diff(levels) != 0]
    assert len(changes) == 1
    assert decides[1] < changes[0] < opens[2]
    assert levels[0] == 0 and levels[-1] == pytest.approx(0.7)


def test_phase_one_decisions_are_inverted_as_the_logic_does():
    time = np.arange(0, 8e-9, 0.5 * PS)
    opens = [0.5e-9, 2.5e-9]
    decides = [1.5e-9, 3.5e-9]
    rises = np.arange(0.3e-9, 7.5e-9, T)
    wave = {"t4": square(time, rises, T / 2 + 1 * PS),
            "ckc": square(time, np.array([1.6e-9, 3.6e-9]), 0.5e-9),
            "x": np.where(time < 2e-9, 0.30, 0.32), "y": np.full_like(time, 0.31),
            "dup": np.where(time < 3e-9, 1.0, 0.0)}
    found = clockdecks.duty_windows(time, wave, 1.0, opens, decides, phases=(0, 1))
    assert [window["decision"] for window in found] == [1, 1]
    assert found[0]["state"] == pytest.approx(-0.01, abs=1e-6)
    assert found[1]["state"] == pytest.approx(0.01, abs=1e-6)
    assert found[0]["error"] == pytest.approx(1 * PS, abs=0.01 * PS)


def test_the_bias_error_is_the_mean_over_whole_periods():
    time = np.arange(0, 2e-9, 0.5 * PS)
    wave = {"ck": square(time, 0.3e-9 + np.arange(8) * T, T / 2),
            "rep": np.full_like(time, 0.34),
            "in": 0.345 + 0.05 * np.sin(2 * np.pi * time / T)}
    assert clockdecks.bias_error(time, wave, 1.0) == pytest.approx(0.005, abs=1e-5)
    wave["ck"] = np.zeros_like(time)
    with pytest.raises(measure.MeasureError):
        clockdecks.bias_error(time, wave, 1.0)


@pytest.mark.parametrize("inverted", [False, True])
def test_mux_leg_delays_follow_the_polarity(inverted):
    time = np.arange(0, 2e-9, 0.25 * PS)
    rises = 0.1e-9 + np.arange(8) * T
    t0 = square(time, rises, T / 2)
    start = rises + (T / 2 if inverted else 0)
    wave = {"t0": t0,
            "ckd": square(time, start + 50 * PS, T / 2 + 2 * PS),
            "ckdb": 1 - square(time, start + 47 * PS, T / 2 + 6 * PS)}
    found = clockdecks.leg_delays(time, wave, 1.0, (1.0e-9, 1.5e-9), inverted)
    assert found["ckd_rise"] == pytest.approx(50 * PS, abs=0.05 * PS)
    assert found["ckd_fall"] == pytest.approx(52 * PS, abs=0.05 * PS)
    assert found["ckdb_fall"] == pytest.approx(47 * PS, abs=0.05 * PS)
    assert found["ckdb_rise"] == pytest.approx(53 * PS, abs=0.05 * PS)


def test_a_mux_output_that_never_toggles_fails():
    time = np.arange(0, 2e-9, 0.25 * PS)
    wave = {"t0": square(time, 0.1e-9 + np.arange(8) * T, T / 2), "ckd": np.zeros_like(time),
            "ckdb": np.ones_like(time)}
    with pytest.raises(measure.MeasureError, match="ckd"):
        clockdecks.leg_delays(time, wave, 1.0, (1.0e-9, 1.5e-9), False)


# ----------------------------------------------------------------------------
# Transistor searches of search.sp
# ----------------------------------------------------------------------------

def printout(duty=(((32, 1), (48, 0), (40, 0), (36, 0), (34, 0), (33, 1)),
                   ((32, 1), (48, 0), (40, 0), (36, 0), (34, 1), (35, 0))),
             rise=34, fall=31, track=((1, 34), (0, 34), (0, 33), (1, 34)) * 4):
    """The values search.sp prints for searches that end at the given codes, the duty search in
    both chop phases (codes 33 and 34, mean 34)."""
    values = {}
    for phase, steps in enumerate(duty):
        for step, (trial, decision) in enumerate(steps):
            values[f"duty{phase}_trial_{step}"] = trial
            values[f"duty{phase}_dup_{step + 1}"] = decision
    values["duty0_code"], values["duty1_code"], values["duty_code"] = 33, 34, 34
    for name, code in (("rise", rise), ("fall", fall)):
        search = clockmodel.binary_search(lambda trial: trial <= code, 6)
        for step, (trial, decision) in enumerate(zip(search["trials"], search["decisions"])):
            values[f"{name}_trial_{step}"] = trial
            values[f"{name}_up_{step + 1}"] = decision
        values[f"delay_{name}_code"] = code
    values["delay_code"] = clockmodel.mean_up([rise, fall])
    values["track_start"] = 34
    for step, (decision, code) in enumerate(track, start=1):
        values[f"track_dup_{step}"] = decision
        values[f"track_code_{step}"] = code
    values["duty_applied"] = track[-1][1] if track else 34
    return values


def test_the_transistor_searches_are_read_from_their_decisions():
    found = clockmodel.transistor_searches(printout())
    assert (found["duty_searched"], found["rise"], found["fall"], found["delay"], found["duty"]) == (34, 34, 31, 33, 34)
    assert [found["searches"]["duty0"]["code"], found["searches"]["duty1"]["code"]] == [33, 34]
    # each phase decides at its own code: phase 0 moves 33 to 34, phase 1 34 to 33, and back
    assert found["tracking"] == {"decisions": [1, 0, 0, 1] * 4, "codes": [34, 34, 33, 34] * 4, "applied": 34}
    assert found["searches"]["rise"]["trials"] == [32, 48, 40, 36, 34, 35]


@pytest.mark.parametrize("change", [{"duty_code": 35}, {"duty0_code": 34}, {"duty1_dup_3": 1}, {"rise_up_3": 1},
                                    {"fall_trial_2": 44}, {"delay_code": 32}, {"track_code_2": 35},
                                    {"duty_applied": 35}])
def test_a_search_printout_that_disagrees_with_its_decisions_fails(change):
    with pytest.raises(spice.SimulationError):
        clockmodel.transistor_searches(printout() | change)


@pytest.mark.parametrize("missing", ["duty0_dup_4", "duty1_trial_0", "duty1_code", "rise_trial_5", "fall_up_6",
                                     "delay_code", "track_dup_2", "duty_applied"])
def test_a_search_printout_with_a_line_missing_fails(missing):
    values = printout()
    del values[missing]
    with pytest.raises(spice.SimulationError):
        clockmodel.transistor_searches(values)


def test_a_forced_duty_code_is_held_without_tracking():
    values = printout(track=())
    del values["track_start"]
    values["duty_applied"] = 37
    values["duty_offset_codes"] = 3
    found = clockmodel.transistor_searches(values)
    assert (found["duty_searched"], found["duty"], found["tracking"]["codes"]) == (34, 37, [])
    model = linear_model()
    pick = clockmodel.emulate(model, duty_offset=3)
    assert (pick["duty_searched"], pick["duty"], pick["tracking"]["codes"]) == (34, 37, [])


@pytest.mark.parametrize("first, second", [(0, 2), (2, 0)])
def test_a_model_code_two_off_the_transistors_is_a_fault(first, second):
    transistor = {"duty_searched": 8, "rise": 30, "fall": 30, "delay": 30, "duty": 8}
    model = dict(transistor) | {"rise": 30 + first, "duty": 8 + second}
    rows = {name: faulty for name, _, _, faulty in clockmodel.compare_picks(transistor, model)}
    assert rows["rise"] == (first > 1) and rows["duty"] == (second > 1)
    assert not rows["fall"] and not rows["delay"]
    model = dict(transistor) | {"delay": 29}
    assert not any(faulty for *_, faulty in clockmodel.compare_picks(transistor, model))


def test_the_flip_codes_lie_between_the_search_code_and_the_next():
    model = linear_model()
    pick = clockmodel.emulate(model)
    found = clockmodel.flip_codes(model, pick)
    # rise: skew 2c - 70 ps crosses -0.5 ps at 34.75; fall: 2c - 65 ps crosses 0 at 32.5
    assert found["rise"] == pytest.approx(34.75, abs=1e-9)
    assert found["fall"] == pytest.approx(32.5, abs=1e-9)
    # duty at delay 33: error -4.2 ps + 1.5 ps (d - 32) crosses 0 at 34.8
    assert found["duty"] == pytest.approx(34.8, abs=1e-3)


def test_check_holds_last_as_long_as_their_predicted_delay_needs():
    model = linear_model()
    starts, ends = clockmodel.check_schedule(model, [(8, 33), (8, 63), (8, 0)], 9e-9)
    # 7.5-stage delays 126, 186 and 60 ps
    assert np.diff([9e-9] + ends) / T == pytest.approx([2, 3, 2])
    assert starts == pytest.approx([9e-9] + ends[:-1])


def test_the_stage_delay_is_the_mean_over_both_edges():
    time = np.arange(0, 2e-9, 0.25 * PS)
    rises = 0.1e-9 + np.arange(8) * T
    wave = {"ck": square(time, rises, T / 2), "t0": square(time, rises + 25 * PS, T / 2 + 4 * PS)}
    assert clockdecks.stage_delay(time, wave, 1.0, (1.0e-9, 1.5e-9)) == pytest.approx(27 * PS, abs=0.05 * PS)
    wave["t0"] = np.zeros_like(time)
    with pytest.raises(measure.MeasureError):
        clockdecks.stage_delay(time, wave, 1.0, (1.0e-9, 1.5e-9))


def test_a_flip_measured_at_two_codes_is_a_line_in_the_code():
    assert clockmodel.flip_at([[0, -1.0 * PS], [32, -3.0 * PS]], 16) == pytest.approx(-2.0 * PS)
    assert clockmodel.flip_at([[32, -3.0 * PS], [0, -1.0 * PS]], 48) == pytest.approx(-4.0 * PS)
    assert clockmodel.flip_at(-0.5 * PS, 48) == -0.5 * PS
    model = linear_model()
    # rise skew 2c - 70 ps against a flip of -0.5 ps at code 0 falling to -4.5 ps at code 32
    model.flips = dict(FLIPS) | {"rise": [[0, -0.5 * PS], [32, -4.5 * PS]]}
    pick = clockmodel.emulate(model)
    # 2c - 70 < -0.5 - c/8 holds up to c = 32 (-6 < -4.5), not at 33 (-4 < -4.625)
    assert pick["rise"] == 32


def test_a_flip_at_one_code_only_fails():
    with pytest.raises(clockmodel.ModelError, match="two codes"):
        clockmodel.build(sweep_times(), 0.1e-9, FLIPS | {"rise": [[32, 0.0], [32, 1e-12]]}, LEGS, RULES)


def test_the_duty_fit_needs_five_codes():
    edges = np.stack([truth(code, 32) for code in (0, 8, 15)])
    with pytest.raises(clockmodel.ModelError, match="five"):
        clockmodel.fit_duty([0, 8, 15], edges, 15)


def test_settling_is_the_last_period_outside_the_tolerance():
    time = np.arange(0, 3e-9, 0.25 * PS)
    rises = 0.1e-9 + np.arange(11) * T
    errors = 6 * PS * np.exp(-(rises - 0.1e-9) / 0.4e-9)
    value = np.zeros_like(time)
    for rise, error in zip(rises, errors):
        value += np.clip((time - rise + 1 * PS) / (2 * PS), 0, 1) - np.clip((time - rise - T / 2 - error + 1 * PS) / (2 * PS), 0, 1)
    history, settled = clockmodel.settling(time, {"t4": value}, 1.0, 2.9e-9)
    assert [error for _, error in history[:3]] == pytest.approx(errors[:3], abs=0.01 * PS)
    # the error falls under 0.5 ps above the last one after ln(12) x 0.4 ns, just under 1 ns
    assert settled == pytest.approx(rises[4], abs=1e-15)


def test_pair_skews_read_each_vote_after_its_pair():
    time = np.arange(0, 2e-9, 0.25 * PS)
    rises = 0.1e-9 + np.arange(8) * T
    skews = np.array([2, 1, 0, -1, -2, -3, -4, -5]) * PS
    wave = {"t0": square(time, rises, T / 2), "mid8": square(time, rises + skews, T / 2)}
    up = np.zeros_like(time)
    for rise, skew in zip(rises, skews):
        up[time > rise + 20 * PS] = float(skew < -1.5 * PS)
    wave["up_rise"] = up
    found, votes = clockdecks.pair_skews(time, wave, 1.0, "rise", (0.05e-9, 1.9e-9))
    assert found == pytest.approx(skews[:len(found)], abs=0.01 * PS)
    assert list(votes) == [int(skew < -1.5 * PS) for skew in skews[:len(found)]]


def test_a_line_slower_than_three_quarter_periods_reads_as_early():
    model = linear_model()
    # fall race at code 0: 7.5 stages of 160 ps, then 260 ps, against a high time of 125 ps
    model.base[MID8, FALL] += 100 * PS
    found = clockmodel.races(model, 8, 0)
    assert found["delay_rise"] == pytest.approx(160 * PS, abs=1e-16)
    assert found["skew_fall"] == pytest.approx(35 * PS, abs=1e-16)
    model.base[MID8, FALL] += 100 * PS
    found = clockmodel.races(model, 8, 0)
    assert found["skew_fall"] == pytest.approx(135 * PS - T, abs=1e-16)
    assert found["up_fall"]


# ----------------------------------------------------------------------------
# The short decks' tap load against tap_in
# ----------------------------------------------------------------------------

def devices(text, cell):
    """(model, nfin) of every device line of one subcircuit, fins as written."""
    body = text.split(f".subckt {cell} ", 1)[1].split(".ends", 1)[0]
    found = []
    for line in body.split("\n"):
        words = line.split()
        if words and words[0][0] in "Nn" and len(words) > 5:
            fins = next(word.split("=", 1)[1] for word in words if word.lower().startswith("nfin="))
            found.append((words[0], words[1:5], words[5], fins))
    return found


def test_tap_share_copies_the_devices_tap_in_puts_on_one_tap():
    tap_in = devices((spice.ROOT / "build" / "cells" / "tap_in.spice").read_text(), "tap_in")
    share = devices((spice.ROOT / "spice" / "rx_char.sp").read_text(), "tap_share")
    # tap_in's devices on tap 0: those with t0 as a terminal, those gated by what they drive, and
    # the enable devices in series with these
    first = [device for device in tap_in if "t0" in device[1]]
    driven = {node for _, nodes, _, _ in first for node in nodes if node not in ("t0", "vdd", "vss")}
    second = [device for device in tap_in if device[1][1] in driven]
    inner = {node for _, nodes, _, _ in second for node in (nodes[0], nodes[2]) if node not in ("vdd", "vss")}
    third = [device for device in tap_in if device not in second and ({device[1][0], device[1][2]} & inner)]
    assert len(first) == 4 and len(second) == 4 and len(third) == 4
    expected = sorted((model, int(fins)) for _, _, model, fins in first + second + third)
    found = sorted((model, int(fins.strip("{}").split("*")[0])) for _, _, model, fins in share)
    assert found == expected
    assert all(fins.strip("{}").endswith("*copies") for *_, fins in share)
