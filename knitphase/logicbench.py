# ----------------------------------------------------------------------------
# logicbench.py    logic command bench and make train
# ----------------------------------------------------------------------------

import argparse
import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from time import monotonic

from . import logic, logiccases
from .logic import LogicError

JOBS  = 2
TRACE = logic.ROOT / "doc" / "training_trace.png"

_START = monotonic()


def progress(stage):
    print(f"[{monotonic() - _START:8.1f} s] {stage}", file=sys.stderr, flush=True)


def cpu_minutes():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def run_all(tables, folder, runs, jobs=JOBS):
    """Every run, split over jobs simulator processes; results in the order of runs."""
    shares = [list(range(job, len(runs), jobs)) for job in range(jobs)]
    shares = [share for share in shares if share]

    def one(job):
        return logic.run(tables, Path(folder) / f"job{job}", [runs[index] for index in shares[job]])

    with ThreadPoolExecutor(len(shares)) as pool:
        parts = list(pool.map(one, range(len(shares))))
    results = [None] * len(runs)
    for share, part in zip(shares, parts):
        for index, result in zip(share, part):
            results[index] = result
    return results


def bench(folder, corners=logiccases.CORNERS, only=None):
    tables = {corner: logic.load_tables(corner) for corner in corners}
    cases = [case for case in logiccases.cases(tables) if case.runs and (not only or case.name in only)]
    runs = [run for case in cases for run in case.runs]
    progress(f"{len(cases)} cases, {len(runs)} training runs")
    results = run_all(tables, folder, runs)

    failures, listed, worst, lines = 0, 0, 0, []
    start = 0
    for case in cases:
        own = results[start:start + len(case.runs)]
        start += len(case.runs)
        faults = case.judge(own, tables)
        notes = case.notes(own, tables)
        if case.name in logiccases.LISTED:
            listed += bool(faults)
            failures += not faults
            if not faults:
                faults = [f"listed as a miss ({logiccases.LISTED[case.name]}) but passes"]
        else:
            failures += bool(faults)
        trained = [result["train_word_clocks"] for result in own if result["train_word_clocks"] != logic.UNTRAINED]
        if case.trains:
            worst = max([worst] + [result["train_word_clocks"] for result in own])
        lines.append((case, own, faults))
        report(case, own, faults, trained, notes)
    return {
        "rtl_cases": len(cases),
        "rtl_failures": failures,
        "rtl_listed_misses": listed,
        "rtl_worst_train_word_clocks": worst,
        **{f"rtl_failed_{case.name}": len(faults) for case, _, faults in lines},
    }


def report(case, results, faults, trained, notes=()):
    """A case's verdict, its rule and, for each table, the stage word clocks of its longest run, on stderr."""
    verdict = ("listed miss" if case.name in logiccases.LISTED else "FAIL") if faults else "pass"
    shown = "none trained" if not trained else f"{min(trained)} to {max(trained)}"
    print(f"case {case.name} ({case.review}): {verdict}, {len(results)} runs, first good word after {shown} "
          f"word clocks", file=sys.stderr)
    print(f"  rule: {case.rule}", file=sys.stderr)
    for corner in dict.fromkeys(run["tables"] for run in case.runs):
        own = [result for run, result in zip(case.runs, results) if run["tables"] == corner]
        longest = max(own, key=lambda result: result["train_word_clocks"])
        print(f"  longest at {corner}: {longest['name']}, {stage_line(longest)}", file=sys.stderr)
    for note in notes:
        print(f"  {note}", file=sys.stderr)
    for fault in faults[:12]:
        print(f"  miss: {fault}", file=sys.stderr)
    if len(faults) > 12:
        print(f"  ... and {len(faults) - 12} more", file=sys.stderr)


def stage_line(result):
    """Word clocks of each stage up to the first good word, or of the whole run without one."""
    first = result["train_word_clocks"]
    spent = result["stage_word_clocks"] if first == logic.UNTRAINED else \
        logic.stage_word_clocks(result["trace"]["stage"][:first])
    total = "no good word" if first == logic.UNTRAINED else f"{first} in all"
    return ", ".join(f"{stage} {count}" for stage, count in spent.items()) + f" ({total})"


# ----------------------------------------------------------------------------
# make train
# ----------------------------------------------------------------------------

def train(corner, folder):
    tables = logic.load_tables(corner)
    result = logic.train(tables, folder, name=f"train_{corner}", **logiccases.default_run())
    first = result["train_word_clocks"]
    stages = logic.stage_word_clocks(result["trace"]["stage"][:first]) if first != logic.UNTRAINED else {}
    print(f"corner                  {corner}")
    print(f"positions               data {result['d']}, early {result['e']}, late {result['l']}")
    print(f"duty code               {result['duty']}")
    print(f"delay code              {result['trim']}")
    print(f"word offset             {result['offset']}")
    print("word clocks to the first good word, by stage:")
    for stage in logic.STAGES.values():
        if stage in stages:
            print(f"  {stage:<22}{stages[stage]}")
    shown = "none, no good word" if first == logic.UNTRAINED else f"{first}, reset release to the first good word"
    print(f"word clocks in all      {shown}")
    print(f"word errors             {result['word_errors']} in the {len(result['trace']['d']) - first - 1} word "
          f"clocks of tracking after it" if first != logic.UNTRAINED else "word errors             not counted")
    if result["move_faults"]:
        print(f"position moves          {'; '.join(result['move_faults'])}")
    plot(result, corner, TRACE)
    print(f"trace                   {TRACE.relative_to(logic.ROOT)}")
    return 0 if result["train_word_clocks"] <= logiccases.TRAIN_LIMIT and not result["move_faults"] else 1


def plot(result, corner, path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    trace = result["trace"]
    clocks = range(len(trace["d"]))
    figure, (upper, lower) = pyplot.subplots(2, 1, sharex=True, figsize=(6.4, 4.2), dpi=80)
    for name, label in (("d", "data"), ("e", "early"), ("l", "late")):
        upper.step(clocks, trace[name], where="post", label=label)
    upper.set_ylabel("position")
    upper.set_yticks(range(0, 16, 4))
    upper.legend(loc="upper right", fontsize=8, ncol=3)
    lower.step(clocks, trace["duty"], where="post", label="duty code")
    lower.step(clocks, trace["trim"], where="post", label="delay code")
    lower.set_ylabel("code")
    lower.set_xlabel("word clocks after reset release")
    lower.legend(loc="lower right", fontsize=8, ncol=2)
    if result["train_word_clocks"] != logic.UNTRAINED:
        for axis in (upper, lower):
            axis.axvline(result["train_word_clocks"], color="grey", linewidth=0.8, linestyle="--")
    upper.set_title(f"cold training on the {corner} model tables", fontsize=10)
    figure.tight_layout()
    figure.savefig(path, metadata={"Description": f"generated by make train CORNER={corner} "
                                                  f"(python -m knitphase.logicbench train --corner {corner})"})
    pyplot.close(figure)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="knitphase logic bench")
    parser.add_argument("action", nargs="?", default="bench", choices=["bench", "train"])
    parser.add_argument("--corner", default="ss", help="make train's corner")
    parser.add_argument("--corners", nargs="+", default=list(logiccases.CORNERS),
                        help="tables the bench loads, every corner unless narrowed by hand")
    parser.add_argument("--cases", nargs="+", help="run only these cases, by hand")
    args = parser.parse_args(argv)
    try:
        if args.action == "train":
            return train(args.corner, logic.ROOT / "build" / "train" / args.corner)
        folder = Path(os.environ.get("SIGNOFF_DIR") or logic.ROOT / "build" / "bench" / "logic")
        progress(f"logic bench in {folder}")
        figures = bench(folder, args.corners, args.cases)
    except LogicError as error:
        print(f"logic {args.action} failed: {error}", file=sys.stderr)
        return 1
    figures["cpu_minutes"] = cpu_minutes()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
