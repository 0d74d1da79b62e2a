#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# dl_stage.py    writes the delay stage schematic
# ----------------------------------------------------------------------------

from pathlib import Path

CELLS = Path(__file__).resolve().parent.parent
RULE = "-" * 60


class Sheet:
    """An xschem sheet of labelled devices in rows, the form of every cell here."""

    def __init__(self, name, description):
        self.lines = ["v {xschem version=3.4.6 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
                      f"T {{{RULE}\n{name}.sch    {description}\n{RULE}}} -400 -620 0 0 0.3 0.3 {{}}"]
        self.name = name
        self.labels = 0
        self.wires = 0
        self.y = 0

    def label(self, x, y, net):
        self.labels += 1
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 0 {{name=l{self.labels} lab={net}}}")

    def ports(self, kinds):
        """Ports in subcircuit order, given as {net: ipin, opin or iopin}."""
        for index, (net, kind) in enumerate(kinds.items()):
            self.lines.append(f"C {{{kind}.sym}} {-400 + 100 * (index // 10)} {-460 + 30 * (index % 10)} 0 0 "
                              f"{{name=p{index + 1} lab={net}}}")

    def text(self, words, size=0.2, dy=30):
        self.lines.append(f"T {{{words}}} 0 {self.y} 0 0 {size} {size} {{}}")
        self.y += dy

    def title(self, words):
        self.y += 60
        self.text(f"---- {words} ----", 0.3, 40)

    def row(self, devices):
        """devices: (name, drain, gate, source, fins, reason); names starting NP or with P_ are pmos."""
        for column, (name, drain, gate, source, fins, reason) in enumerate(devices):
            x, y = 240 * column, self.y + 60
            pmos = name.startswith("NP")
            symbol, model, body = ("pfet", "pmos_lvt", "vdd") if pmos else ("nfet", "nmos_lvt", "vss")
            self.lines.append(f"C {{{symbol}.sym}} {x} {y} 0 0 {{name={name} model={model} L=20n nfin={fins}}}")
            self.lines.append(f"T {{{fins} fin{'s' if fins > 1 else ''}: {reason}}} {x - 20} {y + 40} 0 0 0.2 0.2 {{}}")
            self.label(x + 20, y - 30, drain)
            self.label(x - 20, y, gate)
            self.label(x + 20, y + 30, source)
            self.label(x + 20, y, body)
        self.y += 140

    def wire(self, nets, symbol="wire_clk"):
        for column, net in enumerate(nets):
            self.wires += 1
            x, y = 240 * column, self.y + 40
            self.lines.append(f"C {{{symbol}.sym}} {x} {y} 0 0 {{name=CW{self.wires}}}")
            self.label(x, y - 20, net)
        self.y += 80

    def write(self, folder=CELLS):
        path = Path(folder) / f"{self.name}.sch"
        path.write_text("\n".join(self.lines) + "\n")
        return path


# ----------------------------------------------------------------------------
# Sizes (fins, N then P)
# ----------------------------------------------------------------------------

DRIVE        = {1: (27, 27), 2: (31, 24)}
LEG          = {1: (47, 47), 2: (51, 40)}
BITS         = 6
SWITCH_N     = {0: 5,  1: 11,  2: 24,  3: 49,  4: 101, 5: 204}
SWITCH_P     = {0: 3,  1: 7,   2: 16,  3: 33,  4: 67,  5: 136}
CAP_N        = {0: 5,  1: 10,  2: 21,  3: 43,  4: 87,  5: 175}
CAP_P        = {0: 5,  1: 9,   2: 19,  3: 40,  4: 81,  5: 164}


def inverter(sheet, number, source, drain):
    """Inverter with a stacked second leg, enabled at full speed only."""
    (fins_n, fins_p), (leg_n, leg_p) = DRIVE[number], LEG[number]
    upper, lower = f"{drain}_up", f"{drain}_down"
    sheet.title(f"Inverter {source} to {drain}, split drive")
    sheet.row([(f"NP{number}", drain, source, "vdd", fins_p, "drives alone at half speed, P/N sets the race balance"),
               (f"NM{number}", drain, source, "vss", fins_n, "drives alone at half speed"),
               (f"NPL{number}", drain, source, upper, leg_p, "stacked leg matches the main drive"),
               (f"NML{number}", drain, source, lower, leg_n, "stacked leg matches the main drive"),
               (f"NPE{number}", upper, "half", "vdd", leg_p, "leg enable, off at half = 1"),
               (f"NME{number}", lower, "halfb", "vss", leg_n, "leg enable, off at half = 1")])
    sheet.wire([upper, lower])


def stage():
    sheet = Sheet("dl_stage", "delay stage, switched-capacitor trim, split drive")
    sheet.ports({"in": "ipin", "out": "opin", "mid": "opin", "half": "ipin", "halfb": "ipin",
                 **{f"trim{bit}": "ipin" for bit in range(BITS)}, **{f"trimb{bit}": "ipin" for bit in range(BITS)},
                 "vdd": "iopin", "vss": "iopin"})

    sheet.y = -160
    sheet.text("The drawing is written by cells/gen/dl_stage.py. Code and mode complements come from delay_line,")
    sheet.text("once for the nine stages. Half speed turns off one leg of each inverter, which halves every current")
    sheet.text("and so doubles the delay at every code. The trim load sits on mid only, where both edges pass.")
    sheet.text("Each inverter keeps its own leg enables. Legs of both inverters on one enable pair join mid to out")
    sheet.text("through the idle rail at half speed, which cut the delay ratio to 1.7.")

    inverter(sheet, 1, "in", "mid")
    inverter(sheet, 2, "mid", "out")

    # switched capacitors
    sheet.title(f"Trim bits 0 to {BITS - 1}, switched gate capacitors on mid")
    sheet.text("The N gate capacitor loads the upper half of the swing and the P one the lower half. The second")
    sheet.text("inverter's 82:64 N:P fins even the two edge races at the T/2 code, and the capacitor ratio (52:48)")
    sheet.text("with the switch ratio (3:2 N:P) keeps that balance from ss to ff. An unused bit's node floats")
    sheet.text("between its off switch and the capacitor gates, where its level does not matter. The decks' rshunt")
    sheet.text("gives it a DC path for the operating point.")
    sheet.text("Every bit is switched, because a varactor bit's weight against the switched bits moved by a quarter")
    sheet.text("over the corners. Each switch pair has as many fins as its capacitors, so a bit's weight barely")
    sheet.text("depends on the edge rate of mid. Each switched node carries its own wire load, so doubled wire shortens the")
    sheet.text("carry into bit k by k - 1 wire loads. Bits 0 and 5 are sized to keep every step inside 0 to 3 ps")
    sheet.text("over the corners at both wire loads.")
    for bit in range(BITS):
        node = f"mid_trim{bit}"
        sheet.row([(f"NMS{bit}", "mid", f"trim{bit}", node, SWITCH_N[bit], "switch, 3:2 N:P evens the races"),
                   (f"NPS{bit}", "mid", f"trimb{bit}", node, SWITCH_P[bit], "switch, 3:2 N:P evens the races"),
                   (f"NMC{bit}", "vss", node, "vss", CAP_N[bit], f"{1 << bit} LSB with wire and switch, N part"),
                   (f"NPC{bit}", "vdd", node, "vdd", CAP_P[bit], f"{1 << bit} LSB with wire and switch, P part")])
        sheet.wire([node])
    return sheet


if __name__ == "__main__":
    import sys
    print(stage().write(*sys.argv[1:2]))
