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
FILTER_N = 1.6      # skewed inverter on each sense node, threshold below the tie's common mode
FILTER_P = 0.8

# FREEZE ARBITER
MUTEX_N = 1.5       # request on top of the stack, next to the output
MUTEX_P = 1.0
GRANT_P = 1.5       # grant filters drive the step enables directly
GRANT_N = 0.3

# PIPES
# Each path runs from the stage input through SEGMENT_TO_TAP (odd count, the tap falls) and
# then SEGMENT_TO_END (odd count, the end rises) to the step. The deadline is the NAND of
# the two taps. Inverters as (n W, p W, L) in um.
# The tap inverter drives the deadline NAND, and its length sets the deadline.
SEGMENT_TO_TAP = {
    8: [(0.5, 1.0, 0.35)], 7: [(0.5, 1.0, 0.35)], 6: [(0.5, 1.0, 0.35)], 5: [(0.5, 1.0, 0.35)],
    4: [(0.5, 1.0, 0.6)], 3: [(0.5, 1.0, 0.6)], 2: [(0.5, 1.0, 0.9)], 1: [(0.5, 1.0, 1.2)],
    0: [(0.5, 1.0, 1.2)],
}
SETTLE = (0.3, 0.6, 0.22)
SEGMENT_TO_END = {k: [SETTLE, SETTLE, SETTLE] for k in range(8, 0, -1)}
DEADLINE_N = 0.6
DEADLINE_P = 1.0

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

    g<k> rises once sd<k> has fallen well below the common mode of a tie, so it stays low
    while the compare is undecided. h<k> is its mirror on sr<k> and only balances the load.
    """
    r, d, sr, sd = f"r{k}", f"d{k}", f"sr{k}", f"sd{k}"
    for path, node, other, edge in (("r", sr, sd, r), ("d", sd, sr, d)):
        cell.mos(f"MF{k}{path}", "n", f"x{k}{path}", edge, "vss", FOOTER, note="edge footer" if path == "r" else "")
        cell.mos(f"MN{k}{path}", "n", node, other, f"x{k}{path}", CROSS_N, note="cross pair, light sense nodes" if path == "r" else "")
        cell.mos(f"MP{k}{path}", "p", node, other, "vdd", CROSS_P)
        cell.mos(f"MA{k}{path}", "p", node, edge, "vdd", PRECHARGE, note="re-arm while its input is low" if path == "r" else "")
        cell.wire(f"x{k}{path}", WIRE_SHORT)
        cell.wire(node, WIRE_SHORT)
    cell.inv(f"G{k}", sd, f"g{k}", n=FILTER_N, p=FILTER_P, note="filter, skewed low")
    cell.inv(f"H{k}", sr, f"h{k}", n=FILTER_N, p=FILTER_P, note="mirror filter")
    cell.wire(f"g{k}", WIRE_SHORT)
    cell.wire(f"h{k}", WIRE_SHORT)
    # h<k> carries the gate load that the arbiter puts on g<k>
    cell.mos(f"MZ{k}n", "n", "vss", f"h{k}", "vss", MUTEX_N, note="dummy arbiter input")
    cell.mos(f"MZ{k}p", "p", "vdd", f"h{k}", "vdd", MUTEX_P)


def arbiter(cell, k):
    """Second arbiter: g<k> against the deadline w<k>.

    selb<k> is granted when g<k> came first (d earlier), sel<k> when the deadline did (the
    default, r earlier). Once one is granted the other input cannot move it.
    """
    g, w, mg, mw = f"g{k}", f"w{k}", f"mg{k}", f"mw{k}"
    for name, inp, out, other in (("g", g, mg, mw), ("w", w, mw, mg)):
        # the request on top, next to the output, because the cross input below is already on
        cell.mos(f"MU{k}{name}a", "n", out, inp, f"u{k}{name}", MUTEX_N, note="arbiter NAND" if name == "g" else "")
        cell.mos(f"MU{k}{name}b", "n", f"u{k}{name}", other, "vss", MUTEX_N)
        cell.mos(f"MV{k}{name}a", "p", out, other, "vdd", MUTEX_P)
        cell.mos(f"MV{k}{name}b", "p", out, inp, "vdd", MUTEX_P)
        cell.wire(f"u{k}{name}", WIRE_SHORT)
        cell.wire(out, WIRE_SHORT)
    # grant filters
    cell.mos(f"MS{k}bp", "p", f"selb{k}", mg, mw, GRANT_P, note="grant filter, d earlier")
    cell.mos(f"MS{k}bn", "n", f"selb{k}", mg, "vss", GRANT_N)
    cell.mos(f"MS{k}dp", "p", f"sel{k}", mw, mg, GRANT_P, note="grant filter, default")
    cell.mos(f"MS{k}dn", "n", f"sel{k}", mw, "vss", GRANT_N)
    cell.wire(f"sel{k}", WIRE_SELECT)
    cell.wire(f"selb{k}", WIRE_SELECT)


def deadline(cell, k, tap_r, tap_d):
    """w<k> rises as the earlier tap falls and falls at the re-arm."""
    # Two stacks with the inputs swapped, so each tap sees the same Miller load from w<k>.
    cell.mos(f"MQ{k}r", "n", f"w{k}", tap_r, f"q{k}n", DEADLINE_N, note="deadline, earlier tap")
    cell.mos(f"MQ{k}d", "n", f"q{k}n", tap_d, "vss", DEADLINE_N)
    cell.mos(f"MO{k}d", "n", f"w{k}", tap_d, f"o{k}n", DEADLINE_N)
    cell.mos(f"MO{k}r", "n", f"o{k}n", tap_r, "vss", DEADLINE_N)
    cell.mos(f"MH{k}r", "p", f"w{k}", tap_r, "vdd", DEADLINE_P)
    cell.mos(f"MH{k}d", "p", f"w{k}", tap_d, "vdd", DEADLINE_P)
    cell.wire(f"q{k}n", WIRE_SHORT)
    cell.wire(f"o{k}n", WIRE_SHORT)
    cell.wire(f"w{k}", WIRE_SHORT)


def chain(cell, prefix, start, sizes, last, note="", last_wire=WIRE_SHORT):
    node = start
    for index, (n, p, length) in enumerate(sizes, start=1):
        out = last if index == len(sizes) else f"{prefix}i{index}"
        cell.inv(f"{prefix}i{index}", node, out, n=n, p=p, l=length, note=note if index == 1 else "")
        cell.wire(out, last_wire if out == last else WIRE_SHORT)
        node = out
    return node


def pipe(cell, k, path):
    """Pipe of <path><k> to its step; returns (deadline tap, pipe end)."""
    tap = chain(cell, f"{path}{k}t", f"{path}{k}", SEGMENT_TO_TAP[k], f"{path}{k}t", "pipe to the deadline tap")
    end = chain(cell, f"{path}{k}p", tap, SEGMENT_TO_END[k], f"{path}{k}pe", "pipe outlasts the arbiter")
    return tap, end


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
    """Compare k, its deadline and arbiter, and the step it steers into r<k-1> and d<k-1>."""
    compare(cell, k)
    arbiter(cell, k)
    taps, ends = {}, {}
    for path in ("r", "d"):
        taps[path], ends[path] = pipe(cell, k, path)
    deadline(cell, k, taps["r"], taps["d"])
    for path in ("r", "d"):
        switch(cell, k, path, ends[path], f"{path}{k - 1}")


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
    arbiter(cell, 0)
    taps = {path: chain(cell, f"{path}0t", f"{path}0", SEGMENT_TO_TAP[0], f"{path}0t", "pipe to the deadline tap")
            for path in ("r", "d")}
    deadline(cell, 0, taps["r"], taps["d"])

    # done once the last arbiter has granted either side
    cell.mos("MDNs", "n", "dn", "sel0", "vss", UNIT_N, note="low once either grant is up")
    cell.mos("MDNb", "n", "dn", "selb0", "vss", UNIT_N)
    cell.mos("MDPs", "p", "dnx", "sel0", "vdd", UNIT_P)
    cell.mos("MDPb", "p", "dn", "selb0", "dnx", UNIT_P)
    cell.wire("dnx", WIRE_SHORT)
    cell.wire("dn", WIRE_SHORT)
    for k in (3, 2, 1, 0):
        output_latch(cell, str(k), f"selb{k}", f"q{k}")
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
