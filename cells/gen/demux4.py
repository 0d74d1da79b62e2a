# ----------------------------------------------------------------------------
# demux4.py    writes the demux4 schematic from a device list
# ----------------------------------------------------------------------------

import argparse
from pathlib import Path

CELLS = Path(__file__).resolve().parent.parent

# ----------------------------------------------------------------------------
# Sheet
# ----------------------------------------------------------------------------

RULE = "-" * 48
COLUMN = 340
ROW = 110


class Sheet:
    """Devices set on a grid, every terminal ending in a net label."""

    def __init__(self, name, title):
        self.name = name
        self.lines = ["v {xschem version=3.4.6 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
                      f"T {{{RULE}\n{name}.sch    {title}\n{RULE}}} -400 -700 0 0 0.3 0.3 {{}}"]
        self.labels = 0
        self.pins = 0
        self.wires = []
        self.ports = set()
        self.column = 0
        self.row = 0
        self.group_column = 0

    def label(self, x, y, net, flip):
        self.labels += 1
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{self.labels} lab={net}}}")

    def port(self, kind, net):
        self.pins += 1
        self.ports.add(net)
        y = -550 + 30 * (self.pins - 1)
        self.lines.append(f"C {{{kind}.sym}} -400 {y} 0 0 {{name=p{self.pins} lab={net}}}")

    def text(self, x, y, words, size=0.2):
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 {size} {size} {{}}")

    def group(self, title, rows=8):
        """Start a new column of devices under a title."""
        self.column = self.group_column
        self.group_column += 1
        self.row = 0
        self.rows = rows
        if title:
            self.text(self.column * COLUMN * 2 - 40, -90, title, 0.3)

    def device(self, name, kind, drain, gate, source, fins, reason):
        if self.row == self.rows:
            self.column = self.group_column
            self.group_column += 1
            self.row = 0
        x = self.column * COLUMN * 2
        y = self.row * ROW
        self.row += 1
        model = "nmos_lvt" if kind == "n" else "pmos_lvt"
        symbol = "nfet" if kind == "n" else "pfet"
        body = "vss" if kind == "n" else "vdd"
        self.lines.append(f"C {{{symbol}.sym}} {x} {y} 0 0 {{name={name} model={model} L=20n nfin={fins}}}")
        plural = "fin" if fins == 1 else "fins"
        self.text(x + 60, y + 10, f"{fins} {plural}: {reason}")
        self.label(x + 20, y - 30, drain, 1)
        self.label(x - 20, y, gate, 0)
        self.label(x + 20, y + 30, source, 1)
        self.label(x + 20, y, body, 1)
        for net in (drain, source):
            if net not in self.ports and net not in ("vdd", "vss") and net not in self.wires:
                self.wires.append(net)

    def write(self, path, notes):
        top = max(self.group_column, 1)
        x0 = 0
        y0 = 9 * ROW + 200
        self.text(x0 - 40, y0 - 90, "Wire loads", 0.3)
        for index, net in enumerate(self.wires):
            x = x0 + 120 * (index % 12)
            y = y0 + 80 * (index // 12)
            self.lines.append(f"C {{wire.sym}} {x} {y} 0 0 {{name=CW{index + 1}}}")
            self.label(x, y - 20, net, 0)
        self.text(top * COLUMN * 2, -90, "Notes", 0.3)
        self.text(top * COLUMN * 2, -40, notes, 0.2)
        Path(path).write_text("\n".join(self.lines) + "\n")


# ----------------------------------------------------------------------------
# Gates
# ----------------------------------------------------------------------------

def clocked_inverter(sheet, prefix, data, out, clock_n, clock_p, fins, role):
    """Inverter whose stack opens when clock_n is high and clock_p low."""
    net = prefix.lower()
    sheet.device(f"NP{prefix}_1", "p", f"{net}_up", data, "vdd", fins, role)
    sheet.device(f"NP{prefix}_2", "p", out, clock_p, f"{net}_up", fins, role)
    sheet.device(f"NM{prefix}_2", "n", out, clock_n, f"{net}_down", fins, role)
    sheet.device(f"NM{prefix}_1", "n", f"{net}_down", data, "vss", fins, role)


def inverter(sheet, prefix, data, out, fins, reason):
    sheet.device(f"NP{prefix}", "p", out, data, "vdd", fins, reason)
    sheet.device(f"NM{prefix}", "n", out, data, "vss", fins, reason)


# ----------------------------------------------------------------------------
# demux4
# ----------------------------------------------------------------------------

NOTES = """The drawing is written by cells/gen/demux4.py.
Every flop is two clocked inverters with no keeper. Its nodes hold
their charge only while both clocks run (see demux4_hold for the
slowest clock that still holds).
Stage 1 takes d on the falling clk edge. The master's NMOS gate sits
on the clk pin and its PMOS gate one inverter later, so the hold time
stays below the sampler's clock-to-output on the instance whose
sampler launches on that same edge.
Stage 2 takes both stage 1 outputs on the rising clk2g edge and moves
q0 and q1 on to q2 and q3. Each flop feeds the next from its slave
node and the outputs through one inverter, so q0 to q3 are true."""


def demux4(name):
    sheet = Sheet(name, "1:4 demultiplexer on two clocks")
    for kind, net in [("ipin", "d"), ("ipin", "clk"), ("ipin", "clk2g"), ("opin", "q0"), ("opin", "q1"),
                      ("opin", "q2"), ("opin", "q3"), ("iopin", "vdd"), ("iopin", "vss")]:
        sheet.port(kind, net)

    sheet.group("Clock phases")
    inverter(sheet, "C1", "clk", "clk_bar", 2, "four 2-fin clock gates")
    inverter(sheet, "C2", "clk2g", "clk2g_bar", 2, "eight 1-fin clock gates")

    fast = "settles in half a 4 GHz period"
    sheet.group("Stage 1, falling clk")
    clocked_inverter(sheet, "S0M", "d",         "s0_master", "clk",     "clk_bar", 2, fast)
    clocked_inverter(sheet, "S0S", "s0_master", "s0_slave",  "clk_bar", "clk",     2, fast)
    inverter(sheet,         "S0O", "s0_slave",  "s0_bar",    1, "one 1-fin flop input")
    clocked_inverter(sheet, "S1M", "s0_slave",  "s1_master", "clk",     "clk_bar", 2, fast)
    clocked_inverter(sheet, "S1S", "s1_master", "s1_slave",  "clk_bar", "clk",     2, fast)
    inverter(sheet,         "S1O", "s1_slave",  "s1_bar",    1, "one 1-fin flop input")

    slow = "2 GHz, half the stage 1 rate"
    sheet.group("Stage 2, rising clk2g")
    for index, source in enumerate(["s0_bar", "s1_bar", "q0_slave", "q1_slave"]):
        master, slave, prefix = f"q{index}_master", f"q{index}_slave", f"Q{index}"
        clocked_inverter(sheet, f"{prefix}M", source, master, "clk2g_bar", "clk2g",     1, slow)
        clocked_inverter(sheet, f"{prefix}S", master, slave,  "clk2g",     "clk2g_bar", 1, slow)
        inverter(sheet,         f"{prefix}O", slave,  f"q{index}", 2, "kit INVx1 and a wire")
    return sheet, NOTES


def main():
    parser = argparse.ArgumentParser(description="write the demux4 schematic")
    parser.add_argument("--name", default="demux4")
    parser.add_argument("--out", default=str(CELLS))
    args = parser.parse_args()
    sheet, notes = demux4(args.name)
    sheet.write(Path(args.out) / f"{args.name}.sch", notes)


if __name__ == "__main__":
    main()
