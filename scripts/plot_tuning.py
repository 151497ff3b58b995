#!/usr/bin/env python3
import argparse
import csv
from collections import defaultdict
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def read_table(path):
    curves = defaultdict(list)
    with open(path, newline="") as table:
        rows = list(csv.DictReader(table))
    if not rows or set(rows[0]) != {"band", "code", "ghz"}:
        raise SystemExit(f"{path}: expected columns band, code, ghz")
    for row in rows:
        curves[int(row["band"])].append((int(row["code"]), float(row["ghz"])))
    return {band: sorted(points) for band, points in curves.items()}


def main():
    parser = argparse.ArgumentParser(description="DCO tuning curves from the dco bench's table")
    parser.add_argument("table", help="dco_tuning.csv written by the dco bench")
    parser.add_argument("--run", required=True, help="the run that made the table, for the title")
    parser.add_argument("--out", default="doc/plots/tuning_typ.png")
    args = parser.parse_args()

    curves = read_table(args.table)
    figure, axes = plt.subplots(figsize=(5.5, 4.0), dpi=90)
    for band, points in curves.items():
        codes, ghz = zip(*points)
        axes.plot(codes, ghz, marker=".", linewidth=1, color=plt.cm.viridis(band / 15))
        axes.annotate(str(band), (codes[-1], ghz[-1]), fontsize=6, xytext=(3, 0), textcoords="offset points")

    # OUTPUT RANGE
    axes.axhspan(2.0, 2.75, color="0.9", zorder=0)
    axes.set_xlabel("DAC code")
    axes.set_ylabel("frequency (GHz)")
    axes.set_xlim(0, 285)
    axes.set_title(f"DCO bands 0 to 15, schematic\n{args.run}", fontsize=8)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.out)
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
