# ----------------------------------------------------------------------------
# rxseeds.py    clk_rx trim codes over threshold mismatch seeds
# ----------------------------------------------------------------------------

import math
import re
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from . import clockdecks, measure, mismatch, spice

PERIOD = 250e-12
HOLD   = 750e-12
FULL   = 63
SPARE  = 2
DECK   = "dev/clk_rx_seeds.sp"
PROBES = ["ck", "ph0", "in", "rep"]

# codes of a seed's run, and of the nominal run that sweeps them all
SEED_CODES    = {"lo_code": "2", "step_code": "15", "hi_code": "61", "n_codes": "5"}
NOMINAL_CODES = {"lo_code": "0", "step_code": "1", "hi_code": "63", "n_codes": "64"}


class SeedError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Duty of each hold
# ----------------------------------------------------------------------------

def printed_holds(values):
    """Codes and start times the deck echoed for its holds, in order."""
    count = sum(1 for key in values if re.fullmatch(r"hold_code_\d+", key))
    if count < 2:
        raise SeedError(f"the deck printed {count} holds, at least two are needed")
    try:
        codes = [values[f"hold_code_{index}"] for index in range(count)]
        starts = [values[f"hold_start_{index}"] for index in range(count)]
    except KeyError as missing:
        raise SeedError(f"the deck printed no {missing.args[0]}") from None
    if any(code != int(code) or not 0 <= code <= FULL for code in codes):
        raise SeedError("a hold's code is not an integer from 0 to 63")
    if any(later <= earlier for earlier, later in zip(starts, starts[1:])):
        raise SeedError("the holds do not start in order")
    return [int(code) for code in codes], starts


def hold_duties(time, ck, vdd, starts, end, period=PERIOD):
    """Duty error of ck (high time less half a period) in the last whole period of every hold.

    A hold runs from its start to the next hold's start, the last to end. The period measured
    starts at the last rising edge that lies a whole period or more before the hold ends and half
    a period or more after it starts, so the code has acted for half a period by then. A hold
    must therefore last a period and a half or more."""
    bounds = list(starts[1:]) + [end]
    rises = measure.crossings(time, ck, vdd / 2, "rise")
    falls = measure.crossings(time, ck, vdd / 2, "fall")
    errors = []
    for index, (start, stop) in enumerate(zip(starts, bounds)):
        inside = rises[(rises > start + period / 2) & (rises <= stop - period)]
        if not len(inside):
            raise SeedError(f"hold {index}: no rising edge of ck between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
        rise = inside[-1]
        later = falls[falls > rise]
        if not len(later) or later[0] > rise + period:
            raise SeedError(f"hold {index}: ck does not fall within a period of its rise at {rise * 1e9:.3f} ns")
        errors.append(float(later[0] - rise - period / 2))
    return errors


# ----------------------------------------------------------------------------
# Trimming code of a seed
# ----------------------------------------------------------------------------

def crossing(curve, target):
    """Fractional code at which a duty curve over codes 0 to 63 reaches target, linear between codes.

    The curve must be strictly monotonic. A target beyond either end is extrapolated from the two
    end codes, so a seed that no code trims lands outside 0 to 63."""
    curve = np.asarray(curve, dtype=float)
    if len(curve) != FULL + 1 or not np.all(np.isfinite(curve)):
        raise SeedError(f"a duty curve needs {FULL + 1} finite values, not {len(curve)}")
    steps = np.diff(curve)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise SeedError("the duty curve is not monotonic in the code")
    rising = steps[0] > 0
    values = curve if rising else -curve
    goal = target if rising else -target
    if goal <= values[0]:
        return float((goal - values[0]) / (values[1] - values[0]))
    if goal >= values[-1]:
        return float(FULL + (goal - values[-1]) / (values[-1] - values[-2]))
    upper = int(np.searchsorted(values, goal))
    return float(upper - 1 + (goal - values[upper - 1]) / (values[upper] - values[upper - 1]))


def lsb_at(curve, code):
    """Size of the code step at a fractional code, the step from floor to floor + 1, within 0 to 63."""
    lower = min(FULL - 1, max(0, int(math.floor(code))))
    return float(abs(curve[lower + 1] - curve[lower]))


def seed_curve(nominal, codes, errors):
    """A seed's duty over every code: the nominal curve plus the seed's difference from it, taken
    linearly between the codes the seed measured and held flat beyond them."""
    nominal = np.asarray(nominal, dtype=float)
    if len(codes) != len(errors) or len(codes) < 2:
        raise SeedError("a seed needs a duty error at two codes or more")
    order = np.argsort(codes)
    codes = np.asarray(codes, dtype=float)[order]
    if np.any(np.diff(codes) <= 0):
        raise SeedError("a seed measured one code twice")
    difference = np.asarray(errors, dtype=float)[order] - nominal[codes.astype(int)]
    return nominal + np.interp(np.arange(FULL + 1), codes, difference)


def trim_seed(nominal, codes, errors, target):
    """The code that trims one seed and its distances from code 0 and code 63."""
    curve = seed_curve(nominal, codes, errors)
    code = crossing(curve, target)
    return {"code": code, "low": code, "high": FULL - code, "lsb": lsb_at(curve, min(FULL, max(0.0, code)))}


def summary(nominal, seeds, lane_code):
    """Per-seed codes, worst distances and the 3-sigma spread, every seed trimmed to the duty error
    that the nominal clk_rx shows at the nominal lane's code lane_code (the systematic error)."""
    if not seeds:
        raise SeedError("no seeds")
    if not 0 <= lane_code <= FULL:
        raise SeedError(f"the lane's code {lane_code} is outside 0 to 63")
    nominal = np.asarray(nominal, dtype=float)
    target = float(np.interp(lane_code, np.arange(FULL + 1), nominal))
    found = {seed: trim_seed(nominal, codes, errors, target) for seed, (codes, errors) in sorted(seeds.items())}
    trimmed = [entry["code"] for entry in found.values()]
    mean = float(np.mean(trimmed))
    sigma = float(np.std(trimmed, ddof=1)) if len(trimmed) > 1 else 0.0
    low, high = min(entry["low"] for entry in found.values()), min(entry["high"] for entry in found.values())
    return {"target": target, "seeds": found, "worst_low": low, "worst_high": high,
            "spare": min(low, high, mean - 3 * sigma, FULL - mean - 3 * sigma) >= SPARE,
            "mean": mean, "sigma": sigma, "low_3sigma": mean - 3 * sigma, "high_3sigma": FULL - (mean + 3 * sigma),
            "lsb_max": max(entry["lsb"] for entry in found.values())}


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def run_one(point, folder, start, codes, shifts=None, params=None):
    """One run of the deck, with the mismatch alters of one seed if shifts are given; the codes
    and duty errors of its holds and its CPU seconds."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "start.sp").write_text(start)
    body = spice.body(clockdecks.BENCHES / DECK)
    if shifts is not None:
        body = mismatch.apply(body, mismatch.alters("xrx", shifts))
    values = spice.run(body, folder, "clk_rx_seeds", point, (params or {}) | codes | {"hold": f"{HOLD:.4e}"})
    held, starts = printed_holds(values)
    end = starts[-1] + HOLD
    time, wave = clockdecks.read(folder, "clk_rx_seeds", PROBES, stop=end)
    errors = hold_duties(time, wave["ck"], point["vdd"], starts, end)
    return held, errors, spice.cpu_seconds(folder, "clk_rx_seeds")


def main(argv=None):
    import argparse
    parser = argparse.ArgumentParser(description="clk_rx trim code over threshold mismatch seeds")
    parser.add_argument("--corner", default="ss")
    parser.add_argument("--lane-code", type=float, required=True, help="duty code the nominal lane is trimmed to")
    parser.add_argument("--seeds", default="1-40", help="FIRST-LAST")
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2))
    args = parser.parse_args(argv)
    point = spice.corner(args.corner)
    first, last = (int(part) for part in args.seeds.split("-"))
    root = spice.ROOT / "build" / "dev" / "clk_rx_seeds" / point["name"]
    cell = (spice.ROOT / "build" / "cells" / "clk_rx.spice").read_text()

    try:
        start = clockdecks.clock_start(point, root / "start", instance="xrx")
        codes, nominal, cpu = run_one(point, root / "nominal", start["text"], NOMINAL_CODES)
        if codes != list(range(FULL + 1)):
            raise SeedError("the nominal run did not hold every code from 0 to 63 in order")
        found = mismatch.devices(cell, "clk_rx")
        seeds = list(range(first, last + 1))

        # each seed runs in a worker process, so the CPU time it records is its own ngspice's alone
        with ProcessPoolExecutor(args.jobs) as pool:
            jobs = [pool.submit(run_one, point, root / f"seed{seed:02d}", start["text"], SEED_CODES,
                                mismatch.draw(found, seed)) for seed in seeds]
            runs = dict(zip(seeds, (job.result() for job in jobs)))
        result = summary(nominal, {seed: (held, errors) for seed, (held, errors, _) in runs.items()}, args.lane_code)
    except (spice.SimulationError, measure.MeasureError, mismatch.MismatchError, SeedError) as error:
        print(f"failed: {error}")
        return 1

    cpu += start["cpu"] + sum(seconds for *_, seconds in runs.values())
    steps = np.diff(nominal)
    print(f"corner = {point['name']}")
    print(f"nominal_range_low_ps = {nominal[0] * 1e12:.2f}")
    print(f"nominal_range_high_ps = {nominal[-1] * 1e12:.2f}")
    print(f"nominal_step_min_ps = {steps.min() * 1e12:.3f}")
    print(f"nominal_step_max_ps = {steps.max() * 1e12:.3f}")
    print(f"nominal_monotonic = {'yes' if np.all(steps > 0) else 'no'}")
    print(f"lane_code = {args.lane_code:.2f}")
    print(f"target_ps = {result['target'] * 1e12:.2f}")
    for seed, entry in result["seeds"].items():
        print(f"seed{seed:02d}_code = {entry['code']:.2f}  low = {entry['low']:.2f}  high = {entry['high']:.2f}"
              f"  lsb_ps = {entry['lsb'] * 1e12:.3f}")
    print(f"code_mean = {result['mean']:.2f}")
    print(f"code_sigma = {result['sigma']:.2f}")
    print(f"spare_low_3sigma = {result['low_3sigma']:.2f}")
    print(f"spare_high_3sigma = {result['high_3sigma']:.2f}")
    print(f"worst_low = {result['worst_low']:.2f}")
    print(f"worst_high = {result['worst_high']:.2f}")
    print(f"lsb_max_ps = {result['lsb_max'] * 1e12:.3f}")
    print(f"two_codes_spare = {'yes' if result['spare'] else 'no'}")
    print(f"cpu_minutes = {cpu / 60:.1f}")
    return 0 if result["spare"] else 2


if __name__ == "__main__":
    raise SystemExit(main())
