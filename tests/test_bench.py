# ----------------------------------------------------------------------------
# test_bench.py    searches, codes and the position run of the bench script
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from knitphase import bench, measure, spice

VDD = 0.7
PERIOD = 250e-12
STEP = PERIOD / 15


# ----------------------------------------------------------------------------
# Trim searches as the clock deck prints them
# ----------------------------------------------------------------------------

def printed(duty=(1, 0, 1, 1), rise=(0, 1, 1, 0, 1), fall=(0, 1, 0, 0, 1), track=(1, 0)):
    """The clock deck's printout for a set of detector decisions, as its control block would print it."""
    values = {}
    for name, decisions, bits in (("duty", duty, 4), ("rise", rise, 5), ("fall", fall, 5)):
        code = 0
        for step, decision in enumerate(decisions):
            bit = 1 << (bits - 1 - step)
            values[f"{name}_trial_{step}"] = code | bit
            values[f"{name}_{'dup' if name == 'duty' else 'up'}_{step + 1}"] = decision
            code |= bit * decision
        values[{"duty": "duty_code", "rise": "delay_rise_code", "fall": "delay_fall_code"}[name]] = code
    values["delay_code"] = (values["delay_rise_code"] + values["delay_fall_code"] + 1) // 2
    code = values["track_start"] = values["duty_code"]
    for step, decision in enumerate(track, start=1):
        code = min(15, max(0, code + 2 * decision - 1))
        values[f"track_dup_{step}"], values[f"track_code_{step}"] = decision, code
    values["duty_applied"] = code
    return values


def test_searches_follow_the_decisions():
    found = bench.searches(printed())
    assert found["duty"]["code"] == 0b1011
    assert found["rise"]["code"] == 0b01101
    assert found["fall"]["code"] == 0b01001
    assert found["delay"] == 11
    assert found["rise"]["trials"] == [16, 8, 12, 14, 13]


def test_delay_code_is_the_mean_of_the_two_races_rounded_up():
    found = bench.searches(printed(rise=(1, 0, 0, 0, 0), fall=(0, 1, 1, 1, 1)))
    assert (found["rise"]["code"], found["fall"]["code"], found["delay"]) == (16, 15, 16)
    found = bench.searches(printed(rise=(0, 1, 1, 1, 1), fall=(1, 0, 0, 0, 0)))
    assert found["delay"] == 16


def test_a_search_that_skips_a_bit_fails():
    values = printed()
    values["rise_trial_2"] += 1
    with pytest.raises(spice.SimulationError, match="rise search"):
        bench.searches(values)


def test_a_missing_decision_fails():
    values = printed()
    del values["fall_up_3"]
    with pytest.raises(spice.SimulationError, match="incomplete fall"):
        bench.searches(values)


def test_a_printed_code_that_disagrees_with_the_decisions_fails():
    values = printed()
    values["duty_code"] += 1
    with pytest.raises(spice.SimulationError, match="duty"):
        bench.searches(values)
    values = printed()
    values["delay_code"] = values["delay_rise_code"]
    with pytest.raises(spice.SimulationError, match="mean"):
        bench.searches(values)


def test_duty_tracking_moves_one_code_a_decision():
    found = bench.searches(printed(track=(1, 1)))
    assert (found["duty"]["code"], found["tracking"]["codes"], found["tracking"]["applied"]) == (11, [12, 13], 13)
    found = bench.searches(printed(track=(0, 0)))
    assert found["tracking"]["applied"] == 9
    found = bench.searches(printed(track=(1, 0)))
    assert (found["tracking"]["codes"], found["tracking"]["applied"]) == ([12, 11], 11)


def test_duty_tracking_stops_at_the_code_ends():
    found = bench.searches(printed(duty=(1, 1, 1, 1), track=(1, 1)))
    assert found["tracking"]["codes"] == [15, 15]
    found = bench.searches(printed(duty=(0, 0, 0, 0), track=(0, 1)))
    assert found["tracking"]["codes"] == [0, 1]


def test_duty_tracking_that_disagrees_with_its_decisions_fails():
    values = printed()
    values["track_code_1"] -= 2
    with pytest.raises(spice.SimulationError, match="tracking step 1"):
        bench.searches(values)
    values = printed()
    values["duty_applied"] += 1
    with pytest.raises(spice.SimulationError, match="applied"):
        bench.searches(values)
    values = printed()
    values["track_start"] += 1
    with pytest.raises(spice.SimulationError, match="starts at"):
        bench.searches(values)
    values = printed()
    del values["duty_applied"]
    with pytest.raises(spice.SimulationError, match="duty_applied"):
        bench.searches(values)


def test_a_forced_duty_code_is_held_without_tracking():
    values = printed(duty=(0, 1, 1, 0))
    for key in [key for key in values if key.startswith("track_")]:
        del values[key]
    values["duty_applied"] = 9
    found = bench.searches(values)
    assert (found["tracking"]["decisions"], found["tracking"]["applied"]) == ([], 9)


# ----------------------------------------------------------------------------
# Position codes
# ----------------------------------------------------------------------------

def test_every_ring_step_changes_one_code_bit():
    for position in range(16):
        now = bench.position_codes("pd", position)
        after = bench.position_codes("pd", position + 1)
        assert sum(now[key] != after[key] for key in now) == 1
    assert bench.position_codes("pd", 8) == {"pd0": 0, "pd1": 0, "pd2": 1, "pd3": 1}
    assert bench.position_codes("pd", 15) == {"pd0": 0, "pd1": 0, "pd2": 0, "pd3": 1}
    assert bench.position_codes("pd", 5) == {"pd0": 1, "pd1": 1, "pd2": 1, "pd3": 0}


def test_moves_take_the_shorter_way_one_step_at_a_time():
    assert bench.moves(3) == [0, 1, 2, 3]
    assert bench.moves(14) == [0, 15, 14]
    assert bench.moves(0) == [0]
    assert len(bench.moves(8)) == 9


def test_lane_codes_move_each_mux_by_single_bit_changes():
    text = bench.lane_codes({"code": 19, "duty": 6, "data": 5, "early": 3, "late": 7}, VDD)
    assert "vtrim4 trim4s 0 0.7" in text and "vtrim2 trim2s 0 0" in text
    assert "vduty2 duty2s 0 0.7" in text and "vduty0 duty0s 0 0" in text
    # data mux 0 to 5 is 0 1 3 2 6 7 in Gray code, so pd0 rises, falls and rises again
    source = text.split("vpd0 ")[1].split("+ )")[0]
    assert [line.split()[1:] for line in source.split("\n")[1:] if line.strip()] == [
        ["0.000000e+00", "0"], ["2.000000e-09", "0"], ["2.010000e-09", "0.7"], ["3.000000e-09", "0.7"],
        ["3.010000e-09", "0"], ["4.000000e-09", "0"], ["4.010000e-09", "0.7"]]


# ----------------------------------------------------------------------------
# Position run
# ----------------------------------------------------------------------------

def position_waves(delays, bar_delays, missing=None, start=2e-9, hold=1e-9):
    """ph0 and ideal ckd, ckdb square waves, position k held from start + k * hold."""
    time = np.arange(0, start + 17 * hold + 2 * PERIOD, 0.1e-12)
    reference = 100e-12

    def square(rises):
        high = np.zeros_like(time, dtype=bool)
        for rise in rises:
            high |= (time >= rise) & (time < rise + PERIOD / 2)
        return np.where(high, VDD, 0.0)

    ckd, ckdb = [], []
    for index in range(17):
        cycles = reference + PERIOD * np.arange(round((start + index * hold) / PERIOD), round((start + (index + 1) * hold) / PERIOD))
        if index != missing:
            ckd += list(cycles + delays[index])
        ckdb += list(cycles + bar_delays[index])
    wave = {"v(ph0)": square(reference + 2 * PERIOD * np.arange(int(time[-1] / (2 * PERIOD)))),
            "v(xrx.ckd)": square(ckd), "v(xrx.ckdb)": square(ckdb)}
    return time, wave, start, hold


def trimmed_ring(duty=0.0):
    delays = [(position % 8) * STEP + (position >= 8) * PERIOD / 2 for position in list(range(16)) + [0]]
    return delays, [delay + PERIOD / 2 + duty for delay in delays]


def test_position_run_of_a_trimmed_ring():
    delays, bars = trimmed_ring()
    time, wave, start, hold = position_waves(delays, bars)
    rows = bench.position_run(time, wave, VDD, start, hold, time[-1])
    figures = bench.ring_figures(rows["rise"], rows["bar_rise"])
    assert figures["sch_tap_step_max_ps"] == pytest.approx(STEP * 1e12, abs=0.15)
    assert figures["sch_tap_span_ps"] == pytest.approx(7 * STEP * 1e12, abs=0.3)
    assert figures["sch_ring_wrap_7_8_ps"] == pytest.approx(STEP / 2 * 1e12, abs=0.15)
    assert figures["sch_ring_wrap_15_0_ps"] == pytest.approx(STEP / 2 * 1e12, abs=0.15)
    assert figures["sch_duty_error_max_ps"] == pytest.approx(0, abs=0.15)
    assert rows["shortest"] == pytest.approx(PERIOD / 2, abs=2e-12)


def test_position_run_sees_a_late_ckdb():
    delays, bars = trimmed_ring(duty=4e-12)
    time, wave, start, hold = position_waves(delays, bars)
    rows = bench.position_run(time, wave, VDD, start, hold, time[-1])
    assert bench.ring_figures(rows["rise"], rows["bar_rise"])["sch_duty_error_max_ps"] == pytest.approx(4, abs=0.15)


def test_position_run_names_a_missing_edge():
    delays, bars = trimmed_ring()
    time, wave, start, hold = position_waves(delays, bars, missing=5)
    with pytest.raises(measure.MeasureError, match=r"v\(xrx.ckd\) at position 5"):
        bench.position_run(time, wave, VDD, start, hold, time[-1])


def test_position_run_refuses_a_window_at_the_end_of_the_run():
    delays, bars = trimmed_ring()
    time, wave, start, hold = position_waves(delays, bars)
    with pytest.raises(measure.MeasureError, match="within a period"):
        bench.position_run(time, wave, VDD, start, hold, start + 17 * hold + PERIOD / 2)


# ----------------------------------------------------------------------------
# Cells and aperture printout
# ----------------------------------------------------------------------------

def netlist(tmp_path, **changes):
    ports = bench.PORTS | changes
    path = tmp_path / "cells.spice"
    path.write_text("".join(f".subckt {cell} {text}\n.ends\n" for cell, text in ports.items() if text is not None))
    return [path]


def test_ports_of_the_new_cells_pass(tmp_path):
    bench.check_ports(netlist(tmp_path))


def test_tap_in_with_its_polarity_selects_swapped_fails(tmp_path):
    swapped = bench.PORTS["tap_in"].replace("select3 select_n3", "select_n3 select3")
    with pytest.raises(spice.SimulationError, match="tap_in"):
        bench.check_ports(netlist(tmp_path, tap_in=swapped))


def test_a_missing_cell_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="duty_det"):
        bench.check_ports(netlist(tmp_path, duty_det=None))


def test_aperture_printout_pairs_offsets_with_decisions():
    values = {"off_rise_0": -4e-12, "q_rise_0": 0.7, "off_rise_1": 8e-12, "q_rise_1": 0.0,
              "off_fall_0": -4e-12, "q_fall_0": 0.0, "off_fall_1": 8e-12, "q_fall_1": 0.7}
    found = bench.aperture_decisions(values, VDD)
    assert found["rise"] == [(-4e-12, True), (8e-12, False)]
    assert found["fall"] == [(-4e-12, False), (8e-12, True)]
    del values["off_fall_1"]
    with pytest.raises(measure.MeasureError):
        bench.aperture_decisions(values, VDD)


def test_clock_deck_parameters_parse():
    assert bench.parse_param("park=12") == ("park", "12")
    assert bench.parse_param("duty_offset=-3") == ("duty_offset", "-3")


@pytest.mark.parametrize("text", ["park", "park=", "=12", "park=12;quit", "Park=1"])
def test_a_garbled_clock_deck_parameter_fails(text):
    with pytest.raises(spice.SimulationError):
        bench.parse_param(text)


def test_a_parameter_is_refused_inside_signoff(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", "/nonexistent")
    assert bench.main(["blocks", "--param", "park=12"]) == 1
    assert "outside signoff" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Blocks results shared by the two benches
# ----------------------------------------------------------------------------

@pytest.fixture
def cells(tmp_path, monkeypatch):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt cell a b\n.ends cell\n")
    monkeypatch.setattr(spice, "netlist", lambda: [netlist])
    return netlist


def test_inputs_key_follows_cells_corner_and_parameters(cells):
    point = spice.corner("tt")
    first = bench.inputs_key(point, {})
    assert bench.inputs_key(point, {}) == first
    assert bench.inputs_key(spice.corner("ss"), {}) != first
    assert bench.inputs_key(point, {"park": "12"}) != first
    cells.write_text("* The cells of bench lane\n.subckt cell a b\n.ends cell\n")
    assert bench.inputs_key(point, {}) == first
    cells.write_text(".subckt cell a b c\n.ends cell\n")
    assert bench.inputs_key(point, {}) != first


def test_blocks_run_once_for_both_benches(cells, tmp_path, monkeypatch):
    calls = []

    def fake_blocks(point, folder, params=None):
        calls.append(folder)
        return {"sch_tap_span_ps": 111.0 + len(calls)}, {"choice": {"data": 3}}

    monkeypatch.setattr(bench, "blocks", fake_blocks)
    point = spice.corner("tt")
    first = bench.shared_blocks(point, tmp_path / "a", store=tmp_path / "store")
    second = bench.shared_blocks(point, tmp_path / "b", store=tmp_path / "store")
    assert first == second == ({"sch_tap_span_ps": 112.0}, {"choice": {"data": 3}})
    assert calls == [tmp_path / "a"]
    other = bench.shared_blocks(spice.corner("ff"), tmp_path / "c", store=tmp_path / "store")
    assert other[0]["sch_tap_span_ps"] == 113.0


def test_a_failed_blocks_run_leaves_nothing_to_share(cells, tmp_path, monkeypatch):
    def failing(point, folder, params=None):
        raise spice.SimulationError("clock deck failed")

    monkeypatch.setattr(bench, "blocks", failing)
    with pytest.raises(spice.SimulationError):
        bench.shared_blocks(spice.corner("tt"), tmp_path / "a", store=tmp_path / "store")
    assert not list((tmp_path / "store").glob("*.pickle"))
