#!/usr/bin/env python3
import csv
import os
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pheasant import dco, spice  # noqa: E402

ENDS = (0, 255)
GAIN_CODES = (112, 128, 144)
TARGET_GHZ = 2.5
WORKERS = 2


def corner_temp():
    value = os.environ.get("SIGNOFF_TEMP")
    return float(value) if value else None


def main():
    includes = spice.signoff_includes()
    corner = os.environ.get("SIGNOFF_CORNER", "typ")
    temp = corner_temp()
    folder = spice.run_dir()
    wall = time.time()

    # BAND ENDS AND THE GAIN BAND BY ESTIMATE
    guess = min(range(dco.BANDS), key=lambda band: abs(dco.estimate_ghz(band, corner, temp) - TARGET_GHZ))
    points = [(band, code) for band in range(dco.BANDS) for code in ENDS]
    points += [(guess, code) for code in GAIN_CODES if code not in ENDS]
    table, details = dco.measure_curve(includes, folder, points, corner, temp, WORKERS, name="curve")
    cpu, runs = details["cpu_s"], details["runs"]

    # GAIN BAND BY MEASUREMENT
    nearest = dco.nearest_band(table, TARGET_GHZ, ENDS)
    if nearest != guess:
        extra, more = dco.measure_curve(includes, folder, [(nearest, code) for code in GAIN_CODES],
                                        corner, temp, WORKERS, name="gain")
        table.update(extra)
        details["points"].update(more["points"])
        cpu += more["cpu_s"]
        runs += more["runs"]

    # TABLE
    rows = sorted(details["points"].values(), key=lambda r: (r["band"], r["code"]))
    with open(folder / "dco_tuning.csv", "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(["band", "code", "ghz"])
        for r in rows:
            writer.writerow([r["band"], r["code"], f"{r['ghz']:.5f}"])
    with open(folder / "dco_bench.log", "w") as log:
        for r in rows:
            print(f"band {r['band']:2d} code {r['code']:3d}: {r['ghz']:.4f} GHz, drift {r['drift_pct']:+.4f}%, "
                  f"{r['steps']} steps a cycle, {r['power_mw']:.2f} mW, swing {r['swing_low_v']:.4f} to "
                  f"{r['swing_high_v']:.4f} V, base-collector {r['bc_forward_v']:+.4f} V at {r['bc_device']} ("
                  + ", ".join(f"{cell} {value:+.4f}" for cell, value in r["bc_cells_v"].items()) + ")", file=log)
        print(f"{runs} transients, wall time {time.time() - wall:.0f} s", file=log)

    # FIGURES
    figures = dco.tuning_figures(table, nearest, ENDS, GAIN_CODES)
    centre = details["points"][(nearest, 128)]
    first = next(r for r in rows if "startup_ns" in r)
    swing, worst = dco.swing_figures(rows, nearest)
    figures.update(swing)
    figures.update({
        "gain_band": nearest,
        "startup_ns": first["startup_ns"],
        "dco_power_mw": centre["power_mw"],
        "steps_per_cycle_min": min(r["steps"] for r in rows),
        "drift_pct_max": max(abs(r["drift_pct"]) for r in rows),
        "transients": runs,
        "cpu_s": cpu,
    })
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"largest base-collector forward bias at {worst['bc_device']}, band {worst['band']} "
          f"code {worst['code']}", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, KeyError) as error:
        print(f"dco bench failed: {error}", file=sys.stderr)
        sys.exit(1)
