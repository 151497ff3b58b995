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
FOOTER = 3.0        # edge-gated footer, fastest of the probe sizes
CROSS_N = 1.5
CROSS_P = 1.5
PRECHARGE = 0.3     # only re-arms, kept off the sense node
FILTER_N = 1.2      # skewed inverter on each sense node, threshold below the tie's common mode
FILTER_P = 0.6

# GO AND RELEASE
GO_N = 1.0          # NOR of the two selects, falls as either rises
GO_P = 0.6          # rises only at the re-arm
RELEASE_N = 0.5     # NOR of the pipe end and gob on each path
RELEASE_P = 1.5     # pmos stack, the released edge rises through it

# KICK
# A weak device on the default side's sense node, on only while the compare is undecided
# and after either pipe has reached its timer node.
KICK_W = 0.15
KICK_L = 1.0
TIMER_W = 0.15      # smallest gate, a light load on each pipe

# PIPES
# Each path runs from the stage input to a falling pipe end (odd count of inverters); the
# node before the end gates the kick. Inverters as (n W, p W, L) in um.
PIPE = {k: [(0.3, 0.6, 0.28)] * 3 for k in range(8, 0, -1)}
LAST_TIMER = [(0.3, 0.6, 0.13)] * 4   # last compare's kick timer, few minimum inverters

# COARSE STEPS
# The earlier edge takes a branch of inverters behind the fast one: (count, n W, p W, L).
COARSE_CHAINS = {
    8: (2, 0.3, 0.6, 0.24),
    7: (2, 0.3, 0.6, 0.13),
    6: (2, 0.9, 1.8, 0.13),
}
ENABLE_N = 1.0
ENABLE_P = 0.5

# VERNIER STEPS
# The later edge's inverter gets an extra pull-down leg (nmos W, L in um, both devices).
VERNIER_MAIN = 1.0
VERNIER_LEGS = {
    5: (1.3, 0.13),
    4: (0.6, 0.13),
    3: (0.4, 0.13),
    2: (0.3, 0.13),
    1: (0.3, 0.13),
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
    """Edge race of r<k> against d<k>: sr<k> falls when r is earlier, sd<k> when d is.

    The skewed filters have their threshold below the common mode of a tie, so sel<k> (r
    earlier) and selb<k> (d earlier) both stay low while the compare is undecided.
    """
    r, d, sr, sd = f"r{k}", f"d{k}", f"sr{k}", f"sd{k}"
    for path, node, other, edge in (("r", sr, sd, r), ("d", sd, sr, d)):
        cell.mos(f"MF{k}{path}", "n", f"x{k}{path}", edge, "vss", FOOTER, note="edge footer" if path == "r" else "")
        cell.mos(f"MN{k}{path}", "n", node, other, f"x{k}{path}", CROSS_N, note="cross pair, light sense nodes" if path == "r" else "")
        cell.mos(f"MP{k}{path}", "p", node, other, "vdd", CROSS_P)
        cell.mos(f"MA{k}{path}", "p", node, edge, "vdd", PRECHARGE, note="re-arm while its input is low" if path == "r" else "")
        cell.wire(f"x{k}{path}", WIRE_SHORT)
        cell.wire(node, WIRE_SHORT)
    cell.inv(f"G{k}", sd, f"selb{k}", n=FILTER_N, p=FILTER_P, note="filter, skewed low, d earlier")
    cell.inv(f"H{k}", sr, f"sel{k}", n=FILTER_N, p=FILTER_P, note="filter, skewed low, r earlier")
    cell.wire(f"sel{k}", WIRE_SELECT)
    cell.wire(f"selb{k}", WIRE_SELECT)


def go(cell, k):
    """gob<k> falls once either select is high."""
    cell.mos(f"MG{k}r", "n", f"gob{k}", f"sel{k}", "vss", GO_N, note="go, either select")
    cell.mos(f"MG{k}d", "n", f"gob{k}", f"selb{k}", "vss", GO_N)
    cell.mos(f"MJ{k}r", "p", f"j{k}", f"sel{k}", "vdd", GO_P)
    cell.mos(f"MJ{k}d", "p", f"gob{k}", f"selb{k}", f"j{k}", GO_P)
    cell.wire(f"j{k}", WIRE_SHORT)
    cell.wire(f"gob{k}", WIRE_SELECT)


def kick(cell, k, timer_r, timer_d):
    """Weak pull on sr<k> while gob<k> is high and either timer is up: a tie takes r earlier."""
    cell.mos(f"MK{k}a", "n", f"sr{k}", f"gob{k}", f"k{k}a", KICK_W, KICK_L, note="kick to the default, weak")
    # both timers at the foot, so the two pipes see the same gate
    cell.mos(f"MK{k}r", "n", f"k{k}a", timer_r, "vss", TIMER_W)
    cell.mos(f"MK{k}d", "n", f"k{k}a", timer_d, "vss", TIMER_W)
    # the same drain on sd<k>, so the kick adds no offset to the compare
    cell.mos(f"MK{k}z", "n", f"sd{k}", "vss", f"k{k}z", KICK_W, KICK_L, note="dummy drain")
    for node in (f"k{k}a", f"k{k}z"):
        cell.wire(node, WIRE_SHORT)


def release(cell, k, path, end):
    """The falling pipe end passes once gob<k> is low; returns the released rising edge."""
    p, out = f"{path}{k}", f"{path}{k}x"
    cell.mos(f"MR{p}a", "p", f"{p}y", f"gob{k}", "vdd", RELEASE_P, note="release, go on top" if path == "r" else "")
    cell.mos(f"MR{p}b", "p", out, end, f"{p}y", RELEASE_P)
    cell.mos(f"MW{p}a", "n", out, end, "vss", RELEASE_N)
    cell.mos(f"MW{p}b", "n", out, f"gob{k}", "vss", RELEASE_N)
    cell.wire(f"{p}y", WIRE_SHORT)
    cell.wire(out, WIRE_SHORT)
    return out


def chain(cell, prefix, start, sizes, last, note="", last_wire=WIRE_SHORT):
    node = start
    for index, (n, p, length) in enumerate(sizes, start=1):
        out = last if index == len(sizes) else f"{prefix}i{index}"
        cell.inv(f"{prefix}i{index}", node, out, n=n, p=p, l=length, note=note if index == 1 else "")
        cell.wire(out, last_wire if out == last else WIRE_SHORT)
        node = out
    return node


def pipe(cell, k, path):
    """Pipe of <path><k>; returns (kick timer, falling pipe end)."""
    sizes = PIPE[k]
    end = chain(cell, f"{path}{k}p", f"{path}{k}", sizes, f"{path}{k}pe", "pipe outlasts the compare")
    return f"{path}{k}pi{len(sizes) - 1}", end


def fast_enable(k, path):
    """The later edge takes the fast branch: r when d was earlier (selb<k>), d when r was (sel<k>)."""
    return f"selb{k}" if path == "r" else f"sel{k}"


def coarse_switch(cell, k, path, end, out):
    """OAI21: the pipe end passes at once when enabled, else after the slow branch.

    The falling edge of the re-arm passes straight through the pipe end's own pmos, so the
    slow branch does not lengthen the re-arm.
    """
    p = f"{path}{k}"
    count, n, pw, length = COARSE_CHAINS[k]
    node = end
    for index in range(1, count + 1):
        nxt = f"{p}c{index}"
        cell.inv(f"{p}c{index}", node, nxt, n=n, p=pw, l=length, note="slow branch, its L sets the step" if index == 1 else "")
        cell.wire(nxt, WIRE_SHORT)
        node = nxt
    enable, mux = fast_enable(k, path), f"{p}m"
    cell.mos(f"MX{p}f", "n", mux, end, f"{p}n", 1.0, note="pipe end")
    cell.mos(f"MX{p}e", "n", f"{p}n", enable, "vss", ENABLE_N, note="fast branch enable")
    cell.mos(f"MX{p}s", "n", f"{p}n", node, "vss", 1.0, note="slow branch")
    cell.mos(f"MY{p}f", "p", mux, end, "vdd", 1.0)
    cell.mos(f"MY{p}e", "p", f"{p}h", enable, "vdd", ENABLE_P)
    cell.mos(f"MY{p}s", "p", mux, node, f"{p}h", ENABLE_P)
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
    """Compare k, its go and kick, and the step it steers into r<k-1> and d<k-1>."""
    compare(cell, k)
    go(cell, k)
    timers, ends = {}, {}
    for path in ("r", "d"):
        timers[path], ends[path] = pipe(cell, k, path)
    kick(cell, k, timers["r"], timers["d"])
    for path in ("r", "d"):
        switch(cell, k, path, release(cell, k, path, ends[path]), f"{path}{k - 1}")


def output_latch(cell, name, source, out):
    """Dynamic latch, transparent while ref is high; out is the inverse of source."""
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
    # A wider buffer slows the edge latch's own loop, which then misses the short clear at fast.
    cell.inv("IR", "rh", "r8", n=0.9, p=1.8, note="edge latch output buffer")
    cell.inv("ID", "dh", "d8", n=0.9, p=1.8)
    cell.wire("r8", WIRE_STAGE)
    cell.wire("d8", WIRE_STAGE)
    for k in (8, 7, 6):
        stage(cell, k, coarse_switch)
    for k in (5, 4):
        stage(cell, k, vernier_switch)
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
    go(cell, 0)
    timers = {path: chain(cell, f"{path}0t", f"{path}0", LAST_TIMER, f"{path}0t", "kick timer")
              for path in ("r", "d")}
    kick(cell, 0, timers["r"], timers["d"])

    for k in (3, 2, 1, 0):
        output_latch(cell, str(k), f"selb{k}", f"q{k}")
    output_latch(cell, "done", "gob0", "done")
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
