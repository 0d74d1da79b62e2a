# ----------------------------------------------------------------------------
# test_lanemodel.py    lane model on tables with known answers
# ----------------------------------------------------------------------------

import json

import numpy as np
import pytest

from knitphase import clockmodel, lanemodel

UI = lanemodel.UI
T = lanemodel.PERIOD
STEPS = int(round(UI / lanemodel.STEP))
VDD = 0.7
VREF = 0.75 * VDD
HEIGHT = 0.2
EDGE = 10e-12
LAG = 300e-12


# ----------------------------------------------------------------------------
# Synthetic tables
# ----------------------------------------------------------------------------

def trapezoid(offsets, start, height, edge=EDGE):
    """height from start to start + UI, with linear edges of `edge` centred on the bit boundaries."""
    return height * np.interp(offsets, [start - edge / 2, start + edge / 2, start + UI - edge / 2, start + UI + edge / 2],
                              [0.0, 1.0, 1.0, 0.0], left=0.0, right=0.0)


def clock(stage_code=32, per_code=0.1e-12):
    """A uniform line whose stage delay is T/15 at code stage_code, 50 % duty, mux legs of no delay."""
    stages = np.array([0, 1, 2, 3, 4, 5, 6, 7, 7.5])
    stage = T / 15 - stage_code * per_code
    base = np.zeros((9, 2))
    base[:8, 0] = stages[:8] * stage
    base[:8, 1] = T / 2 + stages[:8] * stage
    base[8, 1] = 7.5 * stage
    base[8, 0] = T / 2 + 7.5 * stage
    weights = np.zeros((6, 9, 2))
    for bit in range(6):
        weights[bit, :, 0] = stages * per_code * (1 << bit)
        weights[bit, :, 1] = stages * per_code * (1 << bit)
        weights[bit, 8, :] = 7.5 * per_code * (1 << bit)
        weights[bit, 0, :] = 0.0
    legs = {"ckd_rise": 0.0, "ckd_fall": 0.0, "ckdb_rise": 0.0, "ckdb_fall": 0.0}
    return {"period": T, "rules": {"delay_bits": 6, "duty_bits": 6, "chop_phases": 2, "tracking": 8,
                                   "race_order": ["rise", "fall"]},
            "base": base.tolist(), "delay_weights": weights.tolist(), "delay_pairs": np.zeros((9, 2)).tolist(),
            "duty_strengths": [10.0, 10.0], "duty_coefficients": np.zeros((2, 9, 2)).tolist(),
            "duty_ref": 32, "delay_ref": 32, "flips": {"rise": 0.0, "fall": 0.0, "duty": [0.0, 0.0]},
            "mux": {"0": dict(legs), "1": dict(legs)}}


def tables(post=0.0, aggressor=0.0, aperture=10e-12, rj=0.0, noise=0.0, sigma=0.0):
    """A victim pulse of HEIGHT for one UI after LAG (and a post cursor), the eye centre at LAG + UI / 2."""
    offsets = -2 * UI + np.arange(22 * STEPS) * 1e-12
    victim = trapezoid(offsets, LAG, HEIGHT) + trapezoid(offsets, LAG + UI, post)
    other = trapezoid(offsets, LAG, aggressor)
    return {"format": 2, "generator": "tests/test_lanemodel.py", "corner": {"name": "nokit"},
            "vdd": VDD, "vref": VREF, "unit": UI, "period": T, "reference": 100e-12, "aperture": aperture,
            "pulse": {"step": 1e-12, "start": -2 * UI, "baseline": VREF - HEIGHT / 2, "victim": victim.tolist(),
                      "aggressor1": other.tolist(), "aggressor2": other.tolist()},
            "clock": clock(),
            "sampler": {"offset_sigma": sigma, "resolution": 34e-12},
            "assumed": {"rj_rms": rj, "noise_rms": noise},
            "first_cut": {"data": 0, "early": 14, "late": 2, "code": 32, "duty": 32, "eye_centre": LAG + UI / 2,
                          "eye_height": HEIGHT, "eye_width": UI - EDGE}}


def centred(found, offset=0.0):
    """The data position and a skew putting the rising instant offset after the eye centre."""
    lane = lanemodel.checked(found)
    ring = lanemodel.clock_at(lane, 32, 32)
    instant = ring["ckd"][0] + lane.aperture
    skew = instant - offset - (LAG + UI / 2)
    return skew - UI * np.floor(skew / UI)


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def test_synthetic_tables_pass_the_check():
    lane = lanemodel.checked(tables())
    assert lane.vref == pytest.approx(VREF)
    assert lanemodel.cursors(lane) == 22


@pytest.mark.parametrize("damage", [
    lambda t: t.pop("pulse"),
    lambda t: t.pop("clock"),
    lambda t: t.update(format=1),
    lambda t: t["pulse"]["victim"].__setitem__(40, float("nan")),
    lambda t: t["pulse"].update(victim=t["pulse"]["victim"][:-7]),
    lambda t: t["pulse"].update(victim="garbled"),
    lambda t: t["clock"].update(base=[[0.0, 0.0]] * 8),
    lambda t: t["clock"]["mux"].pop("1"),
    lambda t: t["clock"]["flips"].update(duty=[0.0]),
    lambda t: t["sampler"].pop("offset_sigma"),
    lambda t: t["assumed"].update(rj_rms=-1e-12),
    lambda t: t["first_cut"].update(data=16),
    lambda t: t.update(unit=2 * UI),
])
def test_damaged_tables_fail(damage):
    found = tables()
    damage(found)
    with pytest.raises(lanemodel.LaneModelError):
        lanemodel.checked(found)


def test_missing_tables_file_fails(tmp_path):
    with pytest.raises(lanemodel.LaneModelError):
        lanemodel.load("nokit", tmp_path)


def test_garbled_tables_file_fails(tmp_path):
    (tmp_path / "nokit.json").write_text("{format: 2")
    with pytest.raises(lanemodel.LaneModelError):
        lanemodel.load("nokit", tmp_path)


def test_clock_table_round_trips():
    model = lanemodel.clock_model(clock())
    again = lanemodel.clock_model(json.loads(json.dumps(lanemodel.clock_table(model))))
    assert np.array_equal(model.base, again.base)
    assert clockmodel.emulate(model)["delay"] == clockmodel.emulate(again)["delay"]


# ----------------------------------------------------------------------------
# Superposition and replay
# ----------------------------------------------------------------------------

def test_single_bit_gives_its_pulse():
    lane = lanemodel.checked(tables())
    times = np.array([LAG + UI / 2, LAG + 3 * UI / 2, 5 * UI + LAG + UI / 2])
    bits = np.zeros(10, dtype=int)
    bits[5] = 1
    lines = {"victim": (bits, False), "aggressor1": ([0], True), "aggressor2": ([0], True)}
    volts = lanemodel.superpose(lane, times, lines)
    assert volts == pytest.approx([lane.base, lane.base, lane.base + HEIGHT])


def test_skew_of_one_line_moves_that_line_alone():
    lane = lanemodel.checked(tables(aggressor=0.03))
    times = np.array([LAG + UI / 2, LAG + 3 * UI / 2])
    lines = {"victim": ([1], False), "aggressor1": ([1, 0], False), "aggressor2": ([0], False)}
    alike = lanemodel.superpose(lane, times, lines, UI)
    apart = lanemodel.superpose(lane, times, lines, {"aggressor1": UI})
    assert alike == pytest.approx([lane.base, lane.base + HEIGHT + 0.03])
    assert apart == pytest.approx([lane.base + HEIGHT, lane.base + 0.03])


def test_replay_eye_of_a_single_cursor():
    found = tables()
    skew = centred(found)
    result = lanemodel.replay(found, found["first_cut"], skew=skew)
    assert result["eye_height"] == pytest.approx(HEIGHT, abs=1e-4)
    assert result["margin_early"] + result["margin_late"] == pytest.approx(UI, abs=1.5e-12)


def test_replay_post_cursor_closes_the_eye_by_its_height():
    found = tables(post=0.05)
    result = lanemodel.replay(found, found["first_cut"], skew=centred(found))
    assert result["eye_height"] == pytest.approx(HEIGHT - 0.05, abs=1e-4)


@pytest.mark.parametrize("late", [20e-12, -20e-12])
def test_replay_margins_follow_the_instant(late):
    found = tables()
    result = lanemodel.replay(found, found["first_cut"], skew=centred(found, late))
    assert result["margin_late_rise"] == pytest.approx(UI / 2 - late, abs=1.5e-12)
    assert result["margin_early_rise"] == pytest.approx(UI / 2 + late, abs=1.5e-12)


@pytest.mark.parametrize("duty_shift", [15e-12, -15e-12])
def test_replay_takes_the_worse_sampler(duty_shift):
    found = tables()
    found["clock"]["mux"]["0"]["ckdb_rise"] = duty_shift
    found["clock"]["mux"]["1"]["ckdb_rise"] = duty_shift
    result = lanemodel.replay(found, found["first_cut"], skew=centred(found))
    assert result["margin_early"] == min(result["margin_early_rise"], result["margin_early_fall"])
    assert result["margin_late"] == min(result["margin_late_rise"], result["margin_late_fall"])
    assert result["margin_late_fall"] == pytest.approx(UI / 2 - duty_shift, abs=1.5e-12)
    assert result["margin"] == pytest.approx(UI / 2 - abs(duty_shift), abs=1.5e-12)


def test_replay_refuses_a_bad_code():
    found = tables()
    with pytest.raises(lanemodel.LaneModelError):
        lanemodel.replay(found, {"data": 0, "early": 14, "late": 2, "code": 64, "duty": 32})


# ----------------------------------------------------------------------------
# Link
# ----------------------------------------------------------------------------

def test_link_early_and_late_are_folded_ring_distances():
    link = lanemodel.Link(tables())
    found = link.instants(32, 32, 1, 14, 3)
    assert found["early"] == pytest.approx(-2.5 * T / 15, abs=1e-15)
    assert found["late"] == pytest.approx(2 * T / 15, abs=1e-15)
    assert found["fall"] == pytest.approx(T / 2, abs=1e-15)


def test_link_reads_the_sent_bits_at_the_eye_centre():
    found = tables()
    link = lanemodel.Link(found, skew=centred(found))
    words = [link.word(32, 32, 0, 0, 14, 2) for _ in range(6)]
    for word in words[1:]:
        serial = np.stack([word["rise"], word["fall"]], axis=1).reshape(-1).tolist()
        assert serial == word["expected"]
        assert word["early"] == word["rise"] and word["late"] == word["rise"]
    assert words[0]["sent"] == [(0xF350 >> (15 - bit)) & 1 for bit in range(16)]


@pytest.mark.parametrize("early, late, wrong", [(11, 2, "early"), (14, 5, "late")])
def test_link_sampler_past_an_edge_misses(early, late, wrong):
    found = tables()
    link = lanemodel.Link(found, skew=centred(found))
    link.send_prbs()
    errors = {"early": 0, "late": 0}
    for _ in range(12):
        word = link.word(32, 32, 0, 0, early, late)
        for name in errors:
            errors[name] += sum(a != b for a, b in zip(word[name], word["rise"]))
    assert errors[wrong] > 10
    assert errors["early" if wrong == "late" else "late"] == 0


def test_link_votes_follow_the_delay_code():
    link = lanemodel.Link(tables())
    slow = link.word(32, 20, 0, 0, 14, 2)
    fast = link.word(32, 44, 0, 0, 14, 2)
    assert (slow["up_rise"], slow["up_fall"]) == (1, 1)
    assert (fast["up_rise"], fast["up_fall"]) == (0, 0)


def test_link_dup_is_inverted_in_chop_phase_one():
    link = lanemodel.Link(tables())
    first = link.word(32, 32, 0, 0, 14, 2)
    second = link.word(32, 32, 1, 0, 14, 2)
    assert first["duty_up"] == second["duty_up"]
    assert second["dup"] == 1 - first["dup"]


def test_link_forward_turn_moves_two_bits():
    found = tables()
    link = lanemodel.Link(found, skew=centred(found))
    link.send_prbs()
    link.word(32, 32, 0, 0, 14, 2)
    start = link.word(32, 32, 0, 0, 14, 2)
    for position in list(range(1, 16)) + [0]:
        link.word(32, 32, 0, position, position, position)
    after = link.word(32, 32, 0, 0, 14, 2)

    def lag(word):
        first = 16 * word["word"]
        return [n - first for n in range(max(0, first - 20), first + 20)
                if link.bits[n:n + 16].tolist() == word["expected"]]

    assert lag(after) == [value + 2 for value in lag(start)]


def test_link_without_transitions_sends_a_constant():
    link = lanemodel.Link(tables(), transitions=False)
    link.send_prbs()
    words = [link.word(32, 32, 0, 0, 14, 2) for _ in range(4)]
    assert all(set(word["sent"]) == {1} for word in words)


def test_link_is_repeatable_with_its_seed():
    found = tables(rj=3e-12, noise=20e-3, sigma=5e-3)
    first = [lanemodel.Link(found, seed=7).word(32, 32, 0, 3, 1, 5) for _ in range(2)]
    assert first[0] == first[1]


def test_link_narrower_eye_misses_near_the_edge():
    found = tables()
    errors = []
    for scale in (1.0, 0.5):
        link = lanemodel.Link(found, skew=centred(found, 40e-12), eye_scale=scale)
        link.send_prbs()
        count = 0
        for _ in range(20):
            word = link.word(32, 32, 0, 0, 14, 2)
            serial = np.stack([word["rise"], word["fall"]], axis=1).reshape(-1)
            count += int(np.sum(serial != np.array(word["expected"])))
        errors.append(count)
    assert errors[0] == 0 and errors[1] > 0


def test_eye_scale_for_a_width():
    found = tables()
    assert lanemodel.eye_scale_for(found, (UI - EDGE) / 2) == pytest.approx(0.5)
    with pytest.raises(lanemodel.LaneModelError):
        lanemodel.eye_scale_for(found, 2 * UI)


@pytest.mark.parametrize("arguments", [dict(skew=25.0), dict(eye_scale=0.0), dict(eye_scale=1.5)])
def test_link_refuses_bad_arguments(arguments):
    with pytest.raises(lanemodel.LaneModelError):
        lanemodel.Link(tables(), **arguments)


def test_link_refuses_a_bad_position():
    link = lanemodel.Link(tables())
    with pytest.raises(lanemodel.LaneModelError):
        link.word(32, 32, 0, 16, 14, 2)


def test_drift_moves_the_instants():
    found = tables()
    link = lanemodel.Link(found)
    before = link.instants(32, 32, 0, 14, 2)["target"]
    link.drift(5.0)
    assert link.instants(32, 32, 0, 14, 2)["target"] - before == pytest.approx(5e-12, abs=1e-16)
    with pytest.raises(lanemodel.LaneModelError):
        link.drift(5e-12)


# ----------------------------------------------------------------------------
# Statistical eye
# ----------------------------------------------------------------------------

def test_isi_density_of_two_terms():
    density = lanemodel.isi_density([2e-3, -1e-3], -1e-3, 4, 1e-3)
    assert density == pytest.approx([0.25, 0.25, 0.25, 0.25])


def test_statistical_margin_of_a_clean_pulse():
    found = tables(rj=1e-12, noise=1e-3)
    lane = lanemodel.checked(found)
    shifts, rates = lanemodel.bathtub(lane, LAG + UI / 2, offset=0.0)
    early, late = lanemodel.tub_margins(shifts, rates)
    # the crossings lie UI / 2 either side; random jitter takes about 7 sigma of each
    assert early == pytest.approx(UI / 2 - 7e-12, abs=1.5e-12)
    assert late == pytest.approx(UI / 2 - 7e-12, abs=1.5e-12)


@pytest.mark.parametrize("late", [20e-12, -20e-12])
def test_statistical_margin_takes_the_smaller_side(late):
    found = tables(rj=1e-12, noise=1e-3)
    lane = lanemodel.checked(found)
    shifts, rates = lanemodel.bathtub(lane, LAG + UI / 2 + late, offset=0.0)
    early_side, late_side = lanemodel.tub_margins(shifts, rates)
    assert late_side - early_side == pytest.approx(-2 * late, abs=2e-12)


def test_statistical_eye_reports_the_worse_side_in_ui():
    found = tables(rj=1e-12, noise=1e-3)
    result = lanemodel.statistical_eye(found, found["first_cut"])
    assert result["margin"] == min(result["margin_early"], result["margin_late"])
    assert 0 < result["margin"] < 0.5


def test_tub_margins_of_a_closed_instant_are_zero():
    shifts = np.arange(-5, 6) * 1e-12
    assert lanemodel.tub_margins(shifts, np.ones(11)) == (0.0, 0.0)


# ----------------------------------------------------------------------------
# Tables from a plan
# ----------------------------------------------------------------------------

def plan_run(aggressor=0.01):
    """A pulse run as bench.pulse_response returns it: isolated ones at 24, 48 and 72, ones from 90."""
    time = np.arange(-100e-12, 112 * UI, 1e-12)
    base = VREF - HEIGHT / 2
    pad = np.full(time.shape, base)
    pad += trapezoid(time, 24 * UI + LAG, HEIGHT) + trapezoid(time, 48 * UI + LAG, aggressor)
    pad += trapezoid(time, 72 * UI + LAG, aggressor)
    for bit in range(90, 112):
        pad += trapezoid(time, bit * UI + LAG, HEIGHT)
    return {"time": time, "pad": pad, "stop": time[-1], "bits": {"victim": 24, "aggressor1": 48, "aggressor2": 72,
                                                                "ones": 90}}


def test_tables_from_plan_cut_the_responses():
    model = {"model": lanemodel.clock_model(clock())}
    table = {"pulse": plan_run(), "aperture": 10e-12, "aperture_rise": 9e-12, "aperture_fall": 11e-12,
             "choice": {"data": 0, "early": 14, "late": 2, "code": 32, "duty": 32, "eye_centre": LAG + UI / 2,
                        "eye_height": HEIGHT, "eye_width": UI - EDGE}}
    point = {"name": "nokit", "process": "tt", "vdd": VDD, "temp": 25, "rspread": 1.0, "cspread": 1.0}
    found = json.loads(json.dumps(lanemodel.tables_from_plan(point, model, table)))
    lane = lanemodel.checked(found)
    assert lane.base == pytest.approx(VREF - HEIGHT / 2)
    assert lane.reference == pytest.approx(100e-12)
    assert lanemodel.response_at(lane, "victim", [LAG + UI / 2])[0] == pytest.approx(HEIGHT)
    # the second aggressor's cut must stop before the victim's run of ones
    assert np.max(lane.pulses["aggressor2"]) == pytest.approx(0.01)
    assert found["pulse"]["ones_level"] == pytest.approx(found["pulse"]["ones_superposed"])
    assert found["sampler"]["source"]["offset_sigma"].startswith("assumed")
    assert "tables --corner nokit" in found["generator"]


def test_tables_from_plan_take_a_measured_sampler():
    model = {"model": lanemodel.clock_model(clock())}
    table = {"pulse": plan_run(), "aperture": 10e-12, "aperture_rise": 9e-12, "aperture_fall": 11e-12,
             "choice": {"data": 0, "early": 14, "late": 2, "code": 32, "duty": 32, "eye_centre": LAG + UI / 2,
                        "eye_height": HEIGHT, "eye_width": UI - EDGE}}
    point = {"name": "nokit", "process": "tt", "vdd": VDD, "temp": 25, "rspread": 1.0, "cspread": 1.0}
    found = lanemodel.tables_from_plan(point, model, table, {"offset_sigma": 4e-3, "resolution": 30e-12})
    assert found["sampler"]["offset_sigma"] == 4e-3
    assert found["sampler"]["source"]["resolution"] == "blocks bench"


@pytest.mark.parametrize("corner", sorted(path.stem for path in lanemodel.TABLES.glob("*.json")))
def test_committed_tables_load(corner):
    found = lanemodel.load(corner)
    assert found["generator"] == f"python -m knitphase.lanemodel tables --corner {corner}"
    lane = lanemodel.checked(found)
    link = lanemodel.Link(found)
    first = found["first_cut"]
    word = link.word(first["duty"], first["code"], 0, first["data"], first["early"], first["late"])
    assert len(word["rise"]) == 8 and len(word["sent"]) == 16
    assert lane.corner == corner


# ----------------------------------------------------------------------------
# Pulse check, skew sweep, lane comparison
# ----------------------------------------------------------------------------

def test_pulse_check_finds_gain_and_delay_of_the_fft_pulse():
    from knitphase import channel
    network = channel.network(channel.grid().f)
    time, expected = channel.pulse_response(network, channel.TX + channel.VIC, channel.RX + channel.VIC,
                                            width=UI, rise=lanemodel.TX_EDGE, start=0.0)
    found = tables()
    offsets = -2 * UI + np.arange(22 * STEPS) * 1e-12
    found["pulse"]["victim"] = (0.5 * np.interp(offsets - 100e-12, time, expected, left=0.0)).tolist()
    result = lanemodel.pulse_check(found)
    assert result["model_pulse_fft_error_pct"] < 0.1
    assert result["model_pulse_fft_gain"] == pytest.approx(0.5, rel=1e-3)
    assert result["model_pulse_fft_delay_ps"] == pytest.approx(100, abs=0.5)


def test_pulse_check_sees_a_wider_pulse():
    found = tables()
    result = lanemodel.pulse_check(found)
    assert result["model_pulse_fft_error_pct"] > 5


@pytest.mark.parametrize("post", [0.0, 0.04])
def test_skew_sweep_keeps_the_eye_at_the_picked_position(post):
    result = lanemodel.skew_sweep(tables(post=post), "nokit", step=5e-12)
    assert len(result["rows"]) == 25
    assert result["worst"]["eye_height"] == pytest.approx(HEIGHT - post, abs=1e-4)
    with pytest.raises(lanemodel.LaneModelError):
        lanemodel.skew_sweep(tables(), "ss")


def test_compare_lane_gives_relative_errors():
    found = tables()
    codes = found["first_cut"]
    model = lanemodel.replay(found, codes)
    figures = {"sch_eye_height_mv": model["eye_height"] * 2e3, "sch_margin_early_ps": model["margin"] * 0.5e12,
               "sch_margin_late_ps": 1e3}
    result = lanemodel.compare_lane(found, codes, figures)
    assert result["model_eye_error_pct"] == pytest.approx(50)
    assert result["model_margin_error_pct"] == pytest.approx(100)
    with pytest.raises(lanemodel.LaneModelError):
        lanemodel.compare_lane(found, codes, {"sch_eye_height_mv": 100.0})


def test_record_rows_are_read(tmp_path):
    path = tmp_path / "figures.csv"
    rows = ["bench,corner,figure,value"] + [f"lane,nokit,{name},{value}" for name, value in (
        ("model_data_position", 2), ("model_early_position", 0), ("model_late_position", 4), ("model_trim_code", 19),
        ("model_duty_code", 25), ("sch_eye_height_mv", 150.0), ("sch_margin_early_ps", 50.0),
        ("sch_margin_late_ps", 40.0))]
    path.write_text("\n".join(rows) + "\n")
    found = lanemodel.recorded("nokit", path)
    assert found["codes"] == {"data": 2, "early": 0, "late": 4, "code": 19, "duty": 25}
    assert found["margin_late"] == pytest.approx(40e-12)
    path.write_text("\n".join(rows[:-1]) + "\n")
    with pytest.raises(lanemodel.LaneModelError):
        lanemodel.recorded("nokit", path)


@pytest.mark.parametrize("shift", [0.02, -0.02])
def test_bathtub_takes_the_worse_offset_side(shift):
    found = tables(rj=0.0, noise=2e-3)
    found["pulse"]["baseline"] = VREF - HEIGHT / 2 + shift
    lane = lanemodel.checked(found)
    shifts, rates = lanemodel.bathtub(lane, LAG + UI / 2, span=2e-12, offset=0.09)
    one_side = [lanemodel.error_rate(lane, LAG + UI / 2, VREF + sign * 0.09, 2e-3) for sign in (1, -1)]
    middle = int(np.argmin(np.abs(shifts)))
    assert rates[middle] == pytest.approx(max(one_side))
    assert max(one_side) > 100 * min(one_side)


def test_the_replay_takes_the_lane_runs_own_bits():
    from knitphase import bench
    from knitphase.prbs import prbs7
    bits = lanemodel.lane_bits()
    assert list(bits["victim"][:127]) == list(prbs7(127))
    for name in ("victim", "aggressor1", "aggressor2"):
        assert list(bits[name]) == list(bench.sequence(name, bench.LANE_BITS))
