# ----------------------------------------------------------------------------
# tap_mux.py    writes the tap_in and tap_tree schematics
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

SPLIT_INVERTER     = 2
SPLIT_PASS         = 1
LEAF               = (3, 3)
PAIR               = 3
QUAD               = (3, 3)
ROOT               = (4, 5)
SPLIT_OUT          = 3
SPLIT_OUT_INVERTER = 6
DRIVER             = 10
LATCH              = 1
RESET              = 3

# select line drivers, latch output and complement, with the gates on each line
SELECT = {0: (3, 4, 8), 1: (2, 3, 4), 2: (2, 2, 2), 3: (4, 6, 16)}

# ----------------------------------------------------------------------------
# Gray position code
# ----------------------------------------------------------------------------


def gray(position):
    return position ^ (position >> 1)


def leaf_inputs(address):
    """Position n < 8 and position 15 - n share a leaf, told apart by the polarity bit alone."""
    position = next(n for n in range(8) if gray(n) == address)
    assert gray(15 - position) == gray(position) ^ 0b1000
    return f"true{position}", f"comp{7 - position}"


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

    def write(self, path, notes, clock_nets, loaded_ports=()):
        self.nets += [net for net in loaded_ports if net not in self.nets]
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


def clocked_inverter(sheet, data, out, on, on_n, fins, reason, stack, fins_p=None, reason_p=None):
    sheet.device("p", f"{stack}_up", data, "vdd", fins_p or fins, reason_p or reason)
    sheet.device("p", out, on_n, f"{stack}_up", fins_p or fins, reason_p or reason)
    sheet.device("n", out, on, f"{stack}_down", fins, reason)
    sheet.device("n", f"{stack}_down", data, "vss", fins, reason)


def latch(sheet, data, store, out, on, on_n, name, out_fins=LATCH, reason="latch output", static=True,
          reset=None):
    """Pass gate into a storage node, inverter out, clocked feedback while closed."""
    pass_gate(sheet, data, store, on, on_n, LATCH, "latch input")
    inverter(sheet, store, out, out_fins, reason)
    if static:
        clocked_inverter(sheet, out, store, on_n, on, LATCH, "latch feedback", f"{name}_hold")
    if reset:
        sheet.device("p", store, reset, "vdd", RESET, "outruns the latch input")


def select_mux(sheet, low, high, out, bit, fins, reason):
    """Two clocked inverters on one output, data device at the rail, enable device at the output."""
    fins_n, fins_p = fins
    reason_p = "rise matches the fall" if fins_p != fins_n else reason
    for data, on, on_n, side in ((low, f"select_n{bit}", f"select{bit}", "low"),
                                 (high, f"select{bit}", f"select_n{bit}", "high")):
        clocked_inverter(sheet, data, out, on, on_n, fins_n, reason, f"{out}_{side}", fins_p, reason_p)


# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------


def build_in(name="tap_in"):
    sheet = Sheet(name, "tap splitters and polarity leaves of one tap_mux")
    for tap in range(8):
        sheet.port("ipin", f"t{tap}")
    sheet.port("ipin", "select3")
    sheet.port("ipin", "select_n3")
    for address in range(8):
        sheet.port("opin", f"leaf{address}")
    sheet.port("iopin", "vdd")
    sheet.port("iopin", "vss")

    # Tap splitters
    sheet.group("Tap splitters", "The pass gate matches the inverter, so both polarities of a tap leave together.")
    for tap in range(8):
        inverter(sheet, f"t{tap}", f"comp{tap}", SPLIT_INVERTER, "tap load limit")
        pass_gate(sheet, f"t{tap}", f"true{tap}", "vdd", "vss", SPLIT_PASS, "delay matches the inverter")

    # Polarity leaves
    sheet.group("Polarity leaves", "Leaf g holds position n and 15 - n, where g = n ^ n>>1 on p[2:0].")
    for address in range(8):
        true, comp = leaf_inputs(address)
        select_mux(sheet, true, comp, f"leaf{address}", 3, LEAF, "leaf input, same load on every tap")

    clock_nets = {net for net in sheet.nets if net.startswith(("true", "comp", "leaf"))}
    clock_nets |= {f"leaf{address}" for address in range(8)}
    notes = (f"This drawing was written by cells/gen/tap_mux.py.\n"
             f"The input network of tap_mux, and the load that each of its three multiplexers puts on a tap.\n"
             f"Position n < 8 and position 15 - n share a leaf, told apart by the polarity select3.\n"
             f"The leaf outputs carry their wire load here; tap_tree adds none.\n"
             f"{sheet.count['n'] + sheet.count['p']} transistors.")
    return sheet, notes, clock_nets, [f"leaf{address}" for address in range(8)]


def build_tree(name="tap_tree"):
    sheet = Sheet(name, "tap tree, outputs and Gray position register of one tap_mux")
    for address in range(8):
        sheet.port("ipin", f"leaf{address}")
    for bit in range(4):
        sheet.port("ipin", f"p{bit}")
    sheet.port("ipin", "rst_n")
    sheet.port("opin", "select3")
    sheet.port("opin", "select_n3")
    sheet.port("opin", "ck")
    sheet.port("opin", "ckb")
    sheet.port("iopin", "vdd")
    sheet.port("iopin", "vss")

    # Tap tree
    sheet.group("Tap tree", "p0 picks a leaf pair, p1 a quad, p2 the root input.")
    for pair in range(4):
        for address, on, on_n in ((2 * pair, "select_n0", "select0"), (2 * pair + 1, "select0", "select_n0")):
            pass_gate(sheet, f"leaf{address}", f"pair{pair}", on, on_n, PAIR, "one gate, both edges alike")
    for quad in range(2):
        select_mux(sheet, f"pair{2 * quad}", f"pair{2 * quad + 1}", f"quad{quad}", 1, QUAD,
                   "restores the edge after the pass gate")
    select_mux(sheet, "quad0", "quad1", "merged_n", 2, ROOT, "drives the output split")

    # Outputs
    sheet.group("Outputs", "ck and ckb drivers and loads are equal, the pass gate matches the inverter.")
    pass_gate(sheet, "merged_n", "ck_drive", "vdd", "vss", SPLIT_OUT, "delay matches the inverter")
    inverter(sheet, "merged_n", "ckb_drive", SPLIT_OUT_INVERTER, "edge matches the pass gate")
    inverter(sheet, "ck_drive", "ck", DRIVER, "20 fins outside, 24 of latch clock")
    inverter(sheet, "ckb_drive", "ckb", DRIVER, "20 fins outside, 24 of latch clock")

    # Position register
    sheet.group("Position register",
                "Rising-edge capture of p, then a falling-edge stage that reset forces to position 0.")
    for bit in range(4):
        out_fins, complement_fins, gates = SELECT[bit]
        latch(sheet, f"p{bit}", f"first{bit}", f"first_n{bit}", "ckb", "ck", f"first{bit}", static=False)
        latch(sheet, f"first_n{bit}", f"middle_n{bit}", f"middle{bit}", "ck", "ckb", f"middle{bit}")
        latch(sheet, f"middle_n{bit}", f"stored_n{bit}", f"select{bit}", "ckb", "ck", f"stored{bit}",
              out_fins=out_fins, reason=f"drives {gates} enable gates", reset="released")
        inverter(sheet, f"select{bit}", f"select_n{bit}", complement_fins, f"drives {gates} enable gates")

    # Reset synchroniser
    sheet.group("Reset synchroniser",
                "rst_n forces both closing stages at once, release follows two falling edges. The first stage samples a constant zero, so it has no master.")
    latch(sheet, "vss", "sync2", "sync2_n", "ckb", "ck", "sync2", static=False, reset="rst_n")
    latch(sheet, "sync2_n", "sync3", "sync3_n", "ck", "ckb", "sync3", static=False)
    latch(sheet, "sync3_n", "sync4", "released", "ckb", "ck", "sync4", out_fins=2, reason="drives four resets",
          static=False, reset="rst_n")

    clock_nets = {net for net in sheet.nets if net.startswith(("pair", "quad", "merged", "ck_drive", "ckb_drive"))}
    notes = (f"This drawing was written by cells/gen/tap_mux.py.\n"
             f"Position n (Gray code p = n ^ n>>1) selects tap n for n < 8 and the complement of tap n - 8 "
             f"otherwise.\nEvery path from a tap to ck passes the same gates and loads: splitter, leaf, "
             f"pass gate, two clocked inverters, output split.\n"
             f"A one-step move switches exactly one mux on the selected path, while its old and new inputs "
             f"are both low.\nReset forces position 0, so the clock that runs the register never stops.\n"
             f"{sheet.count['n'] + sheet.count['p']} transistors.")
    return sheet, notes, clock_nets, ["select3", "select_n3"]


def main():
    parser = argparse.ArgumentParser(description="write the tap_in and tap_tree schematics")
    parser.add_argument("--out", default=None, help="folder, default cells/")
    args = parser.parse_args()
    for name, build in (("tap_in", build_in), ("tap_tree", build_tree)):
        sheet, notes, clock_nets, loaded_ports = build(name)
        path = Path(args.out or CELLS) / f"{name}.sch"
        sheet.write(path, notes, clock_nets, loaded_ports)
        print(f"{path}: {sheet.count['n'] + sheet.count['p']} transistors")


if __name__ == "__main__":
    main()
