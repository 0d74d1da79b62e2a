# ----------------------------------------------------------------------------
# test_prbs.py    PRBS7 and stimulus
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from knitphase import prbs


def test_prbs7_is_maximal_length():
    bits = prbs.prbs7(254)
    assert np.array_equal(bits[:127], bits[127:])
    assert bits[:127].sum() == 64
    windows = {tuple(bits[index:index + 7]) for index in range(127)}
    assert len(windows) == 127


def test_seeds_give_shifted_sequences():
    first, second = prbs.prbs7(127, 0x7F), prbs.prbs7(127, 0x15)
    assert not np.array_equal(first, second)
    assert any(np.array_equal(np.roll(first, shift), second) for shift in range(127))


def test_zero_seed_fails():
    with pytest.raises(ValueError):
        prbs.prbs7(10, 0)


def test_pwl_edges_sit_on_bit_boundaries():
    points = prbs.pwl([0, 1, 1, 0], 100e-12, 0.7, edge=20e-12)
    expected = [(0.0, 0.0), (90e-12, 0.0), (110e-12, 0.7), (290e-12, 0.7), (310e-12, 0.0)]
    assert np.allclose(points, expected, rtol=0, atol=1e-18)


def test_quarter_rate_lanes_interleave_back():
    bits = prbs.prbs7(40)
    lanes = prbs.quarter_rate(bits)
    assert np.array_equal(np.stack(lanes, axis=1).reshape(-1), bits)


@pytest.mark.parametrize("order", [7, 9, 11])
def test_every_polynomial_is_maximal_length(order):
    length = (1 << order) - 1
    bits = prbs.prbs(order, 2 * length, 1)
    assert np.array_equal(bits[:length], bits[length:])
    assert bits[:length].sum() == (length + 1) // 2
    assert len({tuple(bits[index:index + order]) for index in range(length)}) == length


def test_unknown_order_fails():
    with pytest.raises(ValueError):
        prbs.prbs(8, 10, 1)


def test_aggressors_are_no_shift_of_the_victim():
    from knitphase import bench
    victim = bench.sequence("victim", 127)
    for name in ("aggressor1", "aggressor2"):
        aggressor = bench.sequence(name, bench.LANE_BITS)
        assert bench.SEQUENCES[name][0] != 7
        for shift in range(127):
            agreement = np.mean(np.roll(victim, shift)[np.arange(bench.LANE_BITS) % 127] == aggressor)
            assert 0.3 < agreement < 0.7
