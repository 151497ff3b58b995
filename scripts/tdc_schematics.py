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

# PIPES
# Stage k's pipe runs from its compare input to its delay switch: an equal tap inverter on
# each path feeds the deadline NAND, and the rest of the pipe must outlast the deadline, the
# kick's resolve and the select inverter. Each inverter as (n W, p W, L) in um.
TAP = (0.3, 0.6, 0.13)
PIPE_SHORT = [(0.2, 0.4, 0.31), (0.2, 0.4, 0.31), (0.3, 0.6, 0.13)]
PIPE_LONG = [(0.2, 0.4, 0.6), (0.2, 0.4, 0.6), (0.3, 0.6, 0.13)]
PIPES = {8: PIPE_SHORT, 7: PIPE_SHORT, 6: PIPE_SHORT, 5: PIPE_SHORT, 4: PIPE_SHORT,
         3: PIPE_SHORT, 2: PIPE_SHORT, 1: PIPE_LONG}

# DEADLINES
# Inverter pairs after the NAND of the taps, (n W, p W, L) in um. A compare may take the
# default only for residues under its stage's margin, so the stages with several ps of
# margin get short deadlines and the last two, which have none, get long ones.
DEADLINE_SHORT = [(0.2, 0.4, 0.13), (0.2, 0.4, 0.13)]
DEADLINE_LONG = [(0.15, 0.3, 0.4), (0.15, 0.3, 0.4)]
DEADLINES = {8: DEADLINE_SHORT, 7: DEADLINE_SHORT, 6: DEADLINE_SHORT, 5: DEADLINE_SHORT,
             4: DEADLINE_SHORT, 3: DEADLINE_SHORT, 2: DEADLINE_SHORT, 1: DEADLINE_LONG,
             0: DEADLINE_LONG}

# KICK
# nmos stack from sd<k> to ground (W, L in um). Weak, so it only tips a compare near its tie.
KICK = (1.0, 0.13)

# COARSE STEPS
# The earlier edge takes a branch of inverters behind the fast one: (count, n W, p W, L).
COARSE_CHAINS = {
    8: (2, 0.3, 0.6, 0.27),
    7: (2, 0.3, 0.6, 0.18),
    6: (2, 0.3, 0.6, 0.13),
    5: (2, 0.9, 1.8, 0.13),
}

# VERNIER STEPS
# The later edge's inverter gets an extra pull-down leg (nmos W, L in um, both devices).
VERNIER_MAIN = 1.0
VERNIER_LEGS = {
    4: (0.9, 0.13),
    3: (0.6, 0.13),
    2: (0.3, 0.13),
    1: (0.3, 0.13),
}

RESTORE_N = 1.5   # stage outputs, a sharp edge into the compare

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
    """Sense-amplifier compare of r<k> against d<k>; sr<k> falls when r wins, sd<k> when d wins.

    Precharged through series pmos while both inputs are low, each input at one top and one
    bottom device so that both inputs see the same load.
    """
    r, d, sr, sd = f"r{k}", f"d{k}", f"sr{k}", f"sd{k}"
    cell.mos(f"MI{k}r", "n", f"x{k}r", r, "vss", 2.0, note="input pair, wide for a fast tie")
    cell.mos(f"MI{k}d", "n", f"x{k}d", d, "vss", 2.0)
    cell.mos(f"MN{k}r", "n", sr, sd, f"x{k}r", 2.0, note="latch nmos, as wide as the input for a fast fall")
    cell.mos(f"MN{k}d", "n", sd, sr, f"x{k}d", 2.0)
    cell.mos(f"MP{k}r", "p", sr, sd, "vdd", 1.0, note="latch pmos holds the losing side high")
    cell.mos(f"MP{k}d", "p", sd, sr, "vdd", 1.0)
    cell.mos(f"MA{k}r", "p", f"a{k}r", r, "vdd", 0.6, note="re-arm while both inputs are low")
    cell.mos(f"MB{k}r", "p", sr, d, f"a{k}r", 0.6)
    cell.mos(f"MA{k}d", "p", f"a{k}d", d, "vdd", 0.6)
    cell.mos(f"MB{k}d", "p", sd, r, f"a{k}d", 0.6)
    for node in (f"x{k}r", f"x{k}d", f"a{k}r", f"a{k}d", sr, sd):
        cell.wire(node, WIRE_SHORT)


def deadline(cell, k, tap_r, tap_d):
    """w<k> rises once either tap has fallen, after the stage's delay, and falls at the re-arm."""
    # Two stacks with the inputs swapped, so each tap sees the same Miller load from wn<k>.
    cell.mos(f"MQ{k}r", "n", f"wn{k}", tap_r, f"q{k}n", 0.3, note="first of the two edges")
    cell.mos(f"MQ{k}d", "n", f"q{k}n", tap_d, "vss", 0.3)
    cell.mos(f"MO{k}d", "n", f"wn{k}", tap_d, f"o{k}n", 0.3)
    cell.mos(f"MO{k}r", "n", f"o{k}n", tap_r, "vss", 0.3)
    cell.mos(f"MH{k}r", "p", f"wn{k}", tap_r, "vdd", 0.3)
    cell.mos(f"MH{k}d", "p", f"wn{k}", tap_d, "vdd", 0.3)
    cell.wire(f"q{k}n", WIRE_SHORT)
    cell.wire(f"o{k}n", WIRE_SHORT)
    cell.wire(f"wn{k}", WIRE_SHORT)
    node = f"wn{k}"
    for index, (n, p, length) in enumerate(DEADLINES[k], start=1):
        out = f"w{k}" if index == len(DEADLINES[k]) else f"w{k}i{index}"
        cell.inv(f"W{k}i{index}", node, out, n=n, p=p, l=length, note="stage deadline" if index == 1 else "")
        cell.wire(out, WIRE_SHORT)
        node = out


def kick(cell, k):
    """Default at the deadline: pulls sd<k> down unless r has already won.

    The upper device is off once sr<k> is low, so a decided compare is never disturbed. The
    mirror stack on sr<k> has its lower gate tied off and only gives sr<k> the same load.
    """
    w, length = KICK
    cell.mos(f"MK{k}d", "n", f"sd{k}", f"sr{k}", f"k{k}d", w, length, note="kick, weak")
    cell.mos(f"MJ{k}d", "n", f"k{k}d", f"w{k}", "vss", w, length)
    cell.mos(f"MK{k}r", "n", f"sr{k}", f"sd{k}", f"k{k}r", w, length, note="mirror load, never on")
    cell.mos(f"MJ{k}r", "n", f"k{k}r", "vss", "vss", w, length)
    cell.wire(f"k{k}d", WIRE_SHORT)
    cell.wire(f"k{k}r", WIRE_SHORT)


def select(cell, k):
    """sel<k> is high when r was earlier, selb<k> when d was earlier; both low while re-armed."""
    cell.inv(f"S{k}r", f"sr{k}", f"sel{k}", n=0.6, p=1.2, note="drives the d switch")
    cell.inv(f"S{k}d", f"sd{k}", f"selb{k}", n=0.6, p=1.2, note="drives the r switch and the output")
    cell.wire(f"sel{k}", WIRE_SELECT)
    cell.wire(f"selb{k}", WIRE_SELECT)


def pipe(cell, k, path):
    """Tap and pipe from <path><k> to its switch; returns (deadline tap, pipe end)."""
    n, p, length = TAP
    tap = f"{path}{k}t"
    cell.inv(f"{path}{k}t", f"{path}{k}", tap, n=n, p=p, l=length, note="deadline tap")
    cell.wire(tap, WIRE_SHORT)
    node = tap
    for index, (n, p, length) in enumerate(PIPES[k], start=1):
        out = f"{path}{k}pe" if index == len(PIPES[k]) else f"{path}{k}p{index}"
        cell.inv(f"{path}{k}p{index}", node, out, n=n, p=p, l=length, note="outlasts deadline and kick" if index == 1 else "")
        cell.wire(out, WIRE_SHORT)
        node = out
    return tap, node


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
        cell.inv(f"{p}c{index}", node, nxt, n=n, p=pw, l=length, note="slow branch, its L sets the step" if index == 1 else "")
        cell.wire(nxt, WIRE_SHORT)
        node = nxt
    enable, mux = fast_enable(k, path), f"{p}m"
    cell.mos(f"MX{p}e", "n", mux, enable, f"{p}n", 1.0, note="fast branch enable")
    cell.mos(f"MX{p}f", "n", f"{p}n", end, "vss", 1.0)
    cell.mos(f"MX{p}s", "n", mux, node, "vss", 1.0, note="slow branch")
    cell.mos(f"MY{p}f", "p", f"{p}h", end, "vdd", 2.0)
    cell.mos(f"MY{p}e", "p", f"{p}h", enable, "vdd", 2.0)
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
    """Compare k, its deadline and kick, and the step it steers into r<k-1> and d<k-1>."""
    compare(cell, k)
    kick(cell, k)
    select(cell, k)
    taps, ends = {}, {}
    for path in ("r", "d"):
        taps[path], ends[path] = pipe(cell, k, path)
    deadline(cell, k, taps["r"], taps["d"])
    for path in ("r", "d"):
        switch(cell, k, path, ends[path], f"{path}{k - 1}")


def output_latch(cell, name, source, out):
    """Dynamic latch, transparent while ref is high; holds the inverse of source for half a period."""
    hold = f"o{name}"
    cell.mos(f"MT{name}n", "n", hold, "en", source, UNIT_N, note="latch gate, closes as ref falls")
    cell.mos(f"MT{name}p", "p", hold, "enb", source, UNIT_P)
    cell.inv(f"O{name}", hold, out, note="drives the logic's input")
    cell.wire(hold, WIRE_SHORT)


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
        output_latch(cell, str(k), f"selb{k}", f"q{k}")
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
    kick(cell, 0)
    select(cell, 0)
    for path in ("r", "d"):
        n, p, length = TAP
        cell.inv(f"{path}0t", f"{path}0", f"{path}0t", n=n, p=p, l=length, note="deadline tap")
        cell.wire(f"{path}0t", WIRE_SHORT)
    deadline(cell, 0, "r0t", "d0t")

    # done once the last compare has decided
    cell.mos("MDNr", "n", "dn", "sr0", "dnx", 0.3, note="either sense node low")
    cell.mos("MDNd", "n", "dnx", "sd0", "vss", 0.3)
    cell.mos("MDPr", "p", "dn", "sr0", "vdd", 0.3)
    cell.mos("MDPd", "p", "dn", "sd0", "vdd", 0.3)
    cell.wire("dnx", WIRE_SHORT)
    cell.wire("dn", WIRE_SHORT)
    cell.inv("DB", "dn", "dnb", note="done waits for the select inverters")
    cell.wire("dnb", WIRE_SHORT)
    for k in (3, 2, 1, 0):
        output_latch(cell, str(k), f"selb{k}", f"q{k}")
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
