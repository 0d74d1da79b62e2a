# ----------------------------------------------------------------------------
# test_spice.py    log checks, single runs, waveforms and device count
# ----------------------------------------------------------------------------

import subprocess
from pathlib import Path

import numpy as np
import pytest

from knitphase import spice

POINT = {"name": "tt", "process": "tt", "vdd": 0.7, "temp": 25, "rspread": 1.0, "cspread": 1.0}
CLEAN = "Doing analysis at TEMP = 25.000000\nNo. of Data Rows : 1201\nfigure = 1.5e-12\n"


# ----------------------------------------------------------------------------
# Log checks
# ----------------------------------------------------------------------------

def test_a_clean_log_gives_its_values():
    assert spice.check(CLEAN, "deck") == {"figure": 1.5e-12}


@pytest.mark.parametrize("line", [
    " meas tran tdelay when v(out)=0.35 rise=1 failed!",
    "Error: measure  tdelay  trig : out of interval",
])
def test_a_failed_measure_fails(line):
    with pytest.raises(spice.SimulationError, match="tdelay"):
        spice.check(CLEAN + line + "\n", "deck")


@pytest.mark.parametrize("line", [
    "doAnalyses: TRAN:  Timestep too small; time = 1.3e-08, timestep = 1e-20: trouble with node \"x.1\"",
    "run simulation(s) aborted",
    "Error: no such vector v(ckd)",
    "Warning : IC on non-existent node - xrx.xclk.in, ignored",
])
def test_an_abort_fails(line):
    with pytest.raises(spice.SimulationError):
        spice.check(CLEAN + line + "\n", "deck")


def test_a_non_zero_exit_fails():
    with pytest.raises(spice.SimulationError, match="exit code 1"):
        spice.check(CLEAN, "deck", 1)


def test_a_log_with_no_analysis_fails():
    with pytest.raises(spice.SimulationError, match="no analysis"):
        spice.check("figure = 1\n", "deck")


# ----------------------------------------------------------------------------
# One run, one method
# ----------------------------------------------------------------------------

@pytest.fixture
def fake_ngspice(monkeypatch, tmp_path):
    """ngspice replaced by a stand-in that prints the given log and writes no waveform."""
    calls = []

    def fake(command, cwd, **_):
        calls.append((command, (cwd / command[-1]).read_text()))
        return subprocess.CompletedProcess(command, 0, fake.log, "")

    fake.log = CLEAN
    monkeypatch.setattr(spice.subprocess, "run", fake)
    monkeypatch.setattr(spice, "netlist", lambda: [])
    return fake, calls


def test_a_collapsed_time_step_is_not_retried(fake_ngspice, tmp_path):
    fake, calls = fake_ngspice
    fake.log = CLEAN + "doAnalyses: TRAN:  Timestep too small; time = 1.3e-08\n"
    body = ".options method=gear\n.tran 1p 10n 0 1p\n"
    with pytest.raises(spice.SimulationError, match="Timestep too small"):
        spice.run(body, tmp_path, "deck", POINT)
    assert len(calls) == 1
    assert "method=gear" in calls[0][1] and "method=trap" not in calls[0][1]


def test_an_old_waveform_is_removed_before_the_run(fake_ngspice, tmp_path):
    (tmp_path / "deck.wave").write_text("0 0\n1e-9 0.7\n")
    spice.run(".tran 1p 1n 0 1p\n.control\nrun\nwrdata deck.wave v(out)\nquit\n.endc\n", tmp_path, "deck", POINT)
    assert not (tmp_path / "deck.wave").exists()
    with pytest.raises(spice.SimulationError, match="no waveform"):
        spice.read_wrdata(tmp_path / "deck.wave", 1, single_scale=True)


def test_the_startup_file_is_signoffs_for_asap7(fake_ngspice, tmp_path, monkeypatch):
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    spice.run(".tran 1p 1n 0 1p\n", tmp_path, "deck", POINT)
    lines = (tmp_path / ".spiceinit").read_text().splitlines()
    assert lines[:5] == ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
                         "osdi /pdk/asap7/models/osdi/bsimcmg.osdi"]
    assert lines[5] == f"setcs sourcepath = ( $sourcepath '{spice.ROOT}' )"
    assert not any("ngbehavior" in line for line in lines)


def test_the_startup_file_takes_the_configurations_init_lines(fake_ngspice, tmp_path, monkeypatch):
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    config = tmp_path / "knitphase.toml"
    config.write_text('include = "limits.toml"\n[spice]\noptions = "reltol=1e-3"\ninit = ["set ngbehavior=hs"]\n')
    monkeypatch.setattr(spice, "CONFIG", config)
    spice.run(".tran 1p 1n 0 1p\n", tmp_path, "deck", POINT)
    assert (tmp_path / ".spiceinit").read_text().splitlines()[-1] == "set ngbehavior=hs"


def test_signoffs_startup_file_is_left_alone(fake_ngspice, tmp_path, monkeypatch):
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path / "signoff"))
    spice.run(".tran 1p 1n 0 1p\n", tmp_path, "deck", POINT)
    assert not (tmp_path / ".spiceinit").exists()


def test_cpu_time_is_recorded(fake_ngspice, tmp_path):
    spice.run(".tran 1p 1n 0 1p\n", tmp_path, "deck", POINT)
    assert spice.cpu_seconds(tmp_path, "deck") >= 0
    with pytest.raises(spice.SimulationError):
        spice.cpu_seconds(tmp_path, "other")


# ----------------------------------------------------------------------------
# Waveform files
# ----------------------------------------------------------------------------

def write_wave(path, stop):
    time = np.linspace(0, stop, 11)
    np.savetxt(path, np.column_stack([time, np.sin(time * 1e9), np.cos(time * 1e9)]))


def test_a_wave_that_reaches_its_stop_time_reads(tmp_path):
    write_wave(tmp_path / "run.wave", 10e-9)
    time, (first, second) = spice.read_wrdata(tmp_path / "run.wave", 2, single_scale=True, stop=10e-9)
    assert time[-1] == pytest.approx(10e-9)
    assert first[1] == pytest.approx(np.sin(1.0))


@pytest.mark.parametrize("short", [2e-12, 0.1e-9, 5e-9])
def test_a_wave_that_stops_short_fails(tmp_path, short):
    write_wave(tmp_path / "run.wave", 10e-9 - short)
    with pytest.raises(spice.SimulationError, match="stops at .* of 10.0000 ns"):
        spice.read_wrdata(tmp_path / "run.wave", 2, single_scale=True, stop=10e-9)


def test_a_wave_within_the_simulators_rounding_of_its_stop_reads(tmp_path):
    write_wave(tmp_path / "run.wave", 10e-9 - 0.5e-12)
    time, _ = spice.read_wrdata(tmp_path / "run.wave", 2, single_scale=True, stop=10e-9)
    assert time[-1] == pytest.approx(10e-9, abs=1e-12)


# ----------------------------------------------------------------------------
# Bench decks read to their stop
# ----------------------------------------------------------------------------

BENCH_DECK = "knitphase test deck\n.tran 1p 10n 0 1p\n.control\nrun\nwrdata probe.wave v(a) v(b)\nquit\n.endc\n.end\n"


@pytest.fixture
def bench_deck(monkeypatch, tmp_path):
    """bench.run_deck on a deck whose run writes a waveform to a given end, and prints the given values."""
    from knitphase import bench
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "probe.sp").write_text(BENCH_DECK)
    monkeypatch.setattr(bench, "BENCHES", tmp_path / "benches")
    run = {"end": 10e-9, "values": {}}

    def fake(text, folder, name, point, params=None, minutes=30, start_nudges=(0.0,)):
        write_wave(Path(folder) / f"{name}.wave", run["end"])
        return dict(run["values"])

    monkeypatch.setattr(spice, "run", fake)
    return bench, run, tmp_path / "run"


def test_a_bench_run_that_reaches_its_stop_reads(bench_deck):
    bench, run, folder = bench_deck
    _, time, wave = bench.run_deck("probe.sp", folder, POINT, {}, ["v(a)", "v(b)"], 10e-9)
    assert time[-1] == pytest.approx(10e-9) and set(wave) == {"v(a)", "v(b)"}


def test_a_bench_run_that_stops_short_fails(bench_deck):
    bench, run, folder = bench_deck
    run["end"] = 9.5e-9
    with pytest.raises(spice.SimulationError, match="stops at 9.5000 ns of 10.0000 ns"):
        bench.run_deck("probe.sp", folder, POINT, {}, ["v(a)", "v(b)"], 10e-9)


def test_a_bench_run_without_a_stop_fails(bench_deck):
    bench, run, folder = bench_deck
    run["end"] = 9.5e-9
    with pytest.raises(spice.SimulationError, match="no stop time"):
        bench.run_deck("probe.sp", folder, POINT, {}, ["v(a)", "v(b)"], None)


def test_a_wave_with_the_wrong_columns_fails(tmp_path):
    write_wave(tmp_path / "run.wave", 10e-9)
    with pytest.raises(spice.SimulationError, match="columns"):
        spice.read_wrdata(tmp_path / "run.wave", 3, single_scale=True)


def test_a_garbled_wave_fails(tmp_path):
    (tmp_path / "run.wave").write_text("0 0.1\n1e-9 garbled\n")
    with pytest.raises(spice.SimulationError, match="unreadable"):
        spice.read_wrdata(tmp_path / "run.wave", 1, single_scale=True)


# ----------------------------------------------------------------------------
# Transistor count
# ----------------------------------------------------------------------------

def test_transistors_are_counted_through_the_hierarchy(tmp_path):
    (tmp_path / "cells.spice").write_text(
        ".subckt inv a y vdd vss\nNP1 y a vdd vdd pmos_lvt L=20n nfin=2\nNM1 y a vss vss nmos_lvt L=20n nfin=2\n.ends\n"
        ".subckt buf a y vdd vss\nx1 a m vdd vss inv\nx2 m y vdd vss inv\nC1 m vss 1f\n.ends\n")
    (tmp_path / "top.sp").write_text(
        "* top\n.include cells.spice\n.include /models/7nm_TT.pm\nxa in mid vdd 0 buf\nxb mid\n+ out vdd 0 inv\n"
        "Nload 0 out 0 0 nmos_lvt L=20n nfin=1\nR1 out 0 1k\n")
    assert spice.transistors(tmp_path / "top.sp") == 7
    assert spice.transistors(tmp_path / "top.sp", ["xa"]) == 4
    assert spice.transistors(tmp_path / "top.sp", ["xa", "xb"]) == 6
    with pytest.raises(spice.SimulationError, match="xc"):
        spice.transistors(tmp_path / "top.sp", ["xc"])


def test_an_unknown_subcircuit_fails_the_count(tmp_path):
    (tmp_path / "top.sp").write_text("* top\nxa in out vdd 0 nokit_inv\n")
    with pytest.raises(spice.SimulationError, match="nokit_inv"):
        spice.transistors(tmp_path / "top.sp")


def test_a_missing_include_fails_the_count(tmp_path):
    (tmp_path / "top.sp").write_text("* top\n.include cells.spice\n")
    with pytest.raises(spice.SimulationError, match="missing"):
        spice.transistors(tmp_path / "top.sp")


def test_attempt_is_the_same_single_run():
    assert spice.attempt is spice.run


def test_the_development_header_carries_signoffs_options(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    text = spice.header(spice.corner("ss"))
    assert ".option seed=1 reltol=1e-3" in text
    assert "7nm_SS.pm" in text and ".temp 105" in text and ".param vdd=0.665" in text


def test_failed_source_stepping_fails_a_deck_that_holds_a_start():
    log = CLEAN.replace("Doing analysis", "Warning: source stepping failed\nNote: Transient op started\nDoing analysis")
    assert "source stepping failed" in log
    with pytest.raises(spice.SimulationError, match="source stepping"):
        spice.check(log, "deck", 0, start=True)
    assert spice.check(log, "deck", 0, start=False) == {"figure": 1.5e-12}


def test_a_start_is_found_in_the_deck_or_its_start_file(tmp_path):
    assert spice.holds_start(".ic v(x)=0.1\n", tmp_path)
    assert not spice.holds_start(".include start.sp\n", tmp_path)
    (tmp_path / "start.sp").write_text("* no start\n")
    assert not spice.holds_start(".include start.sp\n", tmp_path)
    (tmp_path / "start.sp").write_text(".ic v(xrx.xclk.in)=0.05\n")
    assert spice.holds_start(".include start.sp\n", tmp_path)
    assert not spice.holds_start("* no include\n", tmp_path)


# ----------------------------------------------------------------------------
# Start moved until the operating point solves
# ----------------------------------------------------------------------------

DECK = """* deck
.include start.sp
.tran 1p 10n 0 1p
.control
optran 0 0 1 2p 0.5n 0
alter vtrim0 dc = 0.7
stop when time > 3n
run
let x = 1
wrdata out.wave v(a)
.endc
.param tstop=10n
.end
"""


def test_the_operating_point_copy_keeps_the_controls_before_the_first_run():
    copy = spice.operating_point_copy(DECK)
    control = copy.split(".control", 1)[1].split(".endc", 1)[0]
    assert "alter vtrim0 dc = 0.7" in control
    assert "optran 0 0 1 2p 0.5n 0" in control
    assert "stop when time > 3n" not in control
    assert control.rstrip().endswith("stop when time > 2p\nrun\nquit")
    assert "wrdata" not in copy and ".param tstop=10n" in copy


@pytest.mark.parametrize("text", [DECK.replace(".control", "").replace(".endc", ""), DECK.replace("\nrun\n", "\n")])
def test_a_deck_without_control_or_run_cannot_be_cut(text):
    with pytest.raises(spice.SimulationError):
        spice.operating_point_copy(text)


def test_the_start_moves_by_the_offset_in_both_directions():
    text = "* clk_rx coupling node started at its running bias\n.ic v(xrx.xclk.in)=0.00756\n"
    assert ".ic v(xrx.xclk.in)=0.00856" in spice.nudged_start(text, 1e-3)
    assert ".ic v(xrx.xclk.in)=0.00556" in spice.nudged_start(text, -2e-3)
    assert "=0.00556\n* moved by -2.0 mV" in spice.nudged_start(text, -2e-3)
    assert spice.nudged_start(text, 0.0).strip().endswith("=0.00756")


def test_a_start_without_ic_cannot_move():
    with pytest.raises(spice.SimulationError):
        spice.nudged_start("* no operating point hints\n", 1e-3)
