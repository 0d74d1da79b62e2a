# ----------------------------------------------------------------------------
# clk_rx.py    Writes the clk_rx schematic from its device table
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

CELLS = Path(__file__).resolve().parent.parent
RULE = "-" * 60


# ----------------------------------------------------------------------------
# Sheet
# ----------------------------------------------------------------------------

class Sheet:
    """An xschem sheet of devices joined by net labels, laid out in rows."""

    def __init__(self, name, description, note):
        self.name = name
        self.lines = ["v {xschem version=3.4.6 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
                      f"T {{{RULE}\n{name}    {description}\n{RULE}\n{note}}} -420 -300 0 0 0.3 0.3 {{}}"]
        self.labels = 0
        self.column = 0
        self.row = 0
        self.wires = []

    def label(self, x, y, net):
        self.labels += 1
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 0 {{name=l{self.labels} lab={net}}}")

    def ports(self, kinds):
        for index, (kind, net) in enumerate(kinds):
            self.lines.append(f"C {{{kind}.sym}} -420 {-200 + 40 * index} 0 0 {{name=p{index + 1} lab={net}}}")

    def group(self, title):
        self.row += 1
        self.column = 0
        self.lines.append(f"T {{---- {title} ----}} -60 {self.row * 300 - 100} 0 0 0.25 0.25 {{}}")

    def place(self):
        x, y = self.column * 220, self.row * 300
        self.column += 1
        return x, y

    def fet(self, name, drain, gate, source, fins, reason):
        x, y = self.place()
        kind, body = ("pfet", "vdd") if name.startswith("NP") else ("nfet", "vss")
        model = "pmos_lvt" if kind == "pfet" else "nmos_lvt"
        self.lines.append(f"C {{{kind}.sym}} {x} {y} 0 0 {{name={name} model={model} L=20n nfin={fins}}}")
        self.label(x + 20, y - 30, drain)
        self.label(x - 20, y, gate)
        self.label(x + 20, y + 30, source)
        self.label(x + 20, y, body)
        self.lines.append(f"T {{{reason}}} {x + 40} {y + 40} 0 0 0.15 0.15 {{}}")

    def passive(self, symbol, name, top, bottom, value, reason):
        x, y = self.place()
        self.lines.append(f"C {{{symbol}.sym}} {x} {y} 0 0 {{name={name} value=\"{value}\" m=1}}")
        self.label(x, y - 30, top)
        self.label(x, y + 30, bottom)
        self.lines.append(f"T {{{reason}}} {x + 20} {y + 40} 0 0 0.15 0.15 {{}}")

    def wire(self, net, clock=False):
        self.wires.append((net, clock))

    def write(self):
        self.group("wire loads")
        for index, (net, clock) in enumerate(self.wires):
            x, y = (index % 12) * 80, self.row * 300 + 100 * (index // 12)
            symbol = "wire_clk" if clock else "wire"
            self.lines.append(f"C {{{symbol}.sym}} {x} {y} 0 0 {{name=CW{index + 1}}}")
            self.label(x, y - 20, net)
        path = CELLS / f"{self.name}.sch"
        path.write_text("\n".join(self.lines) + "\n")
        return path


# ----------------------------------------------------------------------------
# clk_rx
# ----------------------------------------------------------------------------

# trim leg fins by code bit
LEGS = (1, 2, 4, 8)


def build():
    sheet = Sheet("clk_rx", "Replica-biased clock receiver with 4-bit duty trim",
                  "Drawing written by cells/gen/clk_rx.py. rst_n is not used: the bias settles without it.")
    sheet.ports([("ipin", "pad"), ("opin", "ck"), ("ipin", "duty0"), ("ipin", "duty1"), ("ipin", "duty2"),
                 ("ipin", "duty3"), ("ipin", "rst_n"), ("iopin", "vdd"), ("iopin", "vss")])

    sheet.group("coupling and replica bias")
    sheet.passive("capa", "C1", "pad", "in", "'100f*cspread'", "100 fF: corner far below 2 GHz")
    sheet.passive("res", "R1", "in", "rep", "'5k*rspread'", "5k: bias settles in 6 ns")
    sheet.fet("NPR", "rep", "rep", "vdd", 4, "4 fins: copy of NP1")
    sheet.fet("NMR", "rep", "rep", "vss", 4, "4 fins: copy of NM1")

    sheet.group("first stage")
    sheet.fet("NP1", "amp", "in", "vdd", 4, "4 fins: small pad load")
    sheet.fet("NM1", "amp", "in", "vss", 4, "4 fins: small pad load")

    sheet.group("second stage and duty trim")
    sheet.fet("NP2", "swing", "amp", "vdd", 4, "4 fins: sets the trim step")
    sheet.fet("NM2", "swing", "amp", "vss", 4, "4 fins: sets the trim step")
    for bit in range(4):
        sheet.fet(f"NPB{bit}", f"db{bit}", f"duty{bit}", "vdd", 1, "1 fin: static code")
        sheet.fet(f"NMB{bit}", f"db{bit}", f"duty{bit}", "vss", 1, "1 fin: static code")
    for bit, fins in enumerate(LEGS):
        weight = f"{fins} fin{'s' if fins > 1 else ''}: bit {bit} weight"
        sheet.fet(f"NPT{bit}", f"pu{bit}", "amp", "vdd", fins, weight)
        sheet.fet(f"NPS{bit}", "swing", f"db{bit}", f"pu{bit}", fins, f"{weight}, on at 1")
        sheet.fet(f"NNT{bit}", f"pd{bit}", "amp", "vss", fins, weight)
        sheet.fet(f"NNS{bit}", "swing", f"db{bit}", f"pd{bit}", fins, f"{weight}, on at 0")

    sheet.group("output buffer")
    sheet.fet("NP3", "ckb", "swing", "vdd", 4, "4 fins: restores full swing")
    sheet.fet("NM3", "ckb", "swing", "vss", 4, "4 fins: restores full swing")
    sheet.fet("NP4", "ck", "ckb", "vdd", 16, "16 fins: drives 148 fins of stage 0, edges under 12 ps at ss")
    sheet.fet("NM4", "ck", "ckb", "vss", 16, "16 fins: drives 148 fins of stage 0, edges under 12 ps at ss")

    for net in ("in", "rep", "amp", "swing", "ckb"):
        sheet.wire(net)
    for bit in range(4):
        for net in (f"db{bit}", f"pu{bit}", f"pd{bit}"):
            sheet.wire(net)
    return sheet.write()


if __name__ == "__main__":
    print(build())
    sys.exit(0)
