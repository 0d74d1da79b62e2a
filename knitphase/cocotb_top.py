# ----------------------------------------------------------------------------
# cocotb_top.py    cocotb testbench of knitphase_top on the lane model
# ----------------------------------------------------------------------------

import json
import os
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

from knitphase import lanemodel
from knitphase.logic import TRACKING, forced_votes, gray_to_binary, nibbles, word_of

RX_PERIOD_PS = 1000
TX_PERIOD_PS = 500
READ_SETTLE  = 50
MAX_WORDS    = 1024

# the word-clock reset leaves its two synchronising flops after this many word clocks
FIRST_WRITE  = 4

REG_CONTROL   = 0x00
REG_TRIM      = 0x10
REG_POSITIONS = 0x11
REG_WORD      = 0x12
REG_ERRORS    = 0x13
REG_STAGE     = 0x14

TRACE = ("stage", "d", "e", "l", "duty", "duty_code", "trim", "chop", "dump", "offset", "aligned", "rx_word", "valid",
         "sent", "trained", "timeout", "locked", "errors", "up_rise", "up_fall", "dup", "applied_duty")


# ----------------------------------------------------------------------------
# Port access
# ----------------------------------------------------------------------------

def value(signal):
    return int(signal.value)


def drive_idle(dut):
    for name in ("rx_rise", "rx_fall", "rx_early", "rx_late", "up_rise", "up_fall", "dup",
                 "reg_addr", "reg_wdata", "reg_write"):
        getattr(dut, name).value = 0


async def read_register(dut, address):
    dut.reg_addr.value = address
    await Timer(READ_SETTLE, unit="ps")
    return value(dut.reg_rdata)


async def reset(dut):
    dut.rx_rst_n.value = 1
    dut.tx_rst_n.value = 1
    drive_idle(dut)
    await Timer(10, unit="ps")
    dut.rx_rst_n.value = 0
    dut.tx_rst_n.value = 0
    for _ in range(4):
        await FallingEdge(dut.rx_clk1g)
    dut.rx_rst_n.value = 1
    dut.tx_rst_n.value = 1


# ----------------------------------------------------------------------------
# One case
# ----------------------------------------------------------------------------

class Schedule:
    """Register writes, drifts and duty-code forcing of a case.

    Writes and drifts after training are keyed by word clocks after the first one with trained set."""

    def __init__(self, case):
        self.writes = [(FIRST_WRITE + index, int(address), int(data))
                       for index, (address, data) in enumerate(case.get("registers", {}).items())]
        self.readback = []
        self.armed = False
        self.later = sorted((int(after), int(address), int(data)) for after, address, data in case.get("writes", []))
        self.drifts = sorted((int(after), float(ps)) for after, ps in case.get("drift", []))
        self.votes = [(int(after), int(words), str(pattern)) for after, words, pattern in case.get("votes", [])]
        self.force = case.get("duty_force")
        self.across = case.get("wrap")

    def arm(self, index, data):
        """Place the writes and drifts after training once training is first seen.

        A case that asks for a wrap names the two positions beside it, and its drifts are then
        turned so that data, from where training left it, moves towards that wrap."""
        self.writes += [(index + after, address, data) for after, address, data in self.later]
        self.writes.sort(key=lambda write: write[0])
        sign = 1.0
        if self.across:
            below, above = self.across
            # A clock path moved later moves data to earlier positions, so data at or past the wrap
            # needs a later clock and data before it an earlier one.
            sign = 1.0 if (data - above) % 16 < 8 else -1.0
        self.drifts = [(index + after, sign * ps) for after, ps in self.drifts]
        self.votes = [(index + after, words, pattern) for after, words, pattern in self.votes]
        self.later = []
        self.armed = True

    def drift(self, index, trained):
        """Picoseconds to move the clock path by at this word clock."""
        total = 0.0
        while trained is not None and self.drifts and self.drifts[0][0] <= index:
            total += self.drifts.pop(0)[1]
        return total

    def pattern(self, index):
        """The vote pattern forced on the early and late bits of this word clock, if any."""
        if not self.armed:
            return None
        for start, words, pattern in self.votes:
            if start <= index < start + words:
                return pattern
        return None

    def duty_offset(self, dut):
        """Codes added to the logic's duty code before the model sees it, while the named
        internal signal holds the named value (the delay search of the trim block)."""
        if not self.force:
            return 0
        signal = dut
        for name in self.force["while"][:-1]:
            signal = getattr(signal, name)
        return self.force["offset"] if value(signal) == self.force["while"][-1] else 0


async def run_case(dut, tables, case):
    link = lanemodel.Link(tables, skew=case.get("skew", 0.0), seed=case.get("seed", 1),
                          eye_scale=case.get("eye_scale", 1.0), transitions=case.get("transitions", True))
    schedule = Schedule(dict(case))
    trace = {name: [] for name in TRACE}
    limit = case.get("max_words", MAX_WORDS)
    tracking = case.get("tracking", TRACKING)
    fall_last = 0
    prbs = False
    finished = None
    trained_at = None

    await reset(dut)
    await RisingEdge(dut.clk_word)
    for index in range(limit):
        await ReadOnly()
        outputs = {
            "d": gray_to_binary(value(dut.pos_data)), "e": gray_to_binary(value(dut.pos_early)),
            "l": gray_to_binary(value(dut.pos_late)), "duty_code": value(dut.duty_code), "trim": value(dut.trim_code),
            "chop": value(dut.chop), "dump": value(dut.dump), "rx_word": value(dut.rx_word),
            "valid": value(dut.rx_word_valid), "trained": value(dut.trained), "timeout": value(dut.train_timeout),
            "locked": value(dut.locked),
        }

        # lane model for this word clock
        if trained_at is None and outputs["trained"]:
            trained_at = index
            schedule.arm(index, outputs["d"])
        moved = schedule.drift(index, trained_at)
        if moved:
            link.drift(moved)
        offset = schedule.duty_offset(dut)
        if schedule.force:
            outputs["rise_code"] = value(dut.trims.rise_code)
        applied = min(63, max(0, outputs["duty_code"] + offset))
        word = link.word(applied, outputs["trim"], outputs["chop"], outputs["d"], outputs["e"], outputs["l"])
        rise, early, late = list(word["rise"]), list(word["early"]), list(word["late"])
        pattern = schedule.pattern(index)
        if pattern:
            early, late = forced_votes(rise, pattern)
        fall = [fall_last] + list(word["fall"][:-1])
        fall_last = int(word["fall"][-1])
        streams = {name: nibbles([int(bit) for bit in bits])
                   for name, bits in (("rx_rise", rise), ("rx_fall", fall), ("rx_early", early), ("rx_late", late))}

        # first 1 GHz cycle: nibbles, trim decisions, status reads
        await FallingEdge(dut.rx_clk1g)
        for name, values in streams.items():
            getattr(dut, name).value = values[0]
        dut.up_rise.value = int(word["up_rise"])
        dut.up_fall.value = int(word["up_fall"])
        dut.dup.value = int(word["dup"])
        dut.reg_write.value = 0
        trims = await read_register(dut, REG_TRIM)
        positions = await read_register(dut, REG_POSITIONS)
        status = await read_register(dut, REG_WORD)
        stage = await read_register(dut, REG_STAGE)
        errors = await read_register(dut, REG_ERRORS)
        if trims & 0x3F != outputs["trim"]:
            raise AssertionError(f"word clock {index}: status_trim {trims:#06x} disagrees with trim_code {outputs['trim']}")
        if schedule.readback:
            address, data = schedule.readback.pop()
            if await read_register(dut, address) != data:
                raise AssertionError(f"word clock {index}: register {address:#04x} did not take {data:#x}")
        if (positions & 0xF, positions >> 4 & 0xF, positions >> 8 & 0xF) != (outputs["d"], outputs["e"], outputs["l"]):
            raise AssertionError(f"word clock {index}: status_positions {positions:#05x} disagrees with the Gray "
                                 f"codes {outputs['d']} {outputs['e']} {outputs['l']}")

        # second 1 GHz cycle: nibbles, register writes
        await FallingEdge(dut.rx_clk1g)
        for name, values in streams.items():
            getattr(dut, name).value = values[1]
        if schedule.writes and schedule.writes[0][0] <= index:
            _, address, data = schedule.writes.pop(0)
            if address != REG_CONTROL:
                schedule.readback.append((address, data))
            dut.reg_addr.value = address
            dut.reg_wdata.value = data
            dut.reg_write.value = 1

        # record
        outputs.update({"duty": trims >> 8 & 0x3F, "stage": stage, "offset": status & 0xF, "aligned": status >> 8 & 1,
                        "errors": errors,
                        "sent": word_of([int(bit) for bit in word["sent"]]), "up_rise": int(word["up_rise"]),
                        "up_fall": int(word["up_fall"]), "dup": int(word["dup"]), "applied_duty": applied})
        for name in TRACE + ("rise_code",):
            if name in outputs:
                trace.setdefault(name, []).append(outputs[name])

        # The TX sends PRBS7 while the RX side is aligned and the preamble otherwise. Link has no call
        # back to the preamble, so a retrain clears its PRBS flag directly.
        if not prbs and outputs["aligned"]:
            link.send_prbs()
            prbs = True
        elif prbs and not outputs["aligned"]:
            link.prbs_on = False
            prbs = False

        if finished is None and (outputs["trained"] or outputs["timeout"]):
            finished = index
        if finished is not None and index >= finished + tracking:
            break

        await RisingEdge(dut.clk_word)

    # a write queued on the last word clock lands with the next case's reset
    dut.reg_write.value = 0
    return trace


# ----------------------------------------------------------------------------
# Test
# ----------------------------------------------------------------------------

@cocotb.test()
async def cases(dut):
    folder = Path(os.environ["KNITPHASE_LOGIC_RUN"])
    tables = json.loads((folder / "tables.json").read_text())
    request = json.loads((folder / "cases.json").read_text())
    Clock(dut.rx_clk1g, RX_PERIOD_PS, unit="ps").start()
    Clock(dut.tx_clk2g, TX_PERIOD_PS, unit="ps").start()

    traces = []
    for case in request["cases"]:
        traces.append(await run_case(dut, tables[case["tables"]], case))
    (folder / "results.json").write_text(json.dumps({"complete": True, "cases": traces}))
