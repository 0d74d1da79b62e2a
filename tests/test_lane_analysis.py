# ----------------------------------------------------------------------------
# test_lane_analysis.py    lane figures from synthetic waveforms
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from knitphase import bench, measure
from knitphase.prbs import prbs7

UI = 125e-12
VDD = 0.7
APERTURE = 10e-12
START = 200e-12


def square(time, rises, width):
    high = np.zeros_like(time, dtype=bool)
    for rise in rises:
        high |= (time >= rise) & (time < rise + width)
    return np.where(high, VDD, 0.0)


def synthetic(offset=0.0, flip=None, shift=5):
    """Waveforms of an ideal lane: pad bits, sampler clocks and demux4 outputs as the design times them."""
    pattern = prbs7(127)
    time = np.arange(0, 20e-9, 1e-12)
    count = int(20e-9 / UI)
    bits = pattern[(np.arange(count) + shift) % 127]
    boundaries = START + np.arange(count) * UI
    levels = 0.35 + 0.35 * bits
    pad = np.interp(time, np.ravel(np.column_stack([boundaries - 10e-12, boundaries + 10e-12])),
                    np.ravel(np.column_stack([np.r_[levels[0], levels[:-1]], levels])))
    rises = START + np.arange(count // 2) * 2 * UI + UI / 2 + offset - APERTURE
    wave = {"v(drx)": pad, "v(vref)": np.full_like(time, 0.75 * VDD),
            "v(xrx.ckd)": square(time, rises, UI), "v(xrx.ckdb)": square(time, rises + UI, UI)}
    captures = rises[::2] + 35e-12
    rise_bits, fall_bits = bits[0::2], bits[1::2]
    outputs = {name: np.zeros_like(time) for name in ("qr0", "qr1", "qr2", "qr3", "qf0", "qf1", "qf2", "qf3")}
    for index, capture in enumerate(captures):
        m = 2 * index
        span = (time >= capture + 20e-12) & (time < capture + 2 * 2 * UI + 20e-12)
        for name, source, at in (("qr1", rise_bits, m - 2), ("qr0", rise_bits, m - 1), ("qf1", fall_bits, m - 3), ("qf0", fall_bits, m - 2)):
            if at >= 0:
                value = source[at] ^ (1 if flip == (name, index) else 0)
                outputs[name][span] = value * VDD
    wave |= {f"v({name})": values for name, values in outputs.items()}
    wave["v(clk2g)"] = square(time, captures, 2 * UI)
    wave["i(vdd)"] = np.full_like(time, -2e-3)
    wave["i(vddc)"] = np.full_like(time, -1.6e-3)
    return time, wave, pattern


def test_ideal_lane_has_a_full_eye_and_no_errors():
    time, wave, pattern = synthetic()
    figures = bench.analyse_lane(time, wave, VDD, APERTURE, pattern, (2e-9, 19e-9))
    assert figures["sch_errors"] == 0
    assert figures["sch_bits"] >= 127
    assert figures["sch_eye_height_mv"] == pytest.approx(350, abs=1)
    assert figures["sch_margin_early_ps"] == pytest.approx(62.5, abs=0.5)
    assert figures["sch_margin_late_ps"] == pytest.approx(62.5, abs=0.5)
    assert figures["sch_energy_pj_per_bit"] == pytest.approx((1.4e-3 + 1.12e-3 / 16) * UI * 1e12, rel=1e-3)


def test_late_sampling_shows_in_the_right_margin():
    time, wave, pattern = synthetic(offset=20e-12)
    figures = bench.analyse_lane(time, wave, VDD, APERTURE, pattern, (2e-9, 19e-9))
    assert figures["sch_margin_early_ps"] == pytest.approx(82.5, abs=0.5)
    assert figures["sch_margin_late_ps"] == pytest.approx(42.5, abs=0.5)
    assert figures["sch_eye_height_mv"] == pytest.approx(350, abs=1)


def test_edge_sampling_closes_the_eye():
    time, wave, pattern = synthetic(offset=UI / 2)
    figures = bench.analyse_lane(time, wave, VDD, APERTURE, pattern, (2e-9, 19e-9))
    assert figures["sch_eye_height_mv"] < 10
    assert min(figures["sch_margin_early_ps"], figures["sch_margin_late_ps"]) < 1


@pytest.mark.parametrize("name", ["qr0", "qf1"])
def test_a_flipped_demux_bit_is_one_error(name):
    time, wave, pattern = synthetic(flip=(name, 10))
    figures = bench.analyse_lane(time, wave, VDD, APERTURE, pattern, (2e-9, 19e-9))
    assert figures["sch_errors"] == 1


def test_swapped_demux_outputs_give_errors():
    time, wave, pattern = synthetic()
    wave["v(qr0)"], wave["v(qr1)"] = wave["v(qr1)"], wave["v(qr0)"]
    figures = bench.analyse_lane(time, wave, VDD, APERTURE, pattern, (2e-9, 19e-9))
    assert figures["sch_errors"] > 10


def test_a_dead_clock_fails():
    time, wave, pattern = synthetic()
    wave["v(clk2g)"] = np.zeros_like(time)
    with pytest.raises(measure.MeasureError):
        bench.analyse_lane(time, wave, VDD, APERTURE, pattern, (2e-9, 19e-9))


def test_interleave_pairs_with_the_lag():
    assert list(measure.interleave([1, 2, 3], [10, 20, 30, 40], 1)) == [1, 20, 2, 30, 3, 40]
    with pytest.raises(measure.MeasureError):
        measure.interleave([1], [2], 1)
