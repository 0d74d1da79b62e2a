# ----------------------------------------------------------------------------
# test_bench.py    codes, schedules, position run and flow of the benches
# ----------------------------------------------------------------------------

import re
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from knitphase import bench, measure, spice
from knitphase.prbs import prbs7

VDD = 0.7
UI = 125e-12
PERIOD = 250e-12
STEP = PERIOD / 15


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


def code_steps(text, node):
    """(time, level) corners of one code source in a codes.sp text; a DC source gives one corner."""
    line = next(line for line in text.split("\n") if line.startswith(f"v{node} "))
    if "pwl" not in line:
        return [(0.0, float(line.split()[3]))]
    source = text.split(f"v{node} ")[1].split("+ )")[0]
    return [tuple(float(word) for word in line.split()[1:]) for line in source.split("\n")[1:] if line.strip()]


def test_lane_codes_move_each_mux_by_single_bit_changes():
    choice = {"code": 35, "duty": 6, "data": 5, "early": 3, "late": 7}
    schedule = bench.lane_schedule(choice)
    text = bench.lane_codes(choice, schedule, VDD)
    assert "vtrim5 trim5s 0 0.7" in text and "vtrim1 trim1s 0 0.7" in text and "vtrim2 trim2s 0 0" in text
    assert "vduty2 duty2s 0 0.7" in text and "vduty0 duty0s 0 0" in text
    # data mux 0 to 5 is 0 1 3 2 6 7 in Gray code, so pd0 rises at the first move, falls at the
    # third and rises again at the fifth
    moves = schedule["moves"]
    expected = [(0.0, 0), (moves[0], 0), (moves[0] + 10e-12, VDD), (moves[2], VDD), (moves[2] + 10e-12, 0),
                (moves[4], 0), (moves[4] + 10e-12, VDD)]
    assert np.ravel(code_steps(text, "pd0")) == pytest.approx(np.ravel(expected), abs=1e-15)


# ----------------------------------------------------------------------------
# Lane schedule
# ----------------------------------------------------------------------------

def choice_at(data):
    return {"code": 20, "duty": 8, "data": data, "early": (data - 2) % 16, "late": (data + 2) % 16}


@pytest.mark.parametrize("data", range(16))
def test_the_lane_window_opens_once_the_clock_and_every_move_have_settled(data):
    schedule = bench.lane_schedule(choice_at(data))
    last = max([0.0] + schedule["moves"])
    assert schedule["settle"] >= 3e-9 and schedule["settle"] >= bench.LANE_SETTLE
    assert schedule["settle"] >= last + 2 * PERIOD
    assert schedule["window"][0] == schedule["settle"]
    assert schedule["settle"] in (3e-9, last + 2 * PERIOD)


@pytest.mark.parametrize("data", range(16))
def test_the_lane_window_holds_127_bits_and_ends_before_the_stop(data):
    schedule = bench.lane_schedule(choice_at(data))
    start, end = schedule["window"]
    assert (end - start) / UI == pytest.approx(134)
    assert schedule["stop"] - end == pytest.approx(0.6e-9, abs=1e-15)
    assert schedule["stop"] == pytest.approx(schedule["settle"] + 134 * UI + 0.6e-9, abs=1e-15)


def test_lane_moves_keep_the_checked_spacing_and_reach_every_position():
    schedule = bench.lane_schedule(choice_at(8))
    assert len(schedule["moves"]) == 8
    assert np.diff(schedule["moves"]) == pytest.approx(np.full(7, 0.5e-9))
    assert schedule["moves"][0] >= bench.RELEASE + 0.45e-9
    assert [path[-1] for path in schedule["paths"].values()] == [8, 6, 10]
    assert bench.lane_schedule(choice_at(0))["moves"] == [bench.MOVE_START, bench.MOVE_START + 0.5e-9]


def test_the_stimulus_outlasts_every_schedule():
    stops = [bench.lane_schedule(choice_at(data))["stop"] for data in range(16)]
    assert bench.TPHASE + bench.LANE_BITS * UI >= max(stops)
    assert bench.TPHASE + (bench.LANE_BITS - 8) * UI < max(stops)


def test_a_near_pick_settles_by_3_ns():
    schedule = bench.lane_schedule(choice_at(0))
    assert schedule["settle"] == 3e-9
    assert schedule["stop"] == pytest.approx(20.35e-9)


def lane_waves(stop, shift):
    """Waveforms of an ideal lane sending PRBS7, its clocks shifted by shift: each demux4 holds its
    sampler's last four bits, newest in q0, and the falling stream is one of its bits behind."""
    pattern = prbs7(127)
    time = np.arange(0, stop, 1e-12)
    bits = pattern[np.arange(int(stop / UI) + 1) % 127]
    edges = bench.TPHASE + 200e-12 + np.arange(len(bits)) * UI + shift
    levels = 0.35 + 0.35 * bits
    pad = np.interp(time, np.ravel(np.column_stack([edges - 10e-12, edges + 10e-12])),
                    np.ravel(np.column_stack([np.r_[levels[0], levels[:-1]], levels])))
    centres = edges[0::2] + UI / 2 - 10e-12

    def square(rises, width):
        high = np.zeros_like(time, dtype=bool)
        for rise in rises:
            high |= (time >= rise) & (time < rise + width)
        return np.where(high, VDD, 0.0)

    wave = {"v(drx)": pad, "v(vref)": np.full_like(time, 0.75 * VDD), "v(xrx.ckd)": square(centres, UI),
            "v(xrx.ckdb)": square(centres + UI, UI)}
    captures = centres[::2] + 200e-12
    for name in ("qr", "qf", "qe", "ql"):
        source = bits[1::2] if name == "qf" else bits[0::2]
        for bit in range(4):
            level = np.zeros_like(time)
            for read, capture in enumerate(captures):
                index = 2 * read - bit - (name == "qf")
                if index >= 0:
                    level[(time >= capture + 20e-12) & (time < capture + 4 * UI + 20e-12)] = source[index] * VDD
            wave[f"v({name}{bit})"] = level
    wave["v(clk2g)"] = square(captures, 2 * UI)
    wave |= {f"i({supply})": np.full_like(time, -1e-3) for supply in ("vdd", "vddr", "vddc")}
    return time, wave, pattern


@pytest.mark.parametrize("shift", [0.0, 125e-12, 250e-12, 375e-12])
def test_the_lane_window_gives_the_analysis_127_bits_at_every_clk2g_phase(shift):
    schedule = bench.lane_schedule(choice_at(0))
    time, wave, pattern = lane_waves(schedule["stop"], shift)
    figures = bench.analyse_lane(time, wave, VDD, 10e-12, pattern, schedule["window"])
    assert figures["sch_errors"] == 0
    assert figures["sch_bits"] >= 127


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


def line_waves(time, rise_delay, fall_delay, skip=None):
    """t0 as a square wave and mid8 as its complement, falling rise_delay after each t0 rise and
    rising fall_delay after each t0 fall; the mid8 edge after t0 rise number skip is left out."""
    rises = 100e-12 + PERIOD * np.arange(int(time[-1] / PERIOD) + 1)
    t0 = np.zeros_like(time, dtype=bool)
    mid8 = np.ones_like(time, dtype=bool)
    for index, rise in enumerate(rises):
        t0 |= (time >= rise) & (time < rise + PERIOD / 2)
        if index != skip:
            mid8 &= ~((time >= rise + rise_delay) & (time < rise + PERIOD / 2 + fall_delay))
    return {"v(xrx.t0)": np.where(t0, VDD, 0.0), "v(xrx.mid8)": np.where(mid8, VDD, 0.0)}


def test_half_periods_of_each_race():
    time = np.arange(0, 5e-9, 0.1e-12)
    found = bench.half_periods(time, line_waves(time, 127e-12, 121e-12), VDD, (1e-9, 4e-9))
    assert found["rise"] == pytest.approx(127e-12, abs=0.2e-12)
    assert found["fall"] == pytest.approx(121e-12, abs=0.2e-12)
    found = bench.half_periods(time, line_waves(time, 121e-12, 127e-12), VDD, (1e-9, 4e-9))
    assert (found["rise"], found["fall"]) == pytest.approx((121e-12, 127e-12), abs=0.2e-12)


def test_half_periods_with_a_missing_mid8_edge_fail():
    time = np.arange(0, 5e-9, 0.1e-12)
    with pytest.raises(measure.MeasureError, match="mid8"):
        bench.half_periods(time, line_waves(time, 127e-12, 121e-12, skip=8), VDD, (1e-9, 4e-9))
    wave = line_waves(time, 127e-12, 121e-12)
    wave["v(xrx.mid8)"] = np.full_like(time, VDD)
    with pytest.raises(measure.MeasureError, match="mid8"):
        bench.half_periods(time, wave, VDD, (1e-9, 4e-9))


def test_position_codes_hold_the_model_codes_and_step_the_data_mux():
    text = bench.position_steps({"delay": 33, "duty": 9}, VDD)
    assert "vtrim5 trim5s 0 0.7" in text and "vtrim0 trim0s 0 0.7" in text and "vtrim1 trim1s 0 0" in text
    assert "vduty3 duty3s 0 0.7" in text and "vduty0 duty0s 0 0.7" in text and "vduty1 duty1s 0 0" in text
    moments = sorted({moment for node in ("pd0", "pd1", "pd2", "pd3") for moment, _ in code_steps(text, node)[1::2]})
    assert moments == pytest.approx([bench.POSITIONS_START + index * 3 * PERIOD for index in range(1, 17)])
    # the sixteenth step takes position 15 (1000) back to 0 on pd3 alone
    assert code_steps(text, "pd3")[-1] == pytest.approx((bench.POSITIONS_START + 16 * 3 * PERIOD + 10e-12, 0))


def test_the_position_run_fits_its_budget_and_opens_after_the_clock_settles():
    assert bench.POSITIONS_STOP <= 16e-9
    assert bench.POSITIONS_START + 3 * PERIOD - PERIOD >= bench.CLOCK_SETTLE
    assert bench.POSITIONS_STOP >= bench.POSITIONS_START + 17 * 3 * PERIOD + PERIOD
    assert bench.POSITIONS_START + 3 * PERIOD >= bench.RELEASE + 0.45e-9


# ----------------------------------------------------------------------------
# Clock path model
# ----------------------------------------------------------------------------

START = "* clk_rx coupling node started at its running bias\n.ic v(xrx.xclk.in)=0.51234\n"


def model_result(**pick):
    delays, bars = trimmed_ring(duty=1e-12)
    chosen = {"duty": 9, "duty_searched": 8, "delay": 33, "rise": 34, "fall": 32, "tracking": [1]} | pick
    return {"pick": chosen, "ring": {"rise": delays, "bar_rise": bars}, "start": START, "model": "clock model",
            "figures": {"model_t4_duty_error_ps": 0.8, "sch_t4_duty_error_ps": 0.6}}


def test_a_whole_model_result_passes():
    assert bench.checked_model(model_result())["pick"]["delay"] == 33


@pytest.mark.parametrize("change", [
    lambda model: model.pop("ring"),
    lambda model: model["ring"].update(rise=model["ring"]["rise"][:16]),
    lambda model: model["ring"]["bar_rise"].__setitem__(3, float("nan")),
    lambda model: model["pick"].update(delay=64),
    lambda model: model["pick"].update(duty=64),
    lambda model: model["pick"].update(fall=-1),
    lambda model: model["pick"].update(rise=True),
    lambda model: model["pick"].update(duty=8.5),
    lambda model: model["pick"].pop("duty_searched"),
    lambda model: model["pick"].pop("tracking"),
    lambda model: model["figures"].update(duty_error_ps=1.0),
    lambda model: model["figures"].update(model_span_ps=float("nan")),
    lambda model: model["figures"].update(model_span_ps="115.2"),
    lambda model: model.pop("start"),
    lambda model: model.pop("model"),
])
def test_a_garbled_model_result_fails(change):
    model = model_result()
    change(model)
    with pytest.raises(spice.SimulationError):
        bench.checked_model(model)


def test_a_missing_clock_model_fails(monkeypatch):
    import knitphase
    monkeypatch.setitem(sys.modules, "knitphase.clockmodel", None)
    monkeypatch.delattr(knitphase, "clockmodel", raising=False)
    with pytest.raises(spice.SimulationError, match="model"):
        bench.characterise(spice.corner("tt"), Path("/nonexistent"))


def test_a_figure_given_twice_must_agree():
    assert bench.merge({"model_a": 1.0}, {"model_a": 1.0, "model_b": 2.0}) == {"model_a": 1.0, "model_b": 2.0}
    with pytest.raises(spice.SimulationError, match="model_a"):
        bench.merge({"model_a": 1.0}, {"model_a": 1.5})


def test_model_decks_from_its_own_list_or_its_folder(tmp_path):
    decks = {"decks": {"weights": {"ns": 12.5, "transistors": 610, "cpu_minutes": 4.5}}}
    assert bench.model_decks(decks, tmp_path) == {"deck_weights_ns": 12.5, "deck_weights_transistors": 610,
                                                  "deck_weights_cpu_minutes": 4.5}
    for folder in ("a", "b"):
        write_deck(tmp_path / folder, "flip", 2, cpu=30.0)
    (tmp_path / "a" / "flip.wave").write_text("0 0.1 0.2\n1e-12 0.1 0.2\n2.5e-09 0.1 0.7\n\n")
    assert bench.model_decks({}, tmp_path) == pytest.approx({"deck_flip_cpu_minutes": 1.0, "deck_flip_transistors": 2,
                                                             "deck_flip_ns": 2.5})
    (tmp_path / "b" / "flip.wave").write_text("0 0.1\ngarbled\n")
    with pytest.raises(spice.SimulationError, match="flip.wave"):
        bench.model_decks({}, tmp_path)


# ----------------------------------------------------------------------------
# CPU time
# ----------------------------------------------------------------------------

def usage(user, system):
    return SimpleNamespace(ru_utime=user, ru_stime=system)


def test_cpu_minutes_add_user_and_system_time_of_the_bench_and_its_simulations():
    assert bench.cpu_minutes(usage(6.0, 3.0), usage(90.0, 21.0)) == pytest.approx(2.0)
    assert bench.cpu_minutes(usage(0.0, 0.0), usage(60.0, 0.0)) == pytest.approx(1.0)
    assert bench.cpu_minutes(usage(0.0, 60.0), usage(0.0, 0.0)) == pytest.approx(1.0)


def test_deck_figures_read_the_run_it_left(tmp_path):
    write_deck(tmp_path, "positions", 3, cpu=390.0)
    assert bench.deck_figures(tmp_path, "positions", 15.5e-9) == pytest.approx(
        {"deck_positions_ns": 15.5, "deck_positions_transistors": 3, "deck_positions_cpu_minutes": 6.5})
    with pytest.raises(spice.SimulationError):
        bench.deck_figures(tmp_path, "lane", 20e-9)


# ----------------------------------------------------------------------------
# Flow of the two benches, with the model and the decks replaced by doubles
# ----------------------------------------------------------------------------

def write_deck(folder, name, count, cpu):
    """A written deck of count transistors in xrx and xtxd, and its CPU record, as spice.run leaves them."""
    folder.mkdir(parents=True, exist_ok=True)
    devices = "".join(f"N{index} a a a a nmos_lvt\n" for index in range(count - 1))
    (folder / f"{name}.sp").write_text(f"xrx a rx\nxtxd a tx\n.subckt rx a\n{devices}.ends\n.subckt tx a\nN0 a a a a nmos_lvt\n.ends\n")
    (folder / f"{name}.cpu").write_text(f"{cpu}\n")


BLOCKS_ONLY = {"sch_tap_step_max_ps", "sch_tap_span_ps", "sch_duty_error_max_ps", "sch_ring_step_min_ps",
               "sch_ring_step_max_ps", "sch_ring_wrap_7_8_ps", "sch_ring_wrap_15_0_ps", "sch_shortest_ckd_pulse_ps",
               "sch_positions_half_period_error_rise_ps", "sch_positions_half_period_error_fall_ps", "model_tap_step_max_ps",
               "model_tap_span_ps", "model_duty_error_max_ps", "model_ring_wrap_7_8_ps", "model_ring_wrap_15_0_ps",
               "sch_sampler_aperture_ps", "sch_sampler_aperture_spread_ps", "model_t4_duty_error_ps",
               "sch_t4_duty_error_ps", "deck_positions_ns", "deck_positions_transistors", "deck_positions_cpu_minutes"}


# the logic's result in the doubles: the model's codes, positions one later than the first cut
TRAINED = {"d": 5, "e": 3, "l": 7, "duty": 9, "trim": 33, "offset": 6, "train_word_clocks": 190, "trained": True,
           "stage_word_clocks": {"trim": 84, "acquisition": 20, "coarse_lock": 16, "centring": 30, "alignment": 38, "data": 2}}


@pytest.fixture
def doubles(tmp_path, monkeypatch):
    """The model, pulse, aperture, pick, decks and lane analysis replaced, every call recorded."""
    calls = []
    monkeypatch.setattr(bench, "check_ports", lambda paths=None: None)

    def characterise(point, folder, params=None):
        calls.append(("characterise", Path(folder)))
        return model_result()

    def pulse_and_aperture(point, folder):
        calls.append(("pulse_and_aperture", Path(folder)))
        return {"pulse": "pulse", "aperture": 12e-12, "aperture_rise": 11e-12, "aperture_fall": 13.5e-12,
                "decks": {"deck_pulse_ns": 14.1, "deck_pulse_transistors": 138, "deck_pulse_cpu_minutes": 0.8}}

    def positions(table, vdd, unit, period):
        calls.append(("pick", [dict(row) for row in table["positions"]], table["pulse"], table["aperture"]))
        return {"data": 4, "early": 2, "late": 6, "eye_height": 0.195}

    def run_deck(deck, folder, point, params, probes, stop, stimulus=None, codes=None, start=None):
        calls.append(("deck", deck, Path(folder), dict(params), stop, codes, start))
        write_deck(Path(folder), Path(deck).stem, 5, cpu=60.0)
        if deck == "positions.sp":
            delays, bars = trimmed_ring(duty=2e-12)
            time, wave, _, _ = position_waves(delays, bars, start=bench.POSITIONS_START, hold=bench.HOLD)
            return {}, time, wave | line_waves(time, 126e-12, 124e-12)
        return {}, np.array([0.0, stop]), {}

    def analyse_lane(time, wave, vdd, aperture_time, pattern, window):
        calls.append(("analyse_lane", aperture_time, window))
        return {"sch_errors": 0, "sch_bits": 128, "sch_eye_height_mv": 190.0, "sch_margin_early_ps": 50.0,
                "sch_margin_late_ps": 40.0}

    def tables_from_plan(point, model, table, sampler=None):
        calls.append(("tables", dict(table["choice"]), sampler))
        return {"corner": point["name"], "sampler": sampler}

    def train(tables, folder):
        calls.append(("train", tables, Path(folder)))
        return dict(TRAINED)

    def eye_figures(tables, choice):
        calls.append(("statistical_eye", dict(choice)))
        return {"model_margin_1e12_ui": 0.31, "model_margin_1e12_early_ui": 0.31, "model_margin_1e12_late_ui": 0.36}

    def replay(tables, choice, victim_bits=None, aggressor_bits=None):
        calls.append(("replay", dict(choice), victim_bits, aggressor_bits))
        return {"eye_height": 0.171, "margin_early": 45e-12, "margin_late": 52e-12, "margin": 45e-12}

    def offset(point, folder, workers=2):
        calls.append(("offset", Path(folder)))
        return {"sch_sampler_offset_3sigma_mv": 17.5, "sch_sampler_offset_sigma_mv": 5.5,
                "sch_sampler_offset_pair_3sigma_mv": 16.0}

    def resolve(point, folder):
        calls.append(("resolve", Path(folder)))
        return {"sch_sampler_resolve_ps": 31.0}

    # the lane model's own agreement figures run on a replay double
    from knitphase import lanemodel
    for name, function in (("tables_from_plan", tables_from_plan), ("eye_figures", eye_figures), ("replay", replay)):
        monkeypatch.setattr(lanemodel, name, function)

    import knitphase
    for name, functions in (("logic", {"train": train, "LogicError": RuntimeError}),
                            ("samplerseeds", {"offset": offset, "resolve": resolve, "SamplerError": RuntimeError})):
        module = SimpleNamespace(**functions)
        monkeypatch.setitem(sys.modules, f"knitphase.{name}", module)
        monkeypatch.setattr(knitphase, name, module, raising=False)
    monkeypatch.setattr(bench, "characterise", characterise)
    monkeypatch.setattr(bench, "pulse_and_aperture", pulse_and_aperture)
    monkeypatch.setattr(bench.pick, "positions", positions)
    monkeypatch.setattr(bench, "run_deck", run_deck)
    monkeypatch.setattr(bench, "analyse_lane", analyse_lane)
    return calls


def run_bench(name, folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    assert bench.main([name, "--corner", "tt"]) == 0
    printed = {}
    for line in capsys.readouterr().out.split("\n"):
        if line.strip():
            key, sign, value = line.partition(" = ")
            assert sign and key not in printed
            printed[key] = float(value)
    return printed


def test_blocks_prints_the_measured_ring_beside_the_model(doubles, tmp_path, monkeypatch, capsys):
    printed = run_bench("blocks", tmp_path / "blocks", monkeypatch, capsys)
    assert printed["sch_tap_step_max_ps"] == pytest.approx(STEP * 1e12, abs=0.15)
    assert printed["sch_duty_error_max_ps"] == pytest.approx(2, abs=0.15)
    assert printed["model_duty_error_max_ps"] == pytest.approx(1, abs=0.01)
    assert printed["model_ring_wrap_7_8_ps"] == pytest.approx(STEP / 2 * 1e12, abs=0.01)
    assert printed["sch_positions_half_period_error_rise_ps"] == pytest.approx(1, abs=0.2)
    assert printed["sch_positions_half_period_error_fall_ps"] == pytest.approx(-1, abs=0.2)
    assert printed["model_t4_duty_error_ps"] == 0.8 and printed["sch_t4_duty_error_ps"] == 0.6
    assert (printed["model_duty_code"], printed["model_duty_code_searched"], printed["model_trim_code"]) == (9, 8, 33)
    assert (printed["model_trim_code_rise"], printed["model_trim_code_fall"]) == (34, 32)
    assert (printed["model_data_position"], printed["model_early_position"], printed["model_late_position"]) == (4, 2, 6)
    assert printed["sch_sampler_aperture_ps"] == pytest.approx(12)
    assert printed["sch_sampler_aperture_spread_ps"] == pytest.approx(2.5)
    assert printed["deck_positions_ns"] == pytest.approx(bench.POSITIONS_STOP * 1e9)
    assert printed["deck_positions_transistors"] == 5 and printed["deck_positions_cpu_minutes"] == 1
    assert printed["deck_pulse_ns"] == 14.1 and printed["cpu_minutes"] >= 0

    # the positions are picked on the model's ring, and the position deck runs at the model's codes
    chosen = next(call for call in doubles if call[0] == "pick")
    delays, bars = trimmed_ring(duty=1e-12)
    assert [row["delay"] for row in chosen[1]] == pytest.approx(delays[:16])
    assert [row["bar_delay"] for row in chosen[1]] == pytest.approx(bars[:16])
    deck = next(call for call in doubles if call[0] == "deck")
    assert deck[1] == "positions.sp" and deck[4] == bench.POSITIONS_STOP
    assert deck[5] == bench.position_steps({"delay": 33, "duty": 9}, VDD) and deck[6] == START
    assert not any(call[0] == "deck" and call[1] == "lane.sp" for call in doubles)


def test_lane_runs_its_own_model_and_prints_no_blocks_figures(doubles, tmp_path, monkeypatch, capsys):
    blocks = run_bench("blocks", tmp_path / "blocks", monkeypatch, capsys)
    lane = run_bench("lane", tmp_path / "lane", monkeypatch, capsys)
    assert BLOCKS_ONLY <= set(blocks)
    assert not BLOCKS_ONLY & set(lane)
    assert (lane["sch_errors"], lane["sch_bits"], lane["model_trim_code"], lane["model_data_position"]) == (0, 128, 33, 4)
    assert (lane["rtl_data_position"], lane["rtl_early_position"], lane["rtl_late_position"]) == (5, 3, 7)
    assert (lane["rtl_trim_code"], lane["rtl_duty_code"], lane["model_train_word_clocks"]) == (33, 9, 190)
    assert lane["rtl_alignment_word_clocks"] == 38 and lane["rtl_trained"] == 1

    # the model's error against the lane, on eye height and on the smaller margin of each
    assert lane["model_eye_error_pct"] == pytest.approx(100 * 19 / 190)
    assert lane["model_margin_error_pct"] == pytest.approx(100 * 5 / 40)
    assert (lane["model_replay_margin_early_ps"], lane["model_replay_margin_late_ps"]) == pytest.approx((45, 52))
    assert lane["deck_lane_transistors"] == 5 and lane["cpu_minutes"] >= 0

    # each bench ran the model and the side decks itself, in its own folder
    models = [call[1] for call in doubles if call[0] == "characterise"]
    assert models == [tmp_path / "blocks" / "model", tmp_path / "lane" / "model"]
    assert [call[1] for call in doubles if call[0] == "pulse_and_aperture"] == [tmp_path / "blocks", tmp_path / "lane"]


def test_lane_runs_to_its_schedule(doubles, tmp_path, monkeypatch, capsys):
    lane = run_bench("lane", tmp_path / "lane", monkeypatch, capsys)
    # the lane runs at the logic's positions, not at the first cut's
    schedule = bench.lane_schedule({"data": 5, "early": 3, "late": 7})
    deck = next(call for call in doubles if call[0] == "deck")
    assert deck[1] == "lane.sp" and deck[2] == tmp_path / "lane" / "lane"
    assert deck[4] == schedule["stop"] and float(deck[3]["tstop"]) == pytest.approx(schedule["stop"], rel=1e-4)
    assert float(deck[3]["release"]) == pytest.approx(bench.RELEASE)
    assert deck[5] == bench.lane_codes({"code": 33, "duty": 9, "data": 5, "early": 3, "late": 7}, schedule, VDD)
    replay = next(call for call in doubles if call[0] == "replay")
    assert (replay[1]["data"], replay[1]["early"], replay[1]["late"], replay[1]["code"]) == (5, 3, 7, 33)
    # no bits given: the replay takes the lane's own (test_lanemodel checks that they are the lane's sequences)
    assert replay[2] is None and replay[3] is None
    assert [call[2] for call in doubles if call[0] == "train"] == [tmp_path / "lane" / "logic"]
    assert deck[6] == START
    analysis = next(call for call in doubles if call[0] == "analyse_lane")
    assert analysis[1] == 12e-12 and analysis[2] == schedule["window"]
    assert lane["sch_lane_settle_ns"] == pytest.approx(schedule["settle"] * 1e9)
    assert lane["deck_lane_ns"] == pytest.approx(schedule["stop"] * 1e9)


def test_no_bench_writes_a_cache(doubles, tmp_path, monkeypatch, capsys):
    run_bench("blocks", tmp_path / "blocks", monkeypatch, capsys)
    run_bench("lane", tmp_path / "lane", monkeypatch, capsys)
    written = sorted(str(path.relative_to(tmp_path)) for path in tmp_path.rglob("*") if path.is_file())
    assert written == ["blocks/positions/positions.cpu", "blocks/positions/positions.sp",
                       "lane/lane/lane.cpu", "lane/lane/lane.sp"]
    assert not (spice.ROOT / "build" / "shared").exists()
    assert not hasattr(bench, "shared_blocks") and not hasattr(bench, "SHARED")


def test_a_failing_model_fails_the_bench(doubles, tmp_path, monkeypatch, capsys):
    def failing(point, folder, params=None):
        raise spice.SimulationError("weights deck: timestep too small")

    monkeypatch.setattr(bench, "characterise", failing)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bench.main(["lane", "--corner", "tt"]) == 1
    captured = capsys.readouterr()
    assert "timestep too small" in captured.err and "cpu_minutes" not in captured.out


def test_the_bench_prints_its_own_and_its_simulations_cpu_time(doubles, tmp_path, monkeypatch, capsys):
    times = {bench.resource.RUSAGE_SELF: usage(20.0, 10.0), bench.resource.RUSAGE_CHILDREN: usage(1500.0, 30.0)}
    monkeypatch.setattr(bench.resource, "getrusage", lambda who: times[who])
    assert run_bench("blocks", tmp_path, monkeypatch, capsys)["cpu_minutes"] == pytest.approx(26.0)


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




def test_decks_that_start_the_coupling_node_solve_by_source_stepping_first():
    # a pseudo-transient operating point blends the start's .ic with its own solution
    decks = [path for path in sorted(bench.BENCHES.glob("*.sp")) if "include start.sp" in path.read_text()]
    assert {path.name for path in decks} >= {"lane.sp", "positions.sp", "characterise.sp", "clock_start.sp"}
    for path in decks:
        assert re.search(r"(?m)^optran 0 0 1 ", path.read_text()), path.name


# ----------------------------------------------------------------------------
# Training and sampler rows in the benches
# ----------------------------------------------------------------------------

def test_blocks_trains_on_tables_with_its_own_sampler_figures(doubles, tmp_path, monkeypatch, capsys):
    printed = run_bench("blocks", tmp_path / "blocks", monkeypatch, capsys)
    assert printed["sch_sampler_offset_3sigma_mv"] == 17.5 and printed["sch_sampler_resolve_ps"] == 31.0
    assert printed["model_margin_1e12_ui"] == 0.31 and printed["model_train_word_clocks"] == 190
    assert printed["rtl_data_position"] == 5 and printed["model_data_position"] == 4
    tables = next(call for call in doubles if call[0] == "tables")
    assert tables[2]["offset_sigma"] == pytest.approx(5.5e-3) and tables[2]["resolution"] == pytest.approx(31e-12)
    # the first cut goes to the model, and the statistical eye is taken at the logic's positions
    assert tables[1]["data"] == 4
    assert next(call for call in doubles if call[0] == "statistical_eye")[1]["data"] == 5
    assert [call[1] for call in doubles if call[0] == "offset"] == [tmp_path / "blocks" / "sampler_offset"]


def test_the_lane_bench_takes_the_assumed_sampler_figures(doubles, tmp_path, monkeypatch, capsys):
    run_bench("lane", tmp_path / "lane", monkeypatch, capsys)
    assert next(call for call in doubles if call[0] == "tables")[2] is None
    assert not any(call[0] in ("offset", "resolve") for call in doubles)


def test_blocks_runs_the_positions_at_the_logics_codes(doubles, tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(sys.modules["knitphase.logic"], "train", lambda tables, folder: TRAINED | {"trim": 35, "duty": 7})
    import knitphase.clockmodel as clockmodel
    asked = []

    def ring(model, duty, delay):
        asked.append((duty, delay))
        delays, bars = trimmed_ring(duty=3e-12)
        return {"rise": delays, "bar_rise": bars}

    monkeypatch.setattr(clockmodel, "ring", ring)
    # the model's figures at its own pick hold the ring there, which the ring at the logic's codes replaces
    at_pick = model_result()
    at_pick["figures"] |= {"model_tap_step_max_ps": 99.0, "model_duty_error_max_ps": 1.0}
    monkeypatch.setattr(bench, "characterise", lambda point, folder, params=None: at_pick)
    printed = run_bench("blocks", tmp_path / "blocks", monkeypatch, capsys)
    assert printed["model_tap_step_max_ps"] == pytest.approx(STEP * 1e12, abs=0.15)
    deck = next(call for call in doubles if call[0] == "deck")
    assert deck[5] == bench.position_steps({"delay": 35, "duty": 7}, VDD)
    assert asked == [(7, 35)] and printed["model_duty_error_max_ps"] == pytest.approx(3, abs=0.01)
    assert (printed["model_trim_code"], printed["rtl_trim_code"]) == (33, 35)


@pytest.mark.parametrize("change", [
    lambda result: result.update(d=16),
    lambda result: result.update(e=-1),
    lambda result: result.update(l=True),
    lambda result: result.update(trim=64),
    lambda result: result.update(duty=2.0),
    lambda result: result.pop("offset"),
    lambda result: result.update(train_word_clocks=0),
    lambda result: result.update(stage_word_clocks={"warmup": 3}),
    lambda result: result.pop("trained"),
])
def test_a_garbled_training_result_fails(change):
    result = dict(TRAINED)
    change(result)
    with pytest.raises(spice.SimulationError):
        bench.checked_training(result)


def test_a_closed_lane_eye_gives_no_model_error(doubles):
    figures = {"sch_eye_height_mv": 0.0, "sch_margin_early_ps": 40.0, "sch_margin_late_ps": 50.0}
    with pytest.raises(measure.MeasureError):
        bench.replayed({}, {"data": 5}, figures)


def test_a_failing_sampler_run_fails_the_blocks_bench(doubles, tmp_path, monkeypatch, capsys):
    def offset(point, folder, workers=2):
        raise RuntimeError("seed 7: timestep too small")

    monkeypatch.setattr(sys.modules["knitphase.samplerseeds"], "offset", offset)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bench.main(["blocks", "--corner", "tt"]) == 1
    assert "seed 7" in capsys.readouterr().err


def test_a_failing_logic_run_fails_the_bench(doubles, tmp_path, monkeypatch, capsys):
    def train(tables, folder):
        raise RuntimeError("verilator build in build/logic is older than rtl/phase.sv")

    monkeypatch.setattr(sys.modules["knitphase.logic"], "train", train)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bench.main(["lane", "--corner", "tt"]) == 1
    assert "older than rtl/phase.sv" in capsys.readouterr().err
