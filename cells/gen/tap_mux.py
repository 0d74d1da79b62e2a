# ----------------------------------------------------------------------------
# tap_mux.py    writes the tap_mux schematic from a device list
# ----------------------------------------------------------------------------

import argparse
from pathlib import Path

CELLS = Path(__file__).resolve().parent.parent

RULE = "-" * 48
COLUMN = 340
ROW = 110
ROWS = 12

# ----------------------------------------------------------------------------
# Sizes (fins)
# ----------------------------------------------------------------------------

SPLIT_INVERTER = 2
SPLIT_PASS = 1
LEG_INPUT_N = 3
LEG_INPUT_P = 3
LEG_ENABLE_N = 3
LEG_ENABLE_P = 3
GROUP_N = 4
GROUP_P = 1
MERGE_STACK = 3
MERGE_SINGLE = 2
SPLIT_OUT = 3
SPLIT_OUT_INVERTER = 4
DRIVER = 10
NOR_STACK = 4
DECODE_N = 2
DECODE_P = 3
LATCH = 1
LATCH_OUT = 2
RESET = 3

# ----------------------------------------------------------------------------
# Gray position code
# ----------------------------------------------------------------------------


def gray(position):
    return position ^ (position >> 1)


# Groups share the top two code bits, legs inside a group are told apart by the
# lower two. Positions 8 to 15 take the complement of tap position - 8.
GROUPS = []
for upper in (0b00, 0b01, 0b11, 0b10):
    legs = [position for position in range(16) if gray(position) >> 2 == upper]
    GROUPS.append((upper, legs))


def lower_line(code):
    return f"lower_{code >> 1 & 1}{code & 1}"


def leg_input(position):
    return f"true{position}" if position < 8 else f"comp{position - 8}"


# ----------------------------------------------------------------------------
# Sheet
# ----------------------------------------------------------------------------


class Sheet:
    """Devices set on a grid, every terminal ending in a net label."""

    def __init__(self, name, title):
        self.lines = ["v {xschem version=3.4.6 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
                      f"T {{{RULE}\n{name}.sch    {title}\n{RULE}}} -400 -800 0 0 0.3 0.3 {{}}"]
        self.labels = 0
        self.pins = 0
        self.nets = []
        self.ports = set()
        self.next_column = 0
        self.column = 0
        self.row = 0
        self.count = {"n": 0, "p": 0}

    def label(self, x, y, net, flip):
        self.labels += 1
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{self.labels} lab={net}}}")

    def port(self, kind, net):
        self.pins += 1
        self.ports.add(net)
        y = -650 + 30 * (self.pins - 1)
        self.lines.append(f"C {{{kind}.sym}} -400 {y} 0 0 {{name=p{self.pins} lab={net}}}")

    def text(self, x, y, words, size=0.2):
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 {size} {size} {{}}")

    def group(self, title, note=None):
        self.column = self.next_column
        self.next_column += 1
        self.row = 0
        self.text(self.column * COLUMN * 2 - 40, -130, title, 0.3)
        if note:
            self.text(self.column * COLUMN * 2 - 40, -90, note, 0.15)

    def device(self, kind, drain, gate, source, fins, reason):
        if self.row == ROWS:
            self.column = self.next_column
            self.next_column += 1
            self.row = 0
        x = self.column * COLUMN * 2
        y = self.row * ROW
        self.row += 1
        self.count[kind] += 1
        name = f"N{'M' if kind == 'n' else 'P'}{self.count[kind]}"
        model, symbol, body = ("nmos_lvt", "nfet", "vss") if kind == "n" else ("pmos_lvt", "pfet", "vdd")
        self.lines.append(f"C {{{symbol}.sym}} {x} {y} 0 0 {{name={name} model={model} L=20n nfin={fins}}}")
        self.text(x + 60, y + 10, f"{fins} {'fin' if fins == 1 else 'fins'}: {reason}")
        self.label(x + 20, y - 30, drain, 1)
        self.label(x - 20, y, gate, 0)
        self.label(x + 20, y + 30, source, 1)
        self.label(x + 20, y, body, 1)
        for net in (drain, gate, source):
            if net not in self.ports and net not in ("vdd", "vss") and net not in self.nets:
                self.nets.append(net)

    def write(self, path, notes, clock_nets):
        y0 = ROWS * ROW + 200
        self.text(-40, y0 - 90, "Wire loads", 0.3)
        for index, net in enumerate(self.nets):
            x = 120 * (index % 24)
            y = y0 + 80 * (index // 24)
            symbol = "wire_clk" if net in clock_nets else "wire"
            self.lines.append(f"C {{{symbol}.sym}} {x} {y} 0 0 {{name=CW{index + 1}}}")
            self.label(x, y - 20, net, 0)
        self.text(-400, 0, "Notes", 0.3)
        self.text(-400, 40, notes, 0.15)
        Path(path).write_text("\n".join(self.lines) + "\n")


# ----------------------------------------------------------------------------
# Gates
# ----------------------------------------------------------------------------


def inverter(sheet, data, out, fins, reason, fins_p=None):
    sheet.device("p", out, data, "vdd", fins_p or fins, reason)
    sheet.device("n", out, data, "vss", fins, reason)


def pass_gate(sheet, a, b, on, on_n, fins, reason):
    sheet.device("n", b, on, a, fins, reason)
    sheet.device("p", b, on_n, a, fins, reason)


def clocked_inverter(sheet, data, out, on, on_n, fins, reason, stack):
    sheet.device("p", f"{stack}_up", data, "vdd", fins, reason)
    sheet.device("p", out, on_n, f"{stack}_up", fins, reason)
    sheet.device("n", out, on, f"{stack}_down", fins, reason)
    sheet.device("n", f"{stack}_down", data, "vss", fins, reason)


def nor2(sheet, a, b, out, reason):
    sheet.device("p", f"{out}_up", a, "vdd", DECODE_P, reason)
    sheet.device("p", out, b, f"{out}_up", DECODE_P, reason)
    sheet.device("n", out, a, "vss", DECODE_N, reason)
    sheet.device("n", out, b, "vss", DECODE_N, reason)


def latch(sheet, data, store, out, on, on_n, name, out_fins=LATCH, static=True, reset=None):
    """Pass gate into a storage node, inverter out, clocked feedback while closed."""
    pass_gate(sheet, data, store, on, on_n, LATCH, "latch input")
    inverter(sheet, store, out, out_fins, "latch output" if out_fins == LATCH else "drives the decode")
    if static:
        clocked_inverter(sheet, out, store, on_n, on, LATCH, "latch feedback", f"{name}_hold")
    if reset:
        sheet.device("p", store, reset, "vdd", RESET, "outruns the latch input")


# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------


def build(name):
    sheet = Sheet(name, "sixteen-leg clock multiplexer with Gray position register")
    for tap in range(8):
        sheet.port("ipin", f"t{tap}")
    for bit in range(4):
        sheet.port("ipin", f"p{bit}")
    sheet.port("ipin", "rst_n")
    sheet.port("opin", "ck")
    sheet.port("opin", "ckb")
    sheet.port("iopin", "vdd")
    sheet.port("iopin", "vss")

    # Tap splitters
    sheet.group("Tap splitters", "The pass gate matches the inverter, so both polarities of a tap leave together.")
    for tap in range(8):
        inverter(sheet, f"t{tap}", f"comp{tap}", SPLIT_INVERTER, "tap load limit")
        pass_gate(sheet, f"t{tap}", f"true{tap}", "vdd", "vss", SPLIT_PASS, "delay matches the inverter")

    # Legs
    for index, (upper, legs) in enumerate(GROUPS):
        high = "bit3" if upper >> 1 else "bit_n3"
        low = "bit2" if upper & 1 else "bit_n2"
        out = f"legs{index}"
        sheet.group(f"Legs {legs[0]} to {legs[-1]}",
                    "Group enable in series at the foot, leg pull-ups in one chain." if index == 0 else None)
        chain = "vdd"
        for step, position in enumerate(legs):
            line = lower_line(gray(position))
            branch = f"{out}_branch{step}"
            sheet.device("n", out, leg_input(position), branch, LEG_INPUT_N, "leg input")
            sheet.device("n", branch, line, f"{out}_foot", LEG_ENABLE_N, "leg enable")
            node = out if step == 3 else f"{out}_chain{step}"
            sheet.device("p", node, leg_input(position), chain, LEG_INPUT_P, "leg input, rise matches fall")
            sheet.device("p", node, line, chain, LEG_ENABLE_P, "carries the selected leg")
            chain = node
        sheet.device("n", f"{out}_foot", high, f"{out}_tail", GROUP_N, "shared by four legs")
        sheet.device("n", f"{out}_tail", low, "vss", GROUP_N, "shared by four legs")
        sheet.device("p", out, high, "vdd", GROUP_P, "holds an idle group high")
        sheet.device("p", out, low, "vdd", GROUP_P, "holds an idle group high")

    # Merge and outputs
    sheet.group("Merge and outputs", "ck and ckb drivers and loads are equal, the pass gate matches the inverter.")
    for half, pair in (("merge_a", (0, 1)), ("merge_b", (2, 3))):
        for index in pair:
            sheet.device("p", half, f"legs{index}", "vdd", MERGE_SINGLE, "rise matches the stacked fall")
        for first, second in (pair, pair[::-1]):
            sheet.device("n", half, f"legs{first}", f"{half}_stack{first}", MERGE_STACK, "split stack")
            sheet.device("n", f"{half}_stack{first}", f"legs{second}", "vss", MERGE_STACK, "split stack")
    sheet.device("p", "merged_stack", "merge_a", "vdd", NOR_STACK, "two in series")
    sheet.device("p", "merged_n", "merge_b", "merged_stack", NOR_STACK, "two in series")
    sheet.device("n", "merged_n", "merge_a", "vss", MERGE_SINGLE, "fall matches the stacked rise")
    sheet.device("n", "merged_n", "merge_b", "vss", MERGE_SINGLE, "fall matches the stacked rise")
    pass_gate(sheet, "merged_n", "ck_drive", "vdd", "vss", SPLIT_OUT, "delay matches the inverter")
    inverter(sheet, "merged_n", "ckb_drive", SPLIT_OUT_INVERTER, "edge matches the pass gate")
    inverter(sheet, "ck_drive", "ck", DRIVER, "20 fins outside, 24 of latch clock")
    inverter(sheet, "ckb_drive", "ckb", DRIVER, "20 fins outside, 24 of latch clock")

    # Position register
    sheet.group("Position register",
                "Rising-edge capture of p, then a falling-edge stage that reset forces to position 0.")
    for bit in range(4):
        latch(sheet, f"p{bit}", f"first{bit}", f"first_n{bit}", "ckb", "ck", f"first{bit}", static=False)
        latch(sheet, f"first_n{bit}", f"middle_n{bit}", f"middle{bit}", "ck", "ckb", f"middle{bit}")
        latch(sheet, f"middle_n{bit}", f"bit_n{bit}", f"bit{bit}", "ckb", "ck", f"bit{bit}",
              out_fins=LATCH_OUT, reset="released")

    # Lower code decode
    sheet.group("Lower code decode")
    nor2(sheet, "bit1", "bit0", "lower_00", "four leg enables")
    nor2(sheet, "bit1", "bit_n0", "lower_01", "four leg enables")
    nor2(sheet, "bit_n1", "bit_n0", "lower_11", "four leg enables")
    nor2(sheet, "bit_n1", "bit0", "lower_10", "four leg enables")

    # Reset synchroniser
    sheet.group("Reset synchroniser",
                "rst_n forces both closing stages at once, release follows two falling edges. The first stage samples a constant zero, so it has no master.")
    latch(sheet, "vss", "sync2", "sync2_n", "ckb", "ck", "sync2", static=False, reset="rst_n")
    latch(sheet, "sync2_n", "sync3", "sync3_n", "ck", "ckb", "sync3", static=False)
    latch(sheet, "sync3_n", "sync4", "released", "ckb", "ck", "sync4", out_fins=LATCH_OUT,
          static=False, reset="rst_n")

    clock_nets = {net for net in sheet.nets if net.startswith(("true", "comp", "legs", "merge", "ck_drive",
                                                               "ckb_drive"))}
    notes = (f"This drawing was written by cells/gen/tap_mux.py.\n"
             f"Position n (Gray code p = n ^ n>>1) enables one leg: tap n for n < 8, the complement of tap n - 8 "
             f"otherwise.\nEvery register state enables exactly one leg, and reset forces position 0, "
             f"so the clock that runs the register never stops.\n"
             f"The register closes on the falling edge of ck, and a move reaches the legs while the old "
             f"and new leg inputs are both low.\n{sheet.count['n'] + sheet.count['p']} transistors.")
    return sheet, notes, clock_nets


def main():
    parser = argparse.ArgumentParser(description="write the tap_mux schematic")
    parser.add_argument("--name", default="tap_mux")
    parser.add_argument("--out", default=None)
    args = parser.parse_args()
    sheet, notes, clock_nets = build(args.name)
    path = Path(args.out) if args.out else CELLS / f"{args.name}.sch"
    sheet.write(path, notes, clock_nets)
    print(f"{path}: {sheet.count['n'] + sheet.count['p']} transistors")


if __name__ == "__main__":
    main()
