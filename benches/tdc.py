#!/usr/bin/env python3
import os
import pathlib
import resource
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from pheasant import measure, spice, tdc_code  # noqa: E402

PERIOD_NS = 8.0
FIRST_EDGE_NS = 2.0
DIV_WIDTH_NS = 0.3          # the counter's narrowest div pulse (fast, 2.75 GHz)
EDGE_PS = 50.0
SOURCE_OHM = 100.0
CAPTURE_NS = 4.0            # the logic captures on the falling edge of ref
HOLD_NS = 0.2               # the code must stay this long after capture
STEP_LIMIT_PS = 25.0        # largest ngspice time step
SEED = 20261220

# Saturated at both ends at every corner, with +-260 ps inside the span where fast saturates
COARSE_PS = np.concatenate([np.arange(-550.0, 551.0, 50.0), [-260.0, 260.0]])
FINE_PS = np.arange(-40.0, 41.0, 1.0)
SIGN_PS = np.array([-3900.0, -3500.0, -800.0, 800.0, 3500.0, 3900.0, 3900.0])  # +3.9 twice, as in a steady loop
SIGN_WIDTHS_NS = (0.3, 0.48)  # the counter's narrowest and widest div pulses
WARM_UP = 2                 # cycles before the sweep that arm every stage
WARM, SIGN, COARSE, FINE = range(4)
PORTS = ["q8", "q7", "q6", "q5", "q4", "q3", "q2", "q1", "q0", "done"]
TIED = []                   # every port is driven by the TDC and loaded like a logic input


# SWEEP

def sweep_plan(seed=SEED):
    """Errors in ps, div widths in ns and the kind of each cycle.

    The sign cases come first, in rising order for each div width so that no div pulse
    overlaps the one before, each set followed by an unused zero cycle. The sweep follows
    in a fixed random order, so that each compare meets fresh decisions.
    """
    errors = np.concatenate([COARSE_PS, FINE_PS])
    kinds = np.concatenate([np.full(COARSE_PS.size, COARSE), np.full(FINE_PS.size, FINE)])
    order = np.random.default_rng(seed).permutation(errors.size)
    parts = [(np.zeros(WARM_UP), DIV_WIDTH_NS, WARM)]
    for width in SIGN_WIDTHS_NS:
        parts.append((SIGN_PS, width, SIGN))
        parts.append((np.zeros(1), DIV_WIDTH_NS, WARM))
    parts.append((errors[order], DIV_WIDTH_NS, None))
    plan_errors = np.concatenate([part[0] for part in parts])
    widths = np.concatenate([np.full(part[0].size, part[1]) for part in parts])
    plan_kinds = np.concatenate([np.full(part[0].size, part[2]) for part in parts[:-1]] + [kinds[order]])
    return plan_errors, widths, plan_kinds


def clock_pwl(rise_ns, width_ns, vdd):
    """PWL text for one pulse a cycle with linear edges of EDGE_PS (0 to 100%); the width may differ by cycle."""
    edge = EDGE_PS * 1e-3
    rise_ns = np.asarray(rise_ns, dtype=float)
    widths = np.broadcast_to(np.asarray(width_ns, dtype=float), rise_ns.shape)
    points = ["0 0"]
    ended = 0.0
    for start, width in zip(rise_ns, widths):
        if start <= ended:
            raise ValueError(f"a pulse at {start:.3f} ns starts before the one before it has ended")
        for time, level in ((start, 0.0), (start + edge, vdd), (start + width, vdd), (start + width + edge, 0.0)):
            points.append(f"{time:.6f}n {level:g}")
        ended = start + width + edge
    return " ".join(points)


def edge_times(errors_ps):
    """Pin times of the 50% crossings of ref and div for each cycle, in ns."""
    errors_ps = np.asarray(errors_ps, dtype=float)
    ref = FIRST_EDGE_NS + PERIOD_NS * np.arange(errors_ps.size)
    return ref, ref + errors_ps * 1e-3


# DECK

def deck(errors_ps, widths_ns, vdd, includes, stdcells, wave_file):
    ref, div = edge_times(errors_ps)
    stop_ns = ref[-1] + PERIOD_NS
    half = 0.5 * EDGE_PS * 1e-3
    loads = "\n".join(f"Xload_{port} load_{port} {port} vload 0 sg13g2_inv_1" for port in PORTS if port not in TIED)
    saved = " ".join(f"v({port})" for port in PORTS)
    return f"""tdc transfer bench
{includes}
.include {stdcells}
.include {spice.ROOT / 'spice/tdc.sp'}

Vdd vdd 0 {{vdd}}
Vload vload 0 {{vdd}}
Vrefsrc refsrc 0 PWL({clock_pwl(ref - half, PERIOD_NS / 2, vdd)})
Rref refsrc ref {SOURCE_OHM:g}
Vdivsrc divsrc 0 PWL({clock_pwl(div - half, widths_ns, vdd)})
Rdiv divsrc div {SOURCE_OHM:g}
Xdut ref div {' '.join(PORTS)} vdd 0 tdc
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


# READING

def sample_ports(time, waves, sample_ns, vdd):
    """Logic levels of the TDC's ports at the given times, one row a sample in PORTS order."""
    if len(waves) != len(PORTS):
        raise ValueError(f"{len(waves)} port waveforms for {len(PORTS)} ports")
    levels = [np.interp(np.asarray(sample_ns, dtype=float) * 1e-9, time, wave) > vdd / 2 for wave in waves]
    return np.column_stack(levels).astype(int)


def reading(levels, weights):
    """The logic's error estimate in half steps from sampled port levels."""
    levels = np.asarray(levels)
    if levels.ndim != 2 or levels.shape[1] != len(PORTS):
        raise ValueError(f"port levels must be rows of {len(PORTS)}")
    decisions = tdc_code.from_ports(levels[:, :tdc_code.COMPARES])
    return tdc_code.decode(decisions, levels[:, -1], weights)


# MEASUREMENTS

def half_step_fit(errors_ps, values):
    """Least-squares time per half step of the reading, in ps."""
    return measure.slope(np.asarray(values, dtype=float), np.asarray(errors_ps, dtype=float))


def reversals(errors_ps, values):
    """Number of decreases of the reading along increasing error."""
    errors_ps = np.asarray(errors_ps, dtype=float)
    values = np.asarray(values)
    if errors_ps.size != values.size or errors_ps.size < 2:
        raise ValueError("need matching error and reading arrays of two or more points")
    order = np.argsort(errors_ps, kind="stable")
    return int(np.sum(np.diff(values[order]) < 0))


def widest_flat(errors_ps, values):
    """Widest span of error over which the reading holds one value, in ps.

    A run of equal readings reaches halfway to the neighbouring points on either side,
    so a run of n points on a 1 ps grid counts as n ps.
    """
    errors_ps = np.asarray(errors_ps, dtype=float)
    values = np.asarray(values)
    if errors_ps.size != values.size or errors_ps.size < 2:
        raise ValueError("need matching error and reading arrays of two or more points")
    order = np.argsort(errors_ps, kind="stable")
    errors_ps, values = errors_ps[order], values[order]
    middles = (errors_ps[1:] + errors_ps[:-1]) / 2
    edges = np.concatenate([[errors_ps[0]], middles, [errors_ps[-1]]])
    changes = np.flatnonzero(np.diff(values) != 0) + 1
    starts = np.concatenate([[0], changes])
    stops = np.concatenate([changes, [values.size]])
    return float(np.max(edges[stops] - edges[starts]))


def sign_jump(errors_ps, values, sign):
    """Largest rise of the reading, in half steps, between neighbouring points where the sign compare changes."""
    errors_ps = np.asarray(errors_ps, dtype=float)
    values = np.asarray(values)
    sign = np.asarray(sign)
    if not (errors_ps.size == values.size == sign.size) or errors_ps.size < 2:
        raise ValueError("need matching error, reading and sign arrays of two or more points")
    order = np.argsort(errors_ps, kind="stable")
    values, sign = values[order], sign[order]
    flips = np.flatnonzero(np.diff(sign) != 0)
    if flips.size == 0:
        raise ValueError("the sign compare does not change over the points")
    return float(np.max(values[flips + 1] - values[flips]))


def linear_range(errors_ps, values, full_scale):
    """Magnitudes of the negative and positive error spans before the reading saturates."""
    errors_ps = np.asarray(errors_ps, dtype=float)
    values = np.asarray(values)
    if np.any(np.abs(values) > full_scale):
        raise ValueError("a reading lies beyond full scale")
    negative = errors_ps[(errors_ps < 0) & (values > -full_scale)]
    positive = errors_ps[(errors_ps > 0) & (values < full_scale)]
    low = errors_ps[(errors_ps < 0) & (values == -full_scale)]
    high = errors_ps[(errors_ps > 0) & (values == full_scale)]
    if negative.size == 0 or positive.size == 0:
        raise ValueError("the reading is saturated on one side of zero")
    range_neg = -max(low.max(), negative.min()) if low.size else -negative.min()
    range_pos = min(high.min(), positive.max()) if high.size else positive.max()
    return float(range_neg), float(range_pos)


def zero_offset(errors_ps, values):
    """Error in ps at which a least-squares line through the reading crosses zero."""
    errors_ps = np.asarray(errors_ps, dtype=float)
    values = np.asarray(values, dtype=float)
    gain = measure.slope(errors_ps, values)
    if gain <= 0:
        raise ValueError("the reading does not rise with the error")
    return float(errors_ps.mean() - values.mean() / gain)


def wrong_signs(errors_ps, values):
    """Number of readings whose sign differs from that of the error."""
    errors_ps = np.asarray(errors_ps, dtype=float)
    values = np.asarray(values)
    if errors_ps.size != values.size or errors_ps.size == 0:
        raise ValueError("need matching error and reading arrays")
    if np.any(errors_ps == 0):
        raise ValueError("a sign case has no error")
    return int(np.sum(np.sign(values) != np.sign(errors_ps)))


def transfer_figures(errors_ps, values, sign, fine, weights):
    """Figures in ps of the reading in half steps; a step is two half steps, as the logic and the model count it."""
    errors_ps = np.asarray(errors_ps, dtype=float)
    values = np.asarray(values)
    sign = np.asarray(sign)
    fine = np.asarray(fine, dtype=bool)
    full_scale = tdc_code.full_scale(weights)
    range_neg, range_pos = linear_range(errors_ps, values, full_scale)
    half_step_ps = half_step_fit(errors_ps[fine], values[fine])
    coarse = ~fine & (np.abs(values) < full_scale)
    return {
        "step_ps": 2 * half_step_ps,
        "half_step_ps": half_step_ps,
        "range_neg_ps": range_neg,
        "range_pos_ps": range_pos,
        "nonmonotonic": reversals(errors_ps[fine], values[fine]),
        "flat_ps": widest_flat(errors_ps[fine], values[fine]),
        "jump_zero_ps": sign_jump(errors_ps[fine], values[fine], sign[fine]) * half_step_ps,
        "gain_coarse_ps": 2 * half_step_fit(errors_ps[coarse], values[coarse]),
        "zero_ps": zero_offset(errors_ps[fine], values[fine]),
    }


# TIMING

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


# RUN

def simulate(errors_ps, widths_ns, vdd, includes, folder, name="tdc"):
    folder = pathlib.Path(folder)
    wave_file = folder / f"{name}.dat"
    text = deck(errors_ps, widths_ns, vdd, includes, spice.stdcell_netlist(), wave_file.name)
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    spice.run(text, name, folder)
    cpu_s = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    return spice.read_wrdata(wave_file, ["ref", "div", "supply"] + PORTS), cpu_s


def evaluate(waves, errors_ps, kinds, vdd, weights):
    """Figures of the run, with the lag at the pins, port levels and reading of every cycle."""
    time = waves["time"]
    outputs = [waves[port] for port in PORTS]
    ref, div = edge_times(errors_ps)
    used = (kinds == COARSE) | (kinds == FINE)
    fine = kinds == FINE
    signed = kinds == SIGN

    # pin edges against the plan
    measured_ref = measure.rising_edges(time, waves["ref"], vdd / 2) * 1e9
    measured_div = measure.rising_edges(time, waves["div"], vdd / 2) * 1e9
    if measured_ref.size != ref.size or measured_div.size != div.size:
        raise spice.SimulationError("the input edges do not match the sweep plan")
    error_pins_ps = (measured_div - measured_ref) * 1e3

    # ports at capture, and again once the hold time has passed
    capture = ref + CAPTURE_NS
    levels = sample_ports(time, outputs, capture, vdd)
    late = sample_ports(time, outputs, capture + HOLD_NS, vdd)
    held = int(np.sum(np.any(levels[used] != late[used], axis=1)))
    values = reading(levels, weights)

    # The TDC is re-armed after ref has fallen, so only the window up to the end of
    # the hold counts towards the resolve time.
    later = np.maximum(measured_ref, measured_div)
    settled = last_transitions(time, outputs, later, capture + HOLD_NS, vdd)
    resolve_ns = float(np.max(settled[used] - later[used]))
    following = np.append(np.minimum(ref, div)[1:], ref[-1] + PERIOD_NS)
    rearmed = first_transitions(time, outputs, capture, following, vdd)

    sign = levels[:, PORTS.index("q8")]
    figures = transfer_figures(error_pins_ps[used], values[used], sign[used], fine[used], weights)
    figures["sign_errors"] = wrong_signs(error_pins_ps[signed], values[signed])
    whole = time >= ref[WARM_UP] * 1e-9
    span = time[whole][-1] - time[whole][0]
    figures["power_mw"] = float(np.trapezoid(waves["supply"][whole], time[whole]) / span * vdd * 1e3)
    figures["resolve_ns"] = resolve_ns
    figures["hold_ns"] = float(np.min(rearmed[used] - capture[used]))
    return figures, error_pins_ps, levels, values, held


def decisions_number(levels):
    """q8 to q1 read as one binary number, q8 first."""
    bits = np.asarray(levels)[:, :tdc_code.COMPARES - 1]
    return bits @ (1 << np.arange(bits.shape[1] - 1, -1, -1))


def main():
    folder = spice.run_dir()
    vdd = float(os.environ["SIGNOFF_VDD"])
    weights = tdc_code.read_weights()
    errors_ps, widths_ns, kinds = sweep_plan()
    waves, cpu_s = simulate(errors_ps, widths_ns, vdd, spice.signoff_includes(), folder)
    figures, pins_ps, levels, values, held = evaluate(waves, errors_ps, kinds, vdd, weights)
    (folder / "tdc_hold.log").write_text(f"readings that changed within {HOLD_NS:g} ns after capture: {held}\n")

    # Decisions as a binary number in tdc_transfer.csv, the logic's reading in tdc_reading.csv
    used = (kinds == COARSE) | (kinds == FINE)
    order = np.argsort(pins_ps[used], kind="stable")
    table = np.column_stack([pins_ps[used][order], decisions_number(levels[used])[order]])
    np.savetxt(folder / "tdc_transfer.csv", table, delimiter=",", header="e_ps,code", comments="", fmt=["%.3f", "%d"])
    table = np.column_stack([pins_ps[used][order], values[used][order], levels[used][order]])
    np.savetxt(folder / "tdc_reading.csv", table, delimiter=",", header="e_ps,half_steps," + ",".join(PORTS),
               comments="", fmt=["%.3f"] + ["%d"] * (1 + len(PORTS)))
    signed = kinds == SIGN
    table = np.column_stack([pins_ps[signed], widths_ns[signed], values[signed], levels[signed]])
    np.savetxt(folder / "tdc_sign.csv", table, delimiter=",", header="e_ps,div_ns,half_steps," + ",".join(PORTS),
               comments="", fmt=["%.3f", "%.2f"] + ["%d"] * (1 + len(PORTS)))

    figures["cpu_s"] = cpu_s
    names = ["step_ps", "range_neg_ps", "range_pos_ps", "nonmonotonic", "resolve_ns", "hold_ns", "gain_coarse_ps",
             "power_mw", "half_step_ps", "flat_ps", "jump_zero_ps", "zero_ps", "sign_errors", "full_scale", "cpu_s"]
    figures["full_scale"] = tdc_code.full_scale(weights)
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
