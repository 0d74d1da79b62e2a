# ----------------------------------------------------------------------------
# test_rxseeds.py    clk_rx trim codes over mismatch seeds
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from knitphase import rxseeds

PS     = 1e-12
PERIOD = 250e-12
VDD    = 0.7
EDGE   = 10e-12


def clock(errors, starts, end, phase=30e-12, step=0.1e-12):
    """ck with the given duty error (high time less T/2) in each hold, 10 ps linear edges."""
    time = np.arange(0.0, end, step)
    wave = np.zeros_like(time)
    rise = phase
    while rise < end:
        hold = max(index for index, start in enumerate(starts) if start <= rise)
        fall = rise + PERIOD / 2 + errors[hold]
        wave += np.clip((time - rise) / EDGE + 0.5, 0, 1) - np.clip((time - fall) / EDGE + 0.5, 0, 1)
        rise += PERIOD
    return time, wave * VDD


def linear(lsb=1.0 * PS, offset=-31.5 * PS):
    return offset + lsb * np.arange(64)


# ----------------------------------------------------------------------------
# Holds
# ----------------------------------------------------------------------------

def test_each_hold_reads_its_own_duty_error():
    starts = [0.0, 2e-9, 2.75e-9, 3.5e-9]
    errors = [3 * PS, -7 * PS, 12 * PS, -1 * PS]
    time, ck = clock(errors, starts, 4.25e-9)
    found = rxseeds.hold_duties(time, ck, VDD, starts, 4.25e-9)
    assert found == pytest.approx(errors, abs=0.05 * PS)


def test_an_inverted_clock_reads_the_other_sign():
    starts = [0.0, 2e-9]
    time, ck = clock([5 * PS, 5 * PS], starts, 2.75e-9)
    found = rxseeds.hold_duties(time, VDD - ck, VDD, starts, 2.75e-9)
    assert found == pytest.approx([-5 * PS, -5 * PS], abs=0.05 * PS)


def test_a_hold_without_a_whole_period_fails():
    starts = [0.0, 2e-9]
    time, ck = clock([0.0, 0.0], starts, 2.3e-9)
    with pytest.raises(rxseeds.SeedError, match="hold 1"):
        rxseeds.hold_duties(time, ck, VDD, starts, 2.3e-9)


def test_a_dead_clock_fails():
    time = np.arange(0.0, 3e-9, 1e-12)
    with pytest.raises(rxseeds.SeedError):
        rxseeds.hold_duties(time, np.full_like(time, VDD), VDD, [0.0, 2e-9], 2.75e-9)


def test_printed_holds_are_read_in_order():
    values = {"hold_code_0": 2.0, "hold_start_0": 0.0, "hold_code_1": 17.0, "hold_start_1": 2e-9}
    assert rxseeds.printed_holds(values) == ([2, 17], [0.0, 2e-9])


@pytest.mark.parametrize("values", [
    {"hold_code_0": 2.0, "hold_start_0": 0.0},
    {"hold_code_0": 2.0, "hold_start_0": 0.0, "hold_code_1": 17.0},
    {"hold_code_0": 2.0, "hold_start_0": 0.0, "hold_code_1": 17.5, "hold_start_1": 2e-9},
    {"hold_code_0": 2.0, "hold_start_0": 0.0, "hold_code_1": 64.0, "hold_start_1": 2e-9},
    {"hold_code_0": 2.0, "hold_start_0": 2e-9, "hold_code_1": 17.0, "hold_start_1": 2e-9},
])
def test_garbled_holds_fail(values):
    with pytest.raises(rxseeds.SeedError):
        rxseeds.printed_holds(values)


# ----------------------------------------------------------------------------
# Trimming code
# ----------------------------------------------------------------------------

def test_crossing_of_a_rising_and_a_falling_curve():
    curve = linear()
    assert rxseeds.crossing(curve, 0.0) == pytest.approx(31.5)
    assert rxseeds.crossing(curve, -20.25 * PS) == pytest.approx(11.25)
    assert rxseeds.crossing(-curve, 20.25 * PS) == pytest.approx(11.25)


def test_a_target_beyond_the_range_lands_outside_it():
    curve = linear()
    assert rxseeds.crossing(curve, -33.5 * PS) == pytest.approx(-2.0)
    assert rxseeds.crossing(curve, 34.5 * PS) == pytest.approx(66.0)


def test_a_curve_that_turns_back_fails():
    curve = linear()
    curve[32] = curve[30]
    with pytest.raises(rxseeds.SeedError, match="monotonic"):
        rxseeds.crossing(curve, 0.0)
    with pytest.raises(rxseeds.SeedError):
        rxseeds.crossing(curve[:40], 0.0)


def test_a_seed_offset_moves_its_code_by_offset_over_lsb():
    nominal = linear(lsb=1.2 * PS)
    codes = [2, 17, 32, 47, 61]
    errors = [nominal[code] + 6 * PS for code in codes]
    found = rxseeds.trim_seed(nominal, codes, errors, target=nominal[40])
    assert found["code"] == pytest.approx(35.0)
    assert found["low"] == pytest.approx(35.0) and found["high"] == pytest.approx(28.0)
    assert found["lsb"] == pytest.approx(1.2 * PS)


def test_the_seed_difference_is_interpolated_between_its_codes():
    nominal = linear()
    codes = [2, 32]
    errors = [nominal[2] + 2 * PS, nominal[32] + 8 * PS]
    curve = rxseeds.seed_curve(nominal, codes, errors)
    assert curve[17] - nominal[17] == pytest.approx(5 * PS)
    assert curve[0] - nominal[0] == pytest.approx(2 * PS)
    assert curve[63] - nominal[63] == pytest.approx(8 * PS)


# ----------------------------------------------------------------------------
# Summary
# ----------------------------------------------------------------------------

def seeds_with(offsets, nominal):
    codes = [2, 17, 32, 47, 61]
    return {seed: (codes, [nominal[code] + offset for code in codes]) for seed, offset in offsets.items()}


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_the_worst_distance_is_taken_on_each_side(order):
    nominal = linear()
    offsets = dict(zip(order, (10 * PS, -20 * PS)))
    result = rxseeds.summary(nominal, seeds_with(offsets, nominal), lane_code=31.5)
    codes = {seed: entry["code"] for seed, entry in result["seeds"].items()}
    seed_low, seed_high = (order[0], order[1])
    assert codes[seed_low] == pytest.approx(21.5) and codes[seed_high] == pytest.approx(51.5)
    assert result["worst_low"] == pytest.approx(21.5)
    assert result["worst_high"] == pytest.approx(11.5)


def test_a_seed_near_an_end_has_no_codes_to_spare():
    nominal = linear()
    result = rxseeds.summary(nominal, seeds_with({1: 0.0, 2: 30.5 * PS, 3: -1 * PS}, nominal), lane_code=31.5)
    assert result["seeds"][2]["code"] == pytest.approx(1.0)
    assert result["worst_low"] == pytest.approx(1.0)
    assert not result["spare"]


def test_the_systematic_error_sets_the_target():
    nominal = linear()
    result = rxseeds.summary(nominal, seeds_with({1: 0.0, 2: 1 * PS}, nominal), lane_code=40.0)
    assert result["target"] == pytest.approx(nominal[40])
    assert result["seeds"][1]["code"] == pytest.approx(40.0)
    assert result["seeds"][2]["code"] == pytest.approx(39.0)
    assert result["spare"]


def test_three_sigma_counts_against_the_spare_codes():
    nominal = linear()
    offsets = {seed: (seed % 2 * 2 - 1) * 20 * PS for seed in range(1, 11)}
    result = rxseeds.summary(nominal, seeds_with(offsets, nominal), lane_code=31.5)
    assert result["worst_low"] > 2 and result["worst_high"] > 2
    assert result["low_3sigma"] < 2
    assert not result["spare"]


def test_a_lane_code_outside_the_range_fails():
    nominal = linear()
    with pytest.raises(rxseeds.SeedError):
        rxseeds.summary(nominal, seeds_with({1: 0.0}, nominal), lane_code=70)
    with pytest.raises(rxseeds.SeedError):
        rxseeds.summary(nominal, {}, lane_code=30)
