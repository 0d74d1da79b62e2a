# ----------------------------------------------------------------------------
# samplerseeds.py    sampler offset over mismatch seeds, resolve time
# ----------------------------------------------------------------------------

import argparse
import json
import math
import sys
import tomllib
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from . import mismatch, spice

OFFSET_DECK  = spice.ROOT / "benches" / "sampler_offset.sp"
RESOLVE_DECK = spice.ROOT / "benches" / "sampler_resolve.sp"
CELL         = "sampler"
INSTANCE     = "xdut"
PAIR         = ("nm5", "nm6")
SEEDS        = range(1, 41)

# search range about vref and its steps, as the offset deck holds them
LOW   = -64e-3
HIGH  = 64e-3
STEPS = 8

# a q level this far inside the rails at the read instant counts as unresolved
RESOLVED = 0.2


class SamplerError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Binary search
# ----------------------------------------------------------------------------

def search(decisions, low=LOW, high=HIGH):
    """Trials of the binary search for a series of decisions, and the trip point it ends on.

    A decision of 1 (q high) puts the input above the trip point, so the trip point lies below
    that trial. With n decisions the trip point is known to (high - low) / 2**n."""
    trials = []
    for decision in decisions:
        trial = (low + high) / 2
        trials.append(trial)
        if decision:
            high = trial
        else:
            low = trial
    return trials, (low + high) / 2


def trip(values, vdd, steps=STEPS, low=LOW, high=HIGH):
    """Trip point of one offset run, in volts from vref, and its count of unresolved decisions.

    The deck's own trials must be those the search gives for its decisions, and a search that
    never turned (every decision alike) leaves the trip point outside the range, which fails."""
    missing = [key for index in range(steps) for key in (f"trial_{index}", f"q_{index}") if key not in values]
    if missing or "trip" not in values:
        raise SamplerError(f"the offset deck printed no {(missing or ['trip'])[0]}")
    if f"trial_{steps}" in values:
        raise SamplerError(f"the offset deck printed more than {steps} trials")
    levels = [values[f"q_{index}"] for index in range(steps)]
    if any(not math.isfinite(level) or not -0.1 * vdd < level < 1.1 * vdd for level in levels):
        raise SamplerError("a q level of the offset deck lies outside the supply")
    decisions = [level > vdd / 2 for level in levels]
    trials, found = search(decisions, low, high)
    printed = [values[f"trial_{index}"] for index in range(steps)]
    if any(abs(mine - theirs) > 1e-7 for mine, theirs in zip(trials, printed)) or abs(found - values["trip"]) > 1e-7:
        raise SamplerError("the offset deck's trials do not follow the binary search of its decisions")
    if all(decisions) or not any(decisions):
        raise SamplerError(f"the trip point lies outside {low * 1e3:+.0f} to {high * 1e3:+.0f} mV")
    unresolved = sum(RESOLVED * vdd < level < (1 - RESOLVED) * vdd for level in levels)
    return found, unresolved


def statistics(trips):
    """Mean, sigma and |mean| + 3 sigma of the trip points over the seeds, in mV."""
    found = mismatch.summary([value * 1e3 for value in trips])
    return {"mean": found["mean"], "sigma": found["sigma"], "3sigma": found["resolution"]}


def latch_sigma(whole, pair):
    """Sigma left to every device other than the input pair, from the two runs' sigmas."""
    return math.sqrt(max(0.0, whole ** 2 - pair ** 2))


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def shifts_of(seed, pair_only=False):
    """Threshold shifts of the sampler's devices for one seed, none for seed 0.

    The pair-only run keeps the input pair's shifts from the seed's full draw, so the two runs of
    a seed differ only in the devices that the pair-only run leaves out."""
    if seed == 0:
        return {}
    found = mismatch.devices("\n".join(path.read_text() for path in spice.netlist()), CELL)
    drawn = mismatch.draw(found, seed)
    if pair_only:
        if missing := [name for name in PAIR if name not in drawn]:
            raise SamplerError(f"the sampler has no input device {missing[0]}")
        return {name: drawn[name] for name in PAIR}
    return drawn


def offset_run(point, folder, seed, pair_only=False):
    """Trip point, unresolved decisions and CPU seconds of one seed's offset run."""
    body = spice.body(OFFSET_DECK)
    try:
        if shifts := shifts_of(seed, pair_only):
            body = mismatch.apply(body, mismatch.alters(INSTANCE, shifts))
        values = spice.run(body, folder, "sampler_offset", point)
        found, unresolved = trip(values, point["vdd"])
    except (spice.SimulationError, mismatch.MismatchError, SamplerError) as error:
        kind = "pair-only " if pair_only else ""
        raise SamplerError(f"{kind}seed {seed}: {error}") from None
    return found, unresolved, spice.cpu_seconds(folder, "sampler_offset")


def offset(point, folder, workers=2, seeds=SEEDS):
    """Sampler offset figures over the seeds, with every device and with the input pair alone."""
    folder = Path(folder)
    jobs = [(0, False)] + [(seed, False) for seed in seeds] + [(seed, True) for seed in seeds]
    with ProcessPoolExecutor(workers) as pool:
        futures = {job: pool.submit(offset_run, point, folder / f"{'pair' if job[1] else 'seed'}{job[0]:02d}", *job)
                   for job in jobs}
        runs = {job: future.result() for job, future in futures.items()}

    whole = statistics([runs[(seed, False)][0] for seed in seeds])
    pair = statistics([runs[(seed, True)][0] for seed in seeds])
    trips = {f"{'pair' if only else 'seed'}{seed:02d}": found * 1e3 for (seed, only), (found, _, _) in runs.items()}
    (folder / "sampler_offset_seeds.json").write_text(json.dumps(trips, indent=1) + "\n")
    return {
        "sch_sampler_offset_3sigma_mv":       whole["3sigma"],
        "sch_sampler_offset_mean_mv":         whole["mean"],
        "sch_sampler_offset_sigma_mv":        whole["sigma"],
        "sch_sampler_offset_pair_3sigma_mv":  pair["3sigma"],
        "sch_sampler_offset_pair_mean_mv":    pair["mean"],
        "sch_sampler_offset_pair_sigma_mv":   pair["sigma"],
        "sch_sampler_offset_latch_sigma_mv":  latch_sigma(whole["sigma"], pair["sigma"]),
        "sch_sampler_offset_nominal_mv":      runs[(0, False)][0] * 1e3,
        "sch_sampler_offset_worst_mv":        max(abs(runs[(seed, False)][0]) for seed in seeds) * 1e3,
        "sch_sampler_offset_seeds":           len(seeds),
        "sch_sampler_offset_unresolved":      sum(unresolved for _, unresolved, _ in runs.values()),
        "sch_sampler_offset_cpu_min":         sum(cpu for *_, cpu in runs.values()) / 60,
    }


def resolve_figures(values, vdd):
    """Resolve figures from what the resolve deck printed, the worse of the two directions."""
    wanted = ("resolve_high_ps", "resolve_low_ps", "clk_q_rise_ps", "clk_q_fall_ps", "q_high", "q_low")
    if missing := [key for key in wanted if key not in values]:
        raise SamplerError(f"the resolve deck printed no {missing[0]}")
    if not values["q_high"] > (1 - RESOLVED) * vdd or not values["q_low"] < RESOLVED * vdd:
        raise SamplerError(f"the resolve deck decided wrongly: q {values['q_high']:.3f} V for +10 mV, "
                           f"{values['q_low']:.3f} V for -10 mV")
    if not all(0 < values[key] < 250 for key in wanted[:4]):
        raise SamplerError("a resolve time of the deck lies outside one clock period")
    return {
        "sch_sampler_resolve_ps":       max(values["resolve_high_ps"], values["resolve_low_ps"]),
        "sch_sampler_resolve_high_ps":  values["resolve_high_ps"],
        "sch_sampler_resolve_low_ps":   values["resolve_low_ps"],
        "sch_sampler_clk_q_ps":         max(values["clk_q_rise_ps"], values["clk_q_fall_ps"]),
    }


def resolve(point, folder):
    """Clock edge to the falling StrongARM output for 10 mV either side of vref, demux4 load."""
    folder = Path(folder)
    try:
        values = spice.run(spice.body(RESOLVE_DECK), folder, "sampler_resolve", point)
    except spice.SimulationError as error:
        raise SamplerError(f"resolve: {error}") from None
    cpu = spice.cpu_seconds(folder, "sampler_resolve")
    return resolve_figures(values, point["vdd"]) | {"sch_sampler_resolve_cpu_min": cpu / 60}


# ----------------------------------------------------------------------------
# Command line: one corner outside signoff
# ----------------------------------------------------------------------------

ROWS = {"offset": ("sampler_offset", "sch_sampler_offset_3sigma_mv"),
        "resolve": ("sampler_resolve", "sch_sampler_resolve_ps")}


def limit(row):
    """The locked maximum of a specification row."""
    for entry in tomllib.loads(spice.LIMITS.read_text()).get("spec", []):
        if entry["name"] == row and "max" in entry:
            return entry["max"]
    raise SamplerError(f"the limits file holds no maximum for {row}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="sampler offset over mismatch seeds, or its resolve time")
    parser.add_argument("figure", choices=sorted(ROWS))
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--seeds", default="1-40", help="FIRST-LAST")
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2))
    parser.add_argument("--dir", default=None)
    args = parser.parse_args(argv)
    row, key = ROWS[args.figure]
    try:
        point = spice.corner(args.corner)
        folder = Path(args.dir or spice.ROOT / "build" / "dev" / f"sampler_{args.figure}.{point['name']}").resolve()
        first, last = (int(part) for part in args.seeds.split("-"))
        if args.figure == "offset":
            figures = offset(point, folder, args.jobs, range(first, last + 1))
        else:
            figures = resolve(point, folder)
        bound = limit(row)
    except (spice.SimulationError, mismatch.MismatchError, SamplerError) as error:
        print(f"failed: {error}")
        return 1
    print(f"corner = {point['name']}")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    if figures[key] > bound:
        print(f"result: {row} over its limit, {figures[key]:.2f} against {bound:g}")
        return 2
    print(f"result: {row} within its limit, {figures[key]:.2f} against {bound:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
