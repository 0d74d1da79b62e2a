# ----------------------------------------------------------------------------
# duty_det.py    Writes the duty_det schematic from its device table
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from clk_rx import Sheet  # noqa: E402


def build():
    sheet = Sheet("duty_det", "Integrate-and-dump duty detector of tap t4",
                  "Drawing written by cells/gen/duty_det.py.")
    sheet.ports([("ipin", "t4"), ("ipin", "dump"), ("ipin", "clk"), ("opin", "dup"), ("iopin", "vdd"),
                 ("iopin", "vss")])

    sheet.group("matched complement")
    sheet.fet("NPI", "n1", "t4", "vdd", 1, "1 fin: tap load limit")
    sheet.fet("NMI", "n1", "t4", "vss", 1, "1 fin: tap load limit")
    sheet.fet("NPA", "ta", "n1", "vdd", 3, "3 fins: drives one integrator side")
    sheet.fet("NMA", "ta", "n1", "vss", 3, "3 fins: drives one integrator side")
    sheet.fet("NPG", "n1", "vss", "tb", 3, "3 fins: matches the NPA/NMA delay")
    sheet.fet("NMG", "n1", "vdd", "tb", 3, "3 fins: matches the NPA/NMA delay")

    sheet.group("commutated integrator")
    sheet.passive("capa", "CI", "x", "y", "'100f*cspread'", "100 fF: ripple 100 mV at 2 GHz")
    sheet.fet("NPX", "x", "tb", "cx", 2, "2 fins: holds x at vdd, stacked for low leakage")
    sheet.fet("NPX2", "cx", "tb", "vdd", 2, "2 fins: stack of NPX")
    sheet.fet("NPY", "y", "ta", "cy", 2, "2 fins: holds y at vdd, stacked for low leakage")
    sheet.fet("NPY2", "cy", "ta", "vdd", 2, "2 fins: stack of NPY")
    sheet.fet("NNY", "y", "ta", "tail", 4, "4 fins: cascode, steers while t4 is high")
    sheet.fet("NNX", "x", "tb", "tail", 4, "4 fins: cascode, steers while t4 is low")
    sheet.fet("NNS", "tail", "bias", "vss", 2, "2 fins: integration current")
    sheet.fet("NND", "bias", "bias", "vss", 1, "1 fin: mirror of NNS")
    sheet.passive("res", "RB", "vdd", "bias", "'10k*rspread'", "10k: sets the mirror current")
    sheet.fet("NPE", "tail", "en", "vdd", 8, "8 fins: feeds NNS outside the window")

    sheet.group("window and dump")
    sheet.fet("NPN1", "en1", "dump", "vdd", 4, "4 fins: fast window start")
    sheet.fet("NPN2", "en", "clk", "en1", 4, "4 fins: fast window start")
    sheet.fet("NMN1", "en", "dump", "vss", 1, "1 fin: window end")
    sheet.fet("NMN2", "en", "clk", "vss", 1, "1 fin: window end")
    sheet.fet("NPD", "dumpb", "dump", "vdd", 1, "1 fin: static control")
    sheet.fet("NMD", "dumpb", "dump", "vss", 1, "1 fin: static control")
    sheet.fet("NPR1", "x", "dumpb", "r1", 4, "4 fins: dumps 100 fF in 2 ns")
    sheet.fet("NPR2", "r1", "dumpb", "y", 4, "4 fins: stacked for low leakage")

    sheet.group("comparator")
    sheet.fet("NNT", "ct", "clk", "vss", 6, "6 fins: tail")
    sheet.fet("NNIP", "dp", "y", "ct", 12, "12 fins: offset 3 sigma 32 mV")
    sheet.fet("NNIN", "dn", "x", "ct", 12, "12 fins: offset 3 sigma 32 mV")
    sheet.fet("NNLP", "outp", "outn", "dp", 2, "2 fins: latch")
    sheet.fet("NNLN", "outn", "outp", "dn", 2, "2 fins: latch")
    sheet.fet("NPLP", "outp", "outn", "vdd", 2, "2 fins: latch")
    sheet.fet("NPLN", "outn", "outp", "vdd", 2, "2 fins: latch")
    sheet.fet("NPC1", "outp", "clk", "vdd", 1, "1 fin: precharge")
    sheet.fet("NPC2", "outn", "clk", "vdd", 1, "1 fin: precharge")
    sheet.fet("NPC3", "dp", "clk", "vdd", 1, "1 fin: precharge")
    sheet.fet("NPC4", "dn", "clk", "vdd", 1, "1 fin: precharge")

    sheet.group("hold latch")
    sheet.fet("NPS1", "dup", "outp", "vdd", 1, "1 fin: static hold")
    sheet.fet("NPS2", "dup", "dupb", "vdd", 1, "1 fin: static hold")
    sheet.fet("NMS1", "dup", "outp", "s1", 1, "1 fin: static hold")
    sheet.fet("NMS2", "s1", "dupb", "vss", 1, "1 fin: static hold")
    sheet.fet("NPS3", "dupb", "outn", "vdd", 1, "1 fin: static hold")
    sheet.fet("NPS4", "dupb", "dup", "vdd", 1, "1 fin: static hold")
    sheet.fet("NMS3", "dupb", "outn", "s2", 1, "1 fin: static hold")
    sheet.fet("NMS4", "s2", "dup", "vss", 1, "1 fin: static hold")

    for net in ("n1", "ta", "tb", "x", "y", "cx", "cy", "tail", "bias", "en", "en1", "dumpb", "r1", "ct", "dp",
                "dn", "outp", "outn", "dupb", "s1", "s2", "dup"):
        sheet.wire(net)
    return sheet.write()


if __name__ == "__main__":
    print(build())
