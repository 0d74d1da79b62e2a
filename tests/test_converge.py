# ----------------------------------------------------------------------------
# test_converge.py    time-step convergence comparison
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from knitphase import converge
from knitphase.converge import ConvergeError

PERIOD = 250e-12
TIME   = np.arange(0, 3e-9, 0.5e-12)
WINDOW = (0.75e-9, 2.9e-9)


def clock(shift=0.0, rise_shift=None, time=TIME):
    """0.7 V square wave with 20 ps edges, its rising edges moved by rise_shift if given."""
    rise_shift = shift if rise_shift is None else rise_shift
    points, levels = [0.0], [0.0]
    for start in np.arange(100e-12, 3.2e-9, PERIOD):
        rise, fall = start + rise_shift, start + PERIOD / 2 + shift
        points += [rise, rise + 20e-12, fall, fall + 20e-12]
        levels += [0.0, 0.7, 0.7, 0.0]
    return np.interp(time, points, levels)


def pair(candidate, reference, probe="v(ck)", time=TIME):
    return (time, {probe: candidate}), (TIME, {probe: reference})


# ----------------------------------------------------------------------------
# Edges
# ----------------------------------------------------------------------------

def test_equal_clocks_have_no_difference():
    ours, theirs = pair(clock(), clock())
    result = converge.compare(ours, theirs, ["v(ck)"], [], 0.35, WINDOW)
    assert result["edge_s"] == pytest.approx(0, abs=1e-15)


def test_shifted_clock_gives_its_shift():
    ours, theirs = pair(clock(0.3e-12), clock())
    result = converge.compare(ours, theirs, ["v(ck)"], [], 0.35, WINDOW)
    assert result["edge_s"] == pytest.approx(0.3e-12, rel=1e-3)


def test_one_edge_direction_is_enough():
    ours, theirs = pair(clock(0.0, rise_shift=-0.8e-12), clock())
    result = converge.compare(ours, theirs, ["v(ck)"], [], 0.35, WINDOW)
    assert result["edge_s"] == pytest.approx(0.8e-12, rel=1e-3)


def test_worst_edge_probe_is_picked_in_either_order():
    time = TIME
    small, large = clock(0.2e-12), clock(0.6e-12)
    for first, second in ((small, large), (large, small)):
        ours = (time, {"v(a)": first, "v(b)": second})
        theirs = (time, {"v(a)": clock(), "v(b)": clock()})
        result = converge.compare(ours, theirs, ["v(a)", "v(b)"], [], 0.35, WINDOW)
        assert result["edge_s"] == pytest.approx(0.6e-12, rel=1e-3)
        assert result["edge_probe"] == ("v(b)" if second is large else "v(a)")


def test_edge_at_the_window_start_counts_once():
    # the reference's falling edge at 0.735 ns lies just outside the window, the candidate's just inside
    window = (0.7353e-9, 2.9e-9)
    ours, theirs = pair(clock(0.7e-12), clock())
    result = converge.compare(ours, theirs, ["v(ck)"], [], 0.35, window)
    assert result["edge_s"] == pytest.approx(0.7e-12, rel=1e-3)


def test_missing_edge_fails():
    stuck = clock()
    stuck[TIME > 2e-9] = 0.0
    ours, theirs = pair(stuck, clock())
    with pytest.raises(ConvergeError):
        converge.compare(ours, theirs, ["v(ck)"], [], 0.35, WINDOW)


def test_extra_edge_fails():
    glitch = clock()
    glitch[(TIME > 1.42e-9) & (TIME < 1.422e-9)] = 0.0
    ours, theirs = pair(glitch, clock())
    with pytest.raises(ConvergeError):
        converge.compare(ours, theirs, ["v(ck)"], [], 0.35, WINDOW)


def test_edge_a_period_away_fails():
    ours, theirs = pair(clock(PERIOD / 2 - 10e-12), clock())
    with pytest.raises(ConvergeError):
        converge.compare(ours, theirs, ["v(ck)"], [], 0.35, WINDOW)


# ----------------------------------------------------------------------------
# Levels
# ----------------------------------------------------------------------------

def test_level_difference_on_another_time_grid():
    coarse = np.arange(0, 3e-9, 1.7e-12)
    pad = 0.6 + 0.05 * np.sin(2 * np.pi * 4e9 * TIME)
    shifted = 0.6 + 0.05 * np.sin(2 * np.pi * 4e9 * coarse) + 1.5e-3
    ours, theirs = pair(shifted, pad, "v(drx)", time=coarse)
    result = converge.compare(ours, theirs, [], ["v(drx)"], 0.35, WINDOW)
    assert result["level_v"] == pytest.approx(1.5e-3, abs=0.1e-3)


def test_worst_level_probe_is_picked_in_either_order():
    base = 0.6 + 0.0 * TIME
    for first, second in ((1e-3, 3e-3), (3e-3, 1e-3)):
        ours = (TIME, {"v(a)": base + first, "v(b)": base - second})
        theirs = (TIME, {"v(a)": base, "v(b)": base})
        result = converge.compare(ours, theirs, [], ["v(a)", "v(b)"], 0.35, WINDOW)
        assert result["level_v"] == pytest.approx(3e-3, rel=1e-6)
        assert result["level_probe"] == ("v(b)" if second > first else "v(a)")


def test_short_candidate_fails():
    short = TIME < 2e-9
    ours = (TIME[short], {"v(drx)": np.zeros(short.sum())})
    theirs = (TIME, {"v(drx)": np.zeros(len(TIME))})
    with pytest.raises(ConvergeError):
        converge.compare(ours, theirs, [], ["v(drx)"], 0.35, WINDOW)


def test_missing_probe_fails():
    ours, theirs = pair(clock(), clock())
    with pytest.raises(ConvergeError):
        converge.compare(ours, theirs, ["v(ckd)"], [], 0.35, WINDOW)


def test_garbled_waveform_fails():
    broken = clock()
    broken[100] = np.nan
    ours, theirs = pair(broken, clock())
    with pytest.raises(ConvergeError):
        converge.compare(ours, theirs, ["v(ck)"], [], 0.35, WINDOW)


# ----------------------------------------------------------------------------
# Deck and settings
# ----------------------------------------------------------------------------

DECK = """vdd vdd 0 {vdd}
.options rshunt=1e12 method=gear
.tran 1p {tstop} 0 4p uic
.control
run
.endc
"""


def test_rewrite_sets_step_method_and_reltol():
    text = converge.rewrite(DECK, converge.setting("trap", 1e-12, 1e-3), 3e-9, ["v(ck)"])
    assert ".tran 1p 3e-09 0 1e-12 uic" in text
    assert "method=gear" not in text and ".options method=trap reltol=0.001" in text
    assert "rshunt=1e12" in text
    assert text.count(".control") == 1 and "wrdata converge.wave v(ck)" in text


def test_rewrite_keeps_an_operating_point_start():
    text = converge.rewrite(DECK.replace(" uic", ""), converge.setting("gear", 2e-12, 1e-3), 3e-9, ["v(ck)"])
    assert "uic" not in text


def test_rewrite_keeps_the_pseudo_transient_start():
    deck = DECK.replace(".control", ".control\noptran 0 0 0 2p 0.5n 0", 1) if ".control" in DECK else \
        DECK + "\n.control\noptran 0 0 0 2p 0.5n 0\nrun\nquit\n.endc\n"
    text = converge.rewrite(deck, converge.setting("trap", 1e-12, 1e-3), 3e-9, ["v(ck)"])
    control = text[text.index(".control"):]
    assert control.index("optran 0 0 0 2p 0.5n 0") < control.index("run")
    assert text.count("optran") == 1


def test_rewrite_adds_no_start_of_its_own():
    text = converge.rewrite(DECK, converge.setting("trap", 1e-12, 1e-3), 3e-9, ["v(ck)"])
    assert ("optran" in text) == ("optran" in DECK)


def test_rewrite_needs_one_tran_line():
    with pytest.raises(ConvergeError):
        converge.rewrite("vdd vdd 0 1\n", converge.setting("gear", 1e-12, 1e-3), 3e-9, ["v(ck)"])


def test_reference_is_a_quarter_step_and_a_tenth_reltol():
    reference = converge.tight(converge.setting("trap", 2e-12, 1e-3))
    assert reference == {"method": "gear", "tmax": 0.5e-12, "reltol": 1e-4}


def test_relaxed_tolerances_reach_the_candidate_only():
    candidate = converge.setting("trap", 1e-12, 1e-3, abstol=1e-10, vntol=1e-5)
    text = converge.rewrite(DECK.replace("method=gear", "method=gear abstol=1e-6"), candidate, 3e-9, ["v(ck)"])
    assert ".options method=trap reltol=0.001 abstol=1e-10 vntol=1e-05" in text
    assert "abstol=1e-6" not in text
    reference = converge.tight(candidate)
    assert "abstol" not in reference and "vntol" not in reference
    assert "abstol" not in converge.rewrite(DECK, reference, 3e-9, ["v(ck)"])
    assert converge.label(candidate) != converge.label(converge.setting("trap", 1e-12, 1e-3))


def test_bad_settings_fail():
    with pytest.raises(ConvergeError):
        converge.setting("trap", 1e-12, 1e-3, abstol=0.0)
    with pytest.raises(ConvergeError):
        converge.setting("euler", 1e-12, 1e-3)
    with pytest.raises(ConvergeError):
        converge.setting("gear", 0.0, 1e-3)


def test_cost_is_read_from_the_log():
    log = ("Total analysis time (seconds) = 12.5\nAccepted timepoints = 3000\n"
           "Rejected timepoints = 12\n")
    assert converge.cost(log) == {"cpu_s": 12.5, "timepoints": 3000, "rejected": 12}
    with pytest.raises(ConvergeError):
        converge.cost("Accepted timepoints = 3000\n")



# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

POINT = {"name": "tt", "process": "tt", "vdd": 0.7, "temp": 25, "rspread": 1.0, "cspread": 1.0}


@pytest.fixture
def simulator(monkeypatch, tmp_path):
    """ngspice replaced by a double that writes a clock waveform and a log with its cost."""
    calls = []

    def double(body, folder, name, point, params=None, minutes=30):
        calls.append({"folder": folder, "body": body, "left": sorted(path.name for path in folder.iterdir())})
        if double.fail:
            raise converge.spice.SimulationError(f"{name}: run simulation(s) aborted")
        time = np.arange(0, 3e-9 + 0.25e-12, 0.5e-12)
        np.savetxt(folder / "converge.wave", np.column_stack([time, clock(time=time)]))
        (folder / "converge.log").write_text("Total analysis time (seconds) = 2.5\nAccepted timepoints = 6000\n"
                                             "Rejected timepoints = 3\n")
        return {}

    double.fail = False
    monkeypatch.setattr(converge.spice, "attempt", double)
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n" + DECK + ".end\n")
    return double, calls, deck


def test_every_call_simulates_candidate_and_reference_again(simulator, tmp_path):
    double, calls, deck = simulator
    candidate = converge.setting("trap", 1e-12, 1e-3)
    for _ in range(2):
        result = converge.check(deck, POINT, tmp_path / "runs", candidate, ["v(ck)"], [], stop=3e-9)
        assert result["edge_s"] == pytest.approx(0, abs=1e-15)
    assert len(calls) == 4
    assert calls[0]["folder"] != calls[1]["folder"]
    assert [call["folder"] for call in calls[2:]] == [call["folder"] for call in calls[:2]]
    assert all(call["left"] == [] for call in calls)


def test_a_failed_run_never_reads_an_earlier_waveform(simulator, tmp_path):
    double, calls, deck = simulator
    candidate = converge.setting("trap", 1e-12, 1e-3)
    converge.check(deck, POINT, tmp_path / "runs", candidate, ["v(ck)"], [], stop=3e-9)
    double.fail = True
    with pytest.raises(converge.spice.SimulationError):
        converge.check(deck, POINT, tmp_path / "runs", candidate, ["v(ck)"], [], stop=3e-9)
    assert not (calls[-1]["folder"] / "converge.wave").exists()


def test_a_run_that_stops_short_fails(simulator, tmp_path):
    double, calls, deck = simulator
    with pytest.raises(converge.spice.SimulationError, match="stops at"):
        converge.check(deck, POINT, tmp_path / "runs", converge.setting("trap", 1e-12, 1e-3), ["v(ck)"], [], stop=4e-9)
