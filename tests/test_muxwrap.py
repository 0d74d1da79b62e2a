# ----------------------------------------------------------------------------
# test_muxwrap.py    probe edges, move table and verdict of the wrap run
# ----------------------------------------------------------------------------

import pytest

from knitphase import muxwrap, spice


def printout(pulse=120.0, shift=8.3, low=497.0, high=503.0):
    """Values of a clean run: every move placed at its offset and taken, no short pulse."""
    values = {}
    for position in (7, 15):
        for move, offset in enumerate(range(-5, 6)):
            values[f"wrap{position}_offset{move}_ps"] = offset + 0.1
            values[f"wrap{position}_shift{move}_ps"] = shift
            values[f"wrap{position}_forward{move}_pulse_ps"] = pulse
            values[f"wrap{position}_back{move}_pulse_ps"] = pulse + 1.0
        values[f"wrap{position}_clk2g_min_ps"] = low
        values[f"wrap{position}_clk2g_max_ps"] = high
    return values


# ----------------------------------------------------------------------------
# Probe
# ----------------------------------------------------------------------------

def test_the_probe_gives_each_edge_in_seconds():
    found = muxwrap.edges({"edge7_ps": 61.5, "drift7_ps": 0.1, "edge15_ps": 70.25, "drift15_ps": -0.2})
    assert found == {7: pytest.approx(61.5e-12), 15: pytest.approx(70.25e-12)}


def test_a_drifting_clock_fails_the_probe():
    with pytest.raises(spice.SimulationError, match="drifts"):
        muxwrap.edges({"edge7_ps": 61.5, "drift7_ps": 0.1, "edge15_ps": 70.25, "drift15_ps": 1.2})


def test_a_missing_edge_fails_the_probe():
    with pytest.raises(spice.SimulationError, match="mux 15"):
        muxwrap.edges({"edge7_ps": 61.5, "drift7_ps": 0.1})


# ----------------------------------------------------------------------------
# Table and verdict
# ----------------------------------------------------------------------------

def test_a_clean_run_passes_with_eleven_moves_a_wrap():
    values = printout()
    rows = muxwrap.table(values)
    assert len(rows) == 22
    assert [row["intended"] for row in rows[:11]] == list(range(-5, 6))
    assert rows[0] == {"wrap": 7, "intended": -5, "offset": pytest.approx(-4.9), "shift": 8.3,
                       "forward": 120.0, "back": 121.0}
    assert muxwrap.failures(rows, values) == []


@pytest.mark.parametrize("part", ["forward", "back"])
def test_one_short_pulse_fails_and_names_its_move(part):
    values = printout()
    values[f"wrap15_{part}7_pulse_ps"] = 99.5
    missed = muxwrap.failures(muxwrap.table(values), values)
    assert missed == [f"wrap 15 to 0 at +2 ps: 99.50 ps pulse after the {part} move"]


def test_a_pulse_at_the_limit_passes_and_half_of_it_fails():
    values = printout(pulse=100.0)
    assert muxwrap.failures(muxwrap.table(values), values) == []
    values = printout(pulse=50.0)
    assert len(muxwrap.failures(muxwrap.table(values), values)) == 44


def test_a_wrap_not_taken_or_taken_backwards_fails():
    for shift in (0.0, -8.3):
        values = printout(shift=shift)
        missed = muxwrap.failures(muxwrap.table(values), values)
        assert len(missed) == 22 and all("not taken" in line for line in missed)


def test_a_move_off_its_offset_fails():
    values = printout()
    values["wrap7_offset0_ps"] = -2.5
    assert muxwrap.failures(muxwrap.table(values), values) == [
        "wrap 7 to 8 at -5 ps: the code crossed -2.50 ps from the edge"]


@pytest.mark.parametrize("low, high", [(250.0, 503.0), (497.0, 750.0)])
def test_a_lost_or_gained_clock_edge_fails_the_count(low, high):
    values = printout(low=low, high=high)
    missed = muxwrap.failures(muxwrap.table(values), values)
    assert len(missed) == 2 and all("count lost" in line for line in missed)


def test_a_missing_move_or_divider_figure_fails():
    values = printout()
    del values["wrap7_back10_pulse_ps"]
    with pytest.raises(spice.SimulationError, match="wrap7_back10_pulse_ps"):
        muxwrap.table(values)
    values = printout()
    del values["wrap15_clk2g_max_ps"]
    with pytest.raises(spice.SimulationError, match="clk2g"):
        muxwrap.failures(muxwrap.table(values), values)
