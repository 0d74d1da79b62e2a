# ----------------------------------------------------------------------------
# clkdiv.py    writes the clkdiv schematic from a device list
# ----------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from demux4 import CELLS, Sheet, inverter  # noqa: E402

# ----------------------------------------------------------------------------
# True single-phase flops
# ----------------------------------------------------------------------------


def tspc_rise(sheet, prefix, data, out, clock, fins, reason, force=None):
    """Flop on the rising clock edge, out = not data.

    force ("y_high", net): while net is low the precharge node is held high, so out falls at the next
    clock high. force ("out_low", net): while net is high out is pulled low at once."""
    net = prefix.lower()
    sheet.device(f"NP{prefix}_1", "p", f"{net}_a", data, "vdd", fins, reason)
    sheet.device(f"NP{prefix}_2", "p", f"{net}_x", clock, f"{net}_a", fins, reason)
    sheet.device(f"NM{prefix}_1", "n", f"{net}_x", data, "vss", fins, reason)

    sheet.device(f"NP{prefix}_3", "p", f"{net}_y", clock, "vdd", fins, reason)
    sheet.device(f"NM{prefix}_2", "n", f"{net}_y", f"{net}_x", f"{net}_b", fins, reason)
    if force and force[0] == "y_high":
        sheet.device(f"NM{prefix}_3", "n", f"{net}_b", clock, f"{net}_d", fins, reason)
        sheet.device(f"NM{prefix}_6", "n", f"{net}_d", force[1], "vss", fins, "clear, in series")
        sheet.device(f"NP{prefix}_6", "p", f"{net}_y", force[1], "vdd", 1, "clear")
    else:
        sheet.device(f"NM{prefix}_3", "n", f"{net}_b", clock, "vss", fins, reason)

    if force and force[0] == "out_low":
        sheet.device(f"NP{prefix}_6", "p", f"{net}_e", force[1], "vdd", fins, "clear, in series")
        sheet.device(f"NP{prefix}_4", "p", out, f"{net}_y", f"{net}_e", fins, reason)
        sheet.device(f"NM{prefix}_6", "n", out, force[1], "vss", 1, "clear")
    else:
        sheet.device(f"NP{prefix}_4", "p", out, f"{net}_y", "vdd", fins, reason)
    sheet.device(f"NM{prefix}_4", "n", out, f"{net}_y", f"{net}_c", fins, reason)
    sheet.device(f"NM{prefix}_5", "n", f"{net}_c", clock, "vss", fins, reason)


def tspc_fall(sheet, prefix, data, out, clock, fins, reason, force):
    """Flop on the falling clock edge, out = not data.

    force ("out_high", net): while net is low out is pulled high at once. force ("out_low", net): while
    net is high out is pulled low at once."""
    net = prefix.lower()
    sheet.device(f"NM{prefix}_1", "n", f"{net}_a", data, "vss", fins, reason)
    sheet.device(f"NM{prefix}_2", "n", f"{net}_x", clock, f"{net}_a", fins, reason)
    sheet.device(f"NP{prefix}_1", "p", f"{net}_x", data, "vdd", fins, reason)

    sheet.device(f"NM{prefix}_3", "n", f"{net}_y", clock, "vss", fins, reason)
    sheet.device(f"NP{prefix}_2", "p", f"{net}_y", f"{net}_x", f"{net}_b", fins, reason)
    sheet.device(f"NP{prefix}_3", "p", f"{net}_b", clock, "vdd", fins, reason)

    if force[0] == "out_high":
        sheet.device(f"NM{prefix}_4", "n", out, f"{net}_y", f"{net}_d", fins, reason)
        sheet.device(f"NM{prefix}_6", "n", f"{net}_d", force[1], "vss", fins, "clear, in series")
        sheet.device(f"NP{prefix}_6", "p", out, force[1], "vdd", 1, "clear")
        sheet.device(f"NP{prefix}_4", "p", out, f"{net}_y", f"{net}_c", fins, reason)
        sheet.device(f"NP{prefix}_5", "p", f"{net}_c", clock, "vdd", fins, reason)
    else:
        sheet.device(f"NM{prefix}_4", "n", out, f"{net}_y", "vss", fins, reason)
        sheet.device(f"NM{prefix}_6", "n", out, force[1], "vss", 1, "clear")
        sheet.device(f"NP{prefix}_4", "p", out, f"{net}_y", f"{net}_c", fins, reason)
        sheet.device(f"NP{prefix}_5", "p", f"{net}_c", clock, f"{net}_e", fins, reason)
        sheet.device(f"NP{prefix}_6", "p", f"{net}_e", force[1], "vdd", fins, "clear, in series")


# ----------------------------------------------------------------------------
# clkdiv
# ----------------------------------------------------------------------------

NOTES = """The drawing is written by cells/gen/clkdiv.py.
Every flop is a true single-phase flop with no keeper, so ck must run.
rst_n clears the synchroniser and the divide-by-4 flop at once. The
synchroniser releases on two falling ck edges, so the divide-by-2 flop
sees its clear removed half a period before the rising edge it starts on.
The divide-by-2 flop is cleared through its precharge node and needs
one ck high phase to reach its reset state, which holds clk2g low.
sync1 pulses high after every falling edge once released (the usual
output glitch of this flop). sync2 samples on that same edge and has
closed by then, so the pulse does not pass."""


def clkdiv(name):
    sheet = Sheet(name, "divide by 2 and 4, reset synchronised")
    for kind, net in [("ipin", "ck"), ("ipin", "rst_n"), ("opin", "clk2g"), ("opin", "clk1g"),
                      ("iopin", "vdd"), ("iopin", "vss")]:
        sheet.port(kind, net)

    sheet.group("Reset")
    inverter(sheet, "R0", "rst_n", "reset", 2, "four clear gates")

    sheet.group("Synchroniser, falling ck", rows=11)
    tspc_fall(sheet, "R1", "rst_n", "sync1", "ck", 1, "4 GHz, one flop input", ("out_high", "rst_n"))
    sheet.group("", rows=11)
    tspc_fall(sheet, "R2", "sync1", "release_n", "ck", 1, "4 GHz, two clear gates", ("out_low", "reset"))

    sheet.group("Divide by 2, rising ck", rows=11)
    tspc_rise(sheet, "H", "half", "half", "ck", 2, "4 GHz toggle", ("y_high", "release_n"))
    inverter(sheet, "H7", "half", "half_drive", 4, "drives the 16-fin stage")
    inverter(sheet, "H8", "half_drive", "clk2g", 16, "four demux4 and a kit INVx2")

    sheet.group("Divide by 4, rising clk2g", rows=11)
    tspc_rise(sheet, "Q", "quarter", "quarter", "clk2g", 1, "2 GHz toggle", ("out_low", "reset"))
    inverter(sheet, "Q7", "quarter", "quarter_drive", 1, "one stage")
    inverter(sheet, "Q8", "quarter_drive", "clk1g", 4, "kit INVx2")
    return sheet, NOTES


def main():
    parser = argparse.ArgumentParser(description="write the clkdiv schematic")
    parser.add_argument("--name", default="clkdiv")
    parser.add_argument("--out", default=str(CELLS))
    args = parser.parse_args()
    sheet, notes = clkdiv(args.name)
    sheet.write(Path(args.out) / f"{args.name}.sch", notes)


if __name__ == "__main__":
    main()
