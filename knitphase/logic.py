# ----------------------------------------------------------------------------
# logic.py    the RTL under Verilator against the lane model
# ----------------------------------------------------------------------------

import argparse
import hashlib
import json
import sys
from pathlib import Path

ROOT        = Path(__file__).resolve().parent.parent
RTL         = ROOT / "rtl"
BUILD       = ROOT / "build" / "logic"
TABLES      = ROOT / "tests" / "cases" / "tables"
TOP         = "knitphase_top"
TEST_MODULE = "knitphase.cocotb_top"
DIGEST      = "sources.sha256"
JOBS        = 2

UNTRAINED = 10000
TRACKING  = 64
LATENCY   = 3
POSITIONS = 16

# half steps of T/30 from each position to the next; the forward wraps 7 to 8 and 15 to 0 are one
HALF_STEPS = [1 if position in (7, 15) else 2 for position in range(POSITIONS)]

STAGES = {0: "reset", 1: "trim", 2: "acquisition", 3: "coarse_lock", 4: "centring", 5: "alignment", 6: "data"}


class LogicError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Verilator model
# ----------------------------------------------------------------------------

def sources(folder=RTL):
    found = sorted(Path(folder).glob("*.sv"))
    if not any(path.stem == TOP for path in found):
        raise LogicError(f"{folder} holds no {TOP}.sv")
    return found


def digest(paths):
    hasher = hashlib.sha256()
    for path in paths:
        hasher.update(Path(path).name.encode() + b"\0" + Path(path).read_bytes() + b"\0")
    return hasher.hexdigest()


def build(folder=BUILD):
    """Verilate the RTL for cocotb and note which sources went in."""
    from cocotb_tools import runner

    runner.MAX_PARALLEL_BUILD_JOBS = JOBS
    paths = sources()
    folder = Path(folder)
    (folder / DIGEST).unlink(missing_ok=True)
    simulator = runner.get_runner("verilator")
    simulator.build(sources=paths, hdl_toplevel=TOP, build_dir=folder, always=True, timescale=("1ps", "1ps"),
                    build_args=["-Wno-fatal", "-O2"], log_file=folder / "build.txt")
    if not (folder / TOP).is_file():
        raise LogicError(f"Verilator left no {TOP} in {folder}")
    (folder / DIGEST).write_text(digest(paths) + "\n")


def check_build(folder=BUILD):
    """The built model must come from the sources as they are now."""
    folder = Path(folder)
    if not (folder / TOP).is_file() or not (folder / DIGEST).is_file():
        raise LogicError(f"no Verilator model in {folder}: run make logic_sim")
    if (folder / DIGEST).read_text().strip() != digest(sources()):
        raise LogicError(f"the Verilator model in {folder} is older than rtl/: run make logic_sim")


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def load_tables(corner):
    path = TABLES / f"{corner}.json"
    if not path.is_file():
        raise LogicError(f"no lane model tables for {corner} ({path})")
    tables = json.loads(path.read_text())
    if tables.get("format") != 2:
        raise LogicError(f"{path.name} is not a format 2 table")
    return tables


def run(tables, folder, cases, build_dir=BUILD):
    """Every case in one simulator process, reset between cases; one result per case.

    tables maps a name to a model table, and each case names its own in "tables"."""
    from cocotb_tools import runner

    check_build(build_dir)
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    results = folder / "results.json"
    results.unlink(missing_ok=True)
    (folder / "tables.json").write_text(json.dumps(tables))
    for case in cases:
        if case.get("tables") not in tables:
            raise LogicError(f"case {case.get('name', '?')} names no table that the run holds")
    (folder / "cases.json").write_text(json.dumps({"cases": list(cases)}, indent=1))

    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))
    simulator = runner.get_runner("verilator")
    try:
        simulator.test(test_module=TEST_MODULE, hdl_toplevel=TOP, hdl_toplevel_lang="verilog",
                       build_dir=Path(build_dir).resolve(), test_dir=folder, results_xml=str(folder / "cocotb.xml"),
                       seed=1, log_file=folder / "cocotb.txt", extra_env={"KNITPHASE_LOGIC_RUN": str(folder)})
    except (SystemExit, RuntimeError, OSError) as error:
        raise LogicError(f"the cocotb run failed ({error}); see {folder / 'cocotb.txt'}") from None

    if not results.is_file():
        raise LogicError(f"the cocotb run wrote no {results}; see {folder / 'cocotb.txt'}")
    written = json.loads(results.read_text())
    if not written.get("complete") or len(written.get("cases", [])) != len(cases):
        raise LogicError(f"the cocotb run stopped after {len(written.get('cases', []))} of {len(cases)} cases")
    return [summarise(case, trace) for case, trace in zip(cases, written["cases"])]


def train(tables, folder, **case):
    """One training run: codes and positions after it and TRACKING word clocks more, and its trace."""
    return run({"case": tables}, folder, [{**case, "tables": "case"}])[0]


# ----------------------------------------------------------------------------
# Measurements on a trace
# ----------------------------------------------------------------------------

def gray_to_binary(code):
    if not 0 <= code < POSITIONS:
        raise LogicError(f"position code {code} is not four bits")
    value = code
    shift = code >> 1
    while shift:
        value ^= shift
        shift >>= 1
    return value


def nibbles(bits):
    """Demux4 nibbles of a bit stream in time order, q3 the oldest bit."""
    if len(bits) % 4:
        raise LogicError(f"{len(bits)} bits do not fill whole nibbles")
    values = []
    for start in range(0, len(bits), 4):
        group = bits[start:start + 4]
        if any(bit not in (0, 1) for bit in group):
            raise LogicError(f"bits {group} are not all 0 or 1")
        values.append(group[0] << 3 | group[1] << 2 | group[2] << 1 | group[3])
    return values


def word_of(bits):
    """16 serial bits as a word, the first bit sent in bit 15."""
    if len(bits) != 16:
        raise LogicError(f"a word holds 16 bits, not {len(bits)}")
    value = 0
    for bit in bits:
        value = value << 1 | int(bit)
    return value


def forced_votes(rise, pattern):
    """Early and late bits that give the phase logic the votes of pattern, one letter a rising bit:
    L (later: early differs from data), E (earlier: late differs) and . (no vote)."""
    if len(pattern) != len(rise) or set(pattern) - set("LE."):
        raise LogicError(f"vote pattern {pattern!r} is not {len(rise)} of L, E and .")
    early = [1 - bit if vote == "L" else bit for bit, vote in zip(rise, pattern)]
    late = [1 - bit if vote == "E" else bit for bit, vote in zip(rise, pattern)]
    return early, late


def first_good_word(received, valid, sent, window=8):
    """(index, lag) of the first valid word that equals a word sent up to window word clocks earlier.

    A lag found on a repeated preamble can be any multiple of its period apart from the true one, so
    later comparisons take the lag that the first word after the preamble confirms."""
    if not len(received) == len(valid) == len(sent):
        raise LogicError("the received, valid and sent traces differ in length")
    for index, (word, good) in enumerate(zip(received, valid)):
        if not good:
            continue
        for lag in range(min(window, index) + 1):
            if sent[index - lag] == word:
                return index, lag
    return None, None


def word_errors(received, valid, sent, start, window=8):
    """Valid words from start on that equal no word sent at the lag the stream settles to.

    The lag is the one that matches the most valid words after start; every other valid word counts."""
    if start is None:
        return 0, None
    counts = [0] * (window + 1)
    checked = [index for index in range(start, len(received)) if valid[index]]
    for lag in range(window + 1):
        counts[lag] = sum(1 for index in checked if index >= lag and sent[index - lag] == received[index])
    lag = max(range(window + 1), key=lambda candidate: (counts[candidate], -candidate))
    return len(checked) - counts[lag], lag


def stage_word_clocks(stages):
    """Word clocks spent in each stage, by the stage's name."""
    spent = {}
    for stage in stages:
        if stage not in STAGES:
            raise LogicError(f"status_stage {stage} is not a training stage")
        spent[STAGES[stage]] = spent.get(STAGES[stage], 0) + 1
    return spent


def ring_half_steps(start, end):
    """Forward distance from position start to end, in half steps of T/30."""
    return sum(HALF_STEPS[(start + offset) % POSITIONS] for offset in range((end - start) % POSITIONS))


def moves(trace, latency):
    """Faults of one position trace: a change of more than one step, or two changes closer than latency word clocks."""
    faults = []
    last = None
    for index in range(1, len(trace)):
        before, after = trace[index - 1], trace[index]
        if before == after:
            continue
        if (after - before) % POSITIONS not in (1, POSITIONS - 1):
            faults.append(f"word clock {index}: {before} to {after} is not one step")
        if last is not None and index - last < latency:
            faults.append(f"word clock {index}: {before} to {after} {index - last} word clocks after the last move")
        last = index
    return faults


def summarise(case, trace):
    """The round's result of one run from its trace."""
    for name in ("stage", "d", "e", "l", "duty", "trim", "offset", "rx_word", "valid", "sent", "trained",
                 "timeout", "locked"):
        if name not in trace:
            raise LogicError(f"the trace of case {case.get('name', '?')} has no {name}")
    if not trace["stage"]:
        raise LogicError(f"case {case.get('name', '?')} ran no word clock")
    first, lag = first_good_word(trace["rx_word"], trace["valid"], trace["sent"])
    errors, settled = word_errors(trace["rx_word"], trace["valid"], trace["sent"], first)
    latency = case.get("registers", {}).get("1", LATENCY)
    faults = []
    for name in ("d", "e", "l"):
        faults += [f"{name} {fault}" for fault in moves(trace[name], latency)]
    return {
        "name": case.get("name", ""),
        "d": trace["d"][-1], "e": trace["e"][-1], "l": trace["l"][-1],
        "duty": trace["duty"][-1], "trim": trace["trim"][-1], "offset": trace["offset"][-1],
        "stage_word_clocks": stage_word_clocks(trace["stage"]),
        "train_word_clocks": UNTRAINED if first is None else first,
        "trained": bool(trace["trained"][-1]),
        "train_timeout": bool(trace["timeout"][-1]),
        "locked": bool(trace["locked"][-1]),
        "word_errors": errors, "lag": settled,
        "move_faults": faults,
        "trace": trace,
    }


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Verilator model of the knitphase RTL for cocotb")
    parser.add_argument("action", choices=["build", "check"])
    args = parser.parse_args(argv)
    try:
        build() if args.action == "build" else check_build()
    except LogicError as error:
        print(f"logic {args.action} failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
