#!/usr/bin/env python3
"""Writes xschem/tdc_coarse.sch, xschem/tdc_vernier.sch and their symbols from the tables below."""

import pathlib

ROOT = pathlib.Path(__file__).resolve().parent.parent
HEADER = "v {xschem version=3.4.6 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"

# UNIT DEVICES
UNIT_N = 0.3
UNIT_P = 0.6
LMIN = 0.13

# COMPARE
FOOTER = 2.0        # edge-gated footer, lighter load on the join before it
CROSS_N = 1.5
CROSS_P = 1.5
PRECHARGE = 0.3     # only re-arms, kept off the sense node
FILTER_N = 1.6      # skewed inverter on each sense node, threshold below the tie's common mode
FILTER_P = 0.8

# TIE KICK
# A weak stack pulls sr<k> down once both pipe ends are high, so an exact tie takes the
# default (r earlier). It is too weak to turn over a compare that has already decided.
KICK_W = 0.15
KICK_L = 0.3

# PIPES
# Each path runs from the stage input through an even count of inverters (n W, p W, L in
# um), so the pipe end rises with the stage input. It outlasts the compare's decision of
# every residue above the stage's own small loss.
PIPE = [(0.3, 0.6, 0.13), (0.3, 0.6, 0.2), (0.3, 0.6, 0.2), (0.5, 1.0, 0.13)]

# Tap chains of the last compare's kick
LAST_TAP = [(0.3, 0.6, 0.2), (0.3, 0.6, 0.2), (0.3, 0.6, 0.2), (0.3, 0.6, 0.2)]

# COARSE STEPS
# Short and long branch NAND2, the long one followed by whole inverter pairs and a gate
# load (nmos W) on its first node, joined by a NAND2.
BRANCH_N = 0.8
BRANCH_P = 0.5
JOIN_N = 0.8
JOIN_P = 1.6        # one pmos lifts the next compare's footer
PAIR = [(0.3, 0.6, 0.13), (0.5, 1.0, 0.13)]
COARSE_STEPS = {8: (2, 0.4), 7: (1, 0.25)}

# VERNIER STEPS
# One dynamic gate a path: a stack of the pipe end under the other side's select and a
# narrower one under the own select, so the earlier edge falls through the narrow stack.
# The width of the narrow stack sets the step. The gate precharges while the pipe end is
# low, and a weak keeper holds it while both edges wait.
STACK_N = 0.8
NARROW_N = {6: 0.48, 5: 0.565, 4: 0.645, 3: 0.72, 2: 0.75, 1: 0.755}
PRECHARGE_P = 0.8
KEEPER_W = 0.15
KEEPER_L = 0.4
OUT_N = 0.8         # drives the next compare's footer and pipe
OUT_P = 1.6

WIRE_SHORT = 0.3    # fF, node inside a cell row
WIRE_STAGE = 1.0    # fF, stage output running to its compare and the next stage
WIRE_SELECT = 1.5   # fF, select running to both paths' branches
WIRE_CLOCK = 6.0    # fF, latch clock along every output latch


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

    def nand(self, name, top, bottom, y, n, p, note=""):
        self.mos(f"MN{name}t", "n", y, top, f"{name}x", n, note=note)
        self.mos(f"MN{name}b", "n", f"{name}x", bottom, "vss", n)
        self.mos(f"MP{name}t", "p", y, top, "vdd", p)
        self.mos(f"MP{name}b", "p", y, bottom, "vdd", p)
        self.wire(f"{name}x", WIRE_SHORT)

    def wire(self, node, ff, note="wire estimate"):
        self.caps.append((f"CW{node}", node, ff, note))


# BUILDING BLOCKS

def compare(cell, k, kick_r, kick_d):
    """Edge race of r<k> against d<k>: sr<k> falls and gr<k> rises when r is earlier.

    gr<k> and gd<k> stay low while the compare is undecided, and exactly one rises once it
    has decided. The kick pulls sr<k> while both kick gates are high.
    """
    r, d, sr, sd = f"r{k}", f"d{k}", f"sr{k}", f"sd{k}"
    for path, node, other, edge in (("r", sr, sd, r), ("d", sd, sr, d)):
        cell.mos(f"MF{k}{path}", "n", f"x{k}{path}", edge, "vss", FOOTER, note="edge footer" if path == "r" else "")
        cell.mos(f"MC{k}{path}", "n", node, other, f"x{k}{path}", CROSS_N, note="cross pair, light sense nodes" if path == "r" else "")
        cell.mos(f"MX{k}{path}", "p", node, other, "vdd", CROSS_P)
        cell.mos(f"MA{k}{path}", "p", node, edge, "vdd", PRECHARGE, note="re-arm while its input is low" if path == "r" else "")
        cell.wire(f"x{k}{path}", WIRE_SHORT)
        cell.wire(node, WIRE_SHORT)
    cell.inv(f"GR{k}", sr, f"gr{k}", n=FILTER_N, p=FILTER_P, note="filter, skewed low")
    cell.inv(f"GD{k}", sd, f"gd{k}", n=FILTER_N, p=FILTER_P)
    cell.wire(f"gr{k}", WIRE_SELECT)
    cell.wire(f"gd{k}", WIRE_SELECT)

    cell.mos(f"MK{k}t", "n", sr, kick_d, f"k{k}x", KICK_W, KICK_L, note="tie kick, default r earlier")
    cell.mos(f"MK{k}b", "n", f"k{k}x", kick_r, "vss", KICK_W, KICK_L)
    cell.mos(f"MK{k}z", "n", sd, "vss", "vss", KICK_W, KICK_L, note="drain load of the kick on sd")
    cell.wire(f"k{k}x", WIRE_SHORT)


def chain(cell, prefix, start, sizes, last, note=""):
    node = start
    for index, (n, p, length) in enumerate(sizes, start=1):
        out = last if index == len(sizes) else f"{prefix}{index}"
        cell.inv(f"{prefix}{index}", node, out, n=n, p=p, l=length, note=note if index == 1 else "")
        cell.wire(out, WIRE_SHORT)
        node = out
    return node


def stage(cell, k):
    """Compare k and the step it applies to the earlier of r<k>, d<k>, giving r<k-1>, d<k-1>."""
    ends = {path: chain(cell, f"{path}{k}p", f"{path}{k}", PIPE, f"{path}{k}e",
                        "pipe, outlasts the decision" if path == "r" else "")
            for path in ("r", "d")}
    compare(cell, k, ends["r"], ends["d"])
    for path, mine, other in (("r", f"gr{k}", f"gd{k}"), ("d", f"gd{k}", f"gr{k}")):
        p, end, out = f"{path}{k}", ends[path], f"{path}{k - 1}"
        first = path == "r"
        if k in COARSE_STEPS:
            pairs, load = COARSE_STEPS[k]
            # the select on top, so a pipe end that arrives first shares no charge with the output
            cell.nand(f"{p}s", other, end, f"{p}s", BRANCH_N, BRANCH_P, note="short branch, later edge" if first else "")
            cell.nand(f"{p}l", mine, end, f"{p}l", BRANCH_N, BRANCH_P, note="long branch, earlier edge" if first else "")
            cell.mos(f"MY{p}", "n", "vss", f"{p}l", "vss", load, note="step load" if first else "")
            late = chain(cell, f"{p}c", f"{p}l", PAIR * pairs, f"{p}m", "step delay" if first else "")
            cell.wire(f"{p}s", WIRE_SHORT)
            cell.wire(f"{p}l", WIRE_SHORT)
            cell.nand(f"{p}j", f"{p}s", late, out, JOIN_N, JOIN_P, note="join, either branch" if first else "")
        else:
            y = f"{p}y"
            cell.mos(f"MB{p}s", "n", y, other, f"{p}sx", STACK_N, note="wide stack, later edge" if first else "")
            cell.mos(f"MB{p}t", "n", f"{p}sx", end, "vss", STACK_N)
            cell.mos(f"MB{p}l", "n", y, mine, f"{p}lx", NARROW_N[k], note="narrow stack, earlier edge" if first else "")
            cell.mos(f"MB{p}u", "n", f"{p}lx", end, "vss", NARROW_N[k])
            cell.mos(f"MR{p}", "p", y, end, "vdd", PRECHARGE_P, note="precharge while the pipe end is low" if first else "")
            cell.mos(f"MR{p}k", "p", y, out, "vdd", KEEPER_W, KEEPER_L, note="keeper" if first else "")
            cell.inv(f"{p}o", y, out, n=OUT_N, p=OUT_P, note="stage output" if first else "")
            for node in (f"{p}sx", f"{p}lx", y):
                cell.wire(node, WIRE_SHORT)
        cell.wire(out, WIRE_STAGE)


def output_latch(cell, name, source, out):
    """Dynamic latch, transparent while ref is high; out is the inverse of source."""
    hold = f"o{name}"
    cell.mos(f"MT{name}n", "n", hold, "en", source, UNIT_N, note="latch gate, closes as ref falls")
    cell.mos(f"MT{name}p", "p", hold, "enb", source, UNIT_P)
    cell.inv(f"O{name}", hold, out, note="drives the logic's input")
    cell.wire(hold, WIRE_SHORT)


# CELLS

def coarse():
    pins = [("rh", "in"), ("dh", "in"), ("enb", "in"), ("r3", "out"), ("d3", "out"), ("rearm", "out"), ("en", "out"),
            ("q8", "out"), ("q7", "out"), ("q6", "out"), ("q5", "out"), ("q4", "out"),
            ("vdd", "inout"), ("vss", "inout")]
    cell = Cell("tdc_coarse", pins)
    cell.inv("E1", "enb", "en", n=0.6, p=1.2, note="latch clock for every output latch")
    cell.wire("en", WIRE_CLOCK, "clock wire to both cells")
    cell.wire("enb", WIRE_CLOCK, "clock wire to both cells")
    # A wider buffer slows the edge latch's own loop, which then misses the short clear at fast.
    cell.inv("IR", "rh", "r8", n=0.9, p=1.8, note="edge latch output buffer")
    cell.inv("ID", "dh", "d8", n=0.9, p=1.8)
    cell.wire("r8", WIRE_STAGE)
    cell.wire("d8", WIRE_STAGE)
    for k in (8, 7, 6, 5, 4):
        stage(cell, k)
    for k in (8, 7, 6, 5, 4):
        output_latch(cell, str(k), f"gd{k}", f"q{k}")

    # low while stage 8's outputs are low; d7 carries the same inverter so both paths are equal
    cell.inv("CR1", "r7", "rearmb", note="re-arm of stage 8, clears done")
    cell.inv("CR2", "rearmb", "rearm")
    cell.inv("CD1", "d7", "rearmd", note="same load on d7")
    cell.wire("rearmb", WIRE_SHORT)
    cell.wire("rearmd", WIRE_SHORT)
    cell.wire("rearm", WIRE_STAGE, "wire to the other cell")
    return cell


def vernier():
    pins = [("r3", "in"), ("d3", "in"), ("rearm", "in"), ("en", "in"), ("enb", "in"),
            ("q3", "out"), ("q2", "out"), ("q1", "out"), ("q0", "out"), ("done", "out"),
            ("vdd", "inout"), ("vss", "inout")]
    cell = Cell("tdc_vernier", pins)
    for k in (3, 2, 1):
        stage(cell, k)

    # last compare, kicked from its own short taps
    taps = {path: chain(cell, f"{path}0t", f"{path}0", LAST_TAP, f"{path}0e", "kick tap" if path == "r" else "")
            for path in ("r", "d")}
    compare(cell, 0, taps["r"], taps["d"])

    # done once the last compare has decided either way
    cell.mos("MDNr", "n", "dn", "gr0", "vss", UNIT_N, note="low once either side is up")
    cell.mos("MDNd", "n", "dn", "gd0", "vss", UNIT_N)
    cell.mos("MDPr", "p", "dnx", "gr0", "vdd", UNIT_P)
    cell.mos("MDPd", "p", "dn", "gd0", "dnx", UNIT_P)
    cell.wire("dnx", WIRE_SHORT)
    cell.wire("dn", WIRE_SHORT)
    for k in (3, 2, 1, 0):
        output_latch(cell, str(k), f"gd{k}", f"q{k}")
    output_latch(cell, "done", "dn", "done")
    # done must be low before the next cycle's earlier edge, which can come long before ref
    # opens the latch again, so the re-arm of stage 8 clears it behind the capture
    cell.mos("MDC", "p", "odone", "rearm", "vdd", UNIT_P, note="clears done at the re-arm")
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
        print(f"{cell.name}: {len(cell.devices)} transistors, {len(cell.caps)} wire estimates")


if __name__ == "__main__":
    main()
