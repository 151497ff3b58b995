#!/usr/bin/env python3
"""Largest voltage between two terminals of the kit's own cells, measured as the divider bench does."""
import argparse
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import divider as bench  # noqa: E402
from pheasant import spice  # noqa: E402

BIT_PS = 500                 # 2 Gb/s on each input, the counter clock at fast and 4.0 GHz
BITS = 80
SOURCE_EDGE_PS = 40
SEED = 7
CELLS = {
    "sg13g2_nand3_1": "xnand3 y3 a b c vdd 0 sg13g2_nand3_1",
    "sg13g2_nand2_1": "xnand2 y2 a b vdd 0 sg13g2_nand2_1",
    "sg13g2_inv_1": "xinv y1 a vdd 0 sg13g2_inv_1",
    "sg13g2_dfrbp_1": "xflop q qn clock d reset_b vdd 0 sg13g2_dfrbp_1",
}


def source(name, bits):
    """PWL of a random bit stream with SOURCE_EDGE_PS edges."""
    points, level = [f"0 {'{vdd}' if bits[0] else '0'}"], bits[0]
    for index, bit in enumerate(bits[1:], start=1):
        if bit != level:
            start = index * BIT_PS * 1e-12
            old, new = ("{vdd}", "0") if level else ("0", "{vdd}")
            points += [f"{start:g} {old}", f"{start + SOURCE_EDGE_PS * 1e-12:g} {new}"]
            level = bit
    return f"v{name} s{name} 0 pwl({' '.join(points)})"


def deck(header, pairs):
    # Every input comes through two kit inverters, so the cells see the edges of kit
    # gates, and every output drives one kit inverter.
    bits = np.random.default_rng(SEED).integers(0, 2, size=(4, BITS))
    lines = ["* kit cells under the divider bench's terminal voltage measure",
             f".include {header}", f".include {spice.stdcell_netlist()}", "vdd vdd 0 {vdd}"]
    for name, row in zip("abcd", bits):
        lines += [source(name, row), f"xfirst_{name} p{name} s{name} vdd 0 sg13g2_inv_1",
                  f"xsecond_{name} {name} p{name} vdd 0 sg13g2_inv_1"]
    lines += [f"vclock sclock 0 pulse(0 {{vdd}} 0.1n {SOURCE_EDGE_PS}p {SOURCE_EDGE_PS}p "
              f"{BIT_PS / 2 - SOURCE_EDGE_PS:g}p {BIT_PS}p)",
              "xfirst_clock pclock sclock vdd 0 sg13g2_inv_1",
              "xsecond_clock clock pclock vdd 0 sg13g2_inv_1",
              "vreset reset_b 0 {vdd}"]
    lines += list(CELLS.values())
    lines += [f"xload_{net} load_{net} {net} vdd 0 sg13g2_inv_1" for net in ("y3", "y2", "y1", "q")]
    lines += [".options method=trap", ".control", f"tran 5p {BITS * BIT_PS}p"]
    lines += bench.pair_control(pairs) + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("header", help="a corner's header.spice from a signoff run, e.g. of the divider bench")
    parser.add_argument("--out", default="build/kit_cells")
    args = parser.parse_args()
    header = pathlib.Path(args.header).resolve()
    if not header.is_file():
        sys.exit(f"no header {header}")
    corner = header.read_text().splitlines()[0].lstrip("* ").strip() or "corner"

    library = bench.subcircuits(spice.stdcell_netlist().read_text())
    groups = {cell: list(bench.terminal_pairs(bench.lv_devices(library, line))) for cell, line in CELLS.items()}
    pairs = [pair for cell in CELLS for pair in groups[cell]]
    folder = ROOT / args.out / corner
    try:
        log = spice.run(deck(header, pairs), "kit_cells", folder)
        values = bench.read_pairs(log.read_text(errors="replace"), len(pairs))
    except (spice.SimulationError, ValueError) as error:
        sys.exit(f"kit cell run failed: {error}")

    start = 0
    for cell in CELLS:
        count = len(groups[cell])
        worst, (node_a, node_b) = bench.worst_pair(groups[cell], [values[start:start + count]])
        print(f"{corner} {cell}: {worst:.4f} V between {node_a} and {node_b}")
        start += count


if __name__ == "__main__":
    main()
