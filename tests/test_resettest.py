# ----------------------------------------------------------------------------
# test_resettest.py    reset test log parser and bench
# ----------------------------------------------------------------------------

import shutil
import subprocess
from pathlib import Path

import pytest

from knitphase import resettest

CASES = Path(__file__).parent / "cases" / "reset"
PATCH = Path(__file__).parent / "reset" / "chop_unreset.patch"


def log(name):
    return (CASES / name).read_text()


# ----------------------------------------------------------------------------
# Parser
# ----------------------------------------------------------------------------

def test_clean_log():
    found = resettest.parse(log("clean.txt"))
    assert found["unknown"] == 0
    assert found["checks"] == 4000
    assert found["checked"] == 4000 * 67
    assert found["released"] == (10000, 10137)


def test_log_with_unknown_outputs():
    found = resettest.parse(log("unknown.txt"))
    assert found["unknown"] == 13
    assert "chop" in found["names"]
    assert "duty_code[5]" in found["names"]


def test_unfinished_log_fails():
    with pytest.raises(resettest.ResetTestError, match="no summary"):
        resettest.parse(log("unfinished.txt"))


def test_garbled_line_fails():
    with pytest.raises(resettest.ResetTestError, match="not a line"):
        resettest.parse(log("garbled.txt"))


def test_empty_log_fails():
    with pytest.raises(resettest.ResetTestError, match="no release"):
        resettest.parse("")


def test_summary_must_match_the_named_outputs():
    text = log("unknown.txt").replace("unknown_outputs 13", "unknown_outputs 12")
    with pytest.raises(resettest.ResetTestError, match="summary gives 12"):
        resettest.parse(text)


def test_summary_without_checks_fails():
    text = "release tx 10000 rx 10137\nsummary checks 0 checked_outputs 0 unknown_outputs 0\n"
    with pytest.raises(resettest.ResetTestError, match="no checks"):
        resettest.parse(text)


# ----------------------------------------------------------------------------
# Bench under Icarus
# ----------------------------------------------------------------------------

def test_logic_resets_every_output(tmp_path):
    found = resettest.run(tmp_path)
    assert found["unknown"] == 0
    assert found["checked"] == 4000 * 67


def test_bench_finds_a_flop_without_reset(tmp_path):
    copy = tmp_path / "rtl"
    shutil.copytree(resettest.RTL, copy)
    subprocess.run(["patch", "-s", "-p1", "-d", str(copy)], input=PATCH.read_text(), text=True, check=True)
    found = resettest.run(tmp_path / "run", rtl=copy)
    assert "chop" in found["names"]
    assert found["unknown"] > 0


def test_missing_rtl_fails(tmp_path):
    with pytest.raises(resettest.ResetTestError, match="no RTL"):
        resettest.run(tmp_path / "run", rtl=tmp_path / "empty")
