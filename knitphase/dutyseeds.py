# ----------------------------------------------------------------------------
# dutyseeds.py    duty_det flip points in both chop phases over seeds
# ----------------------------------------------------------------------------

import argparse
import json
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import clockdecks, measure, mismatch, prbs, spice

DECK   = spice.ROOT / "benches" / "dev" / "duty_det_seeds.sp"
EDGE   = 15e-12
LEAD   = 2.0e-9
WINDOW = 4.0e-9
DUMP   = 4
WIDE   = 10.0e-12
SWING  = 6.0e-12
BUDGET = 1.0e-12

# The comparator's inputs take its kickback as its clock rises, so the integrator is read as the
# clock leaves the rail.
FIRE = 0.1

# full speed integrates 16 periods of 4 GHz, half speed 8 of 2 GHz
SPEEDS = {"full": {"period": 250e-12, "half": 0}, "half": {"period": 500e-12, "half": 1}}

# chop phase of each window
PHASES = (0, 0, 1, 1)


# ----------------------------------------------------------------------------
# Stimulus
# ----------------------------------------------------------------------------

def gap(period):
    """Dump between windows: DUMP periods, in which the comparator decides and x and y settle."""
    return DUMP * period


def schedule(period, count=len(PHASES)):
    """Instants at which dump falls (the windows open) and rises (they close)."""
    opens = [LEAD + index * (WINDOW + gap(period)) for index in range(count)]
    return opens, [moment + WINDOW for moment in opens]


def stimulus(vdd, period, windows, start=0.05e-9):
    """t4_src, dump and chop. t4 inverts its source, so the source's low time is t4's high time.

    The duty_det retimes dump on its own input, so each window's error is held from a period
    before it opens to two periods after it closes. Chop changes halfway through a dump gap."""
    opens, closes = schedule(period, len(windows))
    stop = closes[-1] + gap(period)
    rises, falls = [start], []
    moment = start + period / 2
    while moment < stop:
        error = next((value for (_, value), opened, closed in zip(windows, opens, closes)
                      if opened - period < moment < closed + 2 * period), 0.0)
        falls.append(moment)
        rises.append(moment + period / 2 + error)
        moment += period
    dump = [(0.0, vdd)]
    for opened, closed in zip(opens, closes):
        dump += [(opened, vdd), (opened + EDGE, 0.0), (closed, 0.0), (closed + EDGE, vdd)]
    chop = [(0.0, windows[0][0] * vdd)]
    for (phase, _), (before, _), opened in zip(windows[1:], windows, opens[1:]):
        if phase != before:
            middle = opened - gap(period) / 2
            chop += [(middle, before * vdd), (middle + EDGE, phase * vdd)]
    source = clockdecks.clock_points(rises, falls, vdd, EDGE)
    return "\n".join([prbs.pwl_source("vt4src", "t4_src", source), prbs.pwl_source("vdump", "dumps", dump),
                      prbs.pwl_source("vchop", "chops", chop)]) + "\n"


# ----------------------------------------------------------------------------
# Windows
# ----------------------------------------------------------------------------

def window_figures(time, wave, vdd, period, phases=PHASES):
    """Duty error of t4, integrator state and decision of every window.

    The error is the mean over the window's whole periods. The state is x less y as the
    comparator clock starts to rise after dump does, and the decision dup just before the next
    window opens (or at the end of the run), as the cell gives it, not inverted in phase 1."""
    opens, closes = schedule(period, len(phases))
    found = []
    for index, (opened, closed) in enumerate(zip(opens, closes)):
        rises = measure.window_edges(time, wave["t4"], vdd / 2, "rise", (opened + period, closed - period),
                                     "v(t4)")
        falls = measure.crossings(time, wave["t4"], vdd / 2, "fall")
        high = measure.delays(rises, falls)
        if len(high) != len(rises) or np.any(high > period):
            raise measure.MeasureError(f"window {index}: v(t4) has a rising edge with no fall within a period")
        fire = measure.window_edges(time, wave["ckc"], FIRE * vdd, "rise", (closed, closed + 2 * period + EDGE),
                                    "v(xduty.ckc)")[0]
        state = float(measure.at(time, wave["x"] - wave["y"], [fire])[0])
        read = (opens[index + 1] if index + 1 < len(opens) else closed + gap(period)) - period / 2
        decision = int(measure.logic_levels(time, wave["dup"], [read], vdd, "v(dup)")[0])
        found.append({"phase": phases[index], "error": float(np.mean(high - period / 2)), "state": state,
                      "decision": decision})
    return found


def phase_flip(first, second):
    """Duty error at which one chop phase's integrator ends at y, from two windows of that phase.

    The integrator charges while its input is high, so its end state rises with t4's error in
    phase 0 and falls in phase 1; the flip is where the line through the two windows crosses
    zero. The comparator's own offset is not in it: it is the same in both phases, so it leaves
    the chopped flip alone, and a window whose decision disagrees with the state's sign (dup
    while the state is below zero) shows where it lies."""
    if first["phase"] != second["phase"]:
        raise measure.MeasureError("a flip needs two windows of one chop phase")
    if first["error"] == second["error"]:
        raise measure.MeasureError(f"phase {first['phase']}: both windows hold one duty error")
    slope = (second["state"] - first["state"]) / (second["error"] - first["error"])
    if (slope > 0) != (first["phase"] == 0):
        raise measure.MeasureError(f"phase {first['phase']}: the integrator moves {'up' if slope > 0 else 'down'} "
                                   f"with t4's high time")
    flip = first["error"] - first["state"] / slope
    disagree = sum(window["decision"] != int(window["state"] < 0) for window in (first, second))
    return {"flip": float(flip), "gain": float(abs(slope)), "disagree": int(disagree)}


def chopped(windows):
    """Flip points of both chop phases and of the chopped decision, their mean."""
    phases = {}
    for phase in (0, 1):
        mine = [window for window in windows if window["phase"] == phase]
        if len(mine) != 2:
            raise measure.MeasureError(f"chop phase {phase} has {len(mine)} windows, not two")
        phases[phase] = phase_flip(*mine)
    return {"flip0": phases[0]["flip"], "flip1": phases[1]["flip"],
            "flip": (phases[0]["flip"] + phases[1]["flip"]) / 2,
            "gain0": phases[0]["gain"], "gain1": phases[1]["gain"],
            "disagree": phases[0]["disagree"] + phases[1]["disagree"]}


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

PROBES = ("t4", "x", "y", "dup", "dump", "chop", "ckc")


def windows_around(centres, width, chain=0.0):
    """(chop phase, error programmed at the source) of every window: width either side of each
    phase's centre, less the chain's own error, which the source's edges gain on their way to t4."""
    return [(phase, centres[phase] + sign * width - chain) for phase, sign in zip(PHASES, (-1, 1, -1, 1))]


def run_seed(seed, point, speed, root, centres=(0.0, 0.0), width=WIDE, chain=0.0, cell="duty_det",
             instance="xduty"):
    """One seed's run, its cell's devices drawn (none for seed 0), and its four windows measured."""
    period, half = SPEEDS[speed]["period"], SPEEDS[speed]["half"]
    folder = Path(root) / f"seed{seed:02d}"
    folder.mkdir(parents=True, exist_ok=True)
    windows = windows_around(centres, width, chain)
    (folder / "stimulus.sp").write_text(stimulus(point["vdd"], period, windows))
    body = spice.body(DECK)
    if seed:
        found = mismatch.devices((spice.ROOT / "build" / "cells" / f"{cell}.spice").read_text(), cell)
        body = mismatch.apply(body, mismatch.alters(instance, mismatch.draw(found, seed)))
    stop = schedule(period)[1][-1] + gap(period)
    spice.run(body, folder, "duty_det_seeds", point, {"tstop": f"{stop:.4e}", "half": half}, minutes=60)
    time, columns = spice.read_wrdata(folder / "duty_det_seeds.wave", len(PROBES), single_scale=True, stop=stop)
    measured = window_figures(time, dict(zip(PROBES, columns)), point["vdd"], period)
    chain = float(np.mean([window["error"] - programmed for window, (_, programmed) in zip(measured, windows)]))
    return chopped(measured) | {"windows": measured, "chain": chain,
                                "cpu": spice.cpu_seconds(folder, "duty_det_seeds")}


def table(results, budget=BUDGET):
    """Summary of the chopped flip over the seeds against the budget, and of each phase."""
    flips = [result["flip"] for result in results.values()]
    summary = mismatch.summary(flips)
    phases = {phase: mismatch.summary([result[f"flip{phase}"] for result in results.values()]) for phase in (0, 1)}
    return {"chopped": summary, "phases": phases, "passed": summary["resolution"] <= budget}


def main(argv=None):
    parser = argparse.ArgumentParser(description="duty_det over mismatch seeds in both chop phases")
    parser.add_argument("--corner", default="ss")
    parser.add_argument("--speed", default="full", choices=sorted(SPEEDS))
    parser.add_argument("--seeds", default="1-40", help="FIRST-LAST")
    parser.add_argument("--jobs", type=int, default=3, choices=(1, 2, 3))
    parser.add_argument("--dir", default=None)
    args = parser.parse_args(argv)
    first, last = (int(part) for part in args.seeds.split("-"))
    point = spice.corner(args.corner)
    root = Path(args.dir or spice.ROOT / "build" / "dev" / f"duty_det_seeds.{point['name']}.{args.speed}")

    # the cell without mismatch places the windows of every seed around its own flips. A seed whose
    # run fails is listed and fails the whole table; the others are still summed up.
    def one(seed):
        try:
            return seed, run_seed(seed, point, args.speed, root, centres, SWING, nominal["chain"])
        except (spice.SimulationError, measure.MeasureError) as error:
            return seed, str(error)

    try:
        wide = run_seed(0, point, args.speed, root / "wide")
        nominal = run_seed(0, point, args.speed, root, (wide["flip0"], wide["flip1"]), SWING, wide["chain"])
        centres = (nominal["flip0"], nominal["flip1"])
        with ThreadPoolExecutor(args.jobs) as pool:
            runs = dict(pool.map(one, range(first, last + 1)))
        failed = {seed: text for seed, text in runs.items() if isinstance(text, str)}
        results = {0: nominal} | {seed: result for seed, result in runs.items() if seed not in failed}
        found = table({seed: result for seed, result in results.items() if seed})
    except (spice.SimulationError, mismatch.MismatchError, measure.MeasureError) as error:
        print(f"failed: {error}")
        return 1
    print(f"# {'seed':>4} {'phase 0':>9} {'phase 1':>9} {'chopped':>9}   ps")
    for seed, result in results.items():
        print(f"# {seed:>4} {result['flip0'] * 1e12:>9.3f} {result['flip1'] * 1e12:>9.3f} {result['flip'] * 1e12:>9.3f}")
    for phase in (0, 1):
        print(f"phase{phase}_mean_ps = {found['phases'][phase]['mean'] * 1e12:.4g}")
        print(f"phase{phase}_sigma_ps = {found['phases'][phase]['sigma'] * 1e12:.4g}")
    print(f"seeds = {len(results) - 1}")
    for seed, text in failed.items():
        print(f"# seed {seed} failed: {text}")
    print(f"failed_seeds = {len(failed)}")
    print(f"chopped_mean_ps = {found['chopped']['mean'] * 1e12:.4g}")
    print(f"chopped_sigma_ps = {found['chopped']['sigma'] * 1e12:.4g}")
    print(f"chopped_resolution_ps = {found['chopped']['resolution'] * 1e12:.4g}")
    for phase in (0, 1):
        print(f"phase{phase}_gain_mv_per_ps = {np.mean([result[f'gain{phase}'] for result in results.values()]) * 1e-9:.4g}")
    print(f"windows_decided_against_state = {sum(result['disagree'] for result in results.values())}")
    print(f"cpu_minutes = {(sum(result['cpu'] for result in results.values()) + wide['cpu']) / 60:.4g}")
    (root / "figures.json").write_text(json.dumps({str(seed): result for seed, result in results.items()}, indent=1))
    passed = found["passed"] and not failed
    print("result = " + ("pass" if passed else "fail") + f" against {BUDGET * 1e12:g} ps")
    return 0 if passed else 2


if __name__ == "__main__":
    sys.exit(main())
