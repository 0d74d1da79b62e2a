# ----------------------------------------------------------------------------
# channel.py    coupled RLGC package trace, S-parameters and checks
# ----------------------------------------------------------------------------

import argparse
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
SECTIONS  = 40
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

# port order of the channel subcircuit
PORTS = ("ag1_tx", "vic_tx", "ag2_tx", "ag1_rx", "vic_rx", "ag2_rx")
TX, RX = 0, 3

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

def impedance(f):
    """Series impedance matrix per metre, shape (f, 3, 3)."""
    omega = 2 * np.pi * np.asarray(f, dtype=float)
    inductance = L_EXTERNAL * np.eye(3)
    for a, b in PAIRS:
        inductance[a, b] = inductance[b, a] = K_L * L_EXTERNAL
    inductance[AG1, AG2] = inductance[AG2, AG1] = K_L_FAR * L_EXTERNAL
    return skin_impedance(f)[:, None, None] * np.eye(3) + 1j * omega[:, None, None] * inductance


def admittance(f):
    """Shunt admittance matrix per metre in Maxwell form, shape (f, 3, 3)."""
    y = np.zeros((len(np.atleast_1d(f)), 3, 3), dtype=complex)
    for line in range(3):
        y[:, line, line] += capacitor_admittance(f, C_GROUND[line])
    mutual = capacitor_admittance(f, C_MUTUAL)
    for a, b in PAIRS:
        y[:, a, a] += mutual
        y[:, b, b] += mutual
        y[:, a, b] -= mutual
        y[:, b, a] -= mutual
    return y


def rlgc(f):
    """R(f), L(f), G(f) and C(f) per metre, each of shape (f, 3, 3). DC is evaluated at 1 Hz."""
    f = np.where(np.asarray(f, dtype=float) > 0, f, 1.0)
    omega = 2 * np.pi * f[:, None, None]
    z, y = impedance(f), admittance(f)
    return z.real, z.imag / omega, y.real, y.imag / omega


# ----------------------------------------------------------------------------
# S-parameters
# ----------------------------------------------------------------------------

def _join(first, second):
    """Admittance matrix of two six-ports in cascade, the far ends of first on the near ends of second."""
    a11, a12, a21, a22 = first[:, :3, :3], first[:, :3, 3:], first[:, 3:, :3], first[:, 3:, 3:]
    b11, b12, b21, b22 = second[:, :3, :3], second[:, :3, 3:], second[:, 3:, :3], second[:, 3:, 3:]
    inner = np.linalg.inv(a22 + b11)
    return np.block([[a11 - a12 @ inner @ a21, -a12 @ inner @ b12], [-b21 @ inner @ a21, b22 - b21 @ inner @ b12]])


def _ladder(z, y, sections):
    """Admittance matrix of pi sections (y/2, z, y/2) in cascade. Joining admittances stays accurate above
    the ladder's cut-off, where powers of the chain matrix overflow."""
    series = np.linalg.inv(z)
    section = np.block([[y / 2 + series, -series], [-series, y / 2 + series]])
    total = section
    for _ in range(sections - 1):
        total = _join(total, section)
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


def network(f, pads=True, sections=None):
    """Six-port S-parameters, ports in PORTS order at 50 ohm.

    With sections None this is the exact multiconductor solution of the distributed line whose R(f), L, G(f)
    and C are those of channel.sp. With a count it is the pi-section ladder itself."""
    f = np.asarray(f, dtype=float)
    z, y = impedance(f), admittance(f)
    if sections:
        port_y = _ladder(z * LENGTH / sections, y * LENGTH / sections, sections)
    else:
        port_y = _line(z, y)
    if pads:
        port_y = port_y + 2j * np.pi * f[:, None, None] * C_PAD * np.eye(6)
    s = rf.network.y2s(port_y, z0=PORT)
    name = "channel" if pads else "trace"
    return rf.Network(frequency=rf.Frequency.from_f(f, unit="Hz"), s=s, z0=PORT, name=name)


def insertion_loss(f=4e9, pads=False):
    """Victim insertion loss in dB, aggressors terminated."""
    s = network(np.atleast_1d(f), pads).s[:, RX + VIC, TX + VIC]
    return -20 * np.log10(np.abs(s))


def figures():
    """Figures of the trace and of the ladder's accuracy."""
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
    return {
        "length_mm":           LENGTH * 1e3,
        "z0_4ghz_ohm":         abs(np.sqrt(z[VIC, VIC] / y[VIC, VIC])),
        "delay_4ghz_ps":       -phase[-1] / (2 * np.pi * 4e9) * 1e12,
        "loss_4ghz_db":        insertion_loss(4e9)[0],
        "loss_4ghz_pads_db":   insertion_loss(4e9, pads=True)[0],
        "loss_dc_db":          insertion_loss(0.0)[0],
        "next_4ghz_db":        20 * np.log10(abs(at_4ghz[TX + VIC, TX + AG1])),
        "fext_4ghz_db":        20 * np.log10(abs(at_4ghz[RX + VIC, TX + AG1])),
        "pulse_peak_v":        pulse.max(),
        "next_peak_pct":       100 * np.abs(near).max() / pulse.max(),
        "fext_peak_pct":       100 * np.abs(far).max() / pulse.max(),
        "ladder_20ghz_db":     20 * np.log10(abs(ladder[victim] / exact[victim])),
        "ladder_20ghz_deg":    np.degrees(np.angle(ladder[victim] / exact[victim])),
    }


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


def _shunt(node, name, capacitance, to="0"):
    """A line capacitance with its dielectric-loss branches."""
    text = _row(f"c{name}", node, to, f"{capacitance * C_FRACTION:.6e}")
    for k, (r, c) in enumerate(zip(DIELECTRIC_R / capacitance, DIELECTRIC_C * capacitance), 1):
        text += _row(f"rd{k}{name}", node, f"d{k}{name}", f"{r:.6e}")
        text += _row(f"cd{k}{name}", f"d{k}{name}", to, f"{c:.6e}")
    return text


def _ruled(title):
    return f"* {'-' * 76}\n* {title}\n* {'-' * 76}\n\n"


def netlist():
    """Text of channel.sp."""
    if not (np.all(SKIN_R > 0) and np.all(np.isfinite(DIELECTRIC_R))):
        raise ValueError("a loss branch fitted to zero, which ngspice cannot take: move the corners")
    step = LENGTH / SECTIONS
    text = "* Generated by python3 -m knitphase.channel write from knitphase/channel.py. Edit the generator.\n"
    text += f"* {'-' * 76}\n* channel.sp    coupled package trace with pads\n* {'-' * 76}\n\n"
    text += "* The elements model the package, not on-die IP, so they take no rspread or cspread.\n*\n"
    text += f"* {'length':<18}{LENGTH * 1e3:g} mm in {SECTIONS} pi sections\n"
    text += f"* {'Z0, delay':<18}{Z0:g} ohm, {DELAY * 1e9:g} ps/mm at 4 GHz\n"
    text += (f"* {'resistance':<18}{R_DC / 1e3:g} ohm/mm at DC, skin term {R_SKIN / 1e3:g} ohm/mm "
             f"x sqrt(f / {F_SKIN / 1e9:g} GHz) above {F_SKIN / 1e9:g} GHz\n")
    text += f"* {'tan(delta)':<18}{TAN_DELTA:g}\n"
    text += f"* {'coupling':<18}k {K_L:g} and Cm {K_C:g} C between neighbours, k {K_L_FAR:g} between aggressors\n"
    text += f"* {'pads':<18}{C_PAD * 1e15:g} fF at each end of each line\n\n"

    text += _ruled("Section")
    text += f".subckt section {' '.join(f'{line}_in' for line in LINES)} {' '.join(f'{line}_out' for line in LINES)}\n"
    for line in LINES:
        text += f"\n* {line} series\n"
        text += _row(f"rdc_{line}", f"{line}_in", f"{line}_s0", f"{R_DC * step:.6e}")
        for k, (r, l) in enumerate(zip(SKIN_R * step, SKIN_L * step), 1):
            text += _row(f"rs{k}_{line}", f"{line}_s{k - 1}", f"{line}_s{k}", f"{r:.6e}")
            text += _row(f"ls{k}_{line}", f"{line}_s{k - 1}", f"{line}_s{k}", f"{l:.6e}")
        text += _row(f"l_{line}", f"{line}_s{len(SKIN_R)}", f"{line}_out", f"{L_EXTERNAL * step:.6e}")
    text += "\n* inductive coupling\n"
    for a, b in PAIRS:
        text += _row(f"k_{LINES[a]}_{LINES[b]}", f"l_{LINES[a]}", f"l_{LINES[b]}", f"{K_L:g}")
    text += _row("k_ag1_ag2", "l_ag1", "l_ag2", f"{K_L_FAR:g}")
    for end in ("in", "out"):
        text += f"\n* half shunt at {end}\n"
        for index, line in enumerate(LINES):
            text += _shunt(f"{line}_{end}", f"g_{line}_{end}", C_GROUND[index] * step / 2)
        for a, b in PAIRS:
            text += _shunt(f"{LINES[a]}_{end}", f"m_{LINES[a]}_{LINES[b]}_{end}", C_MUTUAL * step / 2,
                           f"{LINES[b]}_{end}")
    text += ".ends section\n\n"

    text += _ruled("Trace and channel")
    text += f".subckt trace {' '.join(PORTS)}\n"
    nodes = [[f"{line}_tx" for line in LINES]]
    nodes += [[f"{line}_{k}" for line in LINES] for k in range(1, SECTIONS)]
    nodes += [[f"{line}_rx" for line in LINES]]
    for k in range(SECTIONS):
        text += f"xs{k + 1:<3d} " + " ".join(f"{node:<8}" for node in nodes[k] + nodes[k + 1]) + " section\n"
    text += ".ends trace\n\n"
    text += f".subckt channel {' '.join(PORTS)}\n"
    text += f"xtrace {' '.join(PORTS)} trace\n\n"
    text += "* pad and ESD capacitance\n"
    for port in PORTS:
        text += _row(f"cpad_{port}", port, "0", f"{C_PAD:.6e}")
    text += ".ends channel\n"
    return text


# ----------------------------------------------------------------------------
# ngspice check
# ----------------------------------------------------------------------------

WAVEFORM = "channel_pulse.dat"


def pulse_deck():
    """Victim pulse behind 50 ohm, every other end terminated, with the near and far aggressor ends recorded."""
    # quit ends the control block, because batch mode would run .tran a second time after it
    return (f".include {NETLIST}\n\n"
            f"vpulse   source   0        pulse(0 1 {PULSE_START:g} {RISE:g} {RISE:g} {UI - RISE:g} 100n)\n"
            f"rsource  source   vic_tx   {PORT:g}\n"
            f"rag1_tx  ag1_tx   0        {PORT:g}\n"
            f"rag2_tx  ag2_tx   0        {PORT:g}\n"
            "xchannel ag1_tx vic_tx ag2_tx ag1_rx vic_rx ag2_rx channel\n"
            f"rvic_rx  vic_rx   0        {PORT:g}\n"
            f"rag1_rx  ag1_rx   0        {PORT:g}\n"
            f"rag2_rx  ag2_rx   0        {PORT:g}\n\n"
            ".tran 0.5p 4n 0 0.5p\n"
            ".meas tran pulse_peak_spice max v(vic_rx)\n\n"
            ".control\nrun\n"
            f"wrdata {WAVEFORM} v(vic_rx)\n"
            f"wrdata near_{WAVEFORM} v(ag1_tx)\n"
            f"wrdata far_{WAVEFORM} v(ag1_rx)\n"
            "quit\n"
            ".endc\n")


def check(folder, corner="tt"):
    """Run the pulse deck and compare it, and its crosstalk, with the FFT of the S-parameters."""
    if NETLIST.read_text() != netlist():
        raise spice.SimulationError("channel.sp differs from its generator: run python3 -m knitphase.channel write")
    folder = Path(folder)
    for old in folder.glob(f"*{WAVEFORM}"):
        old.unlink()
    values = spice.run(pulse_deck(), folder, "channel_pulse", spice.corner(corner))
    net = network(grid().f)
    time, victim = pulse_response(net, TX + VIC, RX + VIC)
    result = compare(time, victim, folder / WAVEFORM)
    peak = victim.max()
    crosstalk = {}
    for side, port in (("near", TX + AG1), ("far", RX + AG1)):
        _, wave = pulse_response(net, TX + VIC, port)
        error = compare(time, wave, folder / f"{side}_{WAVEFORM}")
        crosstalk[side] = error["peak_pct"] * np.abs(wave).max() / peak
    return {"pulse_error_pct": result["rms_pct"], "pulse_peak_error_pct": result["peak_pct"],
            "next_error_pct": crosstalk["near"], "fext_error_pct": crosstalk["far"],
            "pulse_peak_v": peak, "pulse_peak_spice_v": values["pulse_peak_spice"],
            "loss_4ghz_db": insertion_loss(4e9)[0]}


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
    commands.add_parser("write", help="write channel/channel.sp")
    commands.add_parser("figures", help="print length, Z0, delay, loss and coupling")
    run = commands.add_parser("check", help="ngspice pulse response against the FFT of S21")
    run.add_argument("--dir", required=True)
    run.add_argument("--corner", default="tt")
    picture = commands.add_parser("plot", help="write doc/channel_loss.png")
    picture.add_argument("--out", default=str(PLOT))
    args = parser.parse_args(argv)

    if args.command == "write":
        NETLIST.write_text(netlist())
        return 0
    if args.command == "plot":
        plot(args.out)
        return 0
    if args.command == "figures":
        values = figures()
    else:
        try:
            values = check(args.dir, args.corner)
        except spice.SimulationError as error:
            print(f"failed: {error}")
            return 1
    for key, value in values.items():
        print(f"{key} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
