#!/usr/bin/env python3
import concurrent.futures
import os
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pheasant import closed_loop, dco, lanes, measure, noise, spice  # noqa: E402

# TARGETS
TARGETS_MHZ = (2000, 2500, 2750)
TOLERANCE = 0.01
CODES = (0, 64, 128, 192, 255)
HOLD_STEPS = 70  # on the estimate, which the MOS process can leave 10% slow

# RUN
# The phase buffers' coupling capacitors settle through about 100 kohm of rhigh, and a
# buffer that loses its gain only stops once they have, so the run is long and only its
# last 24 ns are counted.
MAX_STEP = 10e-12
STOP = 80e-9
COUNT_FROM = STOP - 24e-9
SAMPLERS = [f"lane{phase}_s{lane}" for phase in range(8) for lane in (1, 2, 3, 4)]


def find_points(includes, folder, corner, temp):
    """Band and code nearest each target, from DCO holds at the corner.

    The holds only place the code, and each lane run checks its own frequency, so they
    skip the dco bench's settling check, which a cold slow ring can miss by a few
    hundredths of a percent.
    """
    guesses = [min(range(dco.BANDS), key=lambda band: abs(np.log(dco.estimate_ghz(band, corner, temp) * 1e3 / mhz)))
               for mhz in TARGETS_MHZ]
    ladder = [(band, 128) for band in range(max(min(guesses) - 1, 0), min(max(guesses) + 1, dco.BANDS - 1) + 1)]
    found, _ = dco.measure_curve(includes, folder, ladder, corner, temp, workers=2, name="ladder",
                                 drift_limit_pct=None, steps_per_cycle=HOLD_STEPS)

    bands = {mhz: closed_loop.ladder_band(found, mhz / 1e3)[0] for mhz in TARGETS_MHZ}
    more = sorted({(band, code) for band in bands.values() for code in CODES} - set(found))
    if more:
        curve, _ = dco.measure_curve(includes, folder, more, corner, temp, workers=2, name="curve",
                                     drift_limit_pct=None, steps_per_cycle=HOLD_STEPS)
        found.update(curve)

    points = {}
    for mhz, band in bands.items():
        codes = np.array(CODES)
        freqs = np.array([found[(band, code)] for code in CODES]) * 1e3
        if not np.all(np.diff(freqs) > 0):
            raise spice.SimulationError(f"band {band}: frequency does not rise with code: {freqs}")
        if not freqs[0] <= mhz <= freqs[-1]:
            raise spice.SimulationError(f"band {band} spans {freqs[0]:.0f} to {freqs[-1]:.0f} MHz, "
                                        f"outside which lies {mhz} MHz")
        points[mhz] = (band, int(round(np.interp(mhz, freqs, codes))))
    return points


def deck(includes, band, code, corner, probe):
    vectors = " ".join(f"v({name})" for name in ["p0", "p4"] + SAMPLERS)
    return "\n".join([
        noise.dco_circuit(includes, band, code, corner),
        ".options method=trap klu",
        f".save {vectors}",
        f".tran {MAX_STEP:.4g} {STOP:.4g} 0 {MAX_STEP:.4g}",
        ".control",
        "run",
        f"wrdata {probe} {vectors}",
        "quit",
        ".endc",
        ".end",
    ]) + "\n"


def run_target(includes, folder, mhz, band, code, corner, vdd):
    folder = folder / f"run_{mhz}"
    spice.run(deck(includes, band, code, corner, "lanes.txt"), "lanes", folder)
    wave = spice.read_wrdata(folder / "lanes.txt", ["p0", "p4"] + SAMPLERS)
    time = wave["time"]
    if time[-1] < STOP * 0.999:
        raise spice.SimulationError(f"{mhz} MHz: the run ended at {time[-1] * 1e9:.2f} ns")

    ring = measure.differential_edges(time, wave["p0"], wave["p4"])
    ring = ring[(ring >= COUNT_FROM) & (ring <= STOP)]
    if ring.size < 10:
        raise spice.SimulationError(f"{mhz} MHz: {ring.size} ring periods in the counted window")
    ghz = measure.frequency_ghz(ring)
    if abs(ghz * 1e3 / mhz - 1) > TOLERANCE:
        raise spice.SimulationError(f"band {band} code {code} runs at {ghz:.4f} GHz, "
                                    f"more than {TOLERANCE:.0%} from {mhz} MHz")

    # An edge is known only once it has swung past the high level, so the count ends a
    # period before the run does.
    window = time >= COUNT_FROM
    end = time[-1] - 1e-9 / ghz
    missing, extra, worst, least = 0, 0, (-1, None), np.inf
    for name in SAMPLERS:
        edges = lanes.full_swing_edges(time, wave[name], vdd)
        lost, added = lanes.edge_count_errors(edges, COUNT_FROM, end, 1e-9 / ghz)
        missing += lost
        extra += added
        if lost + added > worst[0]:
            worst = (lost + added, name)
        least = min(least, float(np.ptp(wave[name][window])))
    return {"band": band, "code": code, "ghz": ghz, "periods": ring.size - 1, "missing": missing,
            "extra": extra, "worst": worst[1], "least_swing": least}


def main():
    includes = spice.signoff_includes()
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = closed_loop.corner_temp()
    corner = dco.passives_corner(Path(os.environ["SIGNOFF_HEADER"]).read_text())
    folder = spice.run_dir()

    points = find_points(includes, folder, corner, temp)
    with concurrent.futures.ThreadPoolExecutor(max_workers=dco.workers_allowed(len(points))) as pool:
        jobs = {mhz: pool.submit(run_target, includes, folder, mhz, band, code, corner, vdd)
                for mhz, (band, code) in points.items()}
        results = {mhz: job.result() for mhz, job in jobs.items()}
    used = resource.getrusage(resource.RUSAGE_CHILDREN)

    for mhz, result in results.items():
        print(f"band_{mhz}mhz = {result['band']}")
        print(f"code_{mhz}mhz = {result['code']}")
        print(f"ghz_{mhz}mhz = {result['ghz']:.5f}")
        print(f"periods_{mhz}mhz = {result['periods']}")
        print(f"missing_{mhz}mhz = {result['missing']}")
        print(f"extra_{mhz}mhz = {result['extra']}")
        print(f"least_swing_{mhz}mhz_v = {result['least_swing']:.4f}")
        print(f"worst_phase_{mhz}mhz = {SAMPLERS.index(result['worst']) // 4}")
    print(f"wrong_edges = {sum(result['missing'] + result['extra'] for result in results.values())}")
    print(f"cpu_s = {used.ru_utime + used.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, KeyError) as error:
        print(f"lanes bench failed: {error}", file=sys.stderr)
        sys.exit(1)
