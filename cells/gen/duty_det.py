# ----------------------------------------------------------------------------
# duty_det.py    Writes the duty_det schematic from its device table
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from clk_rx import Sheet  # noqa: E402


def inverter(sheet, name, out, gate, fins, reason):
    sheet.fet(f"NP{name}", out, gate, "vdd", fins, reason)
    sheet.fet(f"NN{name}", out, gate, "vss", fins, reason)


def flop(sheet, name, clock, clockb, data, out, reason):
    """Rising-edge C2MOS flop. Its output does not glitch at the clock edge as a single-phase flop would."""
    stage = name.lower()
    sheet.fet(f"NP{name}1", f"{stage}a", data, "vdd", 1, "1 fin: master")
    sheet.fet(f"NP{name}2", f"{stage}m", clock, f"{stage}a", 1, "1 fin: master")
    sheet.fet(f"NN{name}2", f"{stage}m", clockb, f"{stage}b", 1, "1 fin: master")
    sheet.fet(f"NN{name}1", f"{stage}b", data, "vss", 1, "1 fin: master")
    sheet.fet(f"NP{name}3", f"{stage}c", f"{stage}m", "vdd", 2, reason)
    sheet.fet(f"NP{name}4", out, clockb, f"{stage}c", 2, reason)
    sheet.fet(f"NN{name}4", out, clock, f"{stage}d", 2, reason)
    sheet.fet(f"NN{name}3", f"{stage}d", f"{stage}m", "vss", 2, reason)
    return [f"{stage}a", f"{stage}m", f"{stage}b", f"{stage}c", f"{stage}d"]


def build():
    sheet = Sheet("duty_det", "Integrate-and-dump duty detector of tap t4",
                  "Drawing written by cells/gen/duty_det.py.\n"
                  "The sink integrates from the first rise of t4 after dump falls and the source from the fall\n"
                  "after it, each for 16 whole periods. Both then see the same ramp in either half period, and\n"
                  "the decision does not depend on the phase of t4. Outside its window each current is split\n"
                  "evenly over x and y, which keeps its cascode node charged. The comparator fires after the\n"
                  "source window closes, up to 1.5 periods after clk rises.")
    sheet.ports([("ipin", "t4"), ("ipin", "dump"), ("ipin", "clk"), ("opin", "dup"), ("iopin", "vdd"),
                 ("iopin", "vss")])

    sheet.group("tap buffer and matched complement")
    inverter(sheet, "I", "n1", "t4", 1, "1 fin: tap load limit")
    inverter(sheet, "B", "n2", "n1", 3, "3 fins: drives both steering drivers")
    sheet.fet("NPA", "pa", "n2", "vdd", 3, "3 fins: early rise of pa, trims the duty seen by the bridge")
    sheet.fet("NNA", "pa", "n2", "vss", 2, "2 fins: drives the ta inverter")
    sheet.fet("NPG", "n2", "vss", "pb", 1, "1 fin: delays pb to match pa")
    sheet.fet("NNG", "n2", "vdd", "pb", 1, "1 fin: delays pb to match pa")
    inverter(sheet, "TA", "ta", "pa", 4, "4 fins: drives 8 fins of steering, same as tb")
    inverter(sheet, "TB", "tb", "pb", 4, "4 fins: drives 8 fins of steering, same as ta")
    inverter(sheet, "K", "n3", "n2", 2, "2 fins: inverse clock of both flops")

    sheet.group("window flops on t4")
    nets = flop(sheet, "F", "n2", "n3", "dmb5", "e1", "2 fins: drives the sink enable")
    nets += flop(sheet, "W", "n3", "n2", "e1b", "e2b", "2 fins: drives the source enable")

    sheet.group("bias")
    sheet.passive("res", "RB", "vdd", "ncas", "'9k*rspread'", "9k: about 28 uA at tt")
    sheet.passive("res", "RC", "ncas", "nbias", "'3.5k*rspread'", "3.5k: NNC drain 0.1 V above its saturation")
    sheet.fet("NNR", "nbias", "nbias", "vss", 4, "4 fins: mirror of NNC")
    sheet.fet("NNM", "pcas", "nbias", "vss", 4, "4 fins: copy of the sink current")
    sheet.passive("res", "RD", "pdio", "pcas", "'6k*rspread'", "6k: NPC drain 0.15 V below vdd minus saturation")
    sheet.fet("NPD", "pdio", "pdio", "vdd", 16, "16 fins: copy of NPC")
    sheet.passive("capa", "CN", "ncas", "vss", "'10f*cspread'", "10 fF: steadies the cascode gate")
    sheet.passive("capa", "CP", "vdd", "pcas", "'10f*cspread'", "10 fF: steadies the cascode gate")

    sheet.group("H-bridge integrator")
    sheet.passive("capa", "CX", "x", "vss", "'80f*cspread'", "80 fF: swamps the steering node charge")
    sheet.passive("capa", "CY", "y", "vss", "'80f*cspread'", "80 fF: swamps the steering node charge")
    sheet.fet("NNC", "sn", "nbias", "vss", 4, "4 fins: sink current")
    sheet.fet("NNCS", "sk", "ncas", "sn", 12, "12 fins: cascode, keeps the integrator from leaking")
    sheet.fet("NNE", "st", "e1", "sk", 4, "4 fins: sink window")
    sheet.fet("NNUX", "x", "e1b", "sk", 2, "2 fins: outside the window half the sink on x")
    sheet.fet("NNUY", "y", "e1b", "sk", 2, "2 fins: outside the window half the sink on y")
    sheet.fet("NNSA", "y", "ta", "st", 4, "4 fins: sinks y while t4 is high")
    sheet.fet("NNSB", "x", "tb", "st", 4, "4 fins: sinks x while t4 is low")
    sheet.fet("NPC", "sp", "pcg", "vdd", 16, "16 fins: source current, gate held")
    sheet.fet("NPCS", "pk", "pcas", "sp", 12, "12 fins: cascode, keeps the integrator from leaking")
    sheet.fet("NPE", "pt", "e2b", "pk", 4, "4 fins: source window")
    sheet.fet("NPUX", "x", "e2", "pk", 2, "2 fins: outside the window half the source on x")
    sheet.fet("NPUY", "y", "e2", "pk", 2, "2 fins: outside the window half the source on y")
    sheet.fet("NPSB", "x", "tb", "pt", 4, "4 fins: feeds x while t4 is high")
    sheet.fet("NPSA", "y", "ta", "pt", 4, "4 fins: feeds y while t4 is low")
    sheet.passive("capa", "CH", "vdd", "pcg", "'20f*cspread'", "20 fF: holds the source gate")

    sheet.group("reset: source matched to sink, x and y equalised")
    sheet.fet("NPZ", "pcg", "rstb", "x", 1, "1 fin: closes the source loop in reset")
    sheet.fet("NNZ", "pcg", "rst", "x", 1, "1 fin: closes the source loop in reset")
    sheet.fet("NPQ", "x", "shb", "y", 2, "2 fins: equalises x and y until the sink starts")
    sheet.fet("NNQ", "x", "sh", "y", 2, "2 fins: equalises x and y until the sink starts")

    sheet.group("reset timing")
    inverter(sheet, "D1", "dmb1", "dump", 1, "1 fin: dump delay")
    inverter(sheet, "D2", "dm2", "dmb1", 1, "1 fin: dump delay")
    inverter(sheet, "D3", "dmb3", "dm2", 1, "1 fin: flop sees dump after reset ends")
    inverter(sheet, "D4", "dm4", "dmb3", 1, "1 fin: flop sees dump after reset ends")
    inverter(sheet, "D5", "dmb5", "dm4", 1, "1 fin: flop sees dump after reset ends")
    inverter(sheet, "CB", "clkb", "clk", 1, "1 fin: static control")
    sheet.fet("NPR1", "rstb", "dm2", "vdd", 1, "1 fin: no reset while clk is high")
    sheet.fet("NPR2", "rstb", "clkb", "vdd", 1, "1 fin: no reset while clk is high")
    sheet.fet("NNR1", "rstb", "dm2", "r1", 2, "2 fins: two in series")
    sheet.fet("NNR2", "r1", "clkb", "vss", 2, "2 fins: two in series")
    inverter(sheet, "R4", "rst", "rstb", 2, "2 fins: opens the source loop first")
    sheet.fet("NNH", "e1", "rst", "vss", 1, "1 fin: defines the flops in reset")
    sheet.fet("NPH", "e2b", "rstb", "vdd", 1, "1 fin: defines the flops in reset")

    sheet.group("path select and equaliser timing")
    inverter(sheet, "E1", "e1b", "e1", 2, "2 fins: sink path outside the window")
    inverter(sheet, "E3", "e2", "e2b", 2, "2 fins: source path outside the window")
    sheet.fet("NPH1", "h1", "fm", "vdd", 1, "1 fin: equaliser opens when the flop arms")
    sheet.fet("NPH2", "h1", "dmb5", "vdd", 1, "1 fin: equaliser opens when the flop arms")
    sheet.fet("NPH3", "shb", "rst", "h1", 2, "2 fins: or in reset")
    sheet.fet("NNH1", "shb", "fm", "h2", 2, "2 fins: two in series")
    sheet.fet("NNH2", "h2", "dmb5", "vss", 2, "2 fins: two in series")
    sheet.fet("NNH3", "shb", "rst", "vss", 1, "1 fin: or in reset")
    inverter(sheet, "E2", "sh", "shb", 2, "2 fins: drives the equaliser")

    sheet.group("comparator clock after the window")
    sheet.fet("NPN1", "cka", "clk", "vdd", 2, "2 fins: drives 12 fins")
    sheet.fet("NPN2", "cka", "e2b", "vdd", 2, "2 fins: drives 12 fins")
    sheet.fet("NNN1", "cka", "clk", "k1", 4, "4 fins: two in series")
    sheet.fet("NNN2", "k1", "e2b", "vss", 4, "4 fins: two in series")
    inverter(sheet, "K4", "ckc", "cka", 6, "6 fins: drives the comparator tail")

    sheet.group("comparator")
    sheet.fet("NNT", "ct", "ckc", "vss", 16, "16 fins: tail")
    sheet.fet("NNIP", "dp", "y", "ct", 48, "48 fins: offset 3 sigma 16 mV")
    sheet.fet("NNIN", "dn", "x", "ct", 48, "48 fins: offset 3 sigma 16 mV")
    sheet.fet("NNLP", "outp", "outn", "dp", 8, "8 fins: latch, offset under that of the inputs")
    sheet.fet("NNLN", "outn", "outp", "dn", 8, "8 fins: latch, offset under that of the inputs")
    sheet.fet("NPLP", "outp", "outn", "vdd", 8, "8 fins: latch, offset under that of the inputs")
    sheet.fet("NPLN", "outn", "outp", "vdd", 8, "8 fins: latch, offset under that of the inputs")
    sheet.fet("NPC1", "outp", "ckc", "vdd", 2, "2 fins: precharge")
    sheet.fet("NPC2", "outn", "ckc", "vdd", 2, "2 fins: precharge")
    sheet.fet("NPC3", "dp", "ckc", "vdd", 2, "2 fins: precharge")
    sheet.fet("NPC4", "dn", "ckc", "vdd", 2, "2 fins: precharge")

    sheet.group("hold latch")
    sheet.fet("NPS1", "dup", "outp", "vdd", 1, "1 fin: static hold")
    sheet.fet("NPS2", "dup", "dupb", "vdd", 1, "1 fin: static hold")
    sheet.fet("NMS1", "dup", "outp", "s1", 1, "1 fin: static hold")
    sheet.fet("NMS2", "s1", "dupb", "vss", 1, "1 fin: static hold")
    sheet.fet("NPS3", "dupb", "outn", "vdd", 1, "1 fin: static hold")
    sheet.fet("NPS4", "dupb", "dup", "vdd", 1, "1 fin: static hold")
    sheet.fet("NMS3", "dupb", "outn", "s2", 1, "1 fin: static hold")
    sheet.fet("NMS4", "s2", "dup", "vss", 1, "1 fin: static hold")

    for net in ("n1", "n2", "n3", "pa", "pb", "ta", "tb", *nets, "e1", "e2b", "x", "y", "nbias", "ncas", "pcas",
                "pdio", "sn", "sk", "st", "sp", "pk", "pt", "pcg", "dmb1", "dm2", "dmb3", "dm4", "dmb5", "clkb",
                "rstb", "r1", "rst", "e1b", "e2", "h1", "shb", "h2", "sh", "cka", "k1", "ckc", "ct", "dp", "dn",
                "outp", "outn", "dupb", "s1", "s2", "dup"):
        sheet.wire(net)
    return sheet.write()


if __name__ == "__main__":
    print(build())
