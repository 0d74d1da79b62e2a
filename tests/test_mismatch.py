# ----------------------------------------------------------------------------
# test_mismatch.py    Seeded mismatch driver
# ----------------------------------------------------------------------------

import math

import pytest

from knitphase import mismatch, spice

NETLIST = """** sch_path: cells/demo.sch
.subckt other a b vdd vss
NX1 a b vss vss nmos_lvt L=20n nfin=9
.ends
.subckt demo in out vdd vss
NP1 out in vdd vdd pmos_lvt L=20n nfin=4
NM1 out in vss vss nmos_lvt L=20n nfin=1
CW1 out vss 'wire*cspread'
R1 in out '1k*rspread' m=1
.ends
"""

DECK = """demo deck
vsup vdd 0 0.7
.control
op
let k = 0
while k < 2
  alterparam skew = 1p
  reset
  tran 1p 1n
  let k = k + 1
end
.endc
"""


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def test_devices_of_one_cell_only():
    assert mismatch.devices(NETLIST, "demo") == [("np1", 4), ("nm1", 1)]


def test_devices_missing_cell_fails():
    with pytest.raises(mismatch.MismatchError):
        mismatch.devices(NETLIST, "nokit_cell")


def test_devices_garbled_netlist_fails():
    with pytest.raises(mismatch.MismatchError):
        mismatch.devices(".subckt demo a b\nR1 a b 1k\n.ends\n", "demo")
    with pytest.raises(mismatch.MismatchError):
        mismatch.devices("", "demo")


# ----------------------------------------------------------------------------
# Draws
# ----------------------------------------------------------------------------

def test_draw_is_fixed_by_seed():
    found = mismatch.devices(NETLIST, "demo")
    assert mismatch.draw(found, 3) == mismatch.draw(found, 3)
    assert mismatch.draw(found, 3) != mismatch.draw(found, 4)
    assert mismatch.draw(found, 3) == mismatch.draw(list(reversed(found)), 3)


@pytest.mark.parametrize("fins, sigma", [(1, 0.026), (4, 0.013)])
def test_draw_sigma_scales_with_fins(fins, sigma):
    found = [(f"n{index}", fins) for index in range(4000)]
    values = list(mismatch.draw(found, 1).values())
    mean = sum(values) / len(values)
    spread = math.sqrt(sum((value - mean) ** 2 for value in values) / len(values))
    assert spread == pytest.approx(sigma, rel=0.05)
    assert abs(mean) < 0.1 * sigma


def test_draw_rejects_seed_zero():
    with pytest.raises(mismatch.MismatchError):
        mismatch.draw([("n1", 1)], 0)


# ----------------------------------------------------------------------------
# Deck edits
# ----------------------------------------------------------------------------

def test_alter_lines():
    lines = mismatch.alters("XDET", {"nm1": 0.0125, "np1": -0.002})
    assert lines == ["alter n.xdet.nm1 delvtrand=1.250000e-02", "alter n.xdet.np1 delvtrand=-2.000000e-03"]


def test_apply_after_control_and_every_reset():
    body = mismatch.apply(DECK, ["alter n.x.n1 delvtrand=1e-3"])
    lines = body.split("\n")
    assert body.count("alter n.x.n1") == 2
    assert lines[lines.index(".control") + 1] == "alter n.x.n1 delvtrand=1e-3"
    assert lines[lines.index("  reset") + 1] == "alter n.x.n1 delvtrand=1e-3"


def test_apply_without_control_fails():
    with pytest.raises(mismatch.MismatchError):
        mismatch.apply("deck\nvsup vdd 0 0.7\n", ["alter n.x.n1 delvtrand=1e-3"])


# ----------------------------------------------------------------------------
# Summary
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("values", [[1.0, 2.0, 3.0], [3.0, 1.0, 2.0]])
def test_summary_known_answer(values):
    result = mismatch.summary(values)
    assert result["mean"] == pytest.approx(2.0)
    assert result["sigma"] == pytest.approx(1.0)
    assert result["resolution"] == pytest.approx(5.0)


def test_summary_takes_the_size_of_a_negative_mean():
    assert mismatch.summary([-1.0, -2.0, -3.0])["resolution"] == pytest.approx(5.0)
    assert mismatch.summary([-0.5, 0.5])["resolution"] == pytest.approx(3 * math.sqrt(0.5))


def test_summary_rejects_too_few_or_bad_values():
    with pytest.raises(mismatch.MismatchError):
        mismatch.summary([1.0])
    with pytest.raises(mismatch.MismatchError):
        mismatch.summary([1.0, float("nan")])


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def test_run_seed_without_the_figure_fails(tmp_path, monkeypatch):
    deck = tmp_path / "demo_flip.sp"
    deck.write_text(DECK)
    cells = tmp_path / "build" / "cells"
    cells.mkdir(parents=True)
    (cells / "demo.spice").write_text(NETLIST)
    monkeypatch.setattr(spice, "ROOT", tmp_path)
    seen = {}

    def fake_run(body, folder, name, point, params=None, minutes=30):
        seen["body"] = body
        return {"other_ps": 1.0}

    monkeypatch.setattr(spice, "run", fake_run)
    with pytest.raises(mismatch.MismatchError):
        mismatch.run_seed(deck, "demo", "xdut", 1, spice.corner("tt"), {}, "flip_ps", tmp_path)
    assert "alter n.xdut.np1 delvtrand=" in seen["body"]
    assert seen["body"].count("alter n.xdut.nm1") == 2
