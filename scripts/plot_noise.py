#!/usr/bin/env python3
import argparse
import csv
from pathlib import Path

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

LABELS = {
    "ring_low": "ring, noise below the carrier",
    "ring_harmonics": "ring, noise near its harmonics",
    "tdc": "TDC quantisation",
    "dco_quantisation": "DCO quantisation",
    "reference": "reference",
}


def read_table(path):
    with open(path, newline="") as table:
        rows = list(csv.reader(table))
    if len(rows) < 3 or rows[0][0] != "frequency_hz" or len(rows[0]) < 2:
        raise SystemExit(f"{path}: expected a frequency_hz column and one column a source")
    names = rows[0][1:]
    try:
        data = np.array([[float(value) for value in row] for row in rows[1:]])
    except ValueError as error:
        raise SystemExit(f"{path}: {error}") from None
    if data.shape[1] != len(names) + 1:
        raise SystemExit(f"{path}: rows do not match the header")
    return data[:, 0], {name: data[:, k + 1] for k, name in enumerate(names)}


def main():
    parser = argparse.ArgumentParser(description="Output phase noise by source from the model bench")
    parser.add_argument("table", help="phase_noise.csv written by the model bench")
    parser.add_argument("--run", required=True, help="the run that made the table, for the title")
    parser.add_argument("--out", default="doc/plots/noise_slow.png")
    args = parser.parse_args()

    frequency, sources = read_table(args.table)
    total = sum(sources.values())
    figure, axis = plt.subplots(figsize=(5.5, 3.8), dpi=90)
    for name, density in sources.items():
        axis.semilogx(frequency, 10 * np.log10(density), linewidth=1, label=LABELS.get(name, name))
    axis.semilogx(frequency, 10 * np.log10(total), color="black", linewidth=1.5, label="sum")
    axis.set_xlabel("offset (Hz)")
    axis.set_ylabel("L(f) at the output (dBc/Hz)")
    top = 10 * np.log10(total).max()
    axis.set_ylim(top - 70, top + 5)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=6, loc="lower left", ncol=2)
    axis.set_title(f"Phase noise by source, sampled model (estimate)\n{args.run}", fontsize=8)
    figure.tight_layout()
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.out)
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
