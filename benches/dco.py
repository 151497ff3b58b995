#!/usr/bin/env python3
import concurrent.futures
import csv
import os
import resource
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pheasant import dco, spice  # noqa: E402

CODES = (0, 128, 255)
SLOPE_CODES = (112, 127, 144)  # 127 against 128 is the DAC's major carry
TARGET_GHZ = 2.5
WORKERS = 4


def run_list(includes, corner, points, folder):
    """One worker: its points in turn, in its own folder."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    results = []
    for band, code in points:
        point = dco.run_point(includes, band, code, folder, corner)
        results.append({key: point[key] for key in ("band", "code", "ghz", "startup_ns", "steps", "sim_ns", "power_mw")})
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return results, cpu


def run_all(includes, corner, points, folder, workers):
    shares = [points[k::workers] for k in range(workers)]
    results, cpu = [], 0.0
    with concurrent.futures.ProcessPoolExecutor(max_workers=workers) as pool:
        jobs = [pool.submit(run_list, includes, corner, share, folder / f"worker{k}")
                for k, share in enumerate(shares) if share]
        for job in jobs:
            part, seconds = job.result()
            results += part
            cpu += seconds
    return results, cpu


def main():
    includes = spice.signoff_includes()
    corner = os.environ.get("SIGNOFF_CORNER", "typ")
    folder = spice.run_dir()
    workers = min(WORKERS, int(os.environ.get("PHEASANT_WORKERS", WORKERS)))
    log = open(folder / "dco_bench.log", "w")
    wall = time.time()

    # BAND AND CODE GRID
    grid = [(band, code) for band in range(dco.BANDS) for code in CODES]
    results, cpu = run_all(includes, corner, grid, folder, workers)
    table = {(r["band"], r["code"]): r for r in results}

    # GAIN NEAR 2.5 GHZ
    ghz = {key: r["ghz"] for key, r in table.items()}
    nearest = dco.nearest_band(ghz, TARGET_GHZ)
    extra, more_cpu = run_all(includes, corner, [(nearest, code) for code in SLOPE_CODES], folder, workers)
    cpu += more_cpu
    for r in extra:
        table[(r["band"], r["code"])] = r
        ghz[(r["band"], r["code"])] = r["ghz"]

    # TABLE
    rows = sorted(table.values(), key=lambda r: (r["band"], r["code"]))
    with open(folder / "dco_tuning.csv", "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(["band", "code", "ghz"])
        for r in rows:
            writer.writerow([r["band"], r["code"], f"{r['ghz']:.5f}"])

    # FIGURES
    figures = dco.tuning_figures(ghz, nearest, CODES)
    centre = table[(nearest, 128)]
    simulated_ns = sum(r["sim_ns"] for r in rows)

    for r in rows:
        print(f"band {r['band']:2d} code {r['code']:3d}: {r['ghz']:.4f} GHz, {r['steps']} steps a cycle",
              file=log)
    print(f"wall time {time.time() - wall:.0f} s with {workers} workers", file=log)
    log.close()

    figures.update({
        "kdco_band": nearest,
        "startup_ns": centre["startup_ns"],
        "dco_power_mw": centre["power_mw"],
        "steps_per_cycle_min": min(r["steps"] for r in rows),
        "cpu_s_per_ns": cpu / simulated_ns,
        "cpu_s": cpu,
    })
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, KeyError) as error:
        print(f"dco bench failed: {error}", file=sys.stderr)
        sys.exit(1)
