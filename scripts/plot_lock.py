#!/usr/bin/env python3
import argparse
import csv
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def read_transient(path):
    with open(path, newline="") as table:
        rows = list(csv.DictReader(table))
    if not rows or not {"time_ns", "error_ps", "dac_code"} <= set(rows[0]):
        raise SystemExit(f"{path}: expected columns time_ns, error_ps, dac_code")
    return ([float(row["time_ns"]) for row in rows], [float(row["error_ps"]) for row in rows],
            [float(row["dac_code"]) for row in rows])


def main():
    parser = argparse.ArgumentParser(description="Lock transient from the loop bench's table")
    parser.add_argument("table", help="lock_transient.csv written by the loop bench")
    parser.add_argument("--run", required=True, help="the run that made the table, for the title")
    parser.add_argument("--out", default="doc/plots/lock_typ.png")
    args = parser.parse_args()

    time_ns, error_ps, dac_code = read_transient(args.table)
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(5.5, 4.5), dpi=90)

    # EDGE ERROR
    top.plot(time_ns, error_ps, marker=".", linewidth=1)
    top.axhspan(-20, 20, color="0.9", zorder=0)
    for level in (-10, 10):
        top.axhline(level, color="0.5", linewidth=0.6, linestyle="--")
    top.axvspan(time_ns[-16], time_ns[-1], color="0.8", alpha=0.5, zorder=0)
    top.set_ylabel("div - ref at TDC (ps)")
    top.grid(True, linewidth=0.3)

    # DAC CODE
    bottom.step(time_ns, dac_code, where="post", linewidth=1)
    bottom.set_ylabel("DAC code")
    bottom.set_xlabel("time (ns)")
    bottom.grid(True, linewidth=0.3)

    top.set_title(f"Whole loop on transistors, schematic\n{args.run}", fontsize=8)
    figure.tight_layout()
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.out)
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
