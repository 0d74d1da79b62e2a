# ----------------------------------------------------------------------------
# spice.py    ngspice runs at one corner, with checked logs
# ----------------------------------------------------------------------------

import math
import os
import re
import resource
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "knitphase.limits.toml"
CONFIG = ROOT / "signoff" / "knitphase.toml"
OSDI = "$PDK_ROOT/asap7/models/osdi/bsimcmg.osdi"
WIRE = {"wire": "0.15f", "wire_clk": "0.15f"}

ERROR = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|interrupted due to error|timestep too small|"
                   r"no such command|is not a valid .* line, ignored|^undefined parameter|unable to open input file|"
                   r"too (few|many) parameters for subcircuit|unknown subckt|could not find|"
                   r"IC on non-existent node", re.I | re.M)
FAILED = re.compile(r"^\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!)", re.I | re.M)
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\b", re.M)


class SimulationError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Corner
# ----------------------------------------------------------------------------

# crossings that the locked corners leave out, run by hand outside sign-off
CROSSED = {
    "ff_hot_lowv": {"process": "ff", "vdd": 0.665, "temp": 105, "rspread": 0.85, "cspread": 0.85},
    "ss_rc_low":   {"process": "ss", "vdd": 0.665, "temp": 105, "rspread": 0.85, "cspread": 0.85},
    "ff_rc_high":  {"process": "ff", "vdd": 0.735, "temp": 0,   "rspread": 1.15, "cspread": 1.15},
}


def corner(name=None):
    """The corner signoff set in the environment, or a locked or crossed corner by name for runs outside signoff."""
    if name is None and "SIGNOFF_CORNER" in os.environ:
        env = os.environ
        return {"name": env["SIGNOFF_CORNER"], "process": env["SIGNOFF_PROCESS"], "vdd": float(env["SIGNOFF_VDD"]),
                "temp": float(env["SIGNOFF_TEMP"]), "rspread": float(env["SIGNOFF_RSPREAD"]),
                "cspread": float(env["SIGNOFF_CSPREAD"])}
    name = name or "tt"
    for entry in tomllib.loads(LIMITS.read_text())["corner"]:
        if entry["name"] == name:
            return {"name": name, "process": entry["process"], "vdd": entry["vdd"], "temp": entry["temp"], **entry["params"]}
    if name in CROSSED:
        return {"name": name, **CROSSED[name]}
    raise SimulationError(f"no corner named {name}")


def header(point):
    """Models, temperature and corner parameters: signoff's header where signoff runs us, else our own."""
    if "SIGNOFF_HEADER" in os.environ and point["name"] == os.environ.get("SIGNOFF_CORNER"):
        return f".include {os.environ['SIGNOFF_HEADER']}\n"
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    options = tomllib.loads(CONFIG.read_text()).get("spice", {}).get("options", "")
    return "\n".join([f".include {pdk}/asap7/models/ngspice/7nm_{point['process'].upper()}.pm",
                      f".option seed=1 {options}".rstrip(),
                      f".temp {point['temp']}", f".param vdd={point['vdd']}",
                      f".param rspread={point['rspread']} cspread={point['cspread']}", ""])


def netlist():
    """The cells: signoff's netlist where signoff runs us, else the build's own."""
    if "SIGNOFF_NETLIST" in os.environ:
        return [Path(os.environ["SIGNOFF_NETLIST"])]
    found = [ROOT / "build" / "cells" / f"{sheet.stem}.spice" for sheet in sorted((ROOT / "cells").glob("*.sch"))]
    if not found or not all(path.exists() for path in found):
        raise SimulationError("a cell netlist is missing in build/cells: run make build")
    return found


KIT_CELLS = "$PDK_ROOT/asap7/netlist/asap7sc7p5t_28_L.sp"
KIT_NAME = re.compile(r"\b\w+_ASAP7_75t_L\b")


def kit_cells(names, folder):
    """The kit's standard cells that a bench uses as drivers and loads, written to folder/kit_cells.sp.

    The kit's netlists name transistors M... and give them a W, and ngspice binds neither to the
    OSDI model, so each device line is renamed N... and loses its W here, in a copy outside the project."""
    text = Path(os.path.expandvars(KIT_CELLS)).read_text(errors="replace")
    parts = {}
    for part in re.split(r"(?im)^\.subckt\s+", text)[1:]:
        body = re.sub(r"\s\$.*", "", part.split("\n.ends", 1)[0])
        body = re.sub(r"(?m)^M(\w+)(.*?) [Ww]=\S+", r"NM\1\2", body.replace("\n+", " "))
        parts[part.split(None, 1)[0]] = body
    wanted, out = list(dict.fromkeys(names)), {}
    while wanted:
        name = wanted.pop()
        if name in out:
            continue
        if name not in parts:
            raise SimulationError(f"the kit has no cell {name}")
        out[name] = f".subckt {parts[name]}\n.ends {name}\n"
        wanted += [line.split()[-1] for line in parts[name].split("\n") if line.startswith(("x", "X")) and line.split()[-1] not in out]
    path = Path(folder) / "kit_cells.sp"
    path.write_text("* kit cells, device names made ngspice-ready\n" + "".join(out.values()))
    return path


def startup():
    """Lines of the ngspice start-up file, the same as signoff writes for asap7.

    signoff sets no compatibility mode for this kit, so none is set here either; a line the decks
    need goes into [spice] init of the configuration, which both read."""
    config = tomllib.loads(CONFIG.read_text()).get("spice", {})
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", f"osdi {os.path.expandvars(OSDI)}"]
    lines += [f"osdi '{ROOT / os.path.expandvars(path)}'" for path in config.get("osdi", [])]
    lines += [f"setcs sourcepath = ( $sourcepath '{ROOT}' )", *map(str, config.get("init", []))]
    return lines


def includes(*levels):
    """Include lines for the cells and the hand-written levels above them."""
    lines = [f".include {path}" for path in netlist()]
    lines += [f".include {ROOT / level}" for level in levels]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

# The operating point's source stepping fails for some values of clk_rx's coupling-node start and
# solves a millivolt away (doc/failures.rst 1.18, 1.21). A deck that may move its start solves a copy
# stopped 2 ps after its operating point at each of these offsets in turn, and runs at the first
# that solves. The first five lie within the 2 mV to which the start itself is found; the last
# reach 3 mV, beyond that tolerance, and the lane's settling at such a start was not measured.
START_NUDGES = (0.0, 1e-3, -1e-3, 2e-3, -2e-3, 0.5e-3, -0.5e-3, 1.5e-3, -1.5e-3, 2.5e-3, -2.5e-3, 3e-3, -3e-3)
START_IC = re.compile(r"(?im)^(\.ic\s+v\([^)]+\)[ \t]*=[ \t]*)(\S+)[ \t]*$")


def operating_point_copy(text):
    """The deck with its control block cut at its first run, which stops 2 ps in."""
    match = re.search(r"(?ims)^\.control\s*$(.*?)^\.endc\s*$", text)
    if not match:
        raise SimulationError("the deck has no control block to stop after its operating point")
    lines = re.split(r"(?m)^\s*run\s*$", match[1], maxsplit=1)
    if len(lines) < 2:
        raise SimulationError("the deck's control block has no run")
    before = re.sub(r"(?im)^\s*stop\s+when\b.*$", "", lines[0])
    return text[:match.start(1)] + before + "stop when time > 2p\nrun\nquit\n" + text[match.end(1):]


def nudged_start(text, offset):
    """start.sp with its .ic moved by offset volts, and a note of the move."""
    found = START_IC.search(text)
    if not found:
        raise SimulationError("start.sp holds no .ic to move")
    value = float(found[2]) + offset
    moved = START_IC.sub(lambda hit: f"{hit[1]}{value:.5f}", text, count=1)
    return moved if offset == 0 else moved + f"* moved by {offset * 1e3:+.1f} mV: source stepping failed nearer\n"


def ngspice(deck, folder, minutes, what):
    """Run one deck file in folder in batch mode; its log text, exit code and CPU seconds."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=60 * minutes)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{what} ran past {minutes} minutes") from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return done.stdout + done.stderr, done.returncode, (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


def settle_start(deck, folder, name, nudges, minutes):
    """Move the start until source stepping solves the deck's operating point; the CPU seconds spent."""
    start = folder / "start.sp"
    found = start.read_text()
    probe = folder / f"{name}_op.sp"
    probe.write_text(operating_point_copy(deck.read_text()))
    spent = 0.0
    for offset in nudges:
        start.write_text(nudged_start(found, offset))
        text, _, cpu = ngspice(probe, folder, minutes, f"{name}: the operating point")
        spent += cpu
        (folder / f"{name}_op.log").write_text(text)
        if "source stepping completed" in text.lower() and "source stepping failed" not in text.lower():
            return spent
    start.write_text(found)
    return spent


def run(body, folder, name, point, params=None, minutes=30, start_nudges=(0.0,)):
    """Run header + cells + body + parameters in folder with ngspice, and return the measured values.

    Parameters come last, so they win over a deck's own defaults. Any error line, failed measure,
    abort or non-zero exit raises SimulationError. Every figure comes from this one run, so a failed
    run is never repeated with other settings. Only the start of a deck given start_nudges is moved,
    before the run, by settle_start()."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if "SPICE_USERINIT_DIR" not in os.environ:
        (folder / ".spiceinit").write_text("\n".join(startup()) + "\n")
    values = dict(WIRE) | (params or {})
    body = body.replace("$ROOT", str(ROOT))
    levels = [Path(path).read_text() for path in re.findall(r"(?im)^\.include\s+(\S+)", body) if Path(path).is_absolute() and Path(path).exists()]
    used = KIT_NAME.findall("\n".join([body, *levels]))
    kit = f".include {kit_cells(used, folder)}\n" if used else ""

    # a waveform left by an earlier run must never pass for this one's
    for wave in re.findall(r"(?im)^\s*wrdata\s+(\S+)", body):
        (folder / wave).unlink(missing_ok=True)
    (folder / f"{name}.log").unlink(missing_ok=True)

    deck = folder / f"{name}.sp"
    deck.write_text(f"* knitphase {name} at {point['name']}\n{header(point)}{includes()}{kit}{body}\n"
                    + "".join(f".param {key}={value}\n" for key, value in values.items()) + ".end\n")
    holds = holds_start(body, folder)
    settling = settle_start(deck, folder, name, start_nudges, minutes) if holds and len(start_nudges) > 1 else 0.0
    text, returncode, cpu = ngspice(deck, folder, minutes, f"{name}: ngspice")
    (folder / f"{name}.cpu").write_text(f"{settling + cpu:.3f}\n")
    (folder / f"{name}.log").write_text(text)
    return check(text, name, returncode, holds)


def holds_start(body, folder):
    """True where the deck sets an .ic, itself or through an included start.sp in its folder."""
    if re.search(r"(?im)^\.ic\b", body):
        return True
    start = Path(folder) / "start.sp"
    return bool(re.search(r"(?im)^\.include\s+start\.sp\b", body)) and start.exists() \
        and bool(re.search(r"(?im)^\.ic\b", start.read_text()))


# channel.py and converge.py call the single run by this name
attempt = run


def cpu_seconds(folder, name):
    """CPU seconds of the last ngspice run called name in folder."""
    path = Path(folder) / f"{name}.cpu"
    if not path.exists():
        raise SimulationError(f"{name}: no CPU time recorded")
    return float(path.read_text())


def body(path):
    """A deck file without its title line and .end, for run()."""
    lines = Path(path).read_text().split("\n")
    return "\n".join(line for line in lines[1:] if line.strip().lower() != ".end")


def check(text, name, returncode=0, start=False):
    """Values printed as 'name = number'. Raises on anything that makes the run worthless.

    With start set the deck holds a node by an .ic, which source stepping keeps and the
    pseudo-transient that follows its failure does not, so that failure is fatal too."""
    if errors := [line.strip() for line in text.split("\n") if ERROR.search(line)]:
        raise SimulationError(f"{name}: {errors[0][:200]}")
    if start and re.search(r"source stepping failed", text, re.IGNORECASE):
        raise SimulationError(f"{name}: source stepping failed, so the operating point dropped the start's .ic")
    if failed := [match[1] or match[2] for match in FAILED.finditer(text)]:
        raise SimulationError(f"{name}: measure {failed[0]} failed")
    if returncode:
        raise SimulationError(f"{name}: ngspice exit code {returncode}")
    if "Doing analysis" not in text and "No. of Data Rows" not in text:
        raise SimulationError(f"{name}: ngspice ran no analysis")
    values = {}
    for key, number in VALUE.findall(text):
        values[key.lower()] = float(number)
    if bad := [key for key, value in values.items() if not math.isfinite(value)]:
        raise SimulationError(f"{name}: {bad[0]} is not a number")
    return values


def read_wrdata(path, columns, single_scale=False, stop=None):
    """Time and value columns of an ngspice wrdata file, written with or without wr_singlescale.

    With stop given, a file that ends more than a picosecond short of it raises SimulationError."""
    import numpy as np
    path = Path(path)
    if not path.exists() or path.stat().st_size == 0:
        raise SimulationError(f"{path.name}: no waveform written")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SimulationError(f"{path.name}: unreadable waveform ({error})") from None
    width = columns + 1 if single_scale else 2 * columns
    if data.shape[1] != width or len(data) < 2:
        raise SimulationError(f"{path.name}: expected {width} columns, found {data.shape[1]} in {len(data)} rows")
    # ngspice repeats a time point at breakpoints; keep the last value written there
    keep = np.append(np.diff(data[:, 0]) > 0, True)
    data = data[keep]
    if stop is not None and data[-1, 0] < stop - 1e-12:
        raise SimulationError(f"{path.name}: the run stops at {data[-1, 0] * 1e9:.4f} ns of {stop * 1e9:.4f} ns")
    if single_scale:
        return data[:, 0], [data[:, index + 1] for index in range(columns)]
    return data[:, 0], [data[:, 2 * index + 1] for index in range(columns)]


# ----------------------------------------------------------------------------
# Transistor count
# ----------------------------------------------------------------------------

def transistors(deck, instances=None):
    """Transistors of a written deck, counted through its subcircuits and every file it includes.

    With instances given, only those top-level instances are counted. A device line starts with N
    (OSDI) or M; an instance of an unknown subcircuit raises SimulationError."""
    deck = Path(deck)
    cells, top = {}, []
    _read_netlist(deck, cells, top, set())

    def count(lines, seen):
        total = 0
        for line in lines:
            words = line.split()
            kind = words[0][0].lower()
            if kind in "mn":
                total += 1
            elif kind == "x":
                name = [word for word in words[1:] if "=" not in word][-1].lower()
                if name not in cells:
                    raise SimulationError(f"{deck.name}: {words[0]} uses the unknown subcircuit {name}")
                if name in seen:
                    raise SimulationError(f"{deck.name}: subcircuit {name} contains itself")
                total += count(cells[name], seen | {name})
        return total

    if instances is None:
        return count(top, set())
    wanted = {name.lower() for name in instances}
    chosen = [line for line in top if line.split()[0].lower() in wanted]
    if missing := wanted - {line.split()[0].lower() for line in chosen}:
        raise SimulationError(f"{deck.name}: no top-level instance {sorted(missing)[0]}")
    return count(chosen, set())


def _read_netlist(path, cells, top, done):
    path = Path(path)
    if path in done:
        return
    done.add(path)
    if not path.exists():
        raise SimulationError(f"the netlist {path} is missing")
    text = re.sub(r"\n\+", " ", path.read_text(errors="replace"))
    current = None
    for raw in text.split("\n"):
        line = raw.strip()
        if not line or line[0] in "*$":
            continue
        word = line.split()[0].lower()
        if word == ".include":
            target = Path(os.path.expandvars(line.split()[1].strip("'\"")))
            target = target if target.is_absolute() else path.parent / target
            if target.suffix != ".pm":
                _read_netlist(target, cells, top, done)
        elif word == ".subckt":
            current = line.split()[1].lower()
            cells[current] = []
        elif word == ".ends":
            current = None
        elif word[0] in "mnx":
            (cells[current] if current else top).append(line)


# ----------------------------------------------------------------------------
# Command line: one deck at one corner, outside signoff
# ----------------------------------------------------------------------------

def main(argv=None):
    import argparse
    parser = argparse.ArgumentParser(description="run a deck with the corner's models and the built cells")
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir", default=None)
    parser.add_argument("--param", action="append", default=[], help="NAME=VALUE, after the deck's own")
    args = parser.parse_args(argv)
    point = corner(args.corner)
    name = Path(args.deck).stem
    folder = Path(args.dir or ROOT / "build" / "dev" / f"{name}.{point['name']}").resolve()
    params = dict(item.split("=", 1) for item in args.param)
    try:
        values = run(body(args.deck), folder, name, point, params)
    except SimulationError as error:
        print(f"failed: {error}")
        return 1
    for key, value in values.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
