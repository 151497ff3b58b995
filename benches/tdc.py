#!/usr/bin/env python3
import concurrent.futures
import os
import pathlib
import resource
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from pheasant import measure, spice, tdc_code  # noqa: E402

PERIOD_NS = 8.0
FIRST_EDGE_NS = 5.0          # a div that leads by almost half a period still starts after zero
REF_EDGE_PS = 50.0
DIV_EDGE_PS = 25.0          # the counter's output stage
SOURCE_OHM = 100.0
DIV_WIDTH_NS = {16: 0.50, 22: 0.36}     # half a period of the counter's input clock at typ
SWEEP_WIDTH_NS = DIV_WIDTH_NS[22]

# The logic captures on the falling edge of ref after its clock tree. The flow has not
# reported an insertion delay yet, so the bench allows 0.5 ns at every corner.
CLOCK_INSERTION_NS = 0.5

FINE_STEP_PS = 1.0          # largest time step of the fine sweep
COARSE_STEP_PS = 5.0
SIGN_STEP_PS = 10.0
SEED = 20261221
WARM_UP = 1
NEAR_ZERO_PS = 40.0

FINE_PS = np.arange(-40.0, 41.0, 1.0)
RANGE_GRID_PS = np.arange(250.0, 801.0, 50.0)
RANGE_ROUNDS = 2
RANGE_POINTS = 7
SIGN_NS = np.array([0.05, 0.2, 0.5, 1.0, 1.5, 2.0, 2.5, 3.0, 3.5, 3.8, 3.9])
SIGN_NS = np.concatenate([-SIGN_NS[::-1], SIGN_NS])
PORTS = [f"q{bit}" for bit in range(8, -1, -1)] + ["done"]


# STIMULUS

def pulse_pwl(rise_ns, width_ns, edge_ps, vdd):
    """PWL text for one pulse a cycle; each 50% crossing of the rising edge is at rise_ns."""
    edge = edge_ps * 1e-3
    points = ["0 0"]
    for start in np.asarray(rise_ns, dtype=float) - edge / 2:
        for time, level in ((start, 0.0), (start + edge, vdd),
                            (start + width_ns, vdd), (start + width_ns + edge, 0.0)):
            points.append(f"{time:.6f}n {level:g}")
    return " ".join(points)


def edge_times(errors_ps, warm_up=WARM_UP):
    """Planned ref and div rising edges (ns); the first cycles repeat the first error."""
    errors_ps = np.asarray(errors_ps, dtype=float)
    errors_ps = np.concatenate([np.full(warm_up, errors_ps[0]), errors_ps])
    ref = FIRST_EDGE_NS + PERIOD_NS * np.arange(errors_ps.size)
    return ref, ref + errors_ps * 1e-3


def deck(ref_ns, div_ns, div_width_ns, step_ps, vdd, includes, stdcells, wave_file):
    stop_ns = ref_ns[-1] + PERIOD_NS
    loads = "\n".join(f"Xload{index} load{index} {port} vdd 0 sg13g2_inv_1" for index, port in enumerate(PORTS))
    saved = " ".join(["v(ref)", "v(div)"] + [f"v({port})" for port in PORTS])
    return f"""tdc bench
{includes}
.include {stdcells}
.include {spice.ROOT / 'spice' / 'tdc.sp'}

* supply through the package resistance and on-chip decoupling; an ideal source stalled
* the time step at a falling edge of ref
Vdd vddsrc 0 {{vdd}}
Rsupply vddsrc vdd 0.2
Cdecouple vdd 0 20p
Vrefsrc refsrc 0 PWL({pulse_pwl(ref_ns, PERIOD_NS / 2, REF_EDGE_PS, vdd)})
Rref refsrc ref {SOURCE_OHM:g}
Vdivsrc divsrc 0 PWL({pulse_pwl(div_ns, div_width_ns, DIV_EDGE_PS, vdd)})
Rdiv divsrc div {SOURCE_OHM:g}
Xdut ref div {' '.join(PORTS)} vdd 0 tdc
{loads}

* The compares and latches have no unique operating point, so the run starts from rest.
.option method=trap
.tran {step_ps:g}p {stop_ns:.3f}n 0 {step_ps:g}p uic
.control
run
let supply = -i(Vdd)
wrdata {wave_file} {saved} supply
quit
.endc
.end
"""


# MEASUREMENTS

def read_ports(time, waves, times_ns, vdd):
    """Port bits (q8 first) and done at the given times."""
    missing = [port for port in PORTS if port not in waves]
    if missing:
        raise ValueError(f"no waveform for {', '.join(missing)}")
    bits = np.column_stack([np.interp(np.asarray(times_ns) * 1e-9, time, waves[port]) > vdd / 2
                            for port in PORTS]).astype(int)
    return bits[:, :9], bits[:, 9]


def decoded(bits, done, weights):
    """The logic's reading in half steps, from port-order bits."""
    return tdc_code.decode(tdc_code.from_ports(bits), done, weights)


def reversals(errors_ps, values):
    """Number of decreases of the decoded value along increasing error."""
    errors_ps = np.asarray(errors_ps, dtype=float)
    values = np.asarray(values)
    if errors_ps.size != values.size or errors_ps.size < 2:
        raise ValueError("need matching error and value arrays of two or more points")
    order = np.argsort(errors_ps, kind="stable")
    return int(np.sum(np.diff(values[order]) < 0))


def widest_flat(errors_ps, values, spacing_ps):
    """Widest run of neighbouring sweep points with one value, each point counted as spacing_ps."""
    errors_ps = np.asarray(errors_ps, dtype=float)
    values = np.asarray(values)
    if errors_ps.size != values.size or errors_ps.size < 2:
        raise ValueError("need matching error and value arrays of two or more points")
    ordered = values[np.argsort(errors_ps, kind="stable")]
    widest = run = 1
    for before, after in zip(ordered[:-1], ordered[1:]):
        run = run + 1 if after == before else 1
        widest = max(widest, run)
    return widest * spacing_ps


def step_fit(errors_ps, values):
    """Least-squares time per finest step (two half steps), in ps."""
    return 2.0 * measure.slope(np.asarray(values, dtype=float), np.asarray(errors_ps, dtype=float))


def wrong_sign(errors_ps, values, least_ps):
    """Cases whose reading is zero or of the wrong sign for an error beyond least_ps."""
    errors_ps = np.asarray(errors_ps, dtype=float)
    values = np.asarray(values)
    if errors_ps.size != values.size or errors_ps.size == 0:
        raise ValueError("need matching, non-empty error and value arrays")
    judged = np.abs(errors_ps) > least_ps
    return int(np.sum(judged & (np.sign(values) != np.sign(errors_ps))))


def saturation_edge(errors_ps, values, full):
    """Bracket of the first error, along its side, at which the reading is full scale.

    Returns (last error short of full scale, first error at full scale), both signed.
    """
    errors_ps = np.asarray(errors_ps, dtype=float)
    values = np.asarray(values)
    if errors_ps.size == 0 or errors_ps.size != values.size:
        raise ValueError("need matching, non-empty error and value arrays")
    side = np.sign(errors_ps[0])
    if np.any(np.sign(errors_ps) != side) or side == 0:
        raise ValueError("errors must lie on one side of zero")
    order = np.argsort(np.abs(errors_ps))
    errors_ps, values = errors_ps[order], values[order]
    at_full = values == side * full
    if not at_full.any():
        raise ValueError(f"the reading never reaches full scale up to {errors_ps[-1]:g} ps")
    first = int(np.argmax(at_full))
    if first == 0:
        raise ValueError(f"the reading is already full scale at {errors_ps[0]:g} ps")
    return float(errors_ps[first - 1]), float(errors_ps[first])


def crossings(time, waves, vdd):
    """Every crossing of any output port, in ns, sorted."""
    found = []
    for port in PORTS:
        for finder in (measure.rising_edges, measure.falling_edges):
            try:
                found.append(finder(time, waves[port], vdd / 2))
            except ValueError:
                pass
    return np.sort(np.concatenate(found)) * 1e9 if found else np.zeros(0)


def timing(time, waves, ref_ns, div_ns, vdd):
    """Resolve time after the later edge and hold margin after the capture, per cycle (ns)."""
    every = crossings(time, waves, vdd)
    later = np.maximum(ref_ns, div_ns)
    fall = ref_ns + PERIOD_NS / 2
    capture = fall + CLOCK_INSERTION_NS
    resolve = np.zeros(ref_ns.size)
    hold = np.zeros(ref_ns.size)
    for index in range(ref_ns.size):
        inside = every[(every > min(ref_ns[index], div_ns[index])) & (every < capture[index])]
        resolve[index] = (inside[-1] - later[index]) if inside.size else 0.0
        after = every[every > capture[index]]
        hold[index] = (after[0] - capture[index]) if after.size else ref_ns[index] + PERIOD_NS - capture[index]
    return resolve, hold


# RUNS

def workers():
    value = os.environ.get("PHEASANT_WORKERS", "2")
    try:
        count = int(value)
    except ValueError as error:
        raise ValueError(f"PHEASANT_WORKERS is {value!r}") from error
    if count < 1:
        raise ValueError("PHEASANT_WORKERS is below 1")
    return count


def simulate(job):
    """One deck: returns planned edges, waveforms and its CPU seconds."""
    name, errors_ps, width_ns, step_ps, vdd, includes, folder = job
    folder = pathlib.Path(folder) / name
    ref, div = edge_times(errors_ps)
    text = deck(ref, div, width_ns, step_ps, vdd, includes, spice.stdcell_netlist(), "tdc.dat")
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    spice.run(text, "tdc", folder)
    cpu_s = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    waves = spice.read_wrdata(folder / "tdc.dat", ["ref", "div"] + PORTS + ["supply"])
    return ref, div, waves, cpu_s


def run_jobs(jobs):
    with concurrent.futures.ProcessPoolExecutor(max_workers=min(workers(), len(jobs))) as pool:
        return list(pool.map(simulate, jobs))


def cycles(result, vdd, weights):
    """Pin errors, readings at capture, resolve and hold times of the measured cycles."""
    ref, div, waves, _ = result
    time = waves["time"]
    ref_pins = measure.rising_edges(time, waves["ref"], vdd / 2) * 1e9
    div_pins = measure.rising_edges(time, waves["div"], vdd / 2) * 1e9
    if ref_pins.size != ref.size or div_pins.size != div.size:
        raise spice.SimulationError("the input edges do not match the plan")
    capture = ref + PERIOD_NS / 2 + CLOCK_INSERTION_NS
    bits, done = read_ports(time, waves, capture, vdd)
    resolve, hold = timing(time, waves, ref, div, vdd)
    keep = slice(WARM_UP, None)
    errors = (div_pins - ref_pins) * 1e3
    return errors[keep], decoded(bits, done, weights)[keep], resolve[keep], hold[keep], done[keep]


def fine_figures(measured):
    errors = np.concatenate([measured["fine_a"][0], measured["fine_b"][0]])
    values = np.concatenate([measured["fine_a"][1], measured["fine_b"][1]])
    near = np.abs(errors) <= NEAR_ZERO_PS
    return errors, values, {
        "step_ps": step_fit(errors[near], values[near]),
        "nonmonotonic": reversals(errors[near], values[near]),
        "widest_flat_ps": widest_flat(errors[near], values[near], FINE_PS[1] - FINE_PS[0]),
    }


def report(figures):
    for name, value in figures.items():
        if not np.isfinite(value):
            raise spice.SimulationError(f"{name} is not a number")
        print(f"{name} = {value:.6g}")


def mismatch():
    """One mismatch sample: the fine sweep alone."""
    folder = spice.run_dir()
    vdd = float(os.environ["SIGNOFF_VDD"])
    includes = spice.signoff_includes()
    weights = tdc_code.read_weights()
    fine = FINE_PS[np.random.default_rng(SEED).permutation(FINE_PS.size)]
    jobs = [("fine_a", fine[::2], SWEEP_WIDTH_NS, FINE_STEP_PS, vdd, includes, folder),
            ("fine_b", fine[1::2], SWEEP_WIDTH_NS, FINE_STEP_PS, vdd, includes, folder)]
    results = run_jobs(jobs)
    measured = {job[0]: cycles(result, vdd, weights) for job, result in zip(jobs, results)}
    figures = fine_figures(measured)[2]
    figures["cpu_s"] = sum(result[3] for result in results)
    report(figures)


def main():
    folder = spice.run_dir()
    vdd = float(os.environ["SIGNOFF_VDD"])
    includes = spice.signoff_includes()
    weights = tdc_code.read_weights()
    full = tdc_code.full_scale(weights)
    order = np.random.default_rng(SEED).permutation(FINE_PS.size)
    fine = FINE_PS[order]
    grid = np.concatenate([-RANGE_GRID_PS, RANGE_GRID_PS])

    # first pass: fine sweep in two halves, sign sweeps, range grid
    jobs = [("fine_a", fine[::2], SWEEP_WIDTH_NS, FINE_STEP_PS, vdd, includes, folder),
            ("fine_b", fine[1::2], SWEEP_WIDTH_NS, FINE_STEP_PS, vdd, includes, folder),
            ("grid", grid, SWEEP_WIDTH_NS, COARSE_STEP_PS, vdd, includes, folder)]
    jobs += [(f"sign_n{ratio}", SIGN_NS * 1e3, width, SIGN_STEP_PS, vdd, includes, folder)
             for ratio, width in DIV_WIDTH_NS.items()]
    results = run_jobs(jobs)
    cpu_s = sum(result[3] for result in results)
    measured = {job[0]: cycles(result, vdd, weights) for job, result in zip(jobs, results)}

    # range edges, narrowed round by round
    errors, values = measured["grid"][:2]
    brackets = [saturation_edge(errors[errors < 0], values[errors < 0], full),
                saturation_edge(errors[errors > 0], values[errors > 0], full)]
    for round_index in range(RANGE_ROUNDS):
        points = np.concatenate([np.linspace(low, high, RANGE_POINTS + 2)[1:-1] for low, high in brackets])
        result = run_jobs([(f"range_{round_index}", points, SWEEP_WIDTH_NS, COARSE_STEP_PS, vdd, includes, folder)])[0]
        cpu_s += result[3]
        found_errors, found_values = cycles(result, vdd, weights)[:2]
        updated = []
        for low, high in brackets:
            side = (np.sign(found_errors) == np.sign(low))
            errors_side = np.concatenate([[low, high], found_errors[side]])
            values_side = np.concatenate([[np.sign(low) * (full - 1), np.sign(low) * full], found_values[side]])
            updated.append(saturation_edge(errors_side, values_side, full))
        brackets = updated

    fine_errors, fine_values, figures = fine_figures(measured)
    sign_errors = np.concatenate([measured[f"sign_n{ratio}"][0] for ratio in DIV_WIDTH_NS])
    sign_values = np.concatenate([measured[f"sign_n{ratio}"][1] for ratio in DIV_WIDTH_NS])
    transfer = ("fine_a", "fine_b", "grid")
    resolve_ns = max(float(np.max(measured[name][2])) for name in transfer)
    hold_ns = min(float(np.min(measured[name][3])) for name in measured)

    fine_result = results[0]
    time = fine_result[2]["time"]
    whole = time >= (fine_result[0][WARM_UP]) * 1e-9
    span = time[whole][-1] - time[whole][0]
    power_mw = float(np.trapezoid(fine_result[2]["supply"][whole], time[whole]) / span * vdd * 1e3)

    table = np.column_stack([np.concatenate([fine_errors, sign_errors]), np.concatenate([fine_values, sign_values])])
    np.savetxt(folder / "tdc_transfer.csv", table[np.argsort(table[:, 0])], delimiter=",",
               header="e_ps,half_steps", comments="", fmt=["%.3f", "%d"])

    figures.update({
        "range_neg_ps": -brackets[0][0],
        "range_pos_ps": brackets[1][0],
        "wrong_sign": wrong_sign(sign_errors, sign_values, figures["step_ps"]),
        "resolve_ns": resolve_ns,
        "hold_margin_ns": hold_ns,
        "power_mw": power_mw,
        "cpu_s": cpu_s,
    })
    report(figures)


if __name__ == "__main__":
    try:
        mode = sys.argv[1] if len(sys.argv) > 1 else "corner"
        if mode not in ("corner", "mismatch"):
            raise ValueError(f"unknown mode {mode!r}")
        mismatch() if mode == "mismatch" else main()
    except (spice.SimulationError, ValueError, KeyError) as error:
        print(f"tdc bench failed: {error}", file=sys.stderr)
        sys.exit(1)
