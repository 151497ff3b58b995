#!/usr/bin/env python3
import os
import pathlib
import resource
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from pheasant import measure, spice  # noqa: E402

PERIOD_NS = 8.0
FIRST_EDGE_NS = 2.0
DIV_WIDTH_NS = 1.2          # the counter's shortest div pulse, with margin
EDGE_PS = 50.0
SOURCE_OHM = 100.0
CAPTURE_NS = 4.0            # the logic captures on the falling edge of ref
HOLD_NS = 0.2               # the code must stay this long after capture
STEP_LIMIT_PS = 25.0        # largest ngspice time step
SEED = 20261220

COARSE_PS = np.arange(-600.0, 601.0, 50.0)
FINE_PS = np.arange(-40.0, 41.0, 1.0)
WARM_UP = 2                 # cycles before the sweep that arm every stage
BITS = 8


# SWEEP

def sweep_plan(seed=SEED):
    """Coarse and fine errors in a fixed random order, so that each compare meets fresh decisions."""
    errors = np.concatenate([COARSE_PS, FINE_PS])
    fine = np.concatenate([np.zeros(COARSE_PS.size, bool), np.ones(FINE_PS.size, bool)])
    order = np.random.default_rng(seed).permutation(errors.size)
    warm = np.zeros(WARM_UP)
    return (np.concatenate([warm, errors[order]]),
            np.concatenate([np.zeros(WARM_UP, bool), fine[order]]),
            np.concatenate([np.zeros(WARM_UP, bool), np.ones(errors.size, bool)]))


def clock_pwl(rise_ns, width_ns, vdd):
    """PWL text for one pulse a cycle with linear edges of EDGE_PS (0 to 100%)."""
    edge = EDGE_PS * 1e-3
    points = ["0 0"]
    for start in rise_ns:
        for time, level in ((start, 0.0), (start + edge, vdd),
                            (start + width_ns, vdd), (start + width_ns + edge, 0.0)):
            points.append(f"{time:.6f}n {level:g}")
    return " ".join(points)


def edge_times(errors_ps):
    """Pin times of the 50% crossings of ref and div for each cycle, in ns."""
    errors_ps = np.asarray(errors_ps, dtype=float)
    ref = FIRST_EDGE_NS + PERIOD_NS * np.arange(errors_ps.size)
    return ref, ref + errors_ps * 1e-3


# DECK

def deck(errors_ps, vdd, includes, stdcells, wave_file):
    ref, div = edge_times(errors_ps)
    stop_ns = ref[-1] + PERIOD_NS
    half = 0.5 * EDGE_PS * 1e-3
    codes = " ".join(f"code{bit}" for bit in range(BITS - 1, -1, -1))
    loads = "\n".join(f"Xload{bit} load{bit} code{bit} vload 0 sg13g2_inv_1" for bit in range(BITS))
    saved = " ".join(f"v(code{bit})" for bit in range(BITS - 1, -1, -1))
    return f"""tdc transfer bench
{includes}
.include {stdcells}

Vdd vdd 0 {{vdd}}
Vload vload 0 {{vdd}}
Vrefsrc refsrc 0 PWL({clock_pwl(ref - half, PERIOD_NS / 2, vdd)})
Rref refsrc ref {SOURCE_OHM:g}
Vdivsrc divsrc 0 PWL({clock_pwl(div - half, DIV_WIDTH_NS, vdd)})
Rdiv divsrc div {SOURCE_OHM:g}
Xdut ref div {codes} vdd 0 tdc_binary
{loads}

.option method=trap
.tran {STEP_LIMIT_PS:g}p {stop_ns:.3f}n 0 {STEP_LIMIT_PS:g}p
.control
set num_threads=1
run
let supply = -i(Vdd)
wrdata {wave_file} v(ref) v(div) supply {saved}
quit
.endc
.end
"""


# MEASUREMENTS

def sample_codes(time, bits, sample_ns, vdd):
    """Offset-binary codes read at the given times; bits[0] is code[7]."""
    if len(bits) != BITS:
        raise ValueError(f"{len(bits)} bit waveforms for {BITS} bits")
    codes = np.zeros(len(sample_ns), dtype=int)
    for weight, wave in zip(range(BITS - 1, -1, -1), bits):
        level = np.interp(np.asarray(sample_ns) * 1e-9, time, wave)
        codes += (level > vdd / 2).astype(int) << weight
    return codes


def code_to_error_ps(code, step_ps):
    """Time error t_div - t_ref at the centre of a code."""
    code = np.asarray(code, dtype=float)
    if np.any((code < 0) | (code > 255)):
        raise ValueError("a code lies outside 0 to 255")
    return step_ps * (code - 127.5)


def last_transitions(time, bits, starts_ns, stops_ns, vdd):
    """Latest crossing of any bit in each window, or the window start if none moved."""
    crossings = []
    for wave in bits:
        found = []
        for finder in (measure.rising_edges, measure.falling_edges):
            try:
                found.append(finder(time, wave, vdd / 2))
            except ValueError:
                pass
        crossings.append(np.concatenate(found) if found else np.zeros(0))
    every = np.sort(np.concatenate(crossings)) * 1e9
    latest = np.asarray(starts_ns, dtype=float).copy()
    for index, (start, stop) in enumerate(zip(starts_ns, stops_ns)):
        inside = every[(every > start) & (every < stop)]
        if inside.size:
            latest[index] = inside[-1]
    return latest


def first_transitions(time, bits, starts_ns, stops_ns, vdd):
    """Earliest crossing of any bit in each window, or the window stop if none moved."""
    crossings = []
    for wave in bits:
        for finder in (measure.rising_edges, measure.falling_edges):
            try:
                crossings.append(finder(time, wave, vdd / 2))
            except ValueError:
                pass
    every = np.sort(np.concatenate(crossings)) * 1e9 if crossings else np.zeros(0)
    earliest = np.asarray(stops_ns, dtype=float).copy()
    for index, (start, stop) in enumerate(zip(starts_ns, stops_ns)):
        inside = every[(every > start) & (every < stop)]
        if inside.size:
            earliest[index] = inside[0]
    return earliest


def reversals(errors_ps, codes):
    """Number of code decreases along increasing error."""
    errors_ps = np.asarray(errors_ps, dtype=float)
    codes = np.asarray(codes)
    if errors_ps.size != codes.size or errors_ps.size < 2:
        raise ValueError("need matching error and code arrays of two or more points")
    order = np.argsort(errors_ps, kind="stable")
    return int(np.sum(np.diff(codes[order]) < 0))


def linear_range(errors_ps, codes):
    """Magnitudes of the negative and positive error spans before the code saturates."""
    errors_ps = np.asarray(errors_ps, dtype=float)
    codes = np.asarray(codes)
    negative = errors_ps[(errors_ps < 0) & (codes > 0)]
    positive = errors_ps[(errors_ps > 0) & (codes < 255)]
    low = errors_ps[(errors_ps < 0) & (codes == 0)]
    high = errors_ps[(errors_ps > 0) & (codes == 255)]
    if negative.size == 0 or positive.size == 0:
        raise ValueError("the code is saturated on one side of zero")
    range_neg = -max(low.max(), negative.min()) if low.size else -negative.min()
    range_pos = min(high.min(), positive.max()) if high.size else positive.max()
    return float(range_neg), float(range_pos)


def lsb_fit(errors_ps, codes):
    """Least-squares time per code over the given points, in ps."""
    return measure.slope(np.asarray(codes, dtype=float), np.asarray(errors_ps, dtype=float))


def transfer_figures(errors_ps, codes, fine):
    errors_ps = np.asarray(errors_ps, dtype=float)
    codes = np.asarray(codes)
    fine = np.asarray(fine, dtype=bool)
    range_neg, range_pos = linear_range(errors_ps, codes)
    coarse = ~fine & (codes > 0) & (codes < 255)
    return {
        "step_ps": lsb_fit(errors_ps[fine], codes[fine]),
        "range_neg_ps": range_neg,
        "range_pos_ps": range_pos,
        "nonmonotonic": reversals(errors_ps[fine], codes[fine]),
        "gain_coarse_ps": lsb_fit(errors_ps[coarse], codes[coarse]),
    }


# RUN

def simulate(errors_ps, vdd, includes, folder, name="tdc"):
    folder = pathlib.Path(folder)
    wave_file = folder / f"{name}.dat"
    text = deck(errors_ps, vdd, includes, spice.stdcell_netlist(), wave_file.name)
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    spice.run(text, name, folder)
    cpu_s = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    names = ["ref", "div", "supply"] + [f"code{bit}" for bit in range(BITS - 1, -1, -1)]
    return spice.read_wrdata(wave_file, names), cpu_s


def evaluate(waves, errors_ps, fine, used, vdd):
    time = waves["time"]
    bits = [waves[f"code{bit}"] for bit in range(BITS - 1, -1, -1)]
    ref, div = edge_times(errors_ps)

    # pin edges against the plan
    measured_ref = measure.rising_edges(time, waves["ref"], vdd / 2) * 1e9
    measured_div = measure.rising_edges(time, waves["div"], vdd / 2) * 1e9
    if measured_ref.size != ref.size or measured_div.size != div.size:
        raise spice.SimulationError("the input edges do not match the sweep plan")
    error_pins_ps = (measured_div - measured_ref) * 1e3

    # codes at capture, and again once the hold time has passed
    capture = ref + CAPTURE_NS
    codes = sample_codes(time, bits, capture, vdd)
    late = sample_codes(time, bits, capture + HOLD_NS, vdd)
    held = int(np.sum(codes[used] != late[used]))

    # The code is re-armed after ref has fallen, so only the window up to the end of
    # the hold counts towards the resolve time.
    later = np.maximum(measured_ref, measured_div)
    settled = last_transitions(time, bits, later, capture + HOLD_NS, vdd)
    resolve_ns = float(np.max(settled[used] - later[used]))
    following = np.append(np.minimum(ref, div)[1:], ref[-1] + PERIOD_NS)
    rearmed = first_transitions(time, bits, capture, following, vdd)

    figures = transfer_figures(error_pins_ps[used], codes[used], fine[used])
    whole = time >= ref[WARM_UP] * 1e-9
    span = time[whole][-1] - time[whole][0]
    figures["power_mw"] = float(np.trapezoid(waves["supply"][whole], time[whole]) / span * vdd * 1e3)
    figures["resolve_ns"] = resolve_ns
    figures["hold_ns"] = float(np.min(rearmed[used] - capture[used]))
    return figures, error_pins_ps[used], codes[used], held


def main():
    folder = spice.run_dir()
    vdd = float(os.environ["SIGNOFF_VDD"])
    errors_ps, fine, used = sweep_plan()
    waves, cpu_s = simulate(errors_ps, vdd, spice.signoff_includes(), folder)
    figures, pins_ps, codes, held = evaluate(waves, errors_ps, fine, used, vdd)
    (folder / "tdc_hold.log").write_text(f"codes that changed within {HOLD_NS:g} ns after capture: {held}\n")

    order = np.argsort(pins_ps, kind="stable")
    table = np.column_stack([pins_ps[order], codes[order]])
    np.savetxt(folder / "tdc_transfer.csv", table, delimiter=",", header="e_ps,code", comments="", fmt=["%.3f", "%d"])

    figures["cpu_s"] = cpu_s
    names = ["step_ps", "range_neg_ps", "range_pos_ps", "nonmonotonic", "resolve_ns", "hold_ns", "gain_coarse_ps", "power_mw", "cpu_s"]
    for name in names:
        value = figures[name]
        if not np.isfinite(value):
            raise spice.SimulationError(f"{name} is not a number")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, KeyError) as error:
        print(f"tdc bench failed: {error}", file=sys.stderr)
        sys.exit(1)
