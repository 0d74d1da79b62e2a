# ----------------------------------------------------------------------------
# converge.py    time-step convergence check of a transient deck
# ----------------------------------------------------------------------------

import argparse
import re
import shutil
import sys
from pathlib import Path

import numpy as np

from knitphase import measure, spice

STOP       = 3e-9      # s
EDGE_LIMIT = 0.5e-12   # s
PAD_LIMIT  = 2e-3      # V

TRAN    = re.compile(r"(?im)^\.tran\s+(\S+)\s+(\S+)(?:\s+(\S+))?(?:\s+(\S+))?(?P<uic>\s+uic)?\s*$")
OPTIONS = re.compile(r"(?i)\b(method|reltol|maxord|abstol|vntol)\s*=\s*\S+")
COST    = {"cpu_s":     re.compile(r"^Total analysis time \(seconds\)\s*=\s*([\d.eE+-]+)", re.M),
           "timepoints": re.compile(r"^Accepted timepoints\s*=\s*(\d+)", re.M),
           "rejected":  re.compile(r"^Rejected timepoints\s*=\s*(\d+)", re.M)}


class ConvergeError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Settings and deck
# ----------------------------------------------------------------------------

def setting(method, tmax, reltol, abstol=None, vntol=None):
    """One transient setting: integration method, maximum step in s, reltol, and abstol (A) and vntol (V)
    where they differ from ngspice's defaults."""
    if method not in ("gear", "trap"):
        raise ConvergeError(f"unknown integration method {method}")
    if not (tmax > 0 and reltol > 0):
        raise ConvergeError("the maximum step and reltol must be positive")
    if any(value is not None and not value > 0 for value in (abstol, vntol)):
        raise ConvergeError("abstol and vntol must be positive")
    chosen = {"method": method, "tmax": float(tmax), "reltol": float(reltol)}
    return chosen | {key: float(value) for key, value in (("abstol", abstol), ("vntol", vntol)) if value is not None}


def tight(candidate):
    """The reference for a candidate: a quarter of its maximum step and a tenth of its reltol, Gear, at
    ngspice's default abstol and vntol."""
    return setting("gear", candidate["tmax"] / 4, candidate["reltol"] / 10)


def label(chosen):
    text = f"{chosen['method']}_{chosen['tmax'] * 1e12:g}p_{chosen['reltol']:g}"
    return text + "".join(f"_{key}{chosen[key]:g}" for key in ("abstol", "vntol") if key in chosen)


def rewrite(body, chosen, stop, probes):
    """The deck body with its .tran line, method and reltol replaced, run to stop, and probes written."""
    if len(TRAN.findall(body)) != 1:
        raise ConvergeError("the deck needs exactly one .tran line")
    start = TRAN.search(body)
    tran = f".tran 1p {stop:.6g} 0 {chosen['tmax']:.6g}" + (" uic" if start["uic"] else "")
    body = TRAN.sub(tran, body)
    body = OPTIONS.sub("", body)
    body = re.sub(r"(?im)^\.options\s*$", "", body)
    # the deck's pseudo-transient operating point, if it has one, is kept
    start_up = re.findall(r"(?im)^\s*optran\b.*$", body)
    body = re.sub(r"(?ims)^\.control\b.*?^\.endc\s*$", "", body)
    options = f".options method={chosen['method']} reltol={chosen['reltol']:g}"
    options += "".join(f" {key}={chosen[key]:g}" for key in ("abstol", "vntol") if key in chosen)
    control = "\n".join([".control", *[line.strip() for line in start_up], "set wr_singlescale", "run",
                         "wrdata converge.wave " + " ".join(probes), "rusage all", "quit", ".endc"])
    return f"{body}\n{options}\n{control}\n"


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

def edge_difference(time, candidate, reference_time, reference, level, window):
    """Largest difference in s between matching crossings of level, both directions, inside window.

    Every crossing of either run inside the window is matched to the nearest crossing of the other run in
    the same direction, so an edge near the window's ends counts once. A match further away than a quarter
    of the shortest interval between reference crossings is a missing or extra edge, and fails."""
    worst = 0.0
    for edge in ("rise", "fall"):
        ours = measure.crossings(time, candidate, level, edge)
        theirs = measure.crossings(reference_time, reference, level, edge)
        if len(_inside(theirs, window)) == 0:
            raise ConvergeError(f"the reference has no {edge} crossing of {level:g} V in the window")
        if len(ours) == 0:
            raise ConvergeError(f"the candidate has no {edge} crossing of {level:g} V")
        spacing = np.diff(theirs).min() if len(theirs) > 1 else np.inf
        difference = np.concatenate([_nearest(_inside(theirs, window), ours),
                                     _nearest(_inside(ours, window), theirs)])
        if difference.max() > spacing / 4:
            raise ConvergeError(f"a {edge} crossing has no partner within {spacing / 4 * 1e12:.1f} ps "
                                f"(nearest {difference.max() * 1e12:.1f} ps)")
        worst = max(worst, float(difference.max()))
    return worst


def _nearest(moments, others):
    """Distance from each moment to the nearest of others, which are sorted."""
    if len(others) == 1:
        return np.abs(moments - others[0])
    index = np.clip(np.searchsorted(others, moments), 1, len(others) - 1)
    return np.minimum(np.abs(moments - others[index - 1]), np.abs(moments - others[index]))


def level_difference(time, candidate, reference_time, reference, window):
    """Largest absolute difference in V over window, on the reference's time points."""
    inside = (reference_time >= window[0]) & (reference_time <= window[1])
    if inside.sum() < 2:
        raise ConvergeError("the window holds fewer than two reference points")
    # the last time point is written as the stop time less a rounding error of the simulator
    if time[0] > window[0] + 1e-15 or time[-1] < window[1] - 1e-15:
        raise ConvergeError("the candidate waveform does not cover the window")
    ours = np.interp(reference_time[inside], time, candidate)
    return float(np.abs(ours - reference[inside]).max())


def compare(candidate, reference, edges, levels, threshold, window):
    """Worst edge difference (s) over the edge probes and worst level difference (V) over the level probes.

    candidate and reference are (time, {probe: values}) pairs."""
    for name, (time, waves) in (("candidate", candidate), ("reference", reference)):
        if not (np.all(np.isfinite(time)) and np.all(np.diff(time) > 0)):
            raise ConvergeError(f"the {name} waveform is not a time series")
        if missing := [probe for probe in (*edges, *levels) if probe not in waves]:
            raise ConvergeError(f"the {name} waveform has no {missing[0]}")
        if bad := [probe for probe, values in waves.items() if not np.all(np.isfinite(values))]:
            raise ConvergeError(f"the {name} waveform of {bad[0]} is not finite")
    result = {"edge_s": 0.0, "edge_probe": None, "level_v": 0.0, "level_probe": None}
    for probe in edges:
        difference = edge_difference(candidate[0], candidate[1][probe], reference[0], reference[1][probe],
                                     threshold, window)
        if result["edge_probe"] is None or difference > result["edge_s"]:
            result["edge_s"], result["edge_probe"] = difference, probe
    for probe in levels:
        difference = level_difference(candidate[0], candidate[1][probe], reference[0], reference[1][probe], window)
        if result["level_probe"] is None or difference > result["level_v"]:
            result["level_v"], result["level_probe"] = difference, probe
    return result


def _inside(moments, window):
    return moments[(moments >= window[0]) & (moments <= window[1])]


def cost(text):
    """CPU time and time points that rusage printed in a log."""
    found = {key: pattern.search(text) for key, pattern in COST.items()}
    if missing := [key for key, match in found.items() if not match]:
        raise ConvergeError(f"the log has no {missing[0]}")
    return {key: float(match[1]) for key, match in found.items()}


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def run(deck, chosen, point, folder, probes, files, params, stop):
    """One run of the deck at a setting, simulated afresh in its own folder; returns time, waveforms and cost."""
    body = rewrite(spice.body(deck), chosen, stop, probes)
    folder = Path(folder) / label(chosen)
    # nothing an earlier run left behind may pass for this one's
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    for name, path in files.items():
        shutil.copyfile(path, folder / name)
    spice.attempt(body, folder, "converge", point, params, minutes=240)
    time, columns = spice.read_wrdata(folder / "converge.wave", len(probes), single_scale=True, stop=stop)
    return time, dict(zip(probes, columns)), cost((folder / "converge.log").read_text())


def check(deck, point, folder, candidate, edges, levels, files=None, params=None, stop=STOP, start=None):
    """Run candidate and its reference and compare them from start (a quarter of stop unless given) to stop."""
    probes = list(dict.fromkeys([*edges, *levels]))
    files, params = files or {}, params or {}
    reference = tight(candidate)
    ours = run(deck, candidate, point, folder, probes, files, params, stop)
    theirs = run(deck, reference, point, folder, probes, files, params, stop)
    window = (stop / 4 if start is None else start, stop)
    result = compare(ours[:2], theirs[:2], edges, levels, point["vdd"] / 2, window)
    return result | {"candidate": label(candidate), "reference": label(reference),
                     "candidate_cpu_s": ours[2]["cpu_s"], "reference_cpu_s": theirs[2]["cpu_s"],
                     "candidate_points": ours[2]["timepoints"], "reference_points": theirs[2]["timepoints"]}


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def _seconds(text):
    scale = {"p": 1e-12, "n": 1e-9, "u": 1e-6}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m knitphase.converge",
                                     description="a deck's first ns at a candidate setting against a tight reference")
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--method", default="gear", choices=["gear", "trap"])
    parser.add_argument("--tmax", default="1p", help="maximum step of the candidate")
    parser.add_argument("--reltol", type=float, default=1e-3)
    parser.add_argument("--abstol", type=float, default=None, help="candidate's abstol in A, ngspice's default if left out")
    parser.add_argument("--vntol", type=float, default=None, help="candidate's vntol in V, ngspice's default if left out")
    parser.add_argument("--stop", default="3n")
    parser.add_argument("--start", default=None, help="start of the compared window, a quarter of stop by default")
    parser.add_argument("--edge", action="append", default=[], help="probe whose vdd/2 crossings are compared")
    parser.add_argument("--level", action="append", default=[], help="probe whose voltage is compared")
    parser.add_argument("--file", action="append", default=[], help="NAME=PATH copied into each run folder")
    parser.add_argument("--param", action="append", default=[], help="NAME=VALUE, after the deck's own")
    parser.add_argument("--dir", default=None)
    args = parser.parse_args(argv)

    point = spice.corner(args.corner)
    folder = Path(args.dir or spice.ROOT / "build" / "dev" / f"converge_{Path(args.deck).stem}.{point['name']}")
    try:
        if not args.edge and not args.level:
            raise ConvergeError("give at least one --edge or --level probe")
        files = dict(item.split("=", 1) for item in args.file)
        params = dict(item.split("=", 1) for item in args.param)
        candidate = setting(args.method, _seconds(args.tmax), args.reltol, args.abstol, args.vntol)
        start = None if args.start is None else _seconds(args.start)
        result = check(args.deck, point, folder, candidate, args.edge, args.level, files, params,
                       _seconds(args.stop), start)
    except (ConvergeError, spice.SimulationError, measure.MeasureError, ValueError, OSError) as error:
        print(f"failed: {error}")
        return 2
    passed = result["edge_s"] <= EDGE_LIMIT and result["level_v"] <= PAD_LIMIT
    print(f"candidate        = {result['candidate']}")
    print(f"reference        = {result['reference']}")
    if result["edge_probe"]:
        print(f"edge_diff_ps     = {result['edge_s'] * 1e12:.3f}    ({result['edge_probe']})")
    if result["level_probe"]:
        print(f"level_diff_mv    = {result['level_v'] * 1e3:.3f}    ({result['level_probe']})")
    print(f"candidate_cpu_s  = {result['candidate_cpu_s']:.1f}    ({result['candidate_points']:.0f} points)")
    print(f"reference_cpu_s  = {result['reference_cpu_s']:.1f}    ({result['reference_points']:.0f} points)")
    print("converged" if passed else "not converged")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
