# ----------------------------------------------------------------------------
# test_dutyseeds.py    duty_det seed runs: stimulus, windows, flips
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from knitphase import dutyseeds, measure

PS = 1e-12
T = 250 * PS
VDD = 0.7


def pwl(text, source):
    found = text.split(source)[1].split("\nv")[0]
    pairs = [line.split() for line in found.split("\n") if line.startswith("+ ") and len(line.split()) == 3]
    return np.array([float(words[1]) for words in pairs]), np.array([float(words[2]) for words in pairs])


def square(time, rises, high):
    wave = np.zeros_like(time)
    for rise in rises:
        wave[(time >= rise) & (time < rise + high)] = 1.0
    return wave


# ----------------------------------------------------------------------------
# Stimulus
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("period", [T, 2 * T])
def test_each_window_holds_its_error_as_the_source_low_time(period):
    windows = [(0, -3 * PS), (0, 4 * PS), (1, -6 * PS), (1, 9 * PS)]
    text = dutyseeds.stimulus(VDD, period, windows)
    moments, levels = pwl(text, "vt4src")
    centres = (moments[1::2] + moments[2::2]) / 2
    falls = centres[levels[2::2] == 0]
    rises = centres[levels[2::2] > 0]
    opens, closes = dutyseeds.schedule(period)
    for (_, error), opened, closed in zip(windows, opens, closes):
        inside = falls[(falls > opened) & (falls < closed + period)]
        lows = np.array([rises[rises > fall][0] - fall for fall in inside])
        assert len(lows) >= dutyseeds.WINDOW / period
        assert lows == pytest.approx(period / 2 + error, abs=0.01 * PS)


def test_chop_changes_once_between_the_phases_and_dump_opens_every_window():
    text = dutyseeds.stimulus(VDD, T, [(0, 0.0), (0, 0.0), (1, 0.0), (1, 0.0)])
    opens, closes = dutyseeds.schedule(T)
    moments, levels = pwl(text, "vchop")
    changes = moments[1:][np.diff(levels) != 0]
    assert len(changes) == 1 and closes[1] < changes[0] < opens[2]
    moments, levels = pwl(text, "vdump")
    falls = moments[1:][np.diff(levels) < 0]
    assert falls == pytest.approx(np.array(opens) + dutyseeds.EDGE, abs=1e-15)


def test_windows_around_the_centres_take_off_the_chain():
    found = dutyseeds.windows_around((2 * PS, -3 * PS), 5 * PS, chain=1 * PS)
    assert found == [(0, pytest.approx(-4 * PS)), (0, pytest.approx(6 * PS)),
                     (1, pytest.approx(-9 * PS)), (1, pytest.approx(1 * PS))]


# ----------------------------------------------------------------------------
# Windows and flips
# ----------------------------------------------------------------------------

def synthetic(errors, states, decisions, period=T):
    """Waveforms of a run whose windows hold the given errors, end states and decisions."""
    opens, closes = dutyseeds.schedule(period)
    gap = dutyseeds.gap(period)
    time = np.arange(0, closes[-1] + gap, 0.5 * PS)
    t4 = np.zeros_like(time)
    x = np.zeros_like(time)
    dup = np.zeros_like(time)
    for index, (opened, closed) in enumerate(zip(opens, closes)):
        rises = np.arange(opened, closed + period, period)
        inside = (time >= opened - period) & (time < closed + 2 * period)
        t4[inside] = square(time, rises, period / 2 + errors[index])[inside]
        x[(time >= opened) & (time < closed + gap)] = states[index]
        dup[(time >= closed + period) & (time < closed + gap)] = decisions[index] * VDD
    ckc = np.zeros_like(time)
    for closed in closes:
        ckc[(time >= closed + 0.3 * period) & (time < closed + gap - period)] = VDD
    return time, {"t4": t4 * VDD, "x": x + 0.3, "y": np.full_like(time, 0.3), "dup": dup, "ckc": ckc}


@pytest.mark.parametrize("period", [T, 2 * T])
def test_window_figures_read_error_state_and_decision(period):
    errors = [-2 * PS, 3 * PS, -4 * PS, 5 * PS]
    states = [-0.010, 0.020, 0.015, -0.005]
    found = dutyseeds.window_figures(*synthetic(errors, states, [1, 0, 0, 1], period), VDD, period)
    assert [window["phase"] for window in found] == [0, 0, 1, 1]
    assert [window["error"] for window in found] == pytest.approx(errors, abs=0.1 * PS)
    assert [window["state"] for window in found] == pytest.approx(states, abs=1e-9)
    assert [window["decision"] for window in found] == [1, 0, 0, 1]


def test_a_comparator_that_never_fires_fails():
    time, wave = synthetic([0.0] * 4, [0.01] * 4, [0] * 4)
    wave["ckc"] = np.zeros_like(time)
    with pytest.raises(measure.MeasureError, match="ckc"):
        dutyseeds.window_figures(time, wave, VDD, T)


def window(phase, error, state, decision=None):
    return {"phase": phase, "error": error, "state": state,
            "decision": int(state < 0) if decision is None else decision}


@pytest.mark.parametrize("order", [1, -1])
def test_a_phase_flips_where_its_line_crosses_zero_in_either_order(order):
    pair = [window(0, -2 * PS, -0.006), window(0, 4 * PS, 0.012)][::order]
    found = dutyseeds.phase_flip(*pair)
    assert found["flip"] == pytest.approx(0.0, abs=1e-16)
    assert found["gain"] == pytest.approx(3e9)
    found = dutyseeds.phase_flip(window(1, -2 * PS, 0.004), window(1, 4 * PS, -0.008))
    assert found["flip"] == pytest.approx(0.0, abs=1e-16)


@pytest.mark.parametrize("pair", [
    (window(0, -2 * PS, 0.006), window(0, 4 * PS, -0.012)),
    (window(1, -2 * PS, -0.006), window(1, 4 * PS, 0.012)),
    (window(0, 2 * PS, -0.006), window(0, 2 * PS, 0.012)),
    (window(0, -2 * PS, -0.006), window(1, 4 * PS, 0.012))])
def test_a_phase_whose_integrator_moves_the_wrong_way_fails(pair):
    with pytest.raises(measure.MeasureError):
        dutyseeds.phase_flip(*pair)


def test_the_chopped_flip_is_the_mean_of_the_phases_and_disagreements_are_counted():
    windows = [window(0, 0.0, -0.010), window(0, 10 * PS, 0.010, decision=1),
               window(1, -10 * PS, 0.010), window(1, 0.0, -0.010)]
    found = dutyseeds.chopped(windows)
    assert found["flip0"] == pytest.approx(5 * PS)
    assert found["flip1"] == pytest.approx(-5 * PS)
    assert found["flip"] == pytest.approx(0.0, abs=1e-16)
    assert found["disagree"] == 1
    with pytest.raises(measure.MeasureError):
        dutyseeds.chopped(windows[:3])


def test_the_table_sets_mean_and_three_sigma_against_the_budget():
    results = {seed: {"flip": value, "flip0": value + 5 * PS, "flip1": value - 5 * PS}
               for seed, value in enumerate([0.1 * PS, -0.1 * PS, 0.3 * PS, -0.3 * PS], start=1)}
    found = dutyseeds.table(results)
    sigma = np.std([0.1, -0.1, 0.3, -0.3], ddof=1) * PS
    assert found["chopped"]["resolution"] == pytest.approx(3 * sigma)
    assert found["phases"][0]["mean"] == pytest.approx(5 * PS)
    assert found["passed"]
    results[5] = {"flip": 3 * PS, "flip0": 8 * PS, "flip1": -2 * PS}
    assert not dutyseeds.table(results)["passed"]


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def test_a_failed_seed_is_listed_and_fails_the_table(monkeypatch, tmp_path, capsys):
    def fake(seed, point, speed, root, centres=(0.0, 0.0), width=0.0, chain=0.0):
        if seed == 2:
            raise dutyseeds.spice.SimulationError("duty_det_seeds: Transient op failed")
        flip = 0.01 * PS * seed
        return {"flip": flip, "flip0": flip + 5 * PS, "flip1": flip - 5 * PS, "gain0": 2e9, "gain1": 2e9,
                "disagree": 0, "chain": 0.0, "windows": [], "cpu": 60.0}
    monkeypatch.setattr(dutyseeds, "run_seed", fake)
    assert dutyseeds.main(["--corner", "ss", "--seeds", "1-4", "--jobs", "1", "--dir", str(tmp_path)]) == 2
    printed = capsys.readouterr().out
    assert "# seed 2 failed: duty_det_seeds: Transient op failed" in printed
    assert "failed_seeds = 1" in printed and "seeds = 3" in printed
    assert "result = fail" in printed
