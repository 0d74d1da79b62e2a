# ----------------------------------------------------------------------------
# mismatch.py    Seeded threshold mismatch runs of one deck
# ----------------------------------------------------------------------------

import math
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from knitphase import spice

# threshold sigma of one fin, in volts
SIGMA_FIN = 0.026

DEVICE = re.compile(r"^(N\w*)\s.*\bnfin\s*=\s*(\d+)", re.I)


class MismatchError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Devices and draws
# ----------------------------------------------------------------------------

def devices(text, cell):
    """Name and fin count of every transistor of subcircuit cell in a netlist."""
    match = re.search(rf"(?ims)^\.subckt\s+{re.escape(cell)}\s(.*?)^\.ends", text)
    if not match:
        raise MismatchError(f"no subcircuit {cell} in the netlist")
    found = []
    for line in match.group(1).split("\n"):
        if hit := DEVICE.match(line.strip()):
            fins = int(hit.group(2))
            if fins < 1:
                raise MismatchError(f"{hit.group(1)} has {fins} fins")
            found.append((hit.group(1).lower(), fins))
    if not found:
        raise MismatchError(f"subcircuit {cell} has no transistors")
    return found


def draw(found, seed):
    """Threshold shift of every device for one seed, in volts, in a fixed order."""
    import numpy as np
    if seed < 1:
        raise MismatchError("seeds start at 1")
    generator = np.random.default_rng(seed)
    names = sorted(found)
    normal = generator.standard_normal(len(names))
    return {name: float(value * SIGMA_FIN / math.sqrt(fins)) for (name, fins), value in zip(names, normal)}


def alters(instance, shifts):
    """Control lines setting delvtrand on each device of one instance."""
    return [f"alter n.{instance.lower()}.{name} delvtrand={value:.6e}" for name, value in sorted(shifts.items())]


def apply(body, lines):
    """The deck with the alter lines after .control and after every reset, since reset drops them."""
    if not re.search(r"(?im)^\.control\s*$", body):
        raise MismatchError("the deck has no control block")
    block = "\n".join(lines)
    body = re.sub(r"(?im)^(\.control\s*)$", lambda hit: f"{hit.group(1)}\n{block}", body, count=1)
    return re.sub(r"(?im)^(\s*)reset\s*$", lambda hit: f"{hit.group(1)}reset\n{block}", body)


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def summary(values):
    """Mean, sigma and |mean| + 3 sigma of one figure over the seeds."""
    if len(values) < 2:
        raise MismatchError("need at least two seeds")
    if not all(math.isfinite(value) for value in values):
        raise MismatchError("a seed gave no number")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return {"mean": mean, "sigma": sigma, "resolution": abs(mean) + 3 * sigma}


def run_seed(deck, cell, instance, seed, point, params, key, root):
    found = devices(Path(spice.ROOT / "build" / "cells" / f"{cell}.spice").read_text(), cell)
    body = apply(spice.body(deck), alters(instance, draw(found, seed)))
    name = Path(deck).stem
    folder = Path(root) / f"{name}.{point['name']}.seed{seed:02d}"
    values = spice.run(body, folder, name, point, params)
    if key not in values:
        raise MismatchError(f"seed {seed}: the deck printed no {key}")
    return values[key]


def main(argv=None):
    import argparse
    parser = argparse.ArgumentParser(description="one deck over seeded threshold mismatch of one cell")
    parser.add_argument("deck")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--instance", required=True, help="instance of the cell in the deck, e.g. xdet")
    parser.add_argument("--key", required=True, help="figure the deck prints, e.g. flip_ps")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--seeds", default="1-40", help="FIRST-LAST")
    parser.add_argument("--jobs", type=int, default=1, choices=(1, 2))
    parser.add_argument("--param", action="append", default=[], help="NAME=VALUE")
    args = parser.parse_args(argv)
    first, last = (int(part) for part in args.seeds.split("-"))
    seeds = list(range(first, last + 1))
    point = spice.corner(args.corner)
    params = dict(item.split("=", 1) for item in args.param)
    tag = "_".join(f"{key}{value}" for key, value in params.items())
    root = spice.ROOT / "build" / "dev" / "mismatch" / (tag or "default")

    def one(seed):
        return run_seed(args.deck, args.cell, args.instance, seed, point, params, args.key, root)

    try:
        with ThreadPoolExecutor(args.jobs) as pool:
            values = list(pool.map(one, seeds))
        result = summary(values)
    except (spice.SimulationError, MismatchError) as error:
        print(f"failed: {error}")
        return 1
    for seed, value in zip(seeds, values):
        print(f"{args.key}_seed{seed:02d} = {value:.4g}")
    print(f"seeds = {len(seeds)}")
    print(f"mean = {result['mean']:.4g}")
    print(f"sigma = {result['sigma']:.4g}")
    print(f"resolution = {result['resolution']:.4g}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
