# ----------------------------------------------------------------------------
# test_junctions.py    junction areas on every transistor of the tree
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from test_dl_pd_sheet import netlist

ROOT = Path(__file__).resolve().parent.parent
DECKS = sorted([*ROOT.glob("spice/*.sp"), *ROOT.glob("benches/*.sp"), *ROOT.glob("benches/dev/*.sp")])

# BSIM-CMG defaults, which the kit's cards leave in force
CJS = 5e-4
CJSWS = 5e-10

# the kit's extracted INVx1_ASAP7_75t_L: 0.0388 fF to ground on each 3-fin drain node
KIT_FIN_CAP = 0.0388e-15 / 3

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
DEVICE = re.compile(r"^[NnMm]\w*\s.*\b[np]mos_lvt\b")
PARAM = re.compile(r"\b(nfin|asej|adej|psej|pdej)=('[^']*'|\{[^}]*\}|\S+)")
PER_FIN = re.compile(r"^'(\S+) \* (\S+)'$")


def number(text):
    """A SPICE number with an optional scale suffix."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnum]?)", text)
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match[1]) * SUFFIX.get(match[2], 1.0)


def junctions(text, where):
    """(area, perimeter) per fin of every transistor line in a netlist or deck.

    Each of asej, adej, psej and pdej must be written as 'FINS * VALUE' with FINS exactly the
    device's nfin, so a copied line that kept another device's count fails too."""
    found = []
    for line in re.sub(r"\n\+", " ", text).split("\n"):
        line = line.strip()
        if not DEVICE.match(line):
            continue
        params = dict(PARAM.findall(line))
        if "nfin" not in params:
            raise ValueError(f"{where}: no nfin on {line}")
        fins = params["nfin"].strip("{}")
        per_fin = {}
        for key in ("asej", "adej", "psej", "pdej"):
            if key not in params:
                raise ValueError(f"{where}: no {key} on {line}")
            match = PER_FIN.match(params[key])
            if not match or match[1] != fins:
                raise ValueError(f"{where}: {key} is not nfin times a per-fin value on {line}")
            per_fin[key] = number(match[2])
        if per_fin["asej"] != per_fin["adej"] or per_fin["psej"] != per_fin["pdej"]:
            raise ValueError(f"{where}: source and drain differ on {line}")
        found.append((per_fin["asej"], per_fin["psej"]))
    return found


@pytest.fixture(scope="module")
def tree(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cells")
    texts = {sheet.name: netlist(sheet, folder) for sheet in sorted((ROOT / "cells").glob("*.sch"))}
    texts |= {str(deck.relative_to(ROOT)): deck.read_text() for deck in DECKS}
    return texts


def test_every_transistor_carries_junction_areas(tree):
    geometry = set()
    for where, text in tree.items():
        geometry |= set(junctions(text, where))
    assert len(geometry) == 1


def test_the_fin_junction_matches_the_kits_extracted_drain(tree):
    (area, perimeter), = set(junctions(tree["dl_stage.sch"], "dl_stage"))
    assert CJS * area + CJSWS * perimeter == pytest.approx(KIT_FIN_CAP, rel=0.1)


def test_every_cell_and_level_holds_transistors(tree):
    empty = [where for where, text in tree.items() if where.endswith(".sch") and where != "rx_term.sch" and not junctions(text, where)]
    assert empty == []


def test_a_per_fin_value_is_read_with_its_suffix():
    line = "NM1 d g s b nmos_lvt L=20n nfin=3 asej='3 * 459e-18' adej='3 * 459e-18' psej='3 * 27n' pdej='3 * 27n'"
    assert junctions(line, "case") == [(459e-18, 27e-9)]


def test_an_expression_fin_count_is_matched_as_written():
    line = "Nsplit c t vdd vdd pmos_lvt L=20n nfin={2*copies} asej='2*copies * 1e-16' adej='2*copies * 1e-16' " \
           "psej='2*copies * 2n' pdej='2*copies * 2n'"
    assert junctions(line, "case") == [(1e-16, 2e-9)]


@pytest.mark.parametrize("line", [
    "NM1 d g s b nmos_lvt L=20n nfin=3",
    "NM1 d g s b nmos_lvt L=20n nfin=3 asej='3 * 459e-18' adej='3 * 459e-18' psej='3 * 27n'",
    "NM1 d g s b nmos_lvt L=20n nfin=6 asej='3 * 459e-18' adej='3 * 459e-18' psej='3 * 27n' pdej='3 * 27n'",
    "NM1 d g s b nmos_lvt L=20n nfin=3 asej='3 * 459e-18' adej='3 * 918e-18' psej='3 * 27n' pdej='3 * 27n'",
    "NM1 d g s b nmos_lvt L=20n nfin=3 asej=1.377e-15 adej=1.377e-15 psej=81n pdej=81n",
    "NM1 d g s b nmos_lvt L=20n asej='3 * 459e-18' adej='3 * 459e-18' psej='3 * 27n' pdej='3 * 27n'",
    "NM1 d g s b nmos_lvt L=20n nfin=3 asej='3 * x' adej='3 * x' psej='3 * 27n' pdej='3 * 27n'",
])
def test_a_missing_or_garbled_junction_fails(line):
    with pytest.raises(ValueError):
        junctions(line, "case")


def test_a_continued_line_is_read_whole():
    text = "NM1 d g s b nmos_lvt L=20n nfin=2\n+ asej='2 * 459e-18' adej='2 * 459e-18' psej='2 * 27n' pdej='2 * 27n'\n"
    assert junctions(text, "case") == [(459e-18, 27e-9)]
