#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# dl_pd.py    writes the trim phase detector schematic
# ----------------------------------------------------------------------------

import sys

from dl_stage import Sheet

BUFFER  = 1
SERIES  = 1
CROSS   = 2
PULL    = 2
LATCH   = 2
SLEW_N  = 6
SLEW_P  = 5


def race(sheet, edge, early, late, vote):
    """Mutex on the rising edges of early and late, then a NAND latch that holds the vote."""
    win, lose = f"win_{edge}", f"lose_{edge}"
    tag = edge[0].upper()
    sheet.title(f"{edge.capitalize()} edge race")
    sheet.row([(f"NPS{tag}1", f"pre_{win}", late, "vdd", SERIES, "reset when both inputs low"),
               (f"NPS{tag}2", win, early, f"pre_{win}", SERIES, "reset when both inputs low"),
               (f"NPX{tag}1", win, lose, "vdd", CROSS, "regeneration"),
               (f"NMX{tag}1", win, lose, f"low_{win}", PULL, "regeneration"),
               (f"NMI{tag}1", f"low_{win}", early, "vss", PULL, "first edge pulls down")])
    sheet.row([(f"NPS{tag}3", f"pre_{lose}", early, "vdd", SERIES, "mirrors NPS" + tag + "1"),
               (f"NPS{tag}4", lose, late, f"pre_{lose}", SERIES, "mirrors NPS" + tag + "2"),
               (f"NPX{tag}2", lose, win, "vdd", CROSS, "mirrors NPX" + tag + "1"),
               (f"NMX{tag}2", lose, win, f"low_{lose}", PULL, "mirrors NMX" + tag + "1"),
               (f"NMI{tag}2", f"low_{lose}", late, "vss", PULL, "mirrors NMI" + tag + "1")])
    sheet.wire([f"pre_{win}", f"pre_{lose}", f"low_{win}", f"low_{lose}", win, lose], "wire")

    held = f"{vote}_b"
    sheet.row([(f"NPL{tag}1", vote, win, "vdd", LATCH, f"sets {vote} when early wins"),
               (f"NPL{tag}2", vote, held, "vdd", LATCH, "holds between races"),
               (f"NML{tag}1", vote, win, f"stack_{vote}", LATCH, "holds between races"),
               (f"NML{tag}2", f"stack_{vote}", held, "vss", LATCH, "holds between races")])
    sheet.row([(f"NPL{tag}3", held, lose, "vdd", LATCH, f"clears {vote} when late wins"),
               (f"NPL{tag}4", held, vote, "vdd", LATCH, "holds between races"),
               (f"NML{tag}3", held, lose, f"stack_{held}", LATCH, "holds between races"),
               (f"NML{tag}4", f"stack_{held}", vote, "vss", LATCH, "holds between races")])
    sheet.wire([held, f"stack_{vote}", f"stack_{held}"], "wire")


def detector():
    sheet = Sheet("dl_pd", "two edge races of t0 against mid8")
    sheet.ports({"t0": "ipin", "mid8": "ipin", "up_rise": "opin", "up_fall": "opin", "vdd": "iopin", "vss": "iopin"})

    sheet.y = -160
    sheet.text("The drawing is written by cells/gen/dl_pd.py. Each race is a mutex that is reset while both of")
    sheet.text("its inputs are low, so it decides once a clock period, and a NAND latch holds the vote until")
    sheet.text("the next race. The t0 and mid8 paths are mirror images apart from the slew compensation.")

    # input buffers
    sheet.title("Input buffers")
    sheet.row([("NPB1", "t0_b", "t0", "vdd", BUFFER, "t0 load equals duty_det"),
               ("NMB1", "t0_b", "t0", "vss", BUFFER, "t0 load equals duty_det"),
               ("NPB2", "mid8_b", "mid8", "vdd", BUFFER, "mirrors NPB1"),
               ("NMB2", "mid8_b", "mid8", "vss", BUFFER, "mirrors NMB1")])
    sheet.row([("NPB3", "t0_d", "t0_b", "vdd", BUFFER, "rising race input"),
               ("NMB3", "t0_d", "t0_b", "vss", BUFFER, "rising race input"),
               ("NPB4", "mid8_d", "mid8_b", "vdd", BUFFER, "mirrors NPB3"),
               ("NMB4", "mid8_d", "mid8_b", "vss", BUFFER, "mirrors NMB3")])
    sheet.wire(["t0_b", "mid8_b", "t0_d", "mid8_d"], "wire")

    # mid8's slow edge
    sheet.title("Slew compensation on t0_b")
    sheet.text("mid8 carries the trim load, so its edges are two to three times slower than t0's, and the first")
    sheet.text("buffer then reads mid8 about 3.5 ps late at the operating code of every corner. Gate load on t0_b")
    sheet.text("delays t0's side by that and one or two picoseconds more. mid8 lies past the middle of its stage,")
    sheet.text("whose first inverter carries the trim load, so the extra line brings the ring's two wraps back toward")
    sheet.text("half a step. The N gates load the upper half of t0_b's swing and so act mostly on the rise race, the")
    sheet.text("P gates the lower half and the fall race.")
    sheet.row([("NPC1", "vdd", "t0_b", "vdd", SLEW_P, "fall race: mid8 slew offset"),
               ("NMC1", "vss", "t0_b", "vss", SLEW_N, "rise race: mid8 slew offset")])

    # a falling edge at t0 or mid8 is a rising edge at its buffer output
    race(sheet, "rise", "mid8_d", "t0_d", "up_rise")
    race(sheet, "fall", "mid8_b", "t0_b", "up_fall")
    return sheet


if __name__ == "__main__":
    print(detector().write(*sys.argv[1:2]))
