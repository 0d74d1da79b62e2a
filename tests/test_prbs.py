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
