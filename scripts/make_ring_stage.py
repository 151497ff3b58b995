#!/usr/bin/env python3
"""Write xschem/ring_stage.sch and .sym: the band bank's 15 units and the DAC's 8 bits
are sized here by rule, so the schematic is generated and must not be edited by hand."""
import argparse
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# BAND UNITS
# Side of each unit's MIM square in um, unit 0 switched in first from the top band.
# The areas grow by about 6.6% a unit, tuned on the dco bench so that every unit adds
# about 8.5% to the period already there at typ and 9% at slow (doc/failures/dco-band-step.md).
UNIT_SIDES = [3.96, 4.09, 4.22, 4.36, 4.5, 4.64, 4.8, 4.95, 5.12, 5.28, 5.45, 5.63, 5.81, 6.0, 6.2]
SWITCH_W_PER_AREA = 0.0909   # um of switch per um2 of MIM: one Ron x C in every unit
PLATE_RC_NS = 2.0
RHIGH_OHM_PER_SQ = 1475.0    # with the end resistance folded in, from unit 0 of the first cut
MIM_FF_PER_UM2 = 1.5

# DAC
DAC_UNIT_W = 0.16
DAC_UNIT_L = 1.54            # 0.53 uA a unit at typ against the 16u/0.5u diode at 100 uA
SWITCH_UNIT_W = 0.15

# WIRES (fF)
RING_WIRE = 20.0     # ring node to the next stage, the stage two on, divbuf and phase buffer
TAIL_WIRE = 3.0
PLATE_WIRE = 1.0
DAC_WIRE = 1.0
BIAS_WIRE = 5.0

PINS = (["in_p", "in_n", "ff_p", "ff_n", "out_p", "out_n"]
        + [f"b{k}" for k in range(14, -1, -1)] + [f"d{k}" for k in range(7, -1, -1)]
        + [f"dn{k}" for k in range(7, -1, -1)] + ["ib", "vcc", "vdd", "vss"])
OUTPUTS = {"out_p", "out_n"}
SUPPLIES = {"vcc", "vdd", "vss"}


class Sheet:
    def __init__(self):
        self.lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        self.label = 0

    def text(self, x, y, words, size=0.25):
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 {size} {size} {{}}")

    def pin(self, x, y, name):
        self.label += 1
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 0 {{name=l{self.label} sig_type=std_logic lab={name}}}")

    def device(self, symbol, x, y, attributes, nets):
        """nets: (dx, dy, net) for each terminal."""
        self.lines.append(f"C {{{symbol}}} {x} {y} 0 0 {{{attributes}}}")
        for dx, dy, net in nets:
            self.pin(x + dx, y + dy, net)

    def npn(self, x, y, name, c, b, e):
        self.device("sg13g2_pr/npn13G2.sym", x, y, f"name={name} model=npn13G2 spiceprefix=X Nx=1",
                    [(20, -30, c), (-20, 0, b), (20, 30, e), (20, 0, "vss")])

    def nmos(self, x, y, name, d, g, s, w, l, ng=1):
        self.device("sg13g2_pr/sg13_lv_nmos.sym", x, y,
                    f"name={name} l={l}u w={w:.4g}u ng={ng} m=1 model=sg13_lv_nmos spiceprefix=X",
                    [(20, -30, d), (-20, 0, g), (20, 30, s), (20, 0, "vss")])

    def pmos(self, x, y, name, d, g, s, w, l, ng=1):
        self.device("sg13g2_pr/sg13_lv_pmos.sym", x, y,
                    f"name={name} l={l}u w={w:.4g}u ng={ng} m=1 model=sg13_lv_pmos spiceprefix=X",
                    [(20, -30, d), (-20, 0, g), (20, 30, s), (20, 0, "vdd")])

    def res(self, x, y, model, name, a, b, w, l):
        self.device(f"sg13g2_pr/{model}.sym", x, y,
                    f"name={name} w={w:.4g}e-6 l={l:.4g}e-6 model={model} body=vss spiceprefix=X b=0 m=1",
                    [(0, -30, a), (0, 30, b)])

    def mim(self, x, y, name, a, b, side):
        self.device("sg13g2_pr/cap_cmim.sym", x, y,
                    f"name={name} model=cap_cmim w={side:.4g}e-6 l={side:.4g}e-6 m=1 spiceprefix=X",
                    [(0, -30, a), (0, 30, b)])

    def wire(self, x, y, name, net, femto):
        self.lines.append(f"C {{sg13g2_pr/cap_cpara.sym}} {x} {y} 0 0 {{name={name}\nmodel=cparasitic\n"
                          f"C={femto:g}f\nspiceprefix=X\n}}")
        self.pin(x, y - 30, net)
        self.pin(x, y + 30, "vss")


def schematic():
    sheet = Sheet()
    for index, name in enumerate(PINS):
        kind = "opin" if name in OUTPUTS else "iopin" if name in SUPPLIES else "ipin"
        sheet.lines.append(f"C {{{kind}.sym}} -400 {40 * index} 0 0 {{name=p{index + 1} lab={name}}}")
    sheet.text(-400, -120, "Written by scripts/make_ring_stage.py: change the script, not this sheet")

    # PAIRS AND LOADS
    sheet.text(0, -300, "MAIN AND FEED-FORWARD PAIRS")
    sheet.text(0, -270, "4 x npn13G2 a side in every pair: the kit's HBT mismatch does not shrink with area", 0.2)
    for column, (name, c, b, e) in enumerate([("QA[3:0]", "out_n", "in_p", "tail_main"),
                                              ("QB[3:0]", "out_p", "in_n", "tail_main"),
                                              ("QC[3:0]", "out_n", "ff_p", "tail_ff"),
                                              ("QD[3:0]", "out_p", "ff_n", "tail_ff")]):
        sheet.npn(300 * column, 0, name, c, b, e)
    sheet.text(1200, -270, "250 ohm rsil loads: 0.35 V swing at 1.40 mA (typ)", 0.2)
    sheet.res(1200, -150, "rsil", "RP", "vcc", "out_p", 1, 34)
    sheet.res(1500, -150, "rsil", "RN", "vcc", "out_n", 1, 34)
    sheet.text(1800, -270, f"ring node wire with its fan-out, {RING_WIRE:g} fF a side: with the pairs "
                           "and the off units it sets the top band", 0.2)
    sheet.wire(1800, -150, "CWP", "out_p", RING_WIRE)
    sheet.wire(2100, -150, "CWN", "out_n", RING_WIRE)

    # BAND BANK
    sheet.text(0, 220, "BAND BANK")
    sheet.text(0, 250, "unit k: MIM pair with one series switch, in when bk is high; areas grow about 6.6% "
                       "a unit so that each adds about 9% to the period already switched in", 0.2)
    sheet.text(0, 280, f"switch width in step with the unit area (same Ron x C); rhigh to VSS settles each "
                       f"plate in {PLATE_RC_NS:g} ns; {PLATE_WIRE:g} fF of wire on each plate", 0.2)
    for k, side in enumerate(UNIT_SIDES):
        x = 300 * k
        area = side ** 2
        ohms = PLATE_RC_NS * 1e-9 / (MIM_FF_PER_UM2 * area * 1e-15)
        length = ohms / RHIGH_OHM_PER_SQ * 0.5
        sheet.mim(x, 400, f"CBP{k}", "out_p", f"plate_p{k}", side)
        sheet.mim(x, 550, f"CBN{k}", "out_n", f"plate_n{k}", side)
        sheet.nmos(x, 700, f"MB{k}", f"plate_p{k}", f"b{k}", f"plate_n{k}",
                   round(SWITCH_W_PER_AREA * area, 2), 0.13)
        sheet.res(x, 850, "rhigh", f"RBP{k}", f"plate_p{k}", "vss", 0.5, round(length, 1))
        sheet.res(x, 1000, "rhigh", f"RBN{k}", f"plate_n{k}", "vss", 0.5, round(length, 1))
        sheet.wire(x, 1150, f"CWBP{k}", f"plate_p{k}", PLATE_WIRE)
        sheet.wire(x + 120, 1150, f"CWBN{k}", f"plate_n{k}", PLATE_WIRE)

    # TAIL AND DAC
    sheet.text(0, 1420, "TAIL AND DAC")
    sheet.text(0, 1450, "ib diode at 100 uA, short L for a fast bias start; main tail 1.26 mA at typ; "
                        f"{TAIL_WIRE:g} fF on each tail, {BIAS_WIRE:g} fF on ib", 0.2)
    sheet.nmos(0, 1600, "MD", "ib", "ib", "vss", 16, 0.5, 2)
    sheet.nmos(300, 1600, "MT", "tail_main", "ib", "vss", 173, 0.5, 16)
    sheet.wire(600, 1600, "CWTM", "tail_main", TAIL_WIRE)
    sheet.wire(750, 1600, "CWTF", "tail_ff", TAIL_WIRE)
    sheet.wire(900, 1600, "CWIB", "ib", BIAS_WIRE)
    sheet.text(0, 1750, f"bit k: 2^k source fingers of {DAC_UNIT_W:g}/{DAC_UNIT_L:g} um, 134 uA in all at typ; "
                        "83 uA at slow and -40 C, 203 uA at fast, because the long sources follow the diode loosely", 0.2)
    sheet.text(0, 1780, f"steering switches of one {SWITCH_UNIT_W:g} um finger a unit on complementary lines, "
                        f"so a unit sees the tail voltage whichever pair it feeds; {DAC_WIRE:g} fF on each source", 0.2)
    for k in range(8):
        x = 300 * k
        fingers = 2 ** k
        sheet.nmos(x, 1900, f"MS{k}", f"dac_{k}", "ib", "vss", DAC_UNIT_W * fingers, DAC_UNIT_L, fingers)
        sheet.nmos(x, 2100, f"MF{k}", "tail_ff", f"d{k}", f"dac_{k}", SWITCH_UNIT_W * fingers, 0.13, fingers)
        sheet.nmos(x + 150, 2100, f"MM{k}", "tail_main", f"dn{k}", f"dac_{k}", SWITCH_UNIT_W * fingers, 0.13, fingers)
        sheet.wire(x, 2300, f"CWD{k}", f"dac_{k}", DAC_WIRE)
    return "\n".join(sheet.lines) + "\n"


def symbol():
    left = [name for name in PINS if name not in OUTPUTS and name not in SUPPLIES]
    right = ["out_p", "out_n", "vcc", "vdd", "vss"]
    height = 20 * len(left)
    lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}",
             'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
             "V {}", "S {}", "E {}",
             f"P 4 5 -100 -20 100 -20 100 {height} -100 {height} -100 -20 {{}}"]
    boxes = {}
    for index, name in enumerate(left):
        y = 20 * index
        lines += [f"L 4 -120 {y} -100 {y} {{}}", f"T {{{name}}} -95 {y - 6} 0 0 0.2 0.2 {{}}"]
        boxes[name] = f"B 5 -122.5 {y - 2.5} -117.5 {y + 2.5} {{name={name} dir=in}}"
    for index, name in enumerate(right):
        y = 20 * index
        direction = "out" if name in OUTPUTS else "inout"
        lines += [f"L 4 100 {y} 120 {y} {{}}", f"T {{{name}}} 95 {y - 6} 0 1 0.2 0.2 {{}}"]
        boxes[name] = f"B 5 117.5 {y - 2.5} 122.5 {y + 2.5} {{name={name} dir={direction}}}"
    lines.append("T {@symname} -45 -40 0 0 0.3 0.3 {}")
    lines.append("T {@name} 105 -40 0 0 0.2 0.2 {}")
    # the netlister takes the port order from the pin boxes
    return "\n".join(lines + [boxes[name] for name in PINS]) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default=str(ROOT / "xschem"))
    folder = Path(parser.parse_args().out)
    (folder / "ring_stage.sch").write_text(schematic())
    (folder / "ring_stage.sym").write_text(symbol())


if __name__ == "__main__":
    main()
