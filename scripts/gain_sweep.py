#!/usr/bin/env python3
"""Sampled model of the loop around a measured TDC transfer, swept over high-gear gains."""

import argparse
import csv
import pathlib
import sys

import numpy as np

FRACTION = 14                          # integrator bits below the DAC LSB, as in the RTL
REF_PERIOD_PS = 8000.0
LOCK_CYCLES = 16


def read_transfer(path):
    with open(path, newline="") as table:
        rows = list(csv.DictReader(table))
    if not rows or set(rows[0]) != {"e_ps", "code"}:
        raise ValueError(f"{path}: expected columns e_ps, code")
    errors = np.array([float(row["e_ps"]) for row in rows])
    codes = np.array([float(row["code"]) for row in rows])
    order = np.argsort(errors)
    return errors[order], codes[order]


def tdc_code(transfer, error_ps):
    """Code of the nearest swept point at or below the error, saturating at the ends."""
    errors, codes = transfer
    if error_ps < errors[0]:
        return 0
    if error_ps >= errors[-1]:
        return 255
    return int(codes[np.searchsorted(errors, error_ps, side="right") - 1])


def settle(transfer, kp, ki, cycles, preset_offset, start_ps, ps_per_code):
    """Edge errors e = t_div - t_ref, one a reference cycle, from the loop's start."""
    lock_code = 128.0
    integrator = (lock_code + preset_offset) * 2 ** FRACTION
    residue = 0
    loaded = [int(lock_code + preset_offset)] * 3
    error = start_ps
    errors = []
    for _ in range(cycles):
        errors.append(error)

        # FILTER AND MODULATOR
        error_half = 2 * tdc_code(transfer, error) - 255
        integrator = min(max(integrator + ki * error_half, 0), 255 * 2 ** FRACTION)
        word = int(min(max(integrator + kp * error_half, 0), 255 * 2 ** FRACTION))
        dither = word % 2 ** FRACTION + residue
        residue = dither % 2 ** FRACTION
        loaded.append(min(word // 2 ** FRACTION + dither // 2 ** FRACTION, 255))

        # OSCILLATOR
        # The DAC loads two cycles after the compare, and a slow DCO makes div later.
        error += ps_per_code * (lock_code - loaded[-3])
    return np.array(errors)


def lock_figures(errors):
    last = errors[-LOCK_CYCLES:]
    slope = np.polyfit(np.arange(LOCK_CYCLES), last, 1)[0]
    return np.abs(last).max(), slope / REF_PERIOD_PS * 1e6


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("transfer", type=pathlib.Path, help="tdc_transfer.csv from the tdc bench")
    parser.add_argument("--cycles", type=int, default=39)
    parser.add_argument("--mhz-per-code", type=float, default=3.1)
    parser.add_argument("--start-ps", type=float, default=10.8)
    args = parser.parse_args()

    transfer = read_transfer(args.transfer)
    ps_per_code = args.mhz_per_code * 1e6 / 2.5e9 * REF_PERIOD_PS
    results = []
    for kp in range(176, 1200, 44):
        for ki in (11, 22, 33, 44, 55, 66, 88, 110):
            worst = max(lock_figures(settle(transfer, kp, ki, args.cycles, offset, args.start_ps,
                                            ps_per_code))[0] for offset in (-2.0, -4.5, -6.0))
            results.append((worst, kp, ki))
    results.sort()
    for worst, kp, ki in results[:8]:
        print(f"kp {kp:5d} ki {ki:4d}: largest error over the last {LOCK_CYCLES} cycles {worst:6.1f} ps")


if __name__ == "__main__":
    sys.exit(main())
