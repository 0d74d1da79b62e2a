# ----------------------------------------------------------------------------
# test_channel.py    package trace model and its pulse checks
# ----------------------------------------------------------------------------

import numpy as np
import pytest
import skrf as rf

from knitphase import channel
from knitphase.spice import SimulationError

GRID = channel.grid(step=1e-12, window=2e-9)


def two_port(s21, s11=None):
    """Symmetric two-port on GRID from its transmission and reflection."""
    s11 = np.zeros_like(s21) if s11 is None else s11
    s = np.stack([np.stack([s11, s21], -1), np.stack([s21, s11], -1)], -2)
    return rf.Network(frequency=GRID, s=s, z0=50)


def ramp_through_rc(time, tau):
    return np.where(time > 0, time - tau * (1 - np.exp(-np.clip(time, 0, None) / tau)), 0.0)


def write_wave(path, time, value):
    np.savetxt(path, np.column_stack([time, value]))


# ----------------------------------------------------------------------------
# Trace
# ----------------------------------------------------------------------------

def test_victim_loss_at_4ghz():
    assert channel.insertion_loss(4e9)[0] == pytest.approx(4.0, abs=0.2)


def test_pads_add_loss():
    assert channel.insertion_loss(4e9, pads=True)[0] > channel.insertion_loss(4e9)[0] + 0.1


def test_resistance_rises_as_root_of_frequency():
    resistance, _, conductance, _ = channel.rlgc([4e9, 16e9])
    skin = resistance[:, 1, 1] - channel.R_DC
    assert skin[1] / skin[0] == pytest.approx(2.0, rel=0.1)
    assert conductance[1, 1, 1] / conductance[0, 1, 1] == pytest.approx(4.0, rel=0.1)


def test_ports_are_in_subcircuit_order():
    s = channel.network([4e9]).s[0]
    tx, rx = channel.TX, channel.RX
    assert abs(s[rx + channel.VIC, tx + channel.VIC]) > 0.5
    assert abs(s[tx + channel.VIC, tx + channel.AG1]) < 0.1
    assert abs(s[tx + channel.AG2, tx + channel.AG1]) < abs(s[tx + channel.VIC, tx + channel.AG1])
    assert s[rx + channel.VIC, tx + channel.AG1] == pytest.approx(s[rx + channel.AG1, tx + channel.VIC])


def test_ladder_follows_the_line_to_8ghz():
    f = np.array([1e9, 4e9, 8e9])
    exact = channel.network(f).s[:, channel.RX + channel.VIC, channel.TX + channel.VIC]
    ladder = channel.network(f, sections=channel.SECTIONS).s[:, channel.RX + channel.VIC, channel.TX + channel.VIC]
    assert np.abs(20 * np.log10(np.abs(ladder / exact))).max() < 0.06
    assert np.abs(np.degrees(np.angle(ladder / exact))).max() < 0.5


def test_netlist_matches_its_generator():
    assert channel.NETLIST.read_text() == channel.netlist()


def test_single_trace_follows_its_line_to_8ghz():
    f = np.array([1e9, 4e9, 8e9])
    exact = channel.network(f, single=True).s[:, 1, 0]
    ladder = channel.network(f, sections=channel.SECTIONS, single=True).s[:, 1, 0]
    assert np.abs(20 * np.log10(np.abs(ladder / exact))).max() < 0.06
    assert np.abs(np.degrees(np.angle(ladder / exact))).max() < 0.5


def test_single_trace_loses_as_the_victim():
    single = channel.insertion_loss(4e9, pads=True, single=True)[0]
    assert single == pytest.approx(channel.insertion_loss(4e9, pads=True)[0], abs=0.1)


def test_dc_transmission_is_the_resistive_divider():
    expected = 2 * channel.PORT / (2 * channel.PORT + channel.R_DC * channel.LENGTH)
    for sections in (None, channel.SECTIONS):
        s = channel.network([0.0], sections=sections).s[0]
        assert abs(s[channel.RX + channel.VIC, channel.TX + channel.VIC]) == pytest.approx(expected, rel=1e-6)
        alone = channel.network([0.0], sections=sections, single=True).s[0]
        assert abs(alone[1, 0]) == pytest.approx(expected, rel=1e-6)


def test_ladder_needs_whole_loss_groups():
    with pytest.raises(ValueError):
        channel.network([4e9], sections=channel.LOSS_STEP * 10 + 1)


def test_netlist_keeps_the_port_orders():
    text = channel.netlist()
    assert ".subckt channel ag1_tx vic_tx ag2_tx ag1_rx vic_rx ag2_rx\n" in text
    assert ".subckt channel_single tx rx\n" in text


def test_netlist_has_one_shunt_a_junction():
    text = channel.netlist().split(".subckt trace ag1_tx")[1].split(".ends trace")[0]
    junctions = [line.split()[-1] for line in text.split("\n") if line.startswith("xj")]
    assert len(junctions) == channel.SECTIONS + 1
    assert junctions[0] == junctions[-1] == "ch3_shunt_end"
    assert junctions.count("ch3_shunt_loss") == channel.SECTIONS // channel.LOSS_STEP


def test_cost_is_read_from_the_log(tmp_path):
    log = tmp_path / "pulse.log"
    log.write_text("Circuit Equations = 798\nTotal analysis time (seconds) = 3.8\n")
    assert channel.cost(log) == {"unknowns": 798, "cpu_s": 3.8}
    log.write_text("Circuit Equations = 798\n")
    with pytest.raises(SimulationError):
        channel.cost(log)


# ----------------------------------------------------------------------------
# Pulse response by FFT
# ----------------------------------------------------------------------------

def test_through_halves_the_pulse():
    time, wave = channel.pulse_response(two_port(np.ones(len(GRID.f))))
    assert wave == pytest.approx(channel.trapezoid(time) / 2, abs=1e-9)
    assert wave.max() == pytest.approx(0.5, abs=1e-9)


def test_delay_moves_the_pulse_later():
    delay = 100e-12
    time, wave = channel.pulse_response(two_port(np.exp(-2j * np.pi * GRID.f * delay)))
    assert wave == pytest.approx(channel.trapezoid(time - delay) / 2, abs=1e-6)
    assert time[np.argmax(wave)] > channel.PULSE_START + delay


def test_shunt_capacitor_gives_first_order_pulse():
    capacitance, tau = 1e-12, 25e-12
    jwcz = 2j * np.pi * GRID.f * capacitance * 50
    time, wave = channel.pulse_response(two_port(2 / (2 + jwcz), -jwcz / (2 + jwcz)))
    start, rise, width = channel.PULSE_START, channel.RISE, channel.UI
    expected = (ramp_through_rc(time - start, tau) - ramp_through_rc(time - start - rise, tau)
                - ramp_through_rc(time - start - width, tau) + ramp_through_rc(time - start - width - rise, tau))
    assert wave == pytest.approx(expected / rise / 2, abs=2e-3)


def test_pulse_needs_an_fft_grid():
    net = rf.Network(frequency=rf.Frequency.from_f([1e9, 2e9, 3e9], unit="Hz"), s=np.zeros((3, 2, 2)), z0=50)
    with pytest.raises(ValueError):
        channel.pulse_response(net)


# ----------------------------------------------------------------------------
# Comparison with an ngspice waveform
# ----------------------------------------------------------------------------

@pytest.fixture
def pulse():
    return channel.pulse_response(two_port(np.exp(-2j * np.pi * GRID.f * 100e-12)))


def test_equal_waveform_has_no_error(tmp_path, pulse):
    time, wave = pulse
    write_wave(tmp_path / "wave.dat", time, wave)
    error = channel.compare(time, wave, tmp_path / "wave.dat")
    assert error["rms_pct"] == pytest.approx(0, abs=1e-6)
    assert error["peak_pct"] == pytest.approx(0, abs=1e-6)


def test_scaled_waveform_gives_its_error(tmp_path, pulse):
    time, wave = pulse
    write_wave(tmp_path / "wave.dat", time, 1.05 * wave)
    error = channel.compare(time, wave, tmp_path / "wave.dat")
    inside = np.abs(wave) > 0.01 * wave.max()
    span = slice(np.flatnonzero(inside)[0], np.flatnonzero(inside)[-1] + 1)
    assert error["peak_pct"] == pytest.approx(5.0, rel=1e-6)
    assert error["rms_pct"] == pytest.approx(5.0 * np.sqrt(np.mean(wave[span] ** 2)) / wave.max(), rel=1e-6)


def test_missing_waveform_fails(tmp_path, pulse):
    with pytest.raises(SimulationError):
        channel.compare(*pulse, tmp_path / "none.dat")


def test_garbled_waveform_fails(tmp_path, pulse):
    (tmp_path / "wave.dat").write_text("0 0\nnan here\n1e-9 0.5\n")
    with pytest.raises(SimulationError):
        channel.compare(*pulse, tmp_path / "wave.dat")
    (tmp_path / "wave.dat").write_text("0 0 0\n1e-9 0.5 0.5\n")
    with pytest.raises(SimulationError):
        channel.compare(*pulse, tmp_path / "wave.dat")


def test_truncated_waveform_fails(tmp_path, pulse):
    time, wave = pulse
    short = time < 200e-12
    write_wave(tmp_path / "wave.dat", time[short], wave[short])
    with pytest.raises(SimulationError):
        channel.compare(time, wave, tmp_path / "wave.dat")
