# ----------------------------------------------------------------------------
# test_measure.py    known answers for the lane measurements
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from knitphase import measure
from knitphase.prbs import prbs7

UI = 125e-12


def ramp_wave():
    t = np.linspace(0, 1e-9, 1001)
    return t, np.where(t < 0.3e-9, 0.0, np.where(t < 0.4e-9, (t - 0.3e-9) / 0.1e-9, 1.0))


# ----------------------------------------------------------------------------
# Crossings and delays
# ----------------------------------------------------------------------------

def test_crossing_of_a_ramp():
    t, v = ramp_wave()
    assert measure.crossings(t, v, 0.5, "rise") == pytest.approx([0.35e-9], abs=1e-15)
    assert measure.crossings(t, v, 0.25, "rise") == pytest.approx([0.325e-9], abs=1e-15)
    assert len(measure.crossings(t, v, 0.5, "fall")) == 0


def test_crossing_edges_are_not_swapped():
    t = np.linspace(0, 1e-9, 2001)
    v = -np.cos(2 * np.pi * 2e9 * t)
    assert measure.crossings(t, v, 0.0, "rise")[0] == pytest.approx(0.125e-9, abs=1e-13)
    assert measure.crossings(t, v, 0.0, "fall")[0] == pytest.approx(0.375e-9, abs=1e-13)


def test_delay_to_the_next_edge():
    assert measure.delays([1.0, 3.0], [1.5, 3.2, 9.0]) == pytest.approx([0.5, 0.2])
    assert measure.delays([3.0, 1.0], [9.0, 1.5, 3.2]) == pytest.approx([0.2, 0.5])


def test_value_at_instants():
    t, v = ramp_wave()
    assert measure.at(t, v, [0.35e-9, 0.9e-9]) == pytest.approx([0.5, 1.0])


@pytest.mark.parametrize("t, v", [
    ([0, 1, 2], [0, 1]),
    ([0, 2, 1], [0, 1, 0]),
    ([0, 1, 2], [0, np.nan, 1]),
    ([0], [0]),
])
def test_garbled_waveforms_fail(t, v):
    with pytest.raises(measure.MeasureError):
        measure.crossings(t, v, 0.5)


def test_instant_outside_the_waveform_fails():
    t, v = ramp_wave()
    with pytest.raises(measure.MeasureError):
        measure.at(t, v, [2e-9])


# ----------------------------------------------------------------------------
# Eye
# ----------------------------------------------------------------------------

def test_eye_height_takes_the_worst_one_and_zero():
    samples = [0.62, 0.60, 0.45, 0.40, 0.66]
    bits = [1, 1, 0, 0, 1]
    assert measure.eye_height(samples, bits) == pytest.approx(0.15)
    assert measure.eye_height(samples[::-1], bits[::-1]) == pytest.approx(0.15)


def test_closed_eye_is_negative():
    assert measure.eye_height([0.50, 0.55], [1, 0]) == pytest.approx(-0.05)


def test_eye_height_needs_both_levels():
    with pytest.raises(measure.MeasureError):
        measure.eye_height([0.6, 0.7], [1, 1])
    with pytest.raises(measure.MeasureError):
        measure.eye_height([0.6, 0.7], [1])


def test_align_finds_the_shift_of_the_pattern():
    pattern = prbs7(127)
    sent = pattern[(np.arange(300) + 40) % 127]
    samples = 0.525 + 0.1 * (2 * sent - 1)
    assert measure.align(samples, pattern, 0.525) == (40, 1.0)


def test_margins_of_a_known_eye():
    instants = np.arange(10) * 250e-12
    edges = np.concatenate([instants - 50e-12, instants + 60e-12])
    early, late = measure.margins(edges, instants, UI)
    assert early == pytest.approx(50e-12)
    assert late == pytest.approx(60e-12)
    early, late = measure.margins(np.concatenate([instants - 60e-12, instants + 50e-12]), instants, UI)
    assert early == pytest.approx(60e-12)
    assert late == pytest.approx(50e-12)


def test_a_crossing_past_half_a_unit_bounds_the_other_side():
    instants = np.arange(10) * 250e-12
    early, late = measure.margins(instants + 70e-12, instants, UI)
    assert early == pytest.approx(55e-12)
    assert late == pytest.approx(70e-12)


def test_margins_fold_edges_of_other_unit_intervals():
    instants = np.arange(10) * 250e-12
    edges = instants + 125e-12 + 60e-12
    early, late = measure.margins(edges, instants, UI)
    assert early == pytest.approx(65e-12)
    assert late == pytest.approx(60e-12)


def test_margins_take_the_worst_crossing_in_either_order():
    instants = np.arange(4) * 250e-12
    edges = [instants[1] - 55e-12, instants[2] - 40e-12, instants[1] + 62e-12, instants[2] + 48e-12]
    assert measure.margins(edges, instants, UI) == pytest.approx((40e-12, 48e-12))
    assert measure.margins(edges[::-1], instants, UI) == pytest.approx((40e-12, 48e-12))


def test_margins_need_edges():
    with pytest.raises(measure.MeasureError):
        measure.margins([], [0.0], UI)


# ----------------------------------------------------------------------------
# Bits
# ----------------------------------------------------------------------------

def test_compare_counts_errors_at_the_best_offset():
    pattern = prbs7(127, seed=0x55)
    received = pattern[(np.arange(200) + 17) % 127].copy()
    received[[10, 150]] ^= 1
    assert measure.compare(received, pattern) == (2, 200, 17)


def test_compare_rejects_garbled_bits():
    with pytest.raises(measure.MeasureError):
        measure.compare([0, 1, 2], [0, 1])
    with pytest.raises(measure.MeasureError):
        measure.compare([], [0, 1])


def test_logic_levels_refuse_mid_rail():
    t = np.linspace(0, 1e-9, 11)
    v = np.array([0, 0, 0.7, 0.7, 0.35, 0.35, 0, 0, 0.7, 0.7, 0.7])
    assert list(measure.logic_levels(t, v, [0.05e-9, 0.25e-9], 0.7)) == [0, 1]
    with pytest.raises(measure.MeasureError):
        measure.logic_levels(t, v, [0.45e-9], 0.7)


# ----------------------------------------------------------------------------
# Windows, pulses and phases
# ----------------------------------------------------------------------------

def clock_wave(delay=30e-12, high=125e-12, period=250e-12, stop=2e-9):
    t = np.arange(0, stop, 0.5e-12)
    return t, np.where(np.mod(t - delay, period) < high, 0.7, 0.0)


def test_window_edges_name_their_probe():
    t, v = clock_wave()
    assert measure.window_edges(t, v, 0.35, "rise", (0.2e-9, 0.6e-9), "v(ck)") == pytest.approx([280e-12, 530e-12], abs=1e-12)
    with pytest.raises(measure.MeasureError, match=r"v\(ck\): no rise edge"):
        measure.window_edges(t, np.zeros_like(t), 0.35, "rise", (0.2e-9, 0.6e-9), "v(ck)")
    with pytest.raises(measure.MeasureError, match=r"v\(ck\): empty window"):
        measure.window_edges(t, v, 0.35, "rise", (0.6e-9, 0.6e-9), "v(ck)")


def test_shortest_pulse_finds_the_runt():
    t, v = clock_wave(high=100e-12)
    assert measure.shortest_pulse(t, v, 0.35, (0.0, 2e-9), "v(ck)") == pytest.approx(100e-12, abs=1e-12)
    v = v.copy()
    v[(t > 1.05e-9) & (t < 1.07e-9)] = 0.0
    assert measure.shortest_pulse(t, v, 0.35, (0.0, 2e-9), "v(ck)") == pytest.approx(20e-12, abs=1.5e-12)


def test_circular_mean_across_the_period_boundary():
    assert measure.circular_mean([248e-12, 252e-12], 250e-12) == pytest.approx(0.0, abs=1e-15) or \
        measure.circular_mean([248e-12, 252e-12], 250e-12) == pytest.approx(250e-12, abs=1e-15)
    assert measure.circular_mean([10e-12, 14e-12], 250e-12) == pytest.approx(12e-12)


# ----------------------------------------------------------------------------
# Ring of sixteen positions
# ----------------------------------------------------------------------------

PERIOD = 250e-12
STEP = PERIOD / 15


def ring_phases(steps, duty=None):
    rise = np.concatenate([[0.0], np.cumsum(steps)])
    duty = np.zeros(17) if duty is None else np.append(duty, duty[0])
    return np.mod(rise, PERIOD), np.mod(rise + PERIOD / 2 + duty, PERIOD)


def test_ring_of_a_trimmed_line():
    steps = [STEP] * 7 + [STEP / 2] + [STEP] * 7 + [STEP / 2]
    ring = measure.ring(*ring_phases(steps), PERIOD)
    assert ring["tap_step_max"] == pytest.approx(STEP)
    assert ring["tap_span"] == pytest.approx(7 * STEP)
    assert ring["ring_wrap_7_8"] == pytest.approx(STEP / 2)
    assert ring["ring_wrap_15_0"] == pytest.approx(STEP / 2)
    assert ring["ring_step_min"] == pytest.approx(STEP / 2)
    assert ring["ring_step_max"] == pytest.approx(STEP)
    assert ring["duty_error_max"] == pytest.approx(0.0, abs=1e-18)


def test_ring_takes_the_largest_tap_step_in_either_order():
    steps = [STEP] * 7 + [STEP / 2] + [STEP] * 7 + [STEP / 2]
    steps[1], steps[5] = 20e-12, 14e-12
    assert measure.ring(*ring_phases(steps), PERIOD)["tap_step_max"] == pytest.approx(20e-12)
    steps[1], steps[5] = 14e-12, 20e-12
    assert measure.ring(*ring_phases(steps), PERIOD)["tap_step_max"] == pytest.approx(20e-12)


@pytest.mark.parametrize("first, last", [(14e-12, 20e-12), (20e-12, 14e-12)])
def test_tap_step_and_span_cover_all_seven_steps(first, last):
    # the outer steps 0 to 1 and 6 to 7 carry the extremes, so a sum or maximum that leaves one out shows
    steps = [STEP] * 7 + [STEP / 2] + [STEP] * 7 + [STEP / 2]
    steps[0], steps[6] = first, last
    steps[15] = PERIOD - sum(steps[:15])
    ring = measure.ring(*ring_phases(steps), PERIOD)
    assert ring["tap_step_max"] == pytest.approx(20e-12)
    assert ring["tap_span"] == pytest.approx(5 * STEP + 34e-12)
    assert ring["steps"][:7] == pytest.approx(steps[:7])


def test_a_long_wrap_is_no_tap_step():
    steps = [STEP] * 7 + [30e-12] + [STEP] * 7 + [PERIOD - 14 * STEP - 30e-12]
    ring = measure.ring(*ring_phases(steps), PERIOD)
    assert ring["tap_step_max"] == pytest.approx(STEP)
    assert ring["tap_span"] == pytest.approx(7 * STEP)
    assert ring["ring_wrap_7_8"] == pytest.approx(30e-12)


def test_a_backward_wrap_stays_negative():
    steps = [STEP] * 7 + [-5e-12] + [STEP] * 7 + [PERIOD - 14 * STEP + 5e-12]
    ring = measure.ring(*ring_phases(steps), PERIOD)
    assert ring["ring_wrap_7_8"] == pytest.approx(-5e-12)
    assert ring["ring_step_min"] == pytest.approx(-5e-12)
    assert ring["ring_wrap_15_0"] == pytest.approx(PERIOD - 14 * STEP + 5e-12)


def test_duty_error_takes_the_largest_magnitude_in_either_order():
    steps = [STEP] * 7 + [STEP / 2] + [STEP] * 7 + [STEP / 2]
    duty = np.zeros(16)
    duty[3], duty[12] = 3e-12, -5e-12
    assert measure.ring(*ring_phases(steps, duty), PERIOD)["duty_error_max"] == pytest.approx(5e-12)
    duty[3], duty[12] = -5e-12, 3e-12
    assert measure.ring(*ring_phases(steps, duty), PERIOD)["duty_error_max"] == pytest.approx(5e-12)
    duty[3], duty[12] = 4e-12, 0.0
    assert measure.ring(*ring_phases(steps, duty), PERIOD)["duty_errors"][3] == pytest.approx(4e-12)


def test_ring_needs_seventeen_finite_positions():
    rise, bar = ring_phases([STEP] * 16)
    with pytest.raises(measure.MeasureError):
        measure.ring(rise[:16], bar[:16], PERIOD)
    rise[4] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.ring(rise, bar, PERIOD)


# ----------------------------------------------------------------------------
# Bounded alignment and comparison
# ----------------------------------------------------------------------------

def test_compare_outside_its_bound_does_not_find_the_offset():
    pattern = prbs7(127)
    received = pattern[(np.arange(150) + 40) % 127]
    assert measure.compare(received, pattern, [38, 39, 40, 41]) == (0, 150, 40)
    errors, _, offset = measure.compare(received, pattern, [10, 11, 12])
    assert offset != 40 and errors > 30


def test_compare_with_a_stride_reads_every_second_bit():
    pattern = prbs7(127)
    received = pattern[(2 * np.arange(60) + 6) % 127]
    assert measure.compare(received, pattern, [4, 6, 8], stride=2) == (0, 60, 6)


def test_align_within_bounds():
    pattern = prbs7(127)
    samples = 0.525 + 0.1 * (2 * pattern[(np.arange(200) + 40) % 127] - 1)
    assert measure.align(samples, pattern, 0.525, range(38, 43)) == (40, 1.0)
    assert measure.align(samples, pattern, 0.525, range(50, 53))[1] < 0.8
    with pytest.raises(measure.MeasureError):
        measure.align(samples, pattern, 0.525, [])


# ----------------------------------------------------------------------------
# Sampler aperture
# ----------------------------------------------------------------------------

def decisions(flip, direction, offsets=np.arange(-40e-12, 41e-12, 2e-12)):
    seen = offsets < flip
    high = seen if direction == "rise" else ~seen
    return list(zip(offsets, high))


def test_aperture_after_the_clock_edge_is_positive():
    assert measure.aperture_flip(decisions(13e-12, "rise"), "rise") == pytest.approx(13e-12, abs=1.01e-12)
    assert measure.aperture_flip(decisions(13e-12, "fall"), "fall") == pytest.approx(13e-12, abs=1.01e-12)
    assert measure.aperture_flip(decisions(-7e-12, "rise")[::-1], "rise") == pytest.approx(-7e-12, abs=1.01e-12)


def test_aperture_with_the_step_directions_swapped_fails():
    with pytest.raises(measure.MeasureError):
        measure.aperture_flip(decisions(13e-12, "fall"), "rise")
    with pytest.raises(measure.MeasureError):
        measure.aperture_flip(decisions(13e-12, "rise"), "fall")


def test_aperture_decisions_that_change_twice_fail():
    pairs = decisions(13e-12, "rise")
    pairs[-5] = (pairs[-5][0], True)
    with pytest.raises(measure.MeasureError, match="more than once"):
        measure.aperture_flip(pairs, "rise")


def test_aperture_outside_the_sweep_fails():
    with pytest.raises(measure.MeasureError, match="outside"):
        measure.aperture_flip(decisions(60e-12, "rise"), "rise")
    with pytest.raises(measure.MeasureError):
        measure.aperture_flip(decisions(13e-12, "rise")[:2], "rise")
