# ----------------------------------------------------------------------------
# test_dl_pd_sheet.py    dl_pd schematic against its generator
# ----------------------------------------------------------------------------

import re
import sys
from pathlib import Path

CELLS = Path(__file__).resolve().parent.parent / "cells"
sys.path.insert(0, str(CELLS / "gen"))

import dl_pd  # noqa: E402

DEVICE = re.compile(r"^C \{[np]fet\.sym\} (\S+) (\S+) .*?name=(\w+) .*nfin=(\d+)\}", re.M)
LABEL = re.compile(r"^C \{lab_pin\.sym\} (\S+) (\S+) .*lab=(\w+)\}", re.M)


def gates(text):
    """Gate net and fins of every device, by name."""
    labels = {(float(x), float(y)): net for x, y, net in LABEL.findall(text)}
    return {name: (labels[(float(x) - 20, float(y))], int(fins)) for x, y, name, fins in DEVICE.findall(text)}


def test_the_committed_sheet_is_the_generators(tmp_path):
    written = dl_pd.detector().write(tmp_path)
    assert written.read_text() == (CELLS / "dl_pd.sch").read_text()


def test_the_inputs_carry_one_fin_each():
    devices = gates((CELLS / "dl_pd.sch").read_text())
    for port in ("t0", "mid8"):
        assert sorted(fins for net, fins in devices.values() if net == port) == [1, 1]


def test_only_t0_b_carries_the_slew_compensation():
    devices = gates((CELLS / "dl_pd.sch").read_text())
    fins = {net: sum(count for gate, count in devices.values() if gate == net) for net in ("t0_b", "mid8_b")}
    assert fins["t0_b"] - fins["mid8_b"] == dl_pd.SLEW_N + dl_pd.SLEW_P
    assert dl_pd.SLEW_N > 0 and dl_pd.SLEW_P > 0
    assert len(devices) == 46
