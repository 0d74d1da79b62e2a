# ----------------------------------------------------------------------------
# test_samplerseeds.py    sampler offset search, statistics and parsers
# ----------------------------------------------------------------------------

import math
import re

import pytest

from knitphase import mismatch, samplerseeds, spice

VDD = 0.7
MV = 1e-3


def printed(trip_point, vdd=VDD, steps=samplerseeds.STEPS, high=VDD, low=0.0):
    """What the offset deck prints for a comparator whose trip point lies at trip_point."""
    lower, upper = samplerseeds.LOW, samplerseeds.HIGH
    values = {}
    for index in range(steps):
        trial = (lower + upper) / 2
        decision = trial > trip_point
        values[f"trial_{index}"] = trial
        values[f"q_{index}"] = high if decision else low
        lower, upper = (lower, trial) if decision else (trial, upper)
    values["trip"] = (lower + upper) / 2
    return values


# ----------------------------------------------------------------------------
# Binary search
# ----------------------------------------------------------------------------

def test_search_follows_the_decisions_to_a_known_trip_point():
    decisions = [trial > 10.3 * MV for trial in (0, 32 * MV, 16 * MV, 8 * MV, 12 * MV, 10 * MV, 11 * MV, 10.5 * MV)]
    trials, found = samplerseeds.search(decisions)
    assert trials == pytest.approx([0, 32 * MV, 16 * MV, 8 * MV, 12 * MV, 10 * MV, 11 * MV, 10.5 * MV])
    assert found == pytest.approx(10.25 * MV)


@pytest.mark.parametrize("trip_point", [-23.7 * MV, -0.1 * MV, 0.3 * MV, 41.2 * MV, 62.9 * MV])
def test_eight_steps_find_the_trip_point_within_a_quarter_millivolt(trip_point):
    found, unresolved = samplerseeds.trip(printed(trip_point), VDD)
    assert abs(found - trip_point) <= 0.25 * MV
    assert unresolved == 0


def test_a_swapped_decision_sense_lands_far_from_the_trip_point():
    values = printed(20 * MV)
    values["trip"] = samplerseeds.search([level < VDD / 2 for level in
                                          (values[f"q_{index}"] for index in range(8))])[1]
    with pytest.raises(samplerseeds.SamplerError, match="do not follow"):
        samplerseeds.trip(values, VDD)


# ----------------------------------------------------------------------------
# Parser of the offset deck
# ----------------------------------------------------------------------------

def test_a_missing_level_fails():
    values = printed(5 * MV)
    del values["q_3"]
    with pytest.raises(samplerseeds.SamplerError, match="q_3"):
        samplerseeds.trip(values, VDD)


def test_a_missing_result_fails():
    values = printed(5 * MV)
    del values["trip"]
    with pytest.raises(samplerseeds.SamplerError, match="trip"):
        samplerseeds.trip(values, VDD)


def test_an_extra_trial_fails():
    values = printed(5 * MV) | {"trial_8": 0.0}
    with pytest.raises(samplerseeds.SamplerError, match="more than 8"):
        samplerseeds.trip(values, VDD)


def test_a_trial_the_search_would_not_take_fails():
    values = printed(5 * MV)
    values["trial_4"] += 1 * MV
    with pytest.raises(samplerseeds.SamplerError, match="do not follow"):
        samplerseeds.trip(values, VDD)


@pytest.mark.parametrize("level", [-0.2, 0.9, math.nan])
def test_a_level_outside_the_supply_fails(level):
    values = printed(5 * MV)
    values["q_2"] = level
    with pytest.raises(samplerseeds.SamplerError, match="outside the supply"):
        samplerseeds.trip(values, VDD)


@pytest.mark.parametrize("trip_point", [-70 * MV, 70 * MV])
def test_a_trip_point_outside_the_range_fails(trip_point):
    with pytest.raises(samplerseeds.SamplerError, match="outside"):
        samplerseeds.trip(printed(trip_point), VDD)


def test_levels_inside_the_rails_count_as_unresolved():
    values = printed(5 * MV)
    values["q_0"] = 0.3
    values["q_7"] = 0.45
    assert samplerseeds.trip(values, VDD)[1] == 2


def test_the_decision_threshold_is_half_the_supply():
    values = printed(-30 * MV, vdd=0.665, high=0.36, low=0.30)
    assert samplerseeds.trip(values, 0.665)[0] == pytest.approx(-29.75 * MV)


def test_the_deck_holds_the_search_range_of_the_module():
    text = samplerseeds.OFFSET_DECK.read_text()
    found = dict(re.findall(r"(\w+)=(\S+)", re.search(r"(?m)^\.param (.*)$", text)[1]))
    assert found["low"] == f"{samplerseeds.LOW * 1e3:.0f}m"
    assert found["high"] == f"{samplerseeds.HIGH * 1e3:.0f}m"
    assert int(found["steps"]) == samplerseeds.STEPS


# ----------------------------------------------------------------------------
# Statistics
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("centre", [-4 * MV, 4 * MV])
def test_statistics_give_the_mean_and_three_sigma_in_millivolts(centre):
    trips = [centre + sign * 2 * MV for sign in (-1, 1) * 20]
    found = samplerseeds.statistics(trips)
    sigma = 2 * math.sqrt(40 / 39)
    assert found["mean"] == pytest.approx(centre / MV)
    assert found["sigma"] == pytest.approx(sigma)
    assert found["3sigma"] == pytest.approx(4 + 3 * sigma)


def test_statistics_refuse_a_seed_with_no_number():
    with pytest.raises(mismatch.MismatchError):
        samplerseeds.statistics([1 * MV, math.nan, 2 * MV])


def test_statistics_need_two_seeds():
    with pytest.raises(mismatch.MismatchError):
        samplerseeds.statistics([1 * MV])


def test_latch_sigma_is_what_the_pair_leaves():
    assert samplerseeds.latch_sigma(5.0, 3.0) == pytest.approx(4.0)
    assert samplerseeds.latch_sigma(3.0, 5.0) == 0.0


# ----------------------------------------------------------------------------
# Seeds
# ----------------------------------------------------------------------------

NETLIST = """.subckt sampler in vref clk en q vdd vss
NM5 inner_in in tail vss nmos_lvt L=20n nfin=48
NM6 inner_ref vref tail vss nmos_lvt L=20n nfin=48
NM4 tail clk_int vss vss nmos_lvt L=20n nfin=4
.ends
"""


@pytest.fixture
def cells(tmp_path, monkeypatch):
    (tmp_path / "build" / "cells").mkdir(parents=True)
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "sampler.sch").write_text("")
    monkeypatch.setattr(spice, "ROOT", tmp_path)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    return tmp_path / "build" / "cells" / "sampler.spice"


def test_pair_only_keeps_the_pair_shifts_of_the_full_draw(cells):
    cells.write_text(NETLIST)
    full = samplerseeds.shifts_of(3)
    pair = samplerseeds.shifts_of(3, pair_only=True)
    assert sorted(full) == ["nm4", "nm5", "nm6"]
    assert pair == {"nm5": full["nm5"], "nm6": full["nm6"]}
    assert samplerseeds.shifts_of(0) == {}


def test_a_quarter_of_the_fins_doubles_the_shift(cells):
    cells.write_text(NETLIST)
    wide = samplerseeds.shifts_of(5, pair_only=True)
    cells.write_text(NETLIST.replace("nfin=48", "nfin=12"))
    narrow = samplerseeds.shifts_of(5, pair_only=True)
    assert narrow["nm5"] == pytest.approx(2 * wide["nm5"])


def test_signoff_netlist_is_the_one_drawn_from(cells, tmp_path, monkeypatch):
    cells.write_text(NETLIST)
    other = tmp_path / "signoff.spice"
    other.write_text(NETLIST.replace("NM4 ", "NM14 "))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(other))
    assert sorted(samplerseeds.shifts_of(2)) == ["nm14", "nm5", "nm6"]


def test_a_sampler_without_its_input_pair_fails(cells):
    cells.write_text(NETLIST.replace("NM6", "NM16"))
    with pytest.raises(samplerseeds.SamplerError, match="nm6"):
        samplerseeds.shifts_of(1, pair_only=True)


def test_a_missing_netlist_fails(cells):
    with pytest.raises(spice.SimulationError, match="missing"):
        samplerseeds.shifts_of(1)


# ----------------------------------------------------------------------------
# Resolve parser and limits
# ----------------------------------------------------------------------------

RESOLVE = {"resolve_high_ps": 34.9, "resolve_low_ps": 34.1, "clk_q_rise_ps": 43.9, "clk_q_fall_ps": 49.6,
           "q_high": 0.66, "q_low": 0.0001}


@pytest.mark.parametrize("high, low", [(34.9, 31.2), (31.2, 34.9)])
def test_resolve_takes_the_worse_direction(high, low):
    found = samplerseeds.resolve_figures(RESOLVE | {"resolve_high_ps": high, "resolve_low_ps": low}, 0.665)
    assert found["sch_sampler_resolve_ps"] == 34.9
    assert found["sch_sampler_clk_q_ps"] == 49.6


def test_resolve_refuses_a_wrong_decision():
    with pytest.raises(samplerseeds.SamplerError, match="wrongly"):
        samplerseeds.resolve_figures(RESOLVE | {"q_high": 0.0001, "q_low": 0.66}, 0.665)


def test_resolve_refuses_a_missing_figure():
    values = dict(RESOLVE)
    del values["resolve_low_ps"]
    with pytest.raises(samplerseeds.SamplerError, match="resolve_low_ps"):
        samplerseeds.resolve_figures(values, 0.665)


def test_resolve_refuses_a_time_beyond_a_period():
    with pytest.raises(samplerseeds.SamplerError, match="period"):
        samplerseeds.resolve_figures(RESOLVE | {"resolve_high_ps": 312.0}, 0.665)


def test_limits_come_from_the_locked_rows():
    assert samplerseeds.limit("sampler_offset") == 30
    assert samplerseeds.limit("sampler_resolve") == 60
    with pytest.raises(samplerseeds.SamplerError):
        samplerseeds.limit("nokit_offset")


def test_an_unknown_corner_fails(capsys):
    assert samplerseeds.main(["offset", "--corner", "nokit"]) == 1
    assert "failed" in capsys.readouterr().out
