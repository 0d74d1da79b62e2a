# ----------------------------------------------------------------------------
# resettest.py    Icarus reset test of the link logic
# ----------------------------------------------------------------------------

import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT  = Path(__file__).resolve().parents[1]
BENCH = ROOT / "tests" / "reset" / "reset_tb.sv"
RTL   = ROOT / "rtl"

RELEASE = re.compile(r"release tx (\d+) rx (\d+)")
UNKNOWN = re.compile(r"unknown (\S+) at (\d+)")
SUMMARY = re.compile(r"summary checks (\d+) checked_outputs (\d+) unknown_outputs (\d+)")


class ResetTestError(Exception):
    pass


def parse(text):
    """Figures of one reset_tb log. Every line must be one of the bench's own."""
    released, unknown, summary = None, [], None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        if match := RELEASE.fullmatch(line):
            if released is not None:
                raise ResetTestError(f"line {number}: a second release line")
            released = (int(match[1]), int(match[2]))
        elif match := UNKNOWN.fullmatch(line):
            unknown.append(match[1])
        elif match := SUMMARY.fullmatch(line):
            if summary is not None:
                raise ResetTestError(f"line {number}: a second summary")
            summary = tuple(int(group) for group in match.groups())
        else:
            raise ResetTestError(f"line {number}: not a line of the reset bench: {line!r}")

    if released is None:
        raise ResetTestError("no release line")
    if summary is None:
        raise ResetTestError("no summary line: the simulation did not finish")
    checks, checked, count = summary
    if checks <= 0 or checked <= 0:
        raise ResetTestError("the summary counts no checks")
    if count != len(set(unknown)):
        raise ResetTestError(f"the summary gives {count} unknown outputs, the log names {len(set(unknown))}")
    return {"checks": checks, "checked": checked, "unknown": count, "names": sorted(set(unknown)),
            "released": released}


def run(folder, rtl=RTL):
    """Compile and run the bench in folder; the log is kept there as reset.txt."""
    folder.mkdir(parents=True, exist_ok=True)
    sources = sorted(Path(rtl).glob("*.sv"))
    if not sources:
        raise ResetTestError(f"no RTL in {rtl}")
    image = folder / "reset_tb.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(BENCH)] + [str(path) for path in sources],
                              capture_output=True, text=True)
    (folder / "compile.txt").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise ResetTestError(f"iverilog failed (see {folder / 'compile.txt'})")
    simulated = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder)
    (folder / "reset.txt").write_text(simulated.stdout)
    if simulated.returncode != 0 or simulated.stderr.strip():
        raise ResetTestError(f"vvp failed with code {simulated.returncode}: {simulated.stderr.strip()[:400]}")
    return parse(simulated.stdout)


def main(argv=None):
    parser = argparse.ArgumentParser(description="reset test of the link logic under Icarus")
    parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "reset")
    try:
        found = run(folder)
    except (ResetTestError, OSError) as error:
        print(f"reset test failed: {error}", file=sys.stderr)
        return 1
    for name in found["names"]:
        print(f"unknown after reset: {name}", file=sys.stderr)
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    minutes = (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60
    print(f"rtl_unknown_outputs = {found['unknown']}")
    print(f"rtl_checked_outputs = {found['checked']}")
    print(f"cpu_minutes = {minutes:.6g}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
