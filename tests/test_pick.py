# ----------------------------------------------------------------------------
# test_pick.py    trim code, ring and eye-centre pick
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from knitphase import pick
from knitphase.prbs import prbs7

UI = 125e-12


def test_trim_code_nearest_half_period():
    rows = [{"code": code, "half_period": 100e-12 + code * 2.2e-12} for code in range(32)]
    assert pick.trim_code(rows, 125e-12) == 11
    assert pick.trim_code(rows[::-1], 125e-12) == 11


def test_ring_steps_of_a_trimmed_line():
    step = 250e-12 / 15
    delays = [(position % 8) * step + (position >= 8) * 125e-12 for position in range(16)]
    steps = pick.ring_steps(delays, 250e-12)
    assert steps[0] == pytest.approx(step)
    assert steps[7] == pytest.approx(step / 2)
    assert steps[15] == pytest.approx(step / 2)
    assert sum(steps) == pytest.approx(250e-12)


def test_backward_wrap_shows_as_a_long_step():
    delays = [position * 27e-12 for position in range(8)] + [125e-12 + position * 27e-12 for position in range(8)]
    steps = pick.ring_steps(delays, 250e-12)
    assert steps[7] > 180e-12


def test_wrap_folds_both_ways():
    assert pick.wrap(70e-12, UI) == pytest.approx(-55e-12)
    assert pick.wrap(-70e-12, UI) == pytest.approx(55e-12)
    assert pick.wrap(20e-12, UI) == pytest.approx(20e-12)


def square_pulse(delay, height, before=2, after=20):
    grid = np.arange(-before * UI, after * UI, 1e-12)
    return np.where((grid >= delay) & (grid < delay + UI), height, 0.0)


def test_eye_centre_of_a_clean_pulse():
    pattern = prbs7(127)
    response = square_pulse(40e-12, 0.3)
    centre, height, width = pick.eye_centre(response, pattern, 0.35, 0.5, UI)
    assert centre == pytest.approx(40e-12 + UI / 2, abs=1.5e-12)
    assert height == pytest.approx(0.3, abs=1e-9)
    assert width == pytest.approx(UI, abs=2e-12)


def test_eye_centre_moves_with_the_channel_delay():
    pattern = prbs7(127)
    early = pick.eye_centre(square_pulse(20e-12, 0.3), pattern, 0.35, 0.5, UI)[0]
    late = pick.eye_centre(square_pulse(90e-12, 0.3), pattern, 0.35, 0.5, UI)[0]
    assert late - early == pytest.approx(70e-12, abs=1.5e-12)


def test_postcursor_shrinks_the_eye():
    pattern = prbs7(127)
    response = square_pulse(40e-12, 0.3) + square_pulse(40e-12 + UI, 0.05)
    height = pick.eye_centre(response, pattern, 0.35, 0.5, UI)[1]
    assert height == pytest.approx(0.25, abs=1e-9)


def test_closed_eye_fails():
    with pytest.raises(pick.PickError):
        pick.eye_centre(square_pulse(40e-12, 0.1), prbs7(127), 0.35, 0.5, UI)


# ----------------------------------------------------------------------------
# Positions
# ----------------------------------------------------------------------------

STEP   = 250e-12 / 15
CENTRE = 102.5e-12


def pulse_table(rows, aperture):
    """A clean pulse whose eye centre lies CENTRE after launch, with the given position rows."""
    pulse_time = np.arange(0, 112 * UI, 1e-12)
    pad = 0.35 + np.interp(pulse_time, np.arange(-2 * UI, 20 * UI, 1e-12) + 24 * UI, square_pulse(40e-12, 0.3), left=0, right=0)
    return {"pulse": {"time": pulse_time, "pad": pad, "bits": {"victim": 24}}, "positions": rows, "aperture": aperture}


def ring_rows():
    return [{"position": p, "delay": (p % 8) * STEP + (p >= 8) * 125e-12, "bar_delay": (p % 8) * STEP + (p < 8) * 125e-12}
            for p in range(16)]


def test_positions_pick_the_nearest_sampling_instant():
    choice = pick.positions(pulse_table(ring_rows(), 5e-12), 0.7, UI, 250e-12)
    # centre at 102.5 ps after launch; position 6 samples at 100 + 5 = 105 ps
    assert choice["data"] in (6, 14)
    assert choice["early"] == (choice["data"] - 2) % 16
    assert choice["late"] == (choice["data"] + 2) % 16
    assert choice["miss"] < STEP / 2


def test_the_aperture_comes_after_the_clock_edge():
    # with a 30 ps aperture the clock must rise near 72.5 ps (position 4 at 66.7 ps), not near 132.5 ps
    choice = pick.positions(pulse_table(ring_rows(), 30e-12), 0.7, UI, 250e-12)
    assert choice["data"] in (4, 12)
    assert choice["miss"] == pytest.approx(CENTRE - 30e-12 - 4 * STEP, abs=1.5e-12)


def edge_rows(misses, aperture):
    """Rows whose rising and falling sampling instants miss the eye centre by the given (rise, fall) pairs."""
    return [{"position": position, "delay": CENTRE - aperture + rise, "bar_delay": CENTRE - aperture + UI + fall}
            for position, (rise, fall) in misses.items()]


# Position 9 has the smallest worse miss of its two edges. Position 3 has the smallest single miss
# and the smallest better one, and position 12 the smallest miss of the other edge.
WORSE_EDGE = {3: (0.0, -12e-12), 9: (5e-12, -5e-12), 12: (-11e-12, 1e-12)}


@pytest.mark.parametrize("swap", [False, True])
@pytest.mark.parametrize("order", [1, -1])
def test_positions_judge_the_worse_of_the_two_edges(swap, order):
    misses = {position: (fall, rise) if swap else (rise, fall) for position, (rise, fall) in WORSE_EDGE.items()}
    rows = edge_rows(misses, 5e-12)[::order]
    choice = pick.positions(pulse_table(rows, 5e-12), 0.7, UI, 250e-12)
    assert choice["data"] == 9
    assert choice["miss"] == pytest.approx(5e-12, abs=1.5e-12)
