#!/usr/bin/env python3
"""Writes xschem/tdc_coarse.sch, xschem/tdc_vernier.sch and their symbols.

The TDC leaf cells are flat transistor schematics of repeated stages, so they are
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

# COMPARE
FOOTER = 3.0        # edge-gated footers, the compare's inputs
CROSS_N = 1.5
CROSS_P = 1.5
PRECHARGE = 0.3

# SELECT LATCH
SET_N = 1.5         # pull-downs, window device above the sense device
LATCH_N = 0.4
LATCH_P = 1.5
LEAN_P = 0.75
HEADER_P = 2.0
SELECT_N = 0.4      # select drivers, a light load on the latch
SELECT_P = 0.8
ARM_N = 1.0         # nor of the compare inputs
ARM_P = 0.4

# PIPES
# Each path runs from the compare input through the inverters below to its step element.
# Every entry is (n W, p W, L) in um.
SHORT = [(0.3, 0.6, 0.13), (0.3, 0.6, 0.13), (0.3, 0.6, 0.13), (0.6, 1.2, 0.13)]
MIDDLE = [(0.3, 0.6, 0.13), (0.3, 0.6, 0.16), (0.3, 0.6, 0.16), (0.6, 1.2, 0.13)]
PIPES = {8: SHORT, 7: SHORT, 6: SHORT, 5: SHORT, 4: MIDDLE, 3: MIDDLE, 2: MIDDLE,
         1: [(0.3, 0.6, 0.13), (0.3, 0.6, 0.25), (0.3, 0.6, 0.25), (0.6, 1.2, 0.13)]}

# DEADLINES
# Inverters behind the nor of the compare inputs, (n W, p W, L) in um; an even
# count, so en<k> falls at the deadline and closes the window. Each stage's deadline
# follows the smallest residue its compare must decide, about half its margin.
QUICK = [(0.3, 0.6, 0.13), (0.6, 1.2, 0.13)]
MIDDLE_WAIT = [(0.3, 0.6, 0.15), (0.6, 1.2, 0.13)]
LONG = [(0.3, 0.6, 0.2), (0.6, 1.2, 0.13)]
DEADLINES = {8: QUICK, 7: QUICK, 6: QUICK, 5: QUICK, 4: MIDDLE_WAIT, 3: MIDDLE_WAIT, 2: MIDDLE_WAIT, 1: LONG, 0: LONG}

# COARSE STEPS
# The earlier edge takes a branch of inverters behind the fast one: (count, n W, p W, L).
COARSE_CHAINS = {
    8: (2, 0.3, 0.6, 0.24),
    7: (2, 0.3, 0.6, 0.16),
    6: (2, 0.45, 0.9, 0.13),
    5: (2, 1.5, 3.0, 0.13),
}

# VERNIER STEPS
# The later edge's inverter gets an extra pull-down leg (nmos W, L in um, both devices).
VERNIER_MAIN = 1.0
VERNIER_LEGS = {
    4: (1.35, 0.13),
    3: (0.75, 0.13),
    2: (0.55, 0.13),
    1: (0.4, 0.13),
}

RESTORE_N = 1.5     # stage outputs, a sharp edge into the compare

WIRE_SHORT = 0.3    # fF, node inside a cell row
WIRE_STAGE = 1.0    # fF, stage output running to its compare and the next stage
WIRE_SELECT = 1.5   # fF, select running to both paths' switches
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

    def wire(self, node, ff, note="wire estimate"):
        self.caps.append((f"CW{node}", node, ff, note))


# BUILDING BLOCKS

def compare(cell, k):
    """Edge-footed compare of r<k> against d<k>; sr<k> falls when r wins, sd<k> when d wins."""
    r, d, sr, sd = f"r{k}", f"d{k}", f"sr{k}", f"sd{k}"
    cell.mos(f"MI{k}r", "n", f"x{k}r", r, "vss", FOOTER, note="edge footer, wide for a fast start")
    cell.mos(f"MI{k}d", "n", f"x{k}d", d, "vss", FOOTER)
    cell.mos(f"MN{k}r", "n", sr, sd, f"x{k}r", CROSS_N, note="latch nmos")
    cell.mos(f"MN{k}d", "n", sd, sr, f"x{k}d", CROSS_N)
    cell.mos(f"MP{k}r", "p", sr, sd, "vdd", CROSS_P, note="latch pmos as strong as the nmos, for a fast tie")
    cell.mos(f"MP{k}d", "p", sd, sr, "vdd", CROSS_P)
    cell.mos(f"MA{k}r", "p", sr, r, "vdd", PRECHARGE, note="precharge while its own input is low")
    cell.mos(f"MA{k}d", "p", sd, d, "vdd", PRECHARGE)
    for node in (f"x{k}r", f"x{k}d", sr, sd):
        cell.wire(node, WIRE_SHORT)


def select_latch(cell, k):
    """Select latch that follows the compare until the deadline and holds after it.

    Each latch node is pulled down through the window while the sense node on its own side
    is high, so the side whose sense node falls rises: ld<k> high means d was earlier. The
    window device sits next to the latch node, so after the deadline a late compare reaches
    nothing but an off drain. While re-armed both nodes are held low and the header is off,
    so the latch draws no current. The slightly stronger pmos on lr<k> leans a tie to r.
    """
    lr, ld = f"lr{k}", f"ld{k}"
    cell.mos(f"MW{k}r", "n", lr, f"en{k}", f"v{k}r", SET_N, note="window, open until the deadline")
    cell.mos(f"MV{k}r", "n", f"v{k}r", f"sr{k}", "vss", SET_N, note="released when r wins")
    cell.mos(f"MW{k}d", "n", ld, f"en{k}", f"v{k}d", SET_N)
    cell.mos(f"MV{k}d", "n", f"v{k}d", f"sd{k}", "vss", SET_N, note="released when d wins")
    cell.mos(f"MZ{k}r", "p", f"z{k}r", f"a{k}", "vdd", HEADER_P, note="header, on from the first edge")
    cell.mos(f"MPL{k}r", "p", lr, ld, f"z{k}r", LATCH_P + LEAN_P, note="leans a tie to the default")
    cell.mos(f"MNL{k}r", "n", lr, ld, "vss", LATCH_N, note="small latch, regenerates a runt fast")
    cell.mos(f"MZ{k}d", "p", f"z{k}d", f"a{k}", "vdd", HEADER_P, note="a header a side, so the losing side draws nothing from the winner")
    cell.mos(f"MPL{k}d", "p", ld, lr, f"z{k}d", LATCH_P)
    cell.mos(f"MNL{k}d", "n", ld, lr, "vss", LATCH_N)
    cell.inv(f"S{k}r", lr, f"selb{k}", n=SELECT_N, p=SELECT_P, note="drives the r switch and the output")
    cell.inv(f"S{k}d", ld, f"sel{k}", n=SELECT_N, p=SELECT_P, note="drives the d switch")
    for node in (f"v{k}d", f"v{k}r", lr, ld, f"z{k}r", f"z{k}d"):
        cell.wire(node, WIRE_SHORT)
    cell.wire(f"sel{k}", WIRE_SELECT)
    cell.wire(f"selb{k}", WIRE_SELECT)


def deadline(cell, k):
    """a<k> falls as soon as either input rises and rises at the re-arm; en<k> follows it after the stage's delay."""
    r, d, a = f"r{k}", f"d{k}", f"a{k}"
    cell.mos(f"MG{k}r", "n", a, r, "vss", ARM_N, note="armed while both inputs are low")
    cell.mos(f"MG{k}d", "n", a, d, "vss", ARM_N)
    # Two pmos stacks with the inputs swapped, so both inputs see the same load.
    cell.mos(f"MH{k}r", "p", f"h{k}r", r, "vdd", ARM_P)
    cell.mos(f"MK{k}d", "p", a, d, f"h{k}r", ARM_P)
    cell.mos(f"MH{k}d", "p", f"h{k}d", d, "vdd", ARM_P)
    cell.mos(f"MK{k}r", "p", a, r, f"h{k}d", ARM_P)
    for node in (f"h{k}r", f"h{k}d", a):
        cell.wire(node, WIRE_SHORT)
    node = a
    for index, (n, p, length) in enumerate(DEADLINES[k], start=1):
        out = f"en{k}" if index == len(DEADLINES[k]) else f"e{k}i{index}"
        cell.inv(f"W{k}i{index}", node, out, n=n, p=p, l=length, note="stage deadline" if index == 1 else "")
        cell.wire(out, WIRE_SHORT)
        node = out


def pipe(cell, k, path):
    """Pipe from <path><k> to its switch; returns the pipe end."""
    node = f"{path}{k}"
    for index, (n, p, length) in enumerate(PIPES[k], start=1):
        out = f"{path}{k}pe" if index == len(PIPES[k]) else f"{path}{k}p{index}"
        cell.inv(f"{path}{k}p{index}", node, out, n=n, p=p, l=length,
                 note="outlasts the deadline and the latch" if index == 1 else "")
        cell.wire(out, WIRE_SHORT)
        node = out
    return node


def fast_enable(k, path):
    """The later edge takes the fast branch: r when d was earlier (selb<k>), d when r was (sel<k>)."""
    return f"selb{k}" if path == "r" else f"sel{k}"


def coarse_switch(cell, k, path, end, out):
    """AOI21: the fast edge passes when enabled, and the slow branch always follows it."""
    p = f"{path}{k}"
    count, n, pw, length = COARSE_CHAINS[k]
    node = end
    for index in range(1, count + 1):
        nxt = f"{p}c{index}"
        cell.inv(f"{p}c{index}", node, nxt, n=n, p=pw, l=length,
                 note="slow branch, its size sets the step" if index == 1 else "")
        cell.wire(nxt, WIRE_SHORT)
        node = nxt
    enable, mux = fast_enable(k, path), f"{p}m"
    cell.mos(f"MX{p}e", "n", mux, enable, f"{p}n", 0.6, note="fast branch enable, a light select load")
    cell.mos(f"MX{p}f", "n", f"{p}n", end, "vss", 1.0)
    cell.mos(f"MX{p}s", "n", mux, node, "vss", 1.0, note="slow branch")
    cell.mos(f"MY{p}f", "p", f"{p}h", end, "vdd", 2.0)
    cell.mos(f"MY{p}e", "p", f"{p}h", enable, "vdd", 1.2)
    cell.mos(f"MY{p}s", "p", mux, node, f"{p}h", 2.0)
    cell.inv(f"{p}o", mux, out, n=RESTORE_N, p=2 * RESTORE_N, note="restoring inverter, drives the next compare and pipe")
    for node_name in (f"{p}n", f"{p}h", mux):
        cell.wire(node_name, WIRE_SHORT)
    cell.wire(out, WIRE_STAGE)


def vernier_switch(cell, k, path, end, out):
    """Inverter whose extra pull-down leg is on for the later edge, then a restoring inverter."""
    p = f"{path}{k}"
    leg, length = VERNIER_LEGS[k]
    var = f"{p}v"
    cell.inv(f"{p}v", end, var, n=VERNIER_MAIN, note="vernier inverter, wide so the leg is a fraction of it")
    cell.mos(f"ML{p}e", "n", var, fast_enable(k, path), f"{p}l", leg, length, note="extra leg, its size sets the step")
    cell.mos(f"ML{p}i", "n", f"{p}l", end, "vss", leg, length)
    cell.inv(f"{p}o", var, out, n=RESTORE_N, p=2 * RESTORE_N, note="restoring inverter, drives the next compare and pipe")
    cell.wire(f"{p}l", WIRE_SHORT)
    cell.wire(var, WIRE_SHORT)
    cell.wire(out, WIRE_STAGE)


def stage(cell, k, switch):
    """Compare k, its deadline and select latch, and the step it steers into r<k-1> and d<k-1>."""
    compare(cell, k)
    ends = {path: pipe(cell, k, path) for path in ("r", "d")}
    deadline(cell, k)
    select_latch(cell, k)
    for path in ("r", "d"):
        switch(cell, k, path, ends[path], f"{path}{k - 1}")


def output_latch(cell, name, source, out, dummy=None):
    """Dynamic latch, transparent while ref is high; holds the inverse of source for half a period.

    A dummy pass gate on the other select gives both select drivers the same load.
    """
    hold = f"o{name}"
    cell.mos(f"MT{name}n", "n", hold, "en", source, UNIT_N, note="latch gate, closes as ref falls")
    cell.mos(f"MT{name}p", "p", hold, "enb", source, UNIT_P)
    cell.inv(f"O{name}", hold, out, note="drives the logic's input")
    cell.wire(hold, WIRE_SHORT)
    if dummy:
        load = f"o{name}x"
        cell.mos(f"MU{name}n", "n", load, "en", dummy, UNIT_N, note="dummy latch gate")
        cell.mos(f"MU{name}p", "p", load, "enb", dummy, UNIT_P)
        cell.wire(load, WIRE_SHORT + 1.0, "wire estimate and the missing inverter's gate")


# CELLS

def coarse():
    pins = [("rh", "in"), ("dh", "in"), ("enb", "in"), ("r3", "out"), ("d3", "out"), ("en", "out"),
            ("q8", "out"), ("q7", "out"), ("q6", "out"), ("q5", "out"), ("q4", "out"),
            ("vdd", "inout"), ("vss", "inout")]
    cell = Cell("tdc_coarse", pins)
    cell.inv("E1", "enb", "en", n=0.6, p=1.2, note="latch clock for every output latch")
    cell.wire("en", WIRE_CLOCK, "clock wire to both cells")
    cell.wire("enb", WIRE_CLOCK, "clock wire to both cells")
    cell.inv("IR", "rh", "r8", n=0.9, p=1.8, note="edge latch output buffer")
    cell.inv("ID", "dh", "d8", n=0.9, p=1.8)
    cell.wire("r8", WIRE_STAGE)
    cell.wire("d8", WIRE_STAGE)
    for k in (8, 7, 6, 5):
        stage(cell, k, coarse_switch)
    stage(cell, 4, vernier_switch)
    for k in (8, 7, 6, 5, 4):
        output_latch(cell, str(k), f"selb{k}", f"q{k}", dummy=f"sel{k}")
    return cell


def vernier():
    pins = [("r3", "in"), ("d3", "in"), ("en", "in"), ("enb", "in"),
            ("q3", "out"), ("q2", "out"), ("q1", "out"), ("q0", "out"), ("done", "out"),
            ("vdd", "inout"), ("vss", "inout")]
    cell = Cell("tdc_vernier", pins)
    for k in (3, 2, 1):
        stage(cell, k, vernier_switch)

    # last compare
    compare(cell, 0)
    deadline(cell, 0)
    select_latch(cell, 0)

    # done once the last window has closed and its latch has settled
    cell.inv("DN", "en0", "dn", note="done waits for the latch to regenerate")
    cell.inv("DB", "dn", "dnb")
    for node in ("dn", "dnb"):
        cell.wire(node, WIRE_SHORT)
    for k in (3, 2, 1, 0):
        output_latch(cell, str(k), f"selb{k}", f"q{k}", dummy=f"sel{k}")
    output_latch(cell, "done", "dnb", "done")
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
