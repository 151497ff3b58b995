#!/usr/bin/env python3
"""Measured TDC transfers for the logic bench, one table a corner, from the tdc bench.

    python3 scripts/tdc_transfer.py                  run the tdc bench at typ, slow and fast
    python3 scripts/tdc_transfer.py --corner typ     one corner
    python3 scripts/tdc_transfer.py --run DIR        convert a finished run folder of one corner
"""

import argparse
import concurrent.futures
import csv
import datetime
import pathlib
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from pheasant import tdc_code  # noqa: E402

CORNERS = ("typ", "slow", "fast")
SPAN_PS = 300.5                 # the bench's +-300 ps points and everything inside
BENCH_COLUMNS = ["e_ps", "half_steps"] + [f"q{k}" for k in range(8, -1, -1)] + ["done"]
TABLE_COLUMNS = ["lag_ps"] + [f"q{k}" for k in range(8, -1, -1)] + ["done"]
DECK = "spice/tdc.sp"
SOURCES = ("spice", "xschem", "benches/tdc.py", "rtl/tdc_weights.svh")


def table_path(corner, folder=ROOT / "tests/cases"):
    return pathlib.Path(folder) / f"tdc_transfer_{corner}.csv"


def reading_file(run, corner):
    return pathlib.Path(run) / "spec" / "tdc" / corner / "tdc_reading.csv"


def read_bench_rows(path, weights, offset):
    """Rows (lag_ps, q8..q0, done) within SPAN_PS of a tdc bench's tdc_reading.csv, by lag,
    and the lags that the bench measured more than once with other decisions.

    Each row's reading must decode from its decisions with the weights given. Of rows at
    one lag the first in the file is kept (the file lists them in run order).
    """
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or [name.strip() for name in lines[0]] != BENCH_COLUMNS:
        raise ValueError(f"{path}: the columns must read {','.join(BENCH_COLUMNS)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        try:
            lag = float(line[0])
            reading = int(line[1])
            bits = [int(item) for item in line[2:]]
        except (ValueError, IndexError):
            raise ValueError(f"{path}: line {number} is not a lag, a reading and whole decisions") from None
        if len(bits) != tdc_code.COMPARES + 1 or any(bit not in (0, 1) for bit in bits):
            raise ValueError(f"{path}: line {number} has no {tdc_code.COMPARES} decisions and done of 0 or 1")
        decoded = int(tdc_code.decode(tdc_code.from_ports(bits[:-1]), bits[-1], weights, offset))
        if decoded != reading:
            raise ValueError(f"{path}: line {number} reads {reading} but its decisions decode to {decoded}")
        if abs(lag) <= SPAN_PS:
            rows.append((lag, *bits))
    kept, repeated = {}, []
    for row in rows:
        if row[0] not in kept:
            kept[row[0]] = row
        elif row != kept[row[0]]:
            repeated.append(row[0])
    rows = sorted(kept.values(), key=lambda row: row[0])
    lags = np.array([row[0] for row in rows])
    if lags.size < 2:
        raise ValueError(f"{path}: fewer than two rows within {SPAN_PS} ps")
    if lags[0] > -SPAN_PS + 60 or lags[-1] < SPAN_PS - 60:
        raise ValueError(f"{path}: the rows do not reach near +-{SPAN_PS:.0f} ps ({lags[0]:.0f} to {lags[-1]:.0f})")
    fine = lags[np.abs(lags) <= 40.5]
    if fine.size < 70 or np.max(np.diff(fine)) > 1.5:
        raise ValueError(f"{path}: the rows within 40 ps are not on a 1 ps grid")
    return rows, repeated


def table_text(rows, header):
    lines = [f"# {line}" for line in header]
    lines.append(",".join(TABLE_COLUMNS))
    for lag, *bits in rows:
        lines.append(f"{lag:.3f}," + ",".join(str(bit) for bit in bits))
    return "\n".join(lines) + "\n"


def source_state():
    """Last commit that changed the TDC's sources, and whether they differ from it."""
    commit = subprocess.run(["git", "log", "-1", "--format=%h", "--", *SOURCES], cwd=ROOT,
                            capture_output=True, text=True)
    if commit.returncode != 0 or not commit.stdout.strip():
        raise RuntimeError(f"git gave no commit: {commit.stderr.strip()}")
    changed = subprocess.run(["git", "status", "--porcelain", "--", *SOURCES], cwd=ROOT,
                             capture_output=True, text=True).stdout.strip()
    return commit.stdout.strip() + (" with local changes to the TDC's sources" if changed else "")


def run_bench(corner, folder):
    command = ["signoff", "sim", "signoff/pll.toml", "tdc", "--corner", corner, "--out", str(folder)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (pathlib.Path(folder).parent / f"{corner}.log").write_text(done.stdout + done.stderr)
    if not reading_file(folder, corner).is_file():
        raise RuntimeError(f"the tdc bench at {corner} wrote no tdc_reading.csv:\n{(done.stdout + done.stderr)[-2000:]}")
    return " ".join(command)


def write_table(corner, run, command, day, state, out_folder):
    weights, offset = tdc_code.read_weights(), tdc_code.read_offset()
    rows, repeated = read_bench_rows(reading_file(run, corner), weights, offset)
    header = [f"TDC transfer at {corner}: tdc bench ({command}), {day}, TDC sources at commit {state}, deck {DECK} "
              f"with the tdc_coarse and tdc_vernier schematics",
              "decisions at the falling edge of ref for a divider edge lag_ps after ref at the pins"]
    header += [f"{lag:.3f} ps was measured again with other decisions; the first run is kept" for lag in repeated]
    header.append("written by scripts/tdc_transfer.py")
    path = table_path(corner, out_folder)
    path.write_text(table_text(rows, header))
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--corner", action="append", choices=CORNERS)
    parser.add_argument("--run", type=pathlib.Path, help="finished signoff run folder of the tdc bench (one corner)")
    parser.add_argument("--date", help="day of the run, for --run (default today)")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "tests/cases")
    args = parser.parse_args(argv)
    corners = args.corner or list(CORNERS)
    state = source_state()
    day = args.date or datetime.date.today().isoformat()

    if args.run:
        if len(corners) != 1:
            raise SystemExit("--run converts one corner: name it with --corner")
        corner = corners[0]
        command = f"signoff sim signoff/pll.toml tdc --corner {corner}"
        print(write_table(corner, args.run, command, day, state, args.out))
        return 0

    folders = {corner: ROOT / "build/tdc_transfer" / corner for corner in corners}
    with concurrent.futures.ThreadPoolExecutor(max(1, args.jobs)) as pool:
        commands = dict(zip(corners, pool.map(lambda corner: run_bench(corner, folders[corner]), corners)))
    for corner in corners:
        print(write_table(corner, folders[corner], commands[corner], day, state, args.out))
    return 0


if __name__ == "__main__":
    sys.exit(main())
