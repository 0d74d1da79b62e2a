# ----------------------------------------------------------------------------
# test_dl_pd_sheet.py    dl_pd schematic, read from its own netlist
# ----------------------------------------------------------------------------

import os
import re
import subprocess
from pathlib import Path

import pytest

CELLS = Path(__file__).resolve().parent.parent / "cells"
SLEW_N = 5
SLEW_P = 3


def netlist(sheet, folder):
    """Netlist one schematic with xschem into folder, as make build does."""
    home = Path(folder) / "home"
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    name = f"{sheet.stem}.spice"
    subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(CELLS / "xschemrc"), "--tcl", "set undo_type memory",
                    "-o", str(folder), "-N", name, str(sheet)],
                   env=os.environ | {"HOME": str(home)}, capture_output=True, timeout=120, check=True)
    return (Path(folder) / name).read_text()


def devices(text, cell):
    """Transistors of one subcircuit: name to (kind, drain, gate, source, body, fins)."""
    body = re.search(rf"(?ims)^\.subckt\s+{cell}\s.*?$(.*?)^\.ends", text)
    if body is None:
        raise ValueError(f"no subcircuit {cell}")
    found = {}
    for line in body.group(1).splitlines():
        words = line.split()
        if not words or words[0][0] not in "NnMm":
            continue
        fins = re.search(r"\bnfin=(\d+)", line)
        if len(words) < 6 or fins is None or words[5] not in ("nmos_lvt", "pmos_lvt"):
            raise ValueError(f"unread device line: {line}")
        found[words[0]] = (words[5][0], *words[1:5], int(fins.group(1)))
    return found


@pytest.fixture(scope="module")
def sheet(tmp_path_factory):
    return devices(netlist(CELLS / "dl_pd.sch", tmp_path_factory.mktemp("dl_pd")), "dl_pd")


def test_the_sheet_holds_46_transistors(sheet):
    assert len(sheet) == 46


def test_the_inputs_carry_one_fin_each(sheet):
    for port in ("t0", "mid8"):
        assert sorted((kind, fins) for kind, _, gate, _, _, fins in sheet.values() if gate == port) == [("n", 1), ("p", 1)]


def test_only_t0_b_carries_the_slew_load(sheet):
    loads = {(kind, gate): fins for kind, drain, gate, source, body, fins in sheet.values() if drain == source == body}
    assert loads == {("n", "t0_b"): SLEW_N, ("p", "t0_b"): SLEW_P}


def test_the_two_sides_differ_only_by_the_slew_load(sheet):
    fins = {net: sum(count for _, _, gate, _, _, count in sheet.values() if gate == net) for net in ("t0_b", "mid8_b")}
    assert fins["t0_b"] - fins["mid8_b"] == SLEW_N + SLEW_P


def test_a_missing_cell_or_garbled_line_fails():
    with pytest.raises(ValueError):
        devices(".subckt other a b\nNM1 a b a a nmos_lvt L=20n nfin=1\n.ends\n", "dl_pd")
    with pytest.raises(ValueError):
        devices(".subckt dl_pd a b\nNM1 a b nmos_lvt\n.ends\n", "dl_pd")
