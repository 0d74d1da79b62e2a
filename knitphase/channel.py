# ----------------------------------------------------------------------------
# channel.py    coupled RLGC package trace, S-parameters and checks
# ----------------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

import numpy as np
import skrf as rf
from scipy.optimize import nnls

from knitphase import spice

NETLIST = spice.ROOT / "channel" / "channel.sp"
PLOT = spice.ROOT / "doc" / "channel_loss.png"

# ----------------------------------------------------------------------------
# Trace
# ----------------------------------------------------------------------------

# fine-line trace on an organic build-up layer
LENGTH    = 20e-3     # m
SECTIONS  = 48        # LC sections
LOSS_STEP = 4         # sections per lumped loss section
Z0        = 50.0      # ohm at 4 GHz
DELAY     = 6.5e-9    # s/m at 4 GHz
R_DC      = 400.0     # ohm/m
R_SKIN    = 940.0     # ohm/m at F_SKIN, rising as sqrt(f)
F_SKIN    = 1e9       # Hz
TAN_DELTA = 0.01
K_L       = 0.10      # neighbours
K_L_FAR   = 0.03      # aggressor to aggressor
K_C       = 0.07      # neighbour capacitance over line capacitance

C_PAD     = 150e-15   # F, pad and ESD
PORT      = 50.0      # ohm

# branch corners, Hz
SKIN_CORNERS       = np.array([1.0, 4.0, 16.0, 64.0]) * 1e9
DIELECTRIC_CORNERS = np.array([0.5, 5.0, 50.0]) * 1e9
F_NOMINAL          = 4e9

LINES = ("ag1", "vic", "ag2")
AG1, VIC, AG2 = 0, 1, 2
PAIRS = ((AG1, VIC), (VIC, AG2))

# port order of the channel subcircuits
PORTS        = ("ag1_tx", "vic_tx", "ag2_tx", "ag1_rx", "vic_rx", "ag2_rx")
TX, RX       = 0, 3
SINGLE_PORTS = ("tx", "rx")

# victim pulse
UI          = 125e-12
RISE        = 20e-12
PULSE_START = 50e-12


# ----------------------------------------------------------------------------
# Loss branches
# ----------------------------------------------------------------------------

def _shape(f, corners):
    """Parallel R-L (or series R-C) branch over its high-frequency limit, one column a corner."""
    x = np.asarray(f, dtype=float)[:, None] / corners[None, :]
    return 1j * x / (1 + 1j * x)


def skin_target(f):
    """Internal impedance above DC per metre in the skin-effect range, R_SKIN sqrt(f / F_SKIN) (1 + j)."""
    return R_SKIN * (1 + 1j) * np.sqrt(np.asarray(f) / F_SKIN)


def _fit_skin():
    """Parallel R-L pairs per metre, in series, fitted to skin_target from the lowest corner up. Below it the
    branches turn into a fixed internal inductance, as for a conductor thinner than two skin depths."""
    f = np.geomspace(SKIN_CORNERS[0], 40e9, 200)
    target = skin_target(f)
    weight = 1 / np.abs(R_DC + target)
    basis = _shape(f, SKIN_CORNERS) * weight[:, None]
    resistance, _ = nnls(np.vstack([basis.real, basis.imag]),
                         np.concatenate([(target * weight).real, (target * weight).imag]))
    return resistance, resistance / (2 * np.pi * SKIN_CORNERS)


def _fit_dielectric():
    """Series R-C branches for one farad of line capacitance, conductance following 2 pi f tan(delta)."""
    f = np.geomspace(200e6, 40e9, 200)
    basis = _shape(f, DIELECTRIC_CORNERS).real / (2 * np.pi * f * TAN_DELTA)[:, None]
    conductance, _ = nnls(basis, np.ones_like(f))
    return 1 / conductance, conductance / (2 * np.pi * DIELECTRIC_CORNERS)


SKIN_R, SKIN_L             = _fit_skin()
DIELECTRIC_R, DIELECTRIC_C = _fit_dielectric()


def skin_impedance(f):
    """R_DC and the skin branches, per metre."""
    return R_DC + _shape(f, SKIN_CORNERS) @ SKIN_R


def dielectric_admittance(f):
    """Loss branches of one farad of line capacitance."""
    return _shape(f, DIELECTRIC_CORNERS) @ (1 / DIELECTRIC_R)


# ideal L and C set so that Z0 and DELAY hold at 4 GHz with the branches in place
OMEGA_NOMINAL = 2 * np.pi * F_NOMINAL
L_EXTERNAL    = Z0 * DELAY - skin_impedance([F_NOMINAL])[0].imag / OMEGA_NOMINAL
C_FRACTION    = 1 - dielectric_admittance([F_NOMINAL])[0].imag / OMEGA_NOMINAL
C_SELF        = DELAY / Z0
C_MUTUAL      = K_C * C_SELF
C_GROUND      = np.array([C_SELF - C_MUTUAL, C_SELF - 2 * C_MUTUAL, C_SELF - C_MUTUAL])


def capacitor_admittance(f, capacitance):
    """A line capacitance, total capacitance at 4 GHz, with its dielectric loss."""
    omega = 2 * np.pi * np.asarray(f, dtype=float)
    return capacitance * (1j * omega * C_FRACTION + dielectric_admittance(f))


# ----------------------------------------------------------------------------
# Per-unit-length matrices
# ----------------------------------------------------------------------------

def inductance(single=False):
    """External inductance matrix per metre: three coupled lines, or the victim's trace alone."""
    if single:
        return np.array([[L_EXTERNAL]])
    matrix = L_EXTERNAL * np.eye(3)
    for a, b in PAIRS:
        matrix[a, b] = matrix[b, a] = K_L * L_EXTERNAL
    matrix[AG1, AG2] = matrix[AG2, AG1] = K_L_FAR * L_EXTERNAL
    return matrix


def capacitance(single=False):
    """Maxwell capacitance matrix per metre, total capacitance at 4 GHz. The single trace keeps the victim's
    whole capacitance to ground."""
    if single:
        return np.array([[C_SELF]])
    matrix = np.diag(C_GROUND)
    for a, b in PAIRS:
        matrix[a, a] += C_MUTUAL
        matrix[b, b] += C_MUTUAL
        matrix[a, b] -= C_MUTUAL
        matrix[b, a] -= C_MUTUAL
    return matrix


def impedance(f, single=False):
    """Series impedance matrix per metre, shape (f, n, n)."""
    omega = 2 * np.pi * np.asarray(f, dtype=float)
    matrix = inductance(single)
    return skin_impedance(f)[:, None, None] * np.eye(len(matrix)) + 1j * omega[:, None, None] * matrix


def admittance(f, single=False):
    """Shunt admittance matrix per metre in Maxwell form, shape (f, n, n)."""
    return capacitor_admittance(f, 1.0)[:, None, None] * capacitance(single)


def rlgc(f, single=False):
    """R(f), L(f), G(f) and C(f) per metre, each of shape (f, n, n). DC is evaluated at 1 Hz."""
    f = np.where(np.asarray(f, dtype=float) > 0, f, 1.0)
    omega = 2 * np.pi * f[:, None, None]
    z, y = impedance(f, single), admittance(f, single)
    return z.real, z.imag / omega, y.real, y.imag / omega


# ----------------------------------------------------------------------------
# S-parameters
# ----------------------------------------------------------------------------

def _lossy(index):
    """Sections and inner junctions that carry the loss branches of LOSS_STEP sections."""
    return index % LOSS_STEP == LOSS_STEP // 2


def _join(first, second, shunt):
    """Admittance matrix of two 2n-ports in cascade, the far ends of first on the near ends of second, with
    a shunt admittance where they meet."""
    n = first.shape[-1] // 2
    a11, a12, a21, a22 = first[:, :n, :n], first[:, :n, n:], first[:, n:, :n], first[:, n:, n:]
    b11, b12, b21, b22 = second[:, :n, :n], second[:, :n, n:], second[:, n:, :n], second[:, n:, n:]
    inner = np.linalg.inv(a22 + b11 + shunt)
    return np.block([[a11 - a12 @ inner @ a21, -a12 @ inner @ b12], [-b21 @ inner @ a21, b22 - b21 @ inner @ b12]])


def _ladder(f, sections, single=False):
    """Admittance matrix of the netlist's ladder: LC sections with one shunt at each junction, half at the
    ends, and the skin and dielectric branches of LOSS_STEP sections lumped in the middle of each group.
    Joining admittances stays accurate above the ladder's cut-off, where powers of the chain matrix overflow."""
    if sections % LOSS_STEP:
        raise ValueError(f"{sections} sections do not fall into groups of {LOSS_STEP}")
    # DC is evaluated at 1 Hz, where the series inductance can still be inverted
    f = np.where(np.asarray(f, dtype=float) > 0, f, 1.0)
    omega = 2 * np.pi * f[:, None, None]
    step = LENGTH / sections
    count = len(inductance(single))
    lines = np.eye(count)
    plain = np.linalg.inv(1j * omega * inductance(single) * step)
    lossy = np.linalg.inv(1j * omega * inductance(single) * step + skin_impedance(f)[:, None, None] * lines * step * LOSS_STEP)
    ideal = 1j * omega * capacitance(single) * C_FRACTION * step
    dielectric = dielectric_admittance(f)[:, None, None] * capacitance(single) * step * LOSS_STEP

    def section(index):
        series = lossy if _lossy(index) else plain
        return np.block([[series, -series], [-series, series]])

    total = section(0)
    total[:, :count, :count] += ideal / 2
    for index in range(1, sections):
        total = _join(total, section(index), ideal + dielectric if _lossy(index) else ideal)
    total[:, count:, count:] += ideal / 2
    return total


def _line(z, y):
    """Admittance matrix of the distributed line, from the chain matrix of the modes of ZY."""
    # cosh(x) and sinh(x)/x are even, so the sign of the root does not matter
    gamma_squared, modes = np.linalg.eig(z @ y)
    x = np.sqrt(gamma_squared) * LENGTH
    small = np.abs(x) < 1e-6
    sinhc = np.where(small, 1.0, np.sinh(x) / np.where(small, 1.0, x))
    inverse = np.linalg.inv(modes)
    cosh = modes @ (np.cosh(x)[..., None] * inverse)
    sinh = modes @ (LENGTH * sinhc[..., None] * inverse)
    a, b, c, d = cosh, -sinh @ z, -y @ sinh, np.swapaxes(cosh, 1, 2)

    # [V(l), I(l)] = [[a, b], [c, d]] [V(0), I(0)], currents flowing towards rx
    b_inv = np.linalg.inv(b)
    return np.block([[-b_inv @ a, b_inv], [d @ b_inv @ a - c, -d @ b_inv]])


def network(f, pads=True, sections=None, single=False):
    """S-parameters at 50 ohm, ports in PORTS order (SINGLE_PORTS for the single trace).

    With sections None this is the exact multiconductor solution of the distributed line whose R(f), L, G(f)
    and C are those of channel.sp. With a count it is the ladder that netlist() writes."""
    f = np.asarray(f, dtype=float)
    if sections:
        port_y = _ladder(f, sections, single)
    else:
        port_y = _line(impedance(f, single), admittance(f, single))
    if pads:
        port_y = port_y + 2j * np.pi * f[:, None, None] * C_PAD * np.eye(port_y.shape[-1])
    s = rf.network.y2s(port_y, z0=PORT)
    name = ("channel" if pads else "trace") + ("_single" if single else "")
    return rf.Network(frequency=rf.Frequency.from_f(f, unit="Hz"), s=s, z0=PORT, name=name)


def insertion_loss(f=4e9, pads=False, single=False):
    """Victim insertion loss in dB, aggressors terminated."""
    s = network(np.atleast_1d(f), pads, single=single).s
    through = s[:, 1, 0] if single else s[:, RX + VIC, TX + VIC]
    return -20 * np.log10(np.abs(through))


def figures():
    """Figures of the trace, of the ladder's accuracy and of the single trace against the victim."""
    victim = (RX + VIC, TX + VIC)
    z, y = impedance([4e9])[0], admittance([4e9])[0]
    sweep = np.linspace(0, 4e9, 401)
    phase = np.unwrap(np.angle(network(sweep, pads=False).s[:, RX + VIC, TX + VIC]))
    exact, ladder = network([20e9], pads=False).s[0], network([20e9], pads=False, sections=SECTIONS).s[0]
    at_4ghz = network([4e9]).s[0]
    net = network(grid().f)
    _, pulse = pulse_response(net, TX + VIC, RX + VIC)
    _, near = pulse_response(net, TX + AG1, TX + VIC)
    _, far = pulse_response(net, TX + AG1, RX + VIC)
    alone = single_difference()
    return {
        "length_mm":                LENGTH * 1e3,
        "z0_4ghz_ohm":              abs(np.sqrt(z[VIC, VIC] / y[VIC, VIC])),
        "delay_4ghz_ps":            -phase[-1] / (2 * np.pi * 4e9) * 1e12,
        "loss_4ghz_db":             insertion_loss(4e9)[0],
        "loss_4ghz_pads_db":        insertion_loss(4e9, pads=True)[0],
        "loss_dc_db":               insertion_loss(0.0)[0],
        "next_4ghz_db":             20 * np.log10(abs(at_4ghz[TX + VIC, TX + AG1])),
        "fext_4ghz_db":             20 * np.log10(abs(at_4ghz[RX + VIC, TX + AG1])),
        "pulse_peak_v":             pulse.max(),
        "next_peak_pct":            100 * np.abs(near).max() / pulse.max(),
        "fext_peak_pct":            100 * np.abs(far).max() / pulse.max(),
        "ladder_20ghz_db":          20 * np.log10(abs(ladder[victim] / exact[victim])),
        "ladder_20ghz_deg":         np.degrees(np.angle(ladder[victim] / exact[victim])),
        "single_loss_4ghz_pads_db": insertion_loss(4e9, pads=True, single=True)[0],
        "single_diff_rms_pct":      alone["rms_pct"],
        "single_diff_peak_pct":     alone["peak_pct"],
        "single_diff_delay_ps":     alone["delay_ps"],
    }


def single_difference():
    """Pulse response of the single trace against the victim's with both neighbours quiet and terminated:
    rms over the pulse and peak difference in percent of the victim's peak, and the shift of the half-peak
    crossing of the rising edge in ps."""
    f = grid().f
    time, victim = pulse_response(network(f), TX + VIC, RX + VIC)
    _, alone = pulse_response(network(f, single=True), 0, 1)
    peak = victim.max()
    above = np.flatnonzero(victim > 0.01 * peak)
    pulse = slice(above[0], above[-1] + 1)
    error = alone - victim

    def crossing(wave):
        first = np.flatnonzero(wave >= wave.max() / 2)[0]
        return np.interp(wave.max() / 2, wave[first - 1:first + 1], time[first - 1:first + 1])

    return {"rms_pct": 100 * np.sqrt(np.mean(error[pulse] ** 2)) / peak,
            "peak_pct": 100 * np.abs(error).max() / peak,
            "delay_ps": (crossing(alone) - crossing(victim)) * 1e12}


# ----------------------------------------------------------------------------
# Pulse response
# ----------------------------------------------------------------------------

def grid(step=1e-12, window=6e-9):
    """Frequencies of an FFT of window seconds sampled every step seconds."""
    count = int(round(window / step))
    return rf.Frequency.from_f(np.arange(count // 2 + 1) / (count * step), unit="Hz")


def trapezoid(time, start=PULSE_START, width=UI, rise=RISE):
    """One-volt pulse, width at half height, linear edges; the same as the ngspice pulse source."""
    return np.interp(time, [start, start + rise, start + width, start + width + rise], [0.0, 1.0, 1.0, 0.0],
                     left=0.0, right=0.0)


def pulse_response(net, drive=0, out=1, width=UI, rise=RISE, start=PULSE_START):
    """Voltage at port out for a one-volt pulse behind 50 ohm at port drive, every port terminated.

    The network's frequencies must be an FFT grid (0, df, 2 df ... fs/2), as grid() gives."""
    f = net.f
    if f[0] != 0 or not np.allclose(np.diff(f), f[1]):
        raise ValueError("pulse_response needs a network on an FFT grid starting at DC")
    count = 2 * (len(f) - 1)
    time = np.arange(count) / (count * f[1])
    spectrum = np.fft.rfft(trapezoid(time, start, width, rise)) * net.s[:, out, drive] / 2
    return time, np.fft.irfft(spectrum, count)


def compare(time, expected, path, floor=0.01):
    """rms error over the pulse and peak error over the common span, both in percent of the expected peak,
    between an expected response and column 1 of an ngspice wrdata file.

    The pulse spans from the first to the last sample above floor times its peak."""
    try:
        sim_time, (sim,) = spice.read_wrdata(path, 1)
    except ValueError as error:
        raise spice.SimulationError(f"{Path(path).name}: unreadable waveform ({error})") from None
    if not (np.all(np.isfinite(sim)) and np.all(np.diff(sim_time) >= 0)):
        raise spice.SimulationError(f"{Path(path).name}: waveform is not a time series")
    peak = np.abs(expected).max()
    above = np.flatnonzero(np.abs(expected) > floor * peak)
    pulse = slice(above[0], above[-1] + 1)
    if sim_time[0] > time[pulse][0] or sim_time[-1] < time[pulse][-1]:
        raise spice.SimulationError(f"{Path(path).name}: waveform does not cover the pulse")
    common = (time >= sim_time[0]) & (time <= sim_time[-1])
    error = np.interp(time, sim_time, sim) - expected
    return {"rms_pct": 100 * np.sqrt(np.mean(error[pulse] ** 2)) / peak,
            "peak_pct": 100 * np.abs(error[common]).max() / peak}


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def _row(*fields):
    return " ".join(f"{field:<18}" for field in fields).rstrip() + "\n"


def _shunt(node, name, capacitance, to="0", lossy=True):
    """A line capacitance, with the dielectric-loss branches of LOSS_STEP times its value where lossy."""
    text = _row(f"c{name}", node, to, f"{capacitance * C_FRACTION:.6e}")
    if not lossy:
        return text
    weight = capacitance * LOSS_STEP
    for k, (r, c) in enumerate(zip(DIELECTRIC_R / weight, DIELECTRIC_C * weight), 1):
        text += _row(f"rd{k}{name}", node, f"d{k}{name}", f"{r:.6e}")
        text += _row(f"cd{k}{name}", f"d{k}{name}", to, f"{c:.6e}")
    return text


def _ruled(title):
    return f"* {'-' * 76}\n* {title}\n* {'-' * 76}\n\n"


def _blocks(prefix, lines, single):
    """Series and shunt subcircuits of one section of a line set."""
    step = LENGTH / SECTIONS
    matrix = capacitance(single)
    pairs = () if single else PAIRS
    text = ""
    for lossy in (False, True):
        name = f"{prefix}_series" + ("_loss" if lossy else "")
        text += f".subckt {name} {' '.join(f'{line}_in' for line in lines)} {' '.join(f'{line}_out' for line in lines)}\n"
        for line in lines:
            start = f"{line}_in"
            if lossy:
                text += _row(f"rdc_{line}", start, f"{line}_s0", f"{R_DC * step * LOSS_STEP:.6e}")
                for k, (r, l) in enumerate(zip(SKIN_R * step * LOSS_STEP, SKIN_L * step * LOSS_STEP), 1):
                    text += _row(f"rs{k}_{line}", f"{line}_s{k - 1}", f"{line}_s{k}", f"{r:.6e}")
                    text += _row(f"ls{k}_{line}", f"{line}_s{k - 1}", f"{line}_s{k}", f"{l:.6e}")
                start = f"{line}_s{len(SKIN_R)}"
            text += _row(f"l_{line}", start, f"{line}_out", f"{L_EXTERNAL * step:.6e}")
        for a, b in pairs:
            text += _row(f"k_{lines[a]}_{lines[b]}", f"l_{lines[a]}", f"l_{lines[b]}", f"{K_L:g}")
        if not single:
            text += _row("k_ag1_ag2", "l_ag1", "l_ag2", f"{K_L_FAR:g}")
        text += f".ends {name}\n\n"
    for kind, share, lossy in (("end", 0.5, False), ("", 1.0, False), ("loss", 1.0, True)):
        name = "_".join(filter(None, (prefix, "shunt", kind)))
        text += f".subckt {name} {' '.join(lines)}\n"
        for index, line in enumerate(lines):
            ground = matrix[index].sum()
            text += _shunt(line, f"g_{line}", ground * step * share, lossy=lossy)
        for a, b in pairs:
            text += _shunt(lines[a], f"m_{lines[a]}_{lines[b]}", C_MUTUAL * step * share, lines[b], lossy)
        text += f".ends {name}\n\n"
    return text


def _ladder_text(prefix, lines, ports):
    """Instances of the sections and junctions from tx to rx."""
    width = max(len(port) for port in ports) + 1
    junctions = [[f"{line}_tx" if line else "tx" for line in lines]]
    junctions += [[f"{line}_{k}" if line else f"n{k}" for line in lines] for k in range(1, SECTIONS)]
    junctions += [[f"{line}_rx" if line else "rx" for line in lines]]
    text = ""
    for k in range(SECTIONS + 1):
        kind = "shunt_end" if k in (0, SECTIONS) else "shunt_loss" if _lossy(k) else "shunt"
        text += f"xj{k:<3d} " + " ".join(f"{node:<{width}}" for node in junctions[k]) + f" {prefix}_{kind}\n"
        if k < SECTIONS:
            kind = "series_loss" if _lossy(k) else "series"
            text += (f"xs{k:<3d} " + " ".join(f"{node:<{width}}" for node in junctions[k] + junctions[k + 1])
                     + f" {prefix}_{kind}\n")
    return text


def netlist():
    """Text of channel.sp."""
    if not (np.all(SKIN_R > 0) and np.all(np.isfinite(DIELECTRIC_R))):
        raise ValueError("a loss branch fitted to zero, which ngspice cannot take: move the corners")
    if SECTIONS % LOSS_STEP:
        raise ValueError(f"{SECTIONS} sections do not fall into groups of {LOSS_STEP}")
    text = "* Generated by python3 -m knitphase.channel write from knitphase/channel.py. Edit the generator.\n"
    text += f"* {'-' * 76}\n* channel.sp    coupled package trace with pads\n* {'-' * 76}\n\n"
    text += "* The elements model the package, not on-die IP, so they take no rspread or cspread.\n*\n"
    text += f"* {'length':<18}{LENGTH * 1e3:g} mm in {SECTIONS} LC sections\n"
    text += (f"* {'loss':<18}skin and dielectric branches of {LOSS_STEP} sections lumped in the middle "
             f"of each group of {LOSS_STEP}\n")
    text += f"* {'Z0, delay':<18}{Z0:g} ohm, {DELAY * 1e9:g} ps/mm at 4 GHz\n"
    text += (f"* {'resistance':<18}{R_DC / 1e3:g} ohm/mm at DC, skin term {R_SKIN / 1e3:g} ohm/mm "
             f"x sqrt(f / {F_SKIN / 1e9:g} GHz) above {F_SKIN / 1e9:g} GHz\n")
    text += f"* {'tan(delta)':<18}{TAN_DELTA:g}\n"
    text += f"* {'coupling':<18}k {K_L:g} and Cm {K_C:g} C between neighbours, k {K_L_FAR:g} between aggressors\n"
    text += f"* {'single trace':<18}the victim's trace alone with its whole capacitance to ground\n"
    text += f"* {'pads':<18}{C_PAD * 1e15:g} fF at each end of each line\n\n"

    text += _ruled("Sections of three coupled lines")
    text += _blocks("ch3", LINES, single=False)
    text += _ruled("Sections of the single trace")
    text += _blocks("ch1", ("line",), single=True)

    text += _ruled("Traces and channels")
    text += f".subckt trace {' '.join(PORTS)}\n" + _ladder_text("ch3", LINES, PORTS) + ".ends trace\n\n"
    text += f".subckt channel {' '.join(PORTS)}\n"
    text += f"xtrace {' '.join(PORTS)} trace\n\n"
    text += "* pad and ESD capacitance\n"
    for port in PORTS:
        text += _row(f"cpad_{port}", port, "0", f"{C_PAD:.6e}")
    text += ".ends channel\n\n"
    text += f".subckt trace_single {' '.join(SINGLE_PORTS)}\n" + _ladder_text("ch1", ("",), SINGLE_PORTS)
    text += ".ends trace_single\n\n"
    text += f".subckt channel_single {' '.join(SINGLE_PORTS)}\n"
    text += f"xtrace {' '.join(SINGLE_PORTS)} trace_single\n\n"
    text += "* pad and ESD capacitance\n"
    for port in SINGLE_PORTS:
        text += _row(f"cpad_{port}", port, "0", f"{C_PAD:.6e}")
    text += ".ends channel_single\n"
    return text


# ----------------------------------------------------------------------------
# ngspice check
# ----------------------------------------------------------------------------

WAVEFORM = "channel_pulse.dat"
SINGLE_WAVEFORM = "single_pulse.dat"
COST = {"unknowns": re.compile(r"^Circuit Equations\s*=\s*(\d+)", re.M),
        "cpu_s":    re.compile(r"^Total analysis time \(seconds\)\s*=\s*([\d.eE+-]+)", re.M)}


def pulse_deck(path=NETLIST, solver=""):
    """Victim pulse behind 50 ohm, every other end terminated, with the near and far aggressor ends recorded."""
    # quit ends the control block, because batch mode would run .tran a second time after it
    return (f".include {path}\n\n"
            f"vpulse   source   0        pulse(0 1 {PULSE_START:g} {RISE:g} {RISE:g} {UI - RISE:g} 100n)\n"
            f"rsource  source   vic_tx   {PORT:g}\n"
            f"rag1_tx  ag1_tx   0        {PORT:g}\n"
            f"rag2_tx  ag2_tx   0        {PORT:g}\n"
            "xchannel ag1_tx vic_tx ag2_tx ag1_rx vic_rx ag2_rx channel\n"
            f"rvic_rx  vic_rx   0        {PORT:g}\n"
            f"rag1_rx  ag1_rx   0        {PORT:g}\n"
            f"rag2_rx  ag2_rx   0        {PORT:g}\n\n"
            + (f".options {solver}\n" if solver else "") +
            ".tran 0.5p 4n 0 0.5p\n"
            ".meas tran pulse_peak_spice max v(vic_rx)\n\n"
            ".control\nrun\n"
            f"wrdata {WAVEFORM} v(vic_rx)\n"
            f"wrdata near_{WAVEFORM} v(ag1_tx)\n"
            f"wrdata far_{WAVEFORM} v(ag1_rx)\n"
            "rusage all\n"
            "quit\n"
            ".endc\n")


def single_deck(path=NETLIST, solver=""):
    """The single trace driven the same way, far end terminated."""
    return (f".include {path}\n\n"
            f"vpulse   source   0        pulse(0 1 {PULSE_START:g} {RISE:g} {RISE:g} {UI - RISE:g} 100n)\n"
            f"rsource  source   tx       {PORT:g}\n"
            "xchannel tx rx channel_single\n"
            f"rrx      rx       0        {PORT:g}\n\n"
            + (f".options {solver}\n" if solver else "") +
            ".tran 0.5p 4n 0 0.5p\n"
            ".meas tran single_peak_spice max v(rx)\n\n"
            ".control\nrun\n"
            f"wrdata {SINGLE_WAVEFORM} v(rx)\n"
            "rusage all\n"
            "quit\n"
            ".endc\n")


def cost(log):
    """Unknowns and analysis CPU time that rusage printed in a log."""
    text = Path(log).read_text()
    found = {key: pattern.search(text) for key, pattern in COST.items()}
    if missing := [key for key, match in found.items() if not match]:
        raise spice.SimulationError(f"{Path(log).name}: no {missing[0]} in the log")
    return {key: float(match[1]) for key, match in found.items()}


def check(folder, corner="tt", path=NETLIST, solver=""):
    """Run the pulse decks of the three lines and of the single trace, and compare them, and the crosstalk,
    with the FFT of the exact solutions' S-parameters."""
    path = Path(path)
    if path.read_text() != netlist():
        raise spice.SimulationError(f"{path.name} differs from its generator: run python3 -m knitphase.channel write")
    folder = Path(folder)
    for old in list(folder.glob(f"*{WAVEFORM}")) + list(folder.glob(SINGLE_WAVEFORM)):
        old.unlink()
    point = spice.corner(corner)
    values = spice.attempt(pulse_deck(path, solver), folder, "channel_pulse", point)
    values |= spice.attempt(single_deck(path, solver), folder, "single_pulse", point)

    net = network(grid().f)
    time, victim = pulse_response(net, TX + VIC, RX + VIC)
    result = compare(time, victim, folder / WAVEFORM)
    peak = victim.max()
    crosstalk = {}
    for side, port in (("near", TX + AG1), ("far", RX + AG1)):
        _, wave = pulse_response(net, TX + VIC, port)
        error = compare(time, wave, folder / f"{side}_{WAVEFORM}")
        crosstalk[side] = error["peak_pct"] * np.abs(wave).max() / peak
    _, alone = pulse_response(network(grid().f, single=True), 0, 1)
    single = compare(time, alone, folder / SINGLE_WAVEFORM)
    three, one = cost(folder / "channel_pulse.log"), cost(folder / "single_pulse.log")
    return {"pulse_error_pct": result["rms_pct"], "pulse_peak_error_pct": result["peak_pct"],
            "next_error_pct": crosstalk["near"], "fext_error_pct": crosstalk["far"],
            "single_error_pct": single["rms_pct"], "single_peak_error_pct": single["peak_pct"],
            "pulse_peak_v": peak, "pulse_peak_spice_v": values["pulse_peak_spice"],
            "single_peak_v": alone.max(), "single_peak_spice_v": values["single_peak_spice"],
            "loss_4ghz_db": insertion_loss(4e9)[0],
            "unknowns": three["unknowns"], "cpu_s": three["cpu_s"],
            "single_unknowns": one["unknowns"], "single_cpu_s": one["cpu_s"]}


# ----------------------------------------------------------------------------
# Plot
# ----------------------------------------------------------------------------

def plot(path=PLOT):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    f = np.linspace(0.01e9, 20e9, 400)
    channel, trace = network(f).s, network(f, pads=False).s
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    curves = ((trace, RX + VIC, TX + VIC, "victim, trace"), (channel, RX + VIC, TX + VIC, "victim, with pads"),
              (channel, TX + VIC, TX + AG1, "NEXT, one aggressor"), (channel, RX + VIC, TX + AG1, "FEXT, one aggressor"))
    for s, out, drive, label in curves:
        axes.plot(f / 1e9, 20 * np.log10(np.abs(s[:, out, drive])), label=label)
    axes.axvline(4, color="grey", linewidth=0.5)
    axes.set(xlabel="frequency (GHz)", ylabel="|S| (dB)", xlim=(0, 20), ylim=(-60, 0))
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8, loc="lower left")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m knitphase.channel")
    commands = parser.add_subparsers(dest="command", required=True)
    write = commands.add_parser("write", help="write channel/channel.sp")
    write.add_argument("--out", default=str(NETLIST))
    commands.add_parser("figures", help="print length, Z0, delay, loss and coupling")
    run = commands.add_parser("check", help="ngspice pulse response against the FFT of S21")
    run.add_argument("--dir", required=True)
    run.add_argument("--corner", default="tt")
    run.add_argument("--netlist", default=str(NETLIST), help="a channel.sp written by write --out")
    run.add_argument("--klu", action="store_true", help="KLU instead of the default Sparse solver")
    picture = commands.add_parser("plot", help="write doc/channel_loss.png")
    picture.add_argument("--out", default=str(PLOT))
    args = parser.parse_args(argv)

    if args.command == "write":
        Path(args.out).write_text(netlist())
        return 0
    if args.command == "plot":
        plot(args.out)
        return 0
    if args.command == "figures":
        values = figures()
    else:
        try:
            values = check(args.dir, args.corner, args.netlist, "klu" if args.klu else "")
        except spice.SimulationError as error:
            print(f"failed: {error}")
            return 1
    for key, value in values.items():
        print(f"{key} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
