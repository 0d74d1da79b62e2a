# ----------------------------------------------------------------------------
# test_spice.py    log checks, single runs, waveforms and device count
# ----------------------------------------------------------------------------

import subprocess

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


def test_a_wave_that_stops_short_fails(tmp_path):
    write_wave(tmp_path / "run.wave", 9.9e-9)
    with pytest.raises(spice.SimulationError, match="stops at 9.9000 ns of 10.0000 ns"):
        spice.read_wrdata(tmp_path / "run.wave", 2, single_scale=True, stop=10e-9)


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
