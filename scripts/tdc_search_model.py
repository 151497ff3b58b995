#!/usr/bin/env python3
"""Behavioural model of the TDC's sub-binary search with deadlines and defaults.

Reads steps (ps) and the undecided window of each compare (ps), and prints the reading's
widest flat, reversals and step across zero over +-40 ps, and the range.
"""

import argparse

import numpy as np


def search(lag, steps, windows):
    """Decisions q[0..8] for one lag; steps[k] and windows[k] indexed by compare (steps[0] unused).

    A compare whose residue lies inside its window takes the default (r earlier, 1).
    """
    residue, q = lag, np.zeros(9, dtype=int)
    for k in range(8, -1, -1):
        q[k] = 1 if (residue > 0 or abs(residue) < windows[k]) else 0
        if k:
            residue += -steps[k] if q[k] else steps[k]
    return q


def reading(q, weights):
    return int(np.sum((2 * q - 1) * np.asarray(weights)))


def figures(steps, windows, weights, span=40.0, grid=0.01):
    lags = np.arange(-span, span + grid / 2, grid)
    values = np.array([reading(search(lag, steps, windows), weights) for lag in lags])
    changes = np.flatnonzero(np.diff(values) != 0)
    edges = lags[changes] + grid / 2
    flats = np.diff(np.concatenate([[lags[0]], edges, [lags[-1]]]))
    reversals = int(np.sum(np.diff(values) < 0))
    zero = np.argmin(np.abs(lags))
    full = sum(weights)
    big = np.arange(-600.0, 600.0, 0.5)
    sat = np.array([abs(reading(search(lag, steps, windows), weights)) for lag in big])
    inside = big[sat < full]
    return {"widest_flat_ps": float(np.max(flats[1:-1])) if flats.size > 2 else float("nan"),
            "reversals": reversals, "edges": edges,
            "range_ps": (float(-inside.min()), float(inside.max())) if inside.size else (0.0, 0.0),
            "half_step_ps": float(np.polyfit(values, lags, 1)[0])}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--steps", required=True, help="T1..T8 in ps, comma separated")
    parser.add_argument("--windows", default="0,0,0,0,0,0,0,0,0", help="undecided windows of compares 0..8 in ps")
    parser.add_argument("--weights", required=True, help="w0..w8 in half steps")
    args = parser.parse_args()
    steps = [0.0] + [float(x) for x in args.steps.split(",")]
    windows = [float(x) for x in args.windows.split(",")]
    weights = [int(x) for x in args.weights.split(",")]
    result = figures(steps, windows, weights)
    print(f"widest flat {result['widest_flat_ps']:.2f} ps, reversals {result['reversals']}, "
          f"range -{result['range_ps'][0]:.1f} / +{result['range_ps'][1]:.1f} ps, "
          f"step {2 * result['half_step_ps']:.2f} ps")


if __name__ == "__main__":
    main()
