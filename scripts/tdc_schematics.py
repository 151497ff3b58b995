#!/usr/bin/env python3
"""Writes xschem/tdc_coarse.sch, xschem/tdc_vernier.sch and their symbols.

The TDC leaf cells are flat transistor schematics with many repeated stages, so they are
generated from the tables below. Edit this file and run it again; do not edit the
generated schematics by hand.
"""

import pathlib

ROOT = pathlib.Path(__file__).resolve().parent.parent
HEADER = "v {xschem version=3.4.6 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"

# UNIT DEVICES
UNIT_N = 0.3
UNIT_P = 0.6
LMIN = 0.13

# COARSE STEPS
# Each coarse stage skips a delay line of long-L inverters. The lengths were set in
# development runs at typ that printed the residue after every stage.
COARSE_LINES = {
    1: (4, 0.25),
    2: (2, 0.28),
    3: (2, 0.15),
    4: (2, 0.13),
}

# The last coarse step is shorter than two gate delays, so its direct branch has its own,
# slower inverter.
DIRECT_L = {4: 0.24}

# VERNIER LOADS
# Switched MOS capacitor on the driver node of each vernier stage: nmos gate W, L.
VERNIER_LOADS = {
    5: (0.8, 0.45),
    6: (0.55, 0.4),
    7: (0.3, 0.25),
    8: (0.3, 0.15),
}
VERNIER_PIPE = 8

# RE-ARM
# The pulse must outlast a full reset of the sense nodes and stay near the width of the
# div pulse (0.36 ns at N = 22), or a div just after ref falls is seen and then forgotten.
ARM_L = 0.5
RESET_W = 2.0
PULSE_N = 0.9

WIRE_SHORT = 0.3    # fF, node inside a cell row
WIRE_STAGE = 1.0    # fF, stage output running to its compare and the next stage
WIRE_HOLD = 1.5     # fF, compare sense node running to the next stage's selects


class Cell:
    def __init__(self, name, pins):
        self.name = name
        self.pins = pins            # (name, direction)
        self.devices = []           # (name, kind, d, g, s, w, l, note)
        self.caps = []              # (name, node, fF, note)

    def mos(self, name, kind, d, g, s, w, l=LMIN, note=""):
        self.devices.append((name, kind, d, g, s, w, l, note))

    def inv(self, name, a, y, n=UNIT_N, p=UNIT_P, l=LMIN, note=""):
        self.mos(f"MN{name}", "n", y, a, "vss", n, l, note)
        self.mos(f"MP{name}", "p", y, a, "vdd", p, l, note)

    def wire(self, node, ff, note="wire estimate"):
        self.caps.append((f"CW{node}", node, ff, note))

    def dummy_gate(self, name, node, kind, w, l=LMIN, note="dummy load"):
        rail = "vss" if kind == "n" else "vdd"
        self.mos(name, kind, rail, node, rail, w, l, note)


# BUILDING BLOCKS

def compare(cell, tag, a, b, q, qb, sign=False):
    """Sense-amplifier compare, re-armed by a pulse after a falls while both inputs are low."""
    cell.mos(f"MI{tag}a", "n", f"x{tag}a", a, "vss", 2.0, note="input pair, wide for a fast tie")
    cell.mos(f"MI{tag}b", "n", f"x{tag}b", b, "vss", 2.0, note="input pair, wide for a fast tie")
    cell.mos(f"MN{tag}a", "n", qb, q, f"x{tag}a", 1.5)
    cell.mos(f"MN{tag}b", "n", q, qb, f"x{tag}b", 1.5)
    cell.mos(f"MP{tag}a", "p", qb, q, "vdd", 1.5)
    cell.mos(f"MP{tag}b", "p", q, qb, "vdd", 1.5)
    nodes = [f"x{tag}a", f"x{tag}b"]

    # arm pulse
    # pb is low from the fall of a (sign compare: two gate delays later, once the output
    # latches have closed) until three long-L delays after it.
    chain, start, stop = (6, 3, 6) if sign else (4, 1, 4)
    source = a
    for index in range(1, chain + 1):
        node = f"t{tag}{index}"
        if index == 1:
            cell.inv(f"T{tag}{index}", source, node, note="first arm inverter small, it loads the stage output")
        else:
            cell.inv(f"T{tag}{index}", source, node, l=ARM_L, note="long L sets the arm pulse" if index == 2 else "")
        nodes.append(node)
        source = node
    cell.inv(f"U{tag}1", b, f"u{tag}1", note="mirror of the arm chain's first inverter; high while b is low")
    cell.mos(f"MQ{tag}n1", "n", f"pb{tag}", f"t{tag}{start}", f"pn{tag}", PULSE_N, note="arm pulse gate, strong so the pulse edges are sharp")
    cell.mos(f"MQ{tag}n2", "n", f"pn{tag}", f"t{tag}{stop}", f"po{tag}", PULSE_N)
    cell.mos(f"MQ{tag}n3", "n", f"po{tag}", f"u{tag}1", "vss", PULSE_N)
    cell.mos(f"MQ{tag}p1", "p", f"pb{tag}", f"t{tag}{start}", "vdd", UNIT_P)
    cell.mos(f"MQ{tag}p2", "p", f"pb{tag}", f"t{tag}{stop}", "vdd", UNIT_P)
    cell.mos(f"MQ{tag}p3", "p", f"pb{tag}", f"u{tag}1", "vdd", UNIT_P)
    nodes += [f"pb{tag}", f"pn{tag}", f"po{tag}", f"u{tag}1"]
    cell.mos(f"MR{tag}a", "p", qb, f"pb{tag}", "vdd", RESET_W, note="re-arm; the pulse needs both inputs low")
    cell.mos(f"MR{tag}b", "p", q, f"pb{tag}", "vdd", RESET_W)
    cell.mos(f"MR{tag}e", "p", q, f"pb{tag}", qb, UNIT_P, note="equalises the sense nodes")
    for node in nodes:
        cell.wire(node, WIRE_SHORT)
    cell.wire(q, WIRE_HOLD)
    cell.wire(qb, WIRE_HOLD)


def latch(cell, tag, d, out):
    """Output latch, transparent while en is high; dynamic, it holds for half a reference period.

    An inverter takes the sense node, so the latch's stored charge never reaches the compare.
    """
    i, x = f"l{tag}i", f"l{tag}x"
    cell.inv(f"L{tag}1", d, i)
    cell.mos(f"MG{tag}n", "n", x, "en", i, UNIT_N)
    cell.mos(f"MG{tag}p", "p", x, "enb", i, UNIT_P)
    cell.inv(f"L{tag}2", x, out, n=0.6, p=1.2, note="drives the logic's input and wire")
    cell.wire(i, WIRE_SHORT)
    cell.wire(x, WIRE_SHORT)


def dummy_latch(cell, tag, d):
    """Latch input inverter alone, so qb carries the same load as q."""
    cell.inv(f"H{tag}1", d, f"m{tag}i", note="mirror of the output latch's input")
    cell.mos(f"MH{tag}n", "n", f"m{tag}x", "en", f"m{tag}i", UNIT_N)
    cell.mos(f"MH{tag}p", "p", f"m{tag}x", "enb", f"m{tag}i", UNIT_P)
    cell.wire(f"m{tag}i", WIRE_SHORT)
    cell.wire(f"m{tag}x", WIRE_SHORT)


def coarse_stage(cell, k, path, src, hold, out):
    """Pipe, skipped delay line and select, then a restoring buffer."""
    p = f"{path}{k}"
    cell.inv(f"{p}p1", src, f"{p}p1", note="pipe, unit inverter")
    count, length = COARSE_LINES[k]
    node = f"{p}p1"
    for index in range(1, count + 1):
        nxt = f"{p}l{index}"
        cell.inv(f"{p}l{index}", node, nxt, l=length, note="skipped delay, long L" if index == 1 else "")
        cell.wire(nxt, WIRE_SHORT)
        node = nxt
    if k in DIRECT_L:
        cell.inv(f"{p}q", src, f"{p}q", l=DIRECT_L[k], note="slow direct branch, trims the step below two gate delays")
        cell.wire(f"{p}q", WIRE_SHORT)
        direct = f"{p}q"
    else:
        direct = f"{p}p1"
    delayed, sel = node, f"{p}s"
    cell.mos(f"MS{p}n1", "n", sel, delayed, f"{p}n", 0.8, note="select: rises at the delayed edge or at the released direct edge")
    cell.mos(f"MS{p}n2", "n", f"{p}n", direct, "vss", 0.8)
    cell.mos(f"MS{p}n3", "n", f"{p}n", hold, "vss", UNIT_N)
    cell.mos(f"MS{p}p1", "p", sel, delayed, "vdd", 1.2)
    cell.mos(f"MS{p}p3", "p", f"{p}h", hold, "vdd", 2.4, note="hold at the rail, so the middle node is charged before the direct edge")
    cell.mos(f"MS{p}p2", "p", sel, direct, f"{p}h", 2.4)
    cell.inv(f"{p}b1", sel, f"{p}b1", note="restoring buffer")
    cell.inv(f"{p}b2", f"{p}b1", out, n=0.9, p=1.8, note="drives the compare and the next pipe")
    for node in (f"{p}p1", f"{p}n", f"{p}h", sel, f"{p}b1"):
        cell.wire(node, WIRE_SHORT)
    cell.wire(out, WIRE_STAGE)


def vernier_stage(cell, k, path, src, hold, out):
    """Pipe and a driver whose load the release switches off."""
    p = f"{path}{k}"
    # The pipe must outlast the compare before, or a late release moves the step.
    node = src
    for index in range(1, VERNIER_PIPE + 1):
        cell.inv(f"{p}p{index}", node, f"{p}p{index}", note="pipe of unit inverters" if index == 1 else "")
        cell.wire(f"{p}p{index}", WIRE_SHORT)
        node = f"{p}p{index}"
    cell.inv(f"{p}v", node, f"{p}v", note="vernier driver")
    w, l = VERNIER_LOADS[k]
    cell.mos(f"MS{p}", "n", f"{p}v", hold, f"{p}c", 0.6, note="load switch, off once this path is released")
    cell.mos(f"MC{p}", "n", "vss", f"{p}c", "vss", w, l, note="switched load, sets the step")
    cell.inv(f"{p}b", f"{p}v", out, n=0.6, p=1.2, note="restoring inverter")
    cell.wire(f"{p}c", WIRE_SHORT)
    cell.wire(f"{p}v", WIRE_STAGE, "wire estimate, sized into the step")
    cell.wire(out, WIRE_STAGE)


# CELLS

def coarse():
    pins = [("ref", "in"), ("div", "in"), ("r4", "out"), ("d4", "out"), ("h4r", "out"), ("h4d", "out"),
            ("en", "out"), ("enb", "out"), ("q8", "out"), ("q7", "out"), ("q6", "out"), ("q5", "out"),
            ("q4", "out"), ("vdd", "inout"), ("vss", "inout")]
    cell = Cell("tdc_coarse", pins)

    # latch clock from ref, mirrored on div
    cell.inv("E1", "ref", "enb", n=0.6, p=1.2, note="latch clock from ref")
    cell.inv("E2", "enb", "en", n=1.2, p=2.4, note="drives ten latches")
    cell.inv("F1", "div", "fb", n=0.6, p=1.2, note="mirror of the latch clock on div")
    cell.inv("F2", "fb", "fo", n=1.2, p=2.4)
    cell.wire("enb", WIRE_SHORT)
    cell.wire("en", 8.0, "clock wire to both cells")
    cell.wire("fb", WIRE_SHORT)
    cell.wire("fo", 8.0, "mirror of the clock wire")

    # sign compare
    compare(cell, "8", "ref", "div", "k8", "kb8", sign=True)
    cell.wire("ref", WIRE_STAGE)
    cell.wire("div", WIRE_STAGE)
    source_r, source_d, holds = "ref", "div", ("k8", "kb8")

    # binary-search stages
    for k, bit in zip(range(1, 5), (7, 6, 5, 4)):
        hold_r, hold_d = holds
        coarse_stage(cell, k, "r", source_r, hold_r, f"r{k}")
        coarse_stage(cell, k, "d", source_d, hold_d, f"d{k}")
        sense = ("h4r", "h4d") if k == 4 else (f"k{bit}", f"kb{bit}")
        compare(cell, str(bit), f"r{k}", f"d{k}", *sense)
        source_r, source_d, holds = f"r{k}", f"d{k}", sense

    for bit in (8, 7, 6, 5, 4):
        sense, sense_b = ("h4r", "h4d") if bit == 4 else (f"k{bit}", f"kb{bit}")
        latch(cell, str(bit), sense, f"q{bit}")
        dummy_latch(cell, str(bit), sense_b)
    return cell


def vernier():
    pins = [("r4", "in"), ("d4", "in"), ("h4r", "in"), ("h4d", "in"), ("en", "in"), ("enb", "in"),
            ("q3", "out"), ("q2", "out"), ("q1", "out"), ("q0", "out"), ("done", "out"),
            ("vdd", "inout"), ("vss", "inout")]
    cell = Cell("tdc_vernier", pins)
    source_r, source_d, holds = "r4", "d4", ("h4r", "h4d")
    for k, bit in zip(range(5, 9), (3, 2, 1, 0)):
        hold_r, hold_d = holds
        vernier_stage(cell, k, "r", source_r, hold_r, f"r{k}")
        vernier_stage(cell, k, "d", source_d, hold_d, f"d{k}")
        compare(cell, str(bit), f"r{k}", f"d{k}", f"k{bit}", f"kb{bit}")
        source_r, source_d, holds = f"r{k}", f"d{k}", (f"k{bit}", f"kb{bit}")

    for bit in (3, 2, 1, 0):
        latch(cell, str(bit), f"k{bit}", f"q{bit}")
        if bit:
            dummy_latch(cell, str(bit), f"kb{bit}")

    # done: the last compare has resolved once its sense nodes differ
    cell.mos("MDNa", "n", "dn", "k0", "dns", UNIT_N, note="done gate, one input on each sense node")
    cell.mos("MDNb", "n", "dns", "kb0", "vss", UNIT_N)
    cell.mos("MDPa", "p", "dn", "k0", "vdd", UNIT_P)
    cell.mos("MDPb", "p", "dn", "kb0", "vdd", UNIT_P)
    cell.inv("DI", "dn", "dnb")
    cell.inv("DJ", "dnb", "dr", note="delays done past the code bits it vouches for")
    cell.wire("dn", WIRE_SHORT)
    cell.wire("dnb", WIRE_SHORT)
    cell.wire("dr", WIRE_SHORT)
    latch(cell, "d", "dr", "done")
    dummy_latch(cell, "0", "kb0")
    return cell


# XSCHEM OUTPUT

def schematic(cell):
    lines = [HEADER.rstrip("\n"),
             "T {Generated by scripts/tdc_schematics.py. Edit the script and run it again.} -400 -700 0 0 0.3 0.3 {}"]
    y = -600
    for index, (pin, direction) in enumerate(cell.pins):
        symbol = {"in": "ipin.sym", "out": "opin.sym", "inout": "iopin.sym"}[direction]
        lines.append(f"C {{{symbol}}} -400 {y + 30 * index} 0 0 {{name=p{index} lab={pin}}}")
    label = 0

    def pin(x, y, net):
        nonlocal label
        label += 1
        lines.append(f"C {{lab_pin.sym}} {x} {y} 0 0 {{name=l{label} sig_type=std_logic lab={net}}}")

    for index, (name, kind, d, g, s, w, l, note) in enumerate(cell.devices):
        x, y = 200 * (index % 40), 200 * (index // 40)
        model = "sg13_lv_nmos" if kind == "n" else "sg13_lv_pmos"
        lines.append(f"C {{sg13g2_pr/{model}.sym}} {x} {y} 0 0 {{name={name}\nl={l:g}u\nw={w:g}u\nng=1\nm=1\n"
                     f"model={model}\nspiceprefix=X\n}}")
        bulk = "vss" if kind == "n" else "vdd"
        if kind == "n":
            pin(x + 20, y - 30, d)
            pin(x + 20, y + 30, s)
        else:
            pin(x + 20, y + 30, d)
            pin(x + 20, y - 30, s)
        pin(x - 20, y, g)
        pin(x + 20, y, bulk)
        if note:
            lines.append(f"T {{{note}}} {x + 30} {y - 60} 0 0 0.1 0.1 {{}}")
    base = 200 * (len(cell.devices) // 40 + 2)
    for index, (name, node, ff, note) in enumerate(cell.caps):
        x, y = 200 * (index % 40), base + 200 * (index // 40)
        lines.append(f"C {{sg13g2_pr/cap_cpara.sym}} {x} {y} 0 0 {{name={name}\nmodel=cparasitic\nC={ff:g}f\n"
                     f"spiceprefix=X}}")
        pin(x, y - 30, node)
        pin(x, y + 30, "vss")
        lines.append(f"T {{{note}}} {x + 20} {y + 40} 0 0 0.1 0.1 {{}}")
    return "\n".join(lines) + "\n"


def symbol(cell):
    left = [p for p in cell.pins if p[1] == "in"]
    right = [p for p in cell.pins if p[1] != "in"]
    height = 20 * max(len(left), len(right)) + 20
    lines = ['v {xschem version=3.4.6 file_version=1.2}', 'G {}',
             'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}', 'V {}', 'S {}', 'E {}',
             f"B 4 -80 {-height / 2} 80 {height / 2} {{}}"]
    for column, pins in ((-1, left), (1, right)):
        for index, (name, direction) in enumerate(pins):
            y = -height / 2 + 20 + 20 * index
            x = 100 * column
            lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={name} dir={direction}}}")
            lines.append(f"L 4 {x} {y} {80 * column} {y} {{}}")
            lines.append(f"T {{{name}}} {75 * column} {y - 6} 0 {0 if column < 0 else 1} 0.15 0.15 {{}}")
    lines.append("T {@symname} -60 " + f"{-height / 2 - 30}" + " 0 0 0.2 0.2 {}")
    lines.append("T {@name} -60 " + f"{height / 2 + 5}" + " 0 0 0.2 0.2 {}")
    return "\n".join(lines) + "\n"


def main():
    for cell in (coarse(), vernier()):
        (ROOT / "xschem" / f"{cell.name}.sch").write_text(schematic(cell))
        (ROOT / "xschem" / f"{cell.name}.sym").write_text(symbol(cell))


if __name__ == "__main__":
    main()
