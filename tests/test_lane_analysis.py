# ----------------------------------------------------------------------------
# test_lane_analysis.py    lane figures from synthetic waveforms
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from knitphase import bench, measure
from knitphase.prbs import prbs7

UI       = 125e-12
VDD      = 0.7
APERTURE = 10e-12
FLIGHT   = 180e-12
STOP     = bench.LANE_SETTLE + 18.5e-9
WINDOW   = (bench.LANE_SETTLE, STOP - bench.LANE_TAIL)


def square(time, rises, width):
    high = np.zeros_like(time, dtype=bool)
    for rise in rises:
        high |= (time >= rise) & (time < rise + width)
    return np.where(high, VDD, 0.0)


def synthetic(rise_offset=0.0, fall_offset=0.0, flight=FLIGHT, flip=None, edge=10e-12, swing=(0.35, 0.35),
              early_shift=0, late_shift=0):
    """Waveforms of an ideal lane as the design times them, up to STOP.

    Bit k leaves the TX at TPHASE + k UI and reaches the pad a flight time later, with edges of
    2 * edge. Even bits swing swing[0] and odd bits swing[1], centred on vref. The rising data
    sampler takes the even bits and the falling one the odd bits, each at its bit centre plus its
    offset. Every demux4 holds its sampler's last four bits, newest in q0, and the falling
    sampler's demux4 is one of its bits behind. Early and late hold the rising bits in qr's slots,
    moved by early_shift and late_shift rising bits. flip = (probe, read) inverts one demux4 output."""
    pattern = prbs7(127)
    time = np.arange(0, STOP + 0.5e-12, 1e-12)
    count = int(STOP / UI)
    bits = pattern[np.arange(count) % 127]
    boundaries = bench.TPHASE + flight + np.arange(count) * UI
    half_swing = np.where(np.arange(count) % 2 == 0, swing[0], swing[1]) / 2
    levels = 0.75 * VDD + half_swing * (2 * bits - 1)
    pad = np.interp(time, np.ravel(np.column_stack([boundaries - edge, boundaries + edge])),
                    np.ravel(np.column_stack([np.r_[levels[0], levels[:-1]], levels])))
    centres = boundaries[0::2] + UI / 2 - APERTURE
    wave = {"v(drx)": pad, "v(vref)": np.full_like(time, 0.75 * VDD),
            "v(xrx.ckd)": square(time, centres + rise_offset, UI), "v(xrx.ckdb)": square(time, centres + UI + fall_offset, UI)}

    rise_bits, fall_bits = bits[0::2], bits[1::2]
    captures = centres[::2] + 200e-12
    outputs = {f"{name}{bit}": np.zeros_like(time) for name in ("qr", "qf", "qe", "ql") for bit in range(4)}
    for read, capture in enumerate(captures):
        newest = 2 * read
        span = (time >= capture + 20e-12) & (time < capture + 4 * UI + 20e-12)
        for bit in range(4):
            for name, source, index in (("qr", rise_bits, newest - bit), ("qe", rise_bits, newest - bit + early_shift),
                                        ("ql", rise_bits, newest - bit + late_shift), ("qf", fall_bits, newest - 1 - bit)):
                if 0 <= index < len(source):
                    value = source[index] ^ (1 if flip == (f"{name}{bit}", read) else 0)
                    outputs[f"{name}{bit}"][span] = value * VDD
    wave |= {f"v({name})": values for name, values in outputs.items()}
    wave["v(clk2g)"] = square(time, captures, 2 * UI)
    wave["i(vdd)"] = np.full_like(time, -2e-3)
    wave["i(vddr)"] = np.full_like(time, -1.5e-3)
    wave["i(vddc)"] = np.full_like(time, -1.6e-3)
    return time, wave, pattern


def analyse(time, wave, pattern):
    return bench.analyse_lane(time, wave, VDD, APERTURE, pattern, WINDOW)


# ----------------------------------------------------------------------------
# Eye, margins, energy
# ----------------------------------------------------------------------------

def test_ideal_lane_has_a_full_eye_and_no_errors():
    figures = analyse(*synthetic())
    assert figures["sch_errors"] == 0
    assert figures["sch_bits"] >= 127
    assert figures["sch_errors_early"] == 0 and figures["sch_errors_late"] == 0
    assert figures["sch_demux_mismatches"] == 0
    assert figures["sch_eye_height_mv"] == pytest.approx(350, abs=1)
    assert figures["sch_margin_early_ps"] == pytest.approx(62.5, abs=0.5)
    assert figures["sch_margin_late_ps"] == pytest.approx(62.5, abs=0.5)


def test_energy_counts_the_clock_path_per_lane_and_the_clock_lane_at_a_sixteenth():
    figures = analyse(*synthetic())
    assert figures["sch_energy_data_pj_per_bit"] == pytest.approx(0.7 * 2e-3 * UI * 1e12, rel=1e-3)
    assert figures["sch_energy_rx_clock_pj_per_bit"] == pytest.approx(0.7 * 1.5e-3 * UI * 1e12, rel=1e-3)
    assert figures["sch_energy_clock_lane_pj_per_bit"] == pytest.approx(0.7 * 1.6e-3 / 16 * UI * 1e12, rel=1e-3)
    assert figures["sch_energy_pj_per_bit"] == pytest.approx(0.7 * (2e-3 + 1.5e-3 + 1.6e-3 / 16) * UI * 1e12, rel=1e-3)


def test_late_sampling_shows_in_the_late_margin():
    figures = analyse(*synthetic(rise_offset=20e-12, fall_offset=20e-12))
    assert figures["sch_margin_early_ps"] == pytest.approx(82.5, abs=0.5)
    assert figures["sch_margin_late_ps"] == pytest.approx(42.5, abs=0.5)


@pytest.mark.parametrize("rise_offset, fall_offset", [(0.0, 15e-12), (15e-12, 0.0)])
def test_the_worse_data_sampler_sets_the_margins_in_either_order(rise_offset, fall_offset):
    figures = analyse(*synthetic(rise_offset=rise_offset, fall_offset=fall_offset))
    assert figures["sch_margin_late_ps"] == pytest.approx(47.5, abs=0.5)
    assert figures["sch_margin_early_ps"] == pytest.approx(62.5, abs=0.5)


@pytest.mark.parametrize("swing, rise, fall", [((0.35, 0.25), 350, 250), ((0.25, 0.35), 250, 350)])
def test_the_worse_eye_of_the_two_data_samplers_in_either_order(swing, rise, fall):
    figures = analyse(*synthetic(swing=swing))
    assert figures["sch_eye_height_rise_mv"] == pytest.approx(rise, abs=1)
    assert figures["sch_eye_height_fall_mv"] == pytest.approx(fall, abs=1)
    assert figures["sch_eye_height_mv"] == pytest.approx(250, abs=1)


@pytest.mark.parametrize("rise_offset, fall_offset", [(0.0, 30e-12), (30e-12, 0.0)])
def test_a_duty_error_closes_the_eye_of_the_sampler_it_moves(rise_offset, fall_offset):
    # 100 ps pad edges: 30 ps past the bit centre a sampler is 17.5 ps into the next edge, which
    # takes 17.5 % of the swing off each side of its eye (350 mV to 227.5 mV)
    figures = analyse(*synthetic(rise_offset=rise_offset, fall_offset=fall_offset, edge=50e-12))
    moved, still = 227.5, 350
    assert figures["sch_eye_height_rise_mv"] == pytest.approx(moved if rise_offset else still, abs=1)
    assert figures["sch_eye_height_fall_mv"] == pytest.approx(moved if fall_offset else still, abs=1)
    assert figures["sch_eye_height_mv"] == pytest.approx(moved, abs=1)


def test_edge_sampling_closes_the_eye():
    figures = analyse(*synthetic(rise_offset=UI / 2, fall_offset=UI / 2))
    assert figures["sch_eye_height_mv"] < 10
    assert min(figures["sch_margin_early_ps"], figures["sch_margin_late_ps"]) < 1


# ----------------------------------------------------------------------------
# Bits at the demux4 outputs
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("probe", ["qr0", "qf1", "qr3", "qf2"])
def test_a_flipped_demux_bit_is_an_error(probe):
    figures = analyse(*synthetic(flip=(probe, 20)))
    assert figures["sch_errors"] >= 1


# ----------------------------------------------------------------------------
# Early and late samplers
# ----------------------------------------------------------------------------

def test_early_and_late_are_compared_bit_for_bit():
    figures = analyse(*synthetic())
    assert figures["sch_errors_early"] == 0 and figures["sch_errors_late"] == 0
    assert figures["sch_bits_early"] == figures["sch_bits_late"] >= figures["sch_bits"] // 2


@pytest.mark.parametrize("shift", [-1, 1])
def test_an_early_stream_one_bit_off_is_all_errors(shift):
    # a stream moved by one rising bit keeps its nibbles self-consistent, so only the comparison at
    # the data's own word offset can see it
    figures = analyse(*synthetic(early_shift=shift))
    assert figures["sch_errors_early"] > figures["sch_bits_early"] / 4
    assert figures["sch_errors_late"] == 0 and figures["sch_errors"] == 0
    assert figures["sch_demux_mismatches"] == 0


@pytest.mark.parametrize("shift", [-1, 1])
def test_a_late_stream_one_bit_off_is_all_errors(shift):
    figures = analyse(*synthetic(late_shift=shift))
    assert figures["sch_errors_late"] > figures["sch_bits_late"] / 4
    assert figures["sch_errors_early"] == 0 and figures["sch_errors"] == 0


@pytest.mark.parametrize("probe, early, late", [("qe0", 1, 0), ("ql2", 0, 1)])
def test_a_flipped_early_or_late_bit_counts_on_its_own_side(probe, early, late):
    figures = analyse(*synthetic(flip=(probe, 20)))
    assert figures["sch_errors"] == 0
    assert (figures["sch_errors_early"] > 0, figures["sch_errors_late"] > 0) == (early, late)


def test_swapped_demux_outputs_give_errors():
    time, wave, pattern = synthetic()
    wave["v(qr0)"], wave["v(qr1)"] = wave["v(qr1)"], wave["v(qr0)"]
    assert analyse(time, wave, pattern)["sch_errors"] > 10


def test_swapped_q2_and_q3_give_errors():
    time, wave, pattern = synthetic()
    wave["v(qf2)"], wave["v(qf3)"] = wave["v(qf3)"], wave["v(qf2)"]
    assert analyse(time, wave, pattern)["sch_errors"] > 10


def test_a_word_outside_the_latency_bound_fails():
    with pytest.raises(measure.MeasureError, match="latency bound"):
        analyse(*synthetic(flight=FLIGHT + 16 * UI))


# ----------------------------------------------------------------------------
# Garbled input
# ----------------------------------------------------------------------------

def test_a_dead_clock_fails_and_names_its_probe():
    time, wave, pattern = synthetic()
    wave["v(clk2g)"] = np.zeros_like(time)
    with pytest.raises(measure.MeasureError, match=r"v\(clk2g\)"):
        analyse(time, wave, pattern)


def test_a_missing_probe_fails():
    time, wave, pattern = synthetic()
    del wave["v(ql3)"]
    with pytest.raises(measure.MeasureError, match=r"v\(ql3\)"):
        analyse(time, wave, pattern)


def test_a_nan_fails_and_names_its_probe():
    time, wave, pattern = synthetic()
    wave["i(vddr)"][5000] = np.nan
    with pytest.raises(measure.MeasureError, match=r"i\(vddr\)"):
        analyse(time, wave, pattern)


def test_an_empty_window_fails():
    time, wave, pattern = synthetic()
    with pytest.raises(measure.MeasureError, match="window"):
        bench.analyse_lane(time, wave, VDD, APERTURE, pattern, (10e-9, 10e-9))


def test_interleave_pairs_with_the_lag():
    assert list(measure.interleave([1, 2, 3], [10, 20, 30, 40], 1)) == [1, 20, 2, 30, 3, 40]
    with pytest.raises(measure.MeasureError):
        measure.interleave([1], [2], 1)


def test_a_window_shorter_than_one_pattern_fails():
    time, wave, pattern = synthetic()
    with pytest.raises(measure.MeasureError, match="bits compared"):
        bench.analyse_lane(time, wave, VDD, APERTURE, pattern, (WINDOW[0], WINDOW[0] + 9e-9))


# ----------------------------------------------------------------------------
# Window against the waveform
# ----------------------------------------------------------------------------

def test_a_window_that_starts_before_the_lane_settles_fails():
    time, wave, pattern = synthetic()
    with pytest.raises(measure.MeasureError, match="before the lane settles"):
        bench.analyse_lane(time, wave, VDD, APERTURE, pattern, (WINDOW[0] - 5e-12, WINDOW[1]))


def test_a_window_that_reaches_into_the_last_bits_fails():
    time, wave, pattern = synthetic()
    with pytest.raises(measure.MeasureError, match="before the run's end"):
        bench.analyse_lane(time, wave, VDD, APERTURE, pattern, (WINDOW[0], WINDOW[1] + 5e-12))


def test_a_waveform_that_stops_short_of_the_window_fails():
    time, wave, pattern = synthetic()
    kept = time <= STOP - 0.2e-9
    with pytest.raises(measure.MeasureError, match="before the run's end"):
        analyse(time[kept], {probe: values[kept] for probe, values in wave.items()}, pattern)
