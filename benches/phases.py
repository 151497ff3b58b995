#!/usr/bin/env python3
import os
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pheasant import measure, noise, phases, spice  # noqa: E402

# BAND AND CODE NEAR 2.5 GHZ
# From the dco bench's tables at each corner. The figure is relative to the period, so a
# few percent off 2.5 GHz does not matter, but a run outside the tolerance fails.
POINTS = {"typ": (8, 149), "slow": (14, 103), "fast": (2, 150)}
TARGET_GHZ = 2.5
TOLERANCE = 0.05

# RUN
# Each phase buffer's coupling capacitors charge through about 100 kohm of rhigh, and
# with mismatch the buffers' edges still move by a picosecond or more from 6 to 16 ns
# (typ, 30 ns run of 2026-12-22), so the edges are taken from 20 ns on. A 20 ps largest
# step moved the pair errors by up to 0.5 ps against a 10 ps one, and 5 ps by 0.1 ps.
MAX_STEP = 10e-12
COUNT_FROM = 20e-9
STOP = 23e-9
LANES = (1, 2, 3, 4)


def sampler(phase, lane):
    return f"lane{phase}_s{lane}"


def deck(includes, band, code, corner, probe):
    names = [sampler(phase, lane) for lane in LANES for phase in range(phases.PHASES)]
    return "\n".join([
        noise.dco_circuit(includes, band, code, corner),
        ".options method=trap klu",
        f".tran {MAX_STEP:.4g} {STOP:.4g} 0 {MAX_STEP:.4g}",
        ".control",
        "run",
        f"wrdata {probe} " + " ".join(f"v({name})" for name in names),
        "quit",
        ".endc",
        ".end",
    ]) + "\n", names


def lane_edges(wave, lane, threshold, rising):
    find = measure.rising_edges if rising else measure.falling_edges
    edges = []
    for phase in range(phases.PHASES):
        times = find(wave["time"], wave[sampler(phase, lane)], threshold)
        edges.append(times[times >= COUNT_FROM])
    return edges


def main():
    includes = spice.signoff_includes()
    corner = os.environ["SIGNOFF_CORNER"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    if corner not in POINTS:
        raise ValueError(f"no band and code for corner {corner}")
    band, code = POINTS[corner]
    folder = spice.run_dir()

    text, names = deck(includes, band, code, corner, "phases.txt")
    spice.run(text, "phases", folder)
    wave = spice.read_wrdata(folder / "phases.txt", names)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)

    # FREQUENCY
    first = lane_edges(wave, LANES[0], vdd / 2, rising=True)[0]
    if first.size < 3:
        raise spice.SimulationError(f"{first.size} rising edges of phase 0 after {COUNT_FROM * 1e9:g} ns")
    ghz = measure.frequency_ghz(first)
    if abs(ghz / TARGET_GHZ - 1) > TOLERANCE:
        raise spice.SimulationError(f"band {band} code {code} runs at {ghz:.4f} GHz, "
                                    f"more than {TOLERANCE:.0%} from {TARGET_GHZ} GHz")

    # SPACING
    figures = {}
    for edge, rising in (("rising", True), ("falling", False)):
        errors, spread, moved = {}, 0.0, 0.0
        for lane in LANES:
            cycles = phases.pair_errors(lane_edges(wave, lane, vdd / 2, rising))
            errors[lane] = cycles.mean(axis=0)
            spread = max(spread, float(np.ptp(cycles, axis=0).max()))
            moved = max(moved, phases.drift(cycles))
        lane, pair, error = phases.worst(errors)
        figures[edge] = (abs(error), error, lane, pair, spread, moved, cycles.shape[0])

    value, error, lane, pair, spread, moved, cycles = figures["rising"]
    print(f"spacing_error_ps = {value:.4f}")
    print(f"spacing_worst_signed_ps = {error:.4f}")
    print(f"spacing_worst_lane = {lane}")
    print(f"spacing_worst_pair = {pair}")
    print(f"spacing_spread_ps = {spread:.4f}")
    print(f"spacing_drift_ps = {moved:.4f}")
    print(f"spacing_cycles = {cycles}")
    print(f"falling_spacing_error_ps = {figures['falling'][0]:.4f}")
    print(f"falling_spacing_spread_ps = {figures['falling'][4]:.4f}")
    print(f"band = {band}")
    print(f"code = {code}")
    print(f"ghz = {ghz:.5f}")
    print(f"cpu_s = {used.ru_utime + used.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, KeyError) as error:
        print(f"phases bench failed: {error}", file=sys.stderr)
        sys.exit(1)
