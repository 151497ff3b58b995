#!/usr/bin/env python3
"""Writes xschem/tdc_coarse.sch, xschem/tdc_vernier.sch and their symbols.

The TDC cells are flat transistor schematics of repeated stages, so they are generated
from the tables below. Edit this file and run it again rather than the schematics.
"""

import pathlib

ROOT = pathlib.Path(__file__).resolve().parent.parent
HEADER = "v {xschem version=3.4.6 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"

# UNIT DEVICES
UNIT_N = 0.3
UNIT_P = 0.6
LMIN = 0.13

# PIPES
# Unit inverters from a stage's compare inputs to its step. The deadline tap is taken
# after DEADLINE[k] of them; the rest give the forced select time to settle before the
# earlier edge reaches the step. Counts are even so the step sees a rising edge.
PIPE = {8: 8, 7: 8, 6: 8, 5: 8, 4: 8, 3: 8, 2: 8, 1: 12}
PIPE_L = 0.13
DEADLINE = {8: 4, 7: 4, 6: 4, 5: 4, 4: 4, 3: 4, 2: 4, 1: 2}
# Inverters after the tap and their L (odd counts); the last two compares wait longest.
DEADLINE_CHAIN = {8: (1, 0.18), 7: (1, 0.18), 6: (1, 0.18), 5: (1, 0.18), 4: (1, 0.18), 3: (1, 0.18),
                  2: (1, 0.18), 1: (3, 0.3), 0: (3, 0.5)}

# COARSE STEPS
# The earlier edge takes a branch of whole buffers behind the pipe: (inverters, n W, L in um).
# Two inverters are near 60 ps at typ, so only the two largest steps are built this way.
COARSE = {
    8: (4, 0.3, 0.13),
    7: (2, 1.2, 0.13),
}

# VERNIER STEPS
# Both paths pull their step node down through a base leg, and the later edge adds a
# second leg. Step = difference of the two fall times: (base W, added W, added L) in um.
# With no added leg the paths still differ by about 3.5 ps at typ.
VERNIER = {
    6: (0.6, 1.15, 0.13),
    5: (0.6, 0.54, 0.13),
    4: (0.6, 0.2, 0.13),
    3: (0.6, 0.15, 0.25),
    2: (0.6, 0.15, 0.37),
    1: (0.6, 0.15, 0.37),
}

COMPARE_IN = 2.0     # input pair, wide for a short tie decision
COMPARE_LATCH_N = 1.5
COMPARE_LATCH_P = 1.0
RESTORE = (0.9, 1.8)  # stage outputs, a sharp edge into the compare and the next pipe

WIRE_SHORT = 0.3    # fF, node inside a cell row
WIRE_STAGE = 1.0    # fF, stage output running to its compare and the next stage
WIRE_SELECT = 1.5   # fF, select running to both paths' steps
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

    def nand(self, name, a, b, y, n=UNIT_N, p=UNIT_P, note=""):
        self.mos(f"MN{name}a", "n", y, a, f"{name}m", 2 * n, note=note)
        self.mos(f"MN{name}b", "n", f"{name}m", b, "vss", 2 * n)
        self.mos(f"MP{name}a", "p", y, a, "vdd", p)
        self.mos(f"MP{name}b", "p", y, b, "vdd", p)
        self.wire(f"{name}m", WIRE_SHORT)

    def wire(self, node, ff, note="wire estimate"):
        self.caps.append((f"CW{node}", node, ff, note))


# BUILDING BLOCKS

def compare(cell, k):
    """Sense-amplifier compare of r<k> against d<k>, precharged while both inputs are low.

    sr<k> falls when r wins and sd<k> when d wins; cd<k> rises when d wins. Both sense
    nodes drive one inverter, so they carry the same load.
    """
    r, d, sr, sd = f"r{k}", f"d{k}", f"sr{k}", f"sd{k}"
    cell.mos(f"MI{k}r", "n", f"x{k}r", r, "vss", COMPARE_IN, note="input pair, wide for a fast tie")
    cell.mos(f"MI{k}d", "n", f"x{k}d", d, "vss", COMPARE_IN)
    cell.mos(f"MN{k}r", "n", sr, sd, f"x{k}r", COMPARE_LATCH_N)
    cell.mos(f"MN{k}d", "n", sd, sr, f"x{k}d", COMPARE_LATCH_N)
    cell.mos(f"MP{k}r", "p", sr, sd, "vdd", COMPARE_LATCH_P)
    cell.mos(f"MP{k}d", "p", sd, sr, "vdd", COMPARE_LATCH_P)
    cell.mos(f"MA{k}r", "p", f"a{k}r", r, "vdd", 0.6, note="re-arm while both inputs are low")
    cell.mos(f"MB{k}r", "p", sr, d, f"a{k}r", 0.6)
    cell.mos(f"MA{k}d", "p", f"a{k}d", d, "vdd", 0.6)
    cell.mos(f"MB{k}d", "p", sd, r, f"a{k}d", 0.6)
    cell.inv(f"C{k}r", sr, f"cr{k}", n=0.6, p=1.2, note="dummy, gives sr the load of sd")
    cell.inv(f"C{k}d", sd, f"cd{k}", n=0.6, p=1.2, note="high once d has won; drives the freeze pass gate")
    for node in (f"x{k}r", f"x{k}d", f"a{k}r", f"a{k}d", sr, sd, f"cr{k}", f"cd{k}"):
        cell.wire(node, WIRE_SHORT)


def freeze(cell, k):
    """sel<k> follows the compare until the deadline and is held from then on.

    A pass gate feeds cd<k> to a small latch while dl<k> is low. A compare still undecided
    at the deadline leaves sel<k> high (r earlier, the default), and one that tips late can
    no longer reach the step. A pass gate that closes on a half-way level leaves the small
    latch to settle within a few of its own time constants, far faster than the compare.
    """
    z, sel, seld, dl, dlb = f"z{k}", f"sel{k}", f"seld{k}", f"dl{k}", f"dlb{k}"
    cell.inv(f"H{k}", dl, dlb, note="pass gate control")
    cell.mos(f"MU{k}n", "n", z, dlb, f"cd{k}", 0.9, note="open until the deadline, wide so z follows cd at once")
    cell.mos(f"MU{k}p", "p", z, dl, f"cd{k}", 1.8)
    cell.inv(f"Z{k}", z, f"zb{k}", note="small latch, lightly loaded so it settles fast")
    cell.inv(f"K{k}", f"zb{k}", z, n=0.15, p=0.3, note="keeper, the pass gate overrides it")
    cell.inv(f"Y{k}", f"zb{k}", seld, n=0.45, p=0.9, note="high when d was earlier")
    cell.inv(f"X{k}", seld, sel, n=0.45, p=0.9, note="frozen select, high when r was earlier")
    for node in (z, dlb, f"zb{k}"):
        cell.wire(node, WIRE_SHORT)
    cell.wire(sel, WIRE_SELECT)
    cell.wire(seld, WIRE_SELECT)


def deadline(cell, k, tap_r, tap_d):
    """dl<k> rises a fixed time after the earlier of the two rising taps."""
    count, length = DEADLINE_CHAIN[k]
    ends = {}
    for path, tap in (("r", tap_r), ("d", tap_d)):
        node = tap
        for index in range(1, count + 1):
            out = f"w{k}{path}{index}"
            cell.inv(f"W{k}{path}{index}", node, out, l=length, note="deadline delay" if index == 1 else "")
            cell.wire(out, WIRE_SHORT)
            node = out
        ends[path] = node
    cell.nand(f"V{k}", ends["r"], ends["d"], f"dl{k}", note="first of the two edges")
    cell.wire(f"dl{k}", WIRE_SHORT)


def pipe(cell, k, path):
    """Unit-inverter pipe from <path><k>; returns (deadline tap, pipe end)."""
    node, tap = f"{path}{k}i", None
    for index in range(1, PIPE[k] + 1):
        out = f"{path}{k}p{index}"
        cell.inv(f"{path}{k}p{index}", node, out, l=PIPE_L, note="pipe, unit inverter, L for delay and matching" if index == 1 else "")
        cell.wire(out, WIRE_SHORT)
        if index == DEADLINE[k]:
            tap = out
        node = out
    return tap, node


def fast_enable(k, path):
    """The later edge takes the fast branch: r when d was earlier, d when r was earlier."""
    return f"seld{k}" if path == "r" else f"sel{k}"


def restore(cell, p, mux, out):
    """Two restoring inverters: one drives the compare, the other the next pipe.

    The compare's kickback as it decides then stays off the pipe, so it cannot move the
    later edge by the decision.
    """
    cell.inv(f"{p}o", mux, out, n=RESTORE[0], p=RESTORE[1], note="restoring inverter into the compare")
    cell.inv(f"{p}i", mux, f"{out}i", n=RESTORE[0], p=RESTORE[1], note="restoring inverter into the pipe")
    cell.wire(out, WIRE_STAGE)
    cell.wire(f"{out}i", WIRE_STAGE)


def coarse_step(cell, k, path, end, out):
    """The later edge passes at once; the earlier one waits for the buffer chain.

    Both branches pull the mux node down through two series devices, so the edge into the
    restoring inverter has the same shape whichever branch passed it.
    """
    p = f"{path}{k}"
    count, width, length = COARSE[k]
    node = end
    for index in range(1, count + 1):
        nxt = f"{p}c{index}"
        cell.inv(f"{p}c{index}", node, nxt, n=width, p=2 * width, l=length, note="slow branch, whole buffers" if index == 1 else "")
        cell.wire(nxt, WIRE_SHORT)
        node = nxt
    enable, mux = fast_enable(k, path), f"{p}m"
    cell.mos(f"MX{p}e", "n", mux, enable, f"{p}n", 0.6, note="fast branch enable")
    cell.mos(f"MX{p}f", "n", f"{p}n", end, "vss", 0.6)
    cell.mos(f"MX{p}t", "n", mux, "vdd", f"{p}s", 0.6, note="always on, matches the enable device")
    cell.mos(f"MX{p}s", "n", f"{p}s", node, "vss", 0.6, note="slow branch")
    cell.mos(f"MY{p}f", "p", f"{p}h", end, "vdd", 1.2)
    cell.mos(f"MY{p}e", "p", f"{p}h", enable, "vdd", 1.2)
    cell.mos(f"MY{p}s", "p", mux, node, f"{p}h", 1.2)
    restore(cell, p, mux, out)
    for name in (f"{p}n", f"{p}s", f"{p}h", mux):
        cell.wire(name, WIRE_SHORT)


def vernier_step(cell, k, path, end, out):
    """Inverter with a second pull-down leg that only the later edge gets."""
    p = f"{path}{k}"
    base, added, length = VERNIER[k]
    mux = f"{p}m"
    cell.mos(f"MX{p}b", "n", mux, end, "vss", base, note="base leg, both edges")
    cell.mos(f"MX{p}e", "n", mux, fast_enable(k, path), f"{p}n", added, length, note="added leg, sets the step")
    cell.mos(f"MX{p}f", "n", f"{p}n", end, "vss", added, length)
    cell.mos(f"MY{p}", "p", mux, end, "vdd", 2 * base)
    restore(cell, p, mux, out)
    cell.wire(f"{p}n", WIRE_SHORT)
    cell.wire(mux, WIRE_SHORT)


def stage(cell, k, step):
    """Compare k, its deadline and the step it steers into r<k-1> and d<k-1>."""
    compare(cell, k)
    taps, ends = {}, {}
    for path in ("r", "d"):
        taps[path], ends[path] = pipe(cell, k, path)
    deadline(cell, k, taps["r"], taps["d"])
    freeze(cell, k)
    for path in ("r", "d"):
        step(cell, k, path, ends[path], f"{path}{k - 1}")


def output_latch(cell, name, source, out):
    """Dynamic latch, transparent while ref is high; holds the inverse of source for half a period.

    The code bit is taken from seld, which after the deadline is the complement of sel.
    """
    hold = f"o{name}"
    cell.mos(f"MT{name}n", "n", hold, "en", source, UNIT_N, note="latch gate, closes as ref falls")
    cell.mos(f"MT{name}p", "p", hold, "enb", source, UNIT_P)
    cell.inv(f"O{name}", hold, out, note="drives the logic's input")
    cell.wire(hold, WIRE_SHORT)


# CELLS

def coarse():
    pins = [("rf", "in"), ("df", "in"), ("reflow", "in"), ("r3", "out"), ("d3", "out"), ("r3i", "out"), ("d3i", "out"), ("en", "out"),
            ("enb", "out"), ("q8", "out"), ("q7", "out"), ("q6", "out"), ("q5", "out"), ("q4", "out"),
            ("vdd", "inout"), ("vss", "inout")]
    cell = Cell("tdc_coarse", pins)
    cell.inv("E1", "reflow", "en", note="latch clock, high while ref is high; unit, it loads the clear")
    cell.inv("E2", "en", "enb", n=0.6, p=1.2)
    cell.wire("en", WIRE_CLOCK, "clock wire to both cells")
    cell.wire("enb", WIRE_CLOCK, "clock wire to both cells")
    # Unit inverters after the edge latches keep their set and clear fast.
    for path in ("r", "d"):
        cell.inv(f"{path}9u", f"{path}f", f"{path}9m", note="light load on the edge latch")
        cell.wire(f"{path}9m", WIRE_SHORT)
        restore(cell, f"{path}9", f"{path}9m", f"{path}8")
    for k in (8, 7, 6, 5, 4):
        stage(cell, k, coarse_step if k in COARSE else vernier_step)
    for k in (8, 7, 6, 5, 4):
        output_latch(cell, str(k), f"seld{k}", f"q{k}")
    return cell


def vernier():
    pins = [("r3", "in"), ("d3", "in"), ("r3i", "in"), ("d3i", "in"), ("en", "in"), ("enb", "in"),
            ("q3", "out"), ("q2", "out"), ("q1", "out"), ("q0", "out"), ("done", "out"),
            ("vdd", "inout"), ("vss", "inout")]
    cell = Cell("tdc_vernier", pins)
    for k in (3, 2, 1):
        stage(cell, k, vernier_step)

    # last compare
    # Its deadline inverters also give r0 and d0 the pipe load of the other stages.
    compare(cell, 0)
    for path in ("r", "d"):
        cell.inv(f"T0{path}1", f"{path}0i", f"t0{path}1", l=PIPE_L, note="pipe stub, tap for the last deadline")
        cell.inv(f"T0{path}2", f"t0{path}1", f"t0{path}2", l=PIPE_L)
        cell.wire(f"t0{path}1", WIRE_SHORT)
        cell.wire(f"t0{path}2", WIRE_SHORT)
    deadline(cell, 0, "t0r2", "t0d2")
    freeze(cell, 0)
    for k in (3, 2, 1, 0):
        output_latch(cell, str(k), f"seld{k}", f"q{k}")
    output_latch(cell, "done", "dlb0", "done")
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
