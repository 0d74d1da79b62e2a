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
# Sizes
# ----------------------------------------------------------------------------

DRIVE        = {1: 4,  2: 3}
LEG          = {1: 7,  2: 5}
VARACTOR     = 3
SWITCH       = {2: 3,  3: 5,   4: 10,  5: 20}
CAP_N        = {2: 7,  3: 16,  4: 35,  5: 70}
CAP_P        = {2: 5,  3: 10,  4: 21,  5: 42}
BITS         = 6
KEEPER       = 1


def inverter(sheet, number, source, drain):
    """Inverter with a second leg enabled at full speed only."""
    upper, lower = f"{drain}_up", f"{drain}_down"
    sheet.title(f"Inverter {source} to {drain}, split drive")
    sheet.row([(f"NP{number}", drain, source, "vdd", DRIVE[number], "drives alone at half speed"),
               (f"NM{number}", drain, source, "vss", DRIVE[number], "drives alone at half speed"),
               (f"NPL{number}", drain, source, upper, LEG[number], "stacked leg matches the main drive"),
               (f"NML{number}", drain, source, lower, LEG[number], "stacked leg matches the main drive"),
               (f"NPE{number}", upper, "half", "vdd", LEG[number], "leg enable, off at half = 1"),
               (f"NME{number}", lower, "halfb", "vss", LEG[number], "leg enable, off at half = 1")])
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

    inverter(sheet, 1, "in", "mid")
    inverter(sheet, 2, "mid", "out")

    # low bits
    sheet.title("Trim bits 0 and 1, varactors on mid")
    sheet.row([(f"NPV{bit}", f"trim{bit}", "mid", f"trim{bit}", VARACTOR << bit, f"{1 << bit} LSB, on at trim{bit} = 1")
               for bit in range(2)] +
              [(f"NMV{bit}", f"trimb{bit}", "mid", f"trimb{bit}", VARACTOR << bit, f"{1 << bit} LSB, on at trim{bit} = 1")
               for bit in range(2)])

    # switched capacitors
    sheet.title(f"Trim bits 2 to {BITS - 1}, switched gate capacitors on mid")
    sheet.text("A transmission gate passes both edges alike. The N gate capacitor loads the upper half of the swing")
    sheet.text("and the P one the lower half, and their ratio evens the two edge races. The keeper parks an unused")
    sheet.text("bit at vss, so the inner node has a DC path for the operating point.")
    for bit in range(2, BITS):
        node = f"mid_trim{bit}"
        sheet.row([(f"NMS{bit}", "mid", f"trim{bit}", node, SWITCH[bit], "switch RC well under the stage"),
                   (f"NPS{bit}", "mid", f"trimb{bit}", node, SWITCH[bit], "switch RC well under the stage"),
                   (f"NMC{bit}", "vss", node, "vss", CAP_N[bit], f"{1 << bit} LSB with wire, N part"),
                   (f"NPC{bit}", "vdd", node, "vdd", CAP_P[bit], f"{1 << bit} LSB with wire, P part"),
                   (f"NMK{bit}", node, f"trimb{bit}", "vss", KEEPER, "keeper, bit parked low")])
        sheet.wire([node])
    return sheet


if __name__ == "__main__":
    import sys
    print(stage().write(*sys.argv[1:2]))
