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
# Stage k's pipe runs from its compare input to its delay switch. The first inverter is
# slow and sets the deadline, since its output is the window tap; the second gives the
# select time to settle before the earlier edge reaches the switch. Each as (n W, p W, L) in um.
DEADLINE = (0.15, 0.3, 0.5)
SETTLE = (0.3, 0.6, 0.3)
PIPES = {k: (DEADLINE, SETTLE) for k in range(1, 9)}

# COARSE STEPS
# The earlier edge takes a branch of inverters behind the fast one: (count, n W, p W, L).
COARSE_CHAINS = {
    8: (2, 0.3, 0.6, 0.37),
    7: (2, 0.3, 0.6, 0.26),
    6: (2, 0.3, 0.6, 0.155),
    5: (2, 0.9, 1.8, 0.13),
}

# VERNIER STEPS
# The later edge's inverter gets an extra pull-down leg (nmos W, L in um, both devices).
VERNIER_MAIN = 0.6
VERNIER_LEGS = {
    4: (0.3, 0.13),
    3: (0.24, 0.13),
    2: (0.2, 0.13),
    1: (0.2, 0.13),
}

SET_W = 2.0       # set pmos, wide because the window is short

RESTORE_N = 0.9   # stage outputs, a sharp edge into the compare

# LAST DEADLINE
# The last compare steers nothing, so its deadline is a long-L inverter on each input.
LAST_TAP_L = 0.5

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


def select(cell, k, tap_r, tap_d):
    """Frozen select: selb<k> is pulled high by a d win while the window is open.

    The window closes when wn<k> rises, once either deadline tap has fallen. The set pmos
    takes sd<k> on its gate directly, so the loser's shallow dip in a clean decision does
    not reach its threshold; a dummy pmos gives sr<k> the same load. selb<k> is held at the
    default (r earlier) while both sense nodes are high, which covers the re-arm and a
    compare still undecided at the deadline. After the window has closed nothing can set
    it. A set started on a near tie regenerates in the latch; the pipe after the tap gives
    it time to reach a rail.
    """
    sr, sd, selb, sel, window = f"sr{k}", f"sd{k}", f"selb{k}", f"sel{k}", f"wn{k}"
    cell.mos(f"MQ{k}r", "n", window, tap_r, f"q{k}n", UNIT_N, note="window: rises once either tap falls")
    cell.mos(f"MQ{k}d", "n", f"q{k}n", tap_d, "vss", UNIT_N)
    cell.mos(f"MH{k}r", "p", window, tap_r, "vdd", UNIT_P)
    cell.mos(f"MH{k}d", "p", window, tap_d, "vdd", UNIT_P)
    cell.mos(f"MF{k}", "p", f"f{k}", sd, "vdd", SET_W, note="set on a d win")
    cell.mos(f"MW{k}", "p", selb, window, f"f{k}", SET_W, note="only while the window is open")
    cell.mos(f"MG{k}", "p", f"g{k}", sr, "vdd", SET_W, note="dummy, gives sr the load of sd")
    cell.mos(f"MZ{k}r", "n", selb, sr, f"z{k}", 0.6, note="default while both sense nodes are high")
    cell.mos(f"MZ{k}d", "n", f"z{k}", sd, "vss", 0.6)
    cell.inv(f"S{k}", selb, sel, n=0.45, p=0.9, note="drives the d switch")
    cell.inv(f"K{k}", sel, selb, n=0.15, p=0.15, l=0.8, note="keeper, the set and default stacks override it")
    cell.inv(f"B{k}", sel, f"selc{k}", n=0.6, p=1.2, note="drives the r switch and the output latch")
    for node in (f"f{k}", f"g{k}", f"z{k}", f"q{k}n", window, selb):
        cell.wire(node, WIRE_SHORT)
    cell.wire(sel, WIRE_SELECT)
    cell.wire(f"selc{k}", WIRE_SELECT)


def pipe(cell, k, path):
    """Unit pipe from <path><k> to its switch; returns (deadline tap, pipe end)."""
    node = f"{path}{k}"
    nodes = []
    notes = ("deadline, long L for delay and matching", "gives the select time to settle")
    for index, (n, p, length) in enumerate(PIPES[k], start=1):
        out = f"{path}{k}p{index}"
        cell.inv(f"{path}{k}p{index}", node, out, n=n, p=p, l=length, note=notes[index - 1])
        cell.wire(out, WIRE_SHORT)
        nodes.append(out)
        node = out
    return nodes[0], nodes[-1]


def fast_enable(k, path):
    """The later edge takes the fast branch: r when selc<k> is high, d when sel<k> is high.

    Both enables come from inverters, never from the latch node, so an edge passing the
    switch cannot move its own enable.
    """
    return f"selc{k}" if path == "r" else f"sel{k}"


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
    cell.mos(f"MX{p}e", "n", mux, enable, f"{p}n", 0.6, note="fast branch enable")
    cell.mos(f"MX{p}f", "n", f"{p}n", end, "vss", 0.6)
    cell.mos(f"MX{p}s", "n", mux, node, "vss", 0.6, note="slow branch")
    cell.mos(f"MY{p}f", "p", f"{p}h", end, "vdd", 1.2)
    cell.mos(f"MY{p}e", "p", f"{p}h", enable, "vdd", 1.2)
    cell.mos(f"MY{p}s", "p", mux, node, f"{p}h", 1.2)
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
    """Compare k, its frozen select and the step it steers into r<k-1> and d<k-1>."""
    compare(cell, k)
    taps, ends = {}, {}
    for path in ("r", "d"):
        taps[path], ends[path] = pipe(cell, k, path)
    select(cell, k, taps["r"], taps["d"])
    for path in ("r", "d"):
        switch(cell, k, path, ends[path], f"{path}{k - 1}")


def output_latch(cell, name, source, out):
    """Dynamic latch, transparent while ref is high; holds the inverse of source for half a period.

    The source is the select's driven side, so opening the latch never disturbs the select node.
    """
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
    cell.inv("IR", "rh", "r8", n=RESTORE_N, p=2 * RESTORE_N, note="edge latch output buffer")
    cell.inv("ID", "dh", "d8", n=RESTORE_N, p=2 * RESTORE_N)
    cell.wire("r8", WIRE_STAGE)
    cell.wire("d8", WIRE_STAGE)
    for k in (8, 7, 6, 5):
        stage(cell, k, coarse_switch)
    stage(cell, 4, vernier_switch)
    for k in (8, 7, 6, 5, 4):
        output_latch(cell, str(k), f"selc{k}", f"q{k}")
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
    cell.inv("T0r", "r0", "t0r", l=LAST_TAP_L, note="last deadline, long L")
    cell.inv("T0d", "d0", "t0d", l=LAST_TAP_L)
    cell.wire("t0r", WIRE_SHORT)
    cell.wire("t0d", WIRE_SHORT)
    select(cell, 0, "t0r", "t0d")

    # done once the last window has closed and its select has settled
    cell.inv("DI", "wn0", "dn", l=0.8, note="delays done past the last select")
    cell.wire("dn", WIRE_SHORT)
    for k in (3, 2, 1, 0):
        output_latch(cell, str(k), f"selc{k}", f"q{k}")
    output_latch(cell, "done", "dn", "done")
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
