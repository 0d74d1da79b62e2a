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
