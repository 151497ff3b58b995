#!/usr/bin/env python3
import concurrent.futures
import os
import pathlib
import resource
import subprocess
import sys
import time as clock

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from pheasant import measure, spice, tdc_code  # noqa: E402

PERIOD_NS = 8.0
FIRST_EDGE_NS = 2.0
DIV_WIDTH_NS = 0.38         # the counter's narrowest div pulse (fast, 2.75 GHz)
EDGE_PS = 50.0
SOURCE_OHM = 100.0
SUPPLY_RAMP_NS = 0.5         # from 0 V, since the DC solve at slow and -40 C finds no operating point with the supplies up
CAPTURE_NS = 4.0            # the logic captures on the falling edge of ref
HOLD_NS = 0.2               # the code must stay this long after capture
SEED = 20261220

# Time steps. Inside each window (from the earlier edge until done has risen, or at most
# 3.5 ns after ref) a pair of isolated RC dummies driven in quadrature limits the step by
# truncation error, and the rest of the cycle runs at OUTSIDE_STEP_PS. A dense PWL of
# breakpoints was tried first and moved the residues by 0.5 to 2.9 ps against a 1 ps run,
# because ngspice restarts each breakpoint with a first-order step.
WINDOW_NS = 3.5            # the binary TDC's last stages switch up to 3.2 ns after ref at slow
WINDOW_LEAD_NS = 0.05
WINDOW_STEP_PS = 3.0
REFERENCE_STEP_PS = 1.0
LARGEST_STEPS_PER_PERIOD = 6.5  # measured largest step near a dummy period / 7.2
OUTSIDE_STEP_PS = 25.0
DONE_LAG_PS = 50.0         # time constant of the dummy that ends a window once done has risen


# Cycles
FINE_PS = np.arange(-40.0, 41.0, 1.0)
STAGE_PS = np.array([-9.0, -6.0, -4.0, -3.0, -2.0, -1.0, 1.0, 2.0, 3.0, 4.0, 6.0, 9.0])
PRIMERS_PS = (-20.0, 20.0, -30.0)   # sweep points that set the sign before each part of the stage cycles
CHECKED = 10                        # stage cycles run again at the reference step
SIGN_PS = np.array([-3900.0, -3500.0, -800.0, 800.0, 3500.0, 3900.0, 3900.0])  # +3.9 twice, as in a steady loop
SIGN_WIDTHS_NS = (0.38, 0.55)       # the counter's narrowest and widest div pulses (fast 2.75 GHz, slow 2.0 GHz)
WARM, STAGE, REPEAT, SIGN, FINE, PROBE = range(6)

# Range search
RANGE_INNER_PS = 40.0       # the sweep's end, checked unsaturated
RANGE_OUTER_PS = 1500.0
RANGE_PROBES = 3            # each run splits both brackets in four
RANGE_RESOLUTION_PS = 2.0

PORTS = ["q8", "q7", "q6", "q5", "q4", "q3", "q2", "q1", "q0", "done"]


# STAGE NETS

def stage_nets(tdc_text):
    """Compare input nets (r, d) of each stage k, keyed by k, for the TDC in spice/tdc.sp."""
    lowered = tdc_text.lower()
    if "xcoarse" in lowered and "xvernier" in lowered:
        # a compare input that joins the two cells is a net of the tdc level
        joined = set()
        for line in lowered.splitlines():
            fields = line.split(";")[0].split()
            if fields and fields[0] in ("xcoarse", "xvernier"):
                joined.update(fields[1:])
        nets = {}
        for k in range(8, -1, -1):
            cell = "xcoarse" if k > 3 else "xvernier"
            nets[k] = tuple(f"xdut.{name}" if name in joined else f"xdut.{cell}.{name}" for name in (f"r{k}", f"d{k}"))
        return nets
    if "xbinary" in lowered:
        # the first build: the sign compare on the edge latches, compare q[k] on r(8-k), d(8-k)
        nets = {8: ("xdut.ref_held", "xdut.div_held")}
        nets.update({k: (f"xdut.xbinary.r{8 - k}", f"xdut.xbinary.d{8 - k}") for k in range(7, 0, -1)})
        return nets
    raise ValueError("spice/tdc.sp holds neither xcoarse and xvernier nor xbinary")


def tied_ports(tdc_text):
    """Ports that spice/tdc.sp drives from kit tie cells, which the bench leaves unloaded."""
    tied = []
    for line in tdc_text.splitlines():
        fields = line.split(";")[0].split()
        if len(fields) >= 4 and fields[0].lower().startswith("x") and fields[-1].lower() in ("sg13g2_tielo",
                                                                                          "sg13g2_tiehi"):
            if fields[1] in PORTS:
                tied.append(fields[1])
    return tied


# CYCLE PLAN

def stage_cycles():
    """Lags and kinds of the stage cycles: every stage lag once after each sign.

    The first pass alternates signs, so each lag follows one of the other sign; the
    second runs each sign together behind a primer, so each lag follows its own sign.
    """
    positive = STAGE_PS[STAGE_PS > 0]
    negative = STAGE_PS[STAGE_PS < 0][::-1]
    if positive.size != negative.size:
        raise ValueError("the stage lags need as many of each sign")
    first = np.ravel(np.column_stack([positive, negative]))
    lags = np.concatenate([[PRIMERS_PS[0]], first, [PRIMERS_PS[1]], positive, [PRIMERS_PS[2]], negative])
    kinds = np.concatenate([[FINE], np.full(first.size, STAGE), [FINE], np.full(positive.size, REPEAT),
                            [FINE], np.full(negative.size, REPEAT)])
    return lags, kinds


def sweep_plan(seed=SEED):
    """Lags in ps, div widths in ns and the kind of each cycle of the main run.

    A warm cycle, then the stage cycles (their first pass is the reference run's), the
    sign cases in rising order for each div width so that no div pulse overlaps the one
    before, each set followed by an unused zero cycle, and the rest of the 1 ps sweep in
    a fixed random order.
    """
    stage_lags, stage_kinds = stage_cycles()
    rest = np.setdiff1d(FINE_PS, stage_lags[(stage_kinds == STAGE) | (stage_kinds == FINE)])
    rest = rest[np.random.default_rng(seed).permutation(rest.size)]
    parts = [(np.zeros(1), DIV_WIDTH_NS, np.full(1, WARM)), (stage_lags, DIV_WIDTH_NS, stage_kinds)]
    for width in SIGN_WIDTHS_NS:
        parts.append((SIGN_PS, width, np.full(SIGN_PS.size, SIGN)))
        parts.append((np.zeros(1), DIV_WIDTH_NS, np.full(1, WARM)))
    parts.append((rest, DIV_WIDTH_NS, np.full(rest.size, FINE)))
    lags = np.concatenate([part[0] for part in parts])
    widths = np.concatenate([np.full(part[0].size, part[1]) for part in parts])
    kinds = np.concatenate([part[2] for part in parts])
    return lags, widths, kinds


def reference_plan():
    """The main run's first cycles up to the CHECKED-th stage cycle, which the reference run repeats."""
    lags, widths, kinds = sweep_plan()
    last = np.flatnonzero(kinds == STAGE)[CHECKED - 1]
    return lags[:last + 1], widths[:last + 1], kinds[:last + 1]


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


def windows(errors_ps):
    """Start and stop in ns of each cycle's window of small steps, from the earlier edge to WINDOW_NS after ref."""
    ref, div = edge_times(errors_ps)
    start = np.minimum(ref, div) - WINDOW_LEAD_NS
    stop = ref + WINDOW_NS
    if np.any(start[1:] <= stop[:-1]):
        raise ValueError("two windows overlap")
    return start, stop


def window_envelope(starts_ns, stops_ns):
    """PWL text of a 0/1 envelope that is high over each window, with 10 ps ramps outside them."""
    points = ["0 0"]
    for start, stop in zip(starts_ns, stops_ns):
        points += [f"{start - 0.01:.6f}n 0", f"{start:.6f}n 1", f"{stop:.6f}n 1", f"{stop + 0.01:.6f}n 0"]
    return " ".join(points)


def active_source(vdd, done_tied):
    """Dummy sources of the step limit: the window envelope, ended DONE_LAG_PS after done rises.

    A TDC whose done is tied keeps the whole window.
    """
    if done_tied:
        return "Bactive active 0 V = v(envelope)"
    lag_f = DONE_LAG_PS * 1e-12 / 1e3
    return (f"Bdone done_copy 0 V = v(done)\n"
            f"Rdone done_copy done_late 1k\n"
            f"Cdone done_late 0 {lag_f:.6g}\n"
            f"Bactive active 0 V = v(envelope) * 0.5 * (1 - tanh((v(done_late) - {0.9 * vdd:g}) / 0.02))")


def active_stops(time_ns, active, starts_ns, stops_ns):
    """End in ns of each window's small steps: where the active envelope first falls below one half.

    The envelope must be high from the start of every window (a done still high from the
    cycle before would hold the small steps off); a window that it never leaves ends at its
    planned stop.
    """
    time_ns = np.asarray(time_ns, dtype=float)
    active = np.asarray(active, dtype=float)
    if time_ns.size != active.size:
        raise ValueError("the active envelope needs one value a time point")
    ends = []
    for start, stop in zip(starts_ns, stops_ns):
        inside = np.flatnonzero((time_ns > start) & (time_ns <= stop))
        high = inside[active[inside] > 0.5]
        if high.size == 0:
            raise ValueError(f"the window from {start:.4g} ns never raised the step limit")
        if time_ns[high[0]] > start + 0.02:
            raise ValueError(f"the window from {start:.4g} ns raised the step limit only at {time_ns[high[0]]:.4g} ns")
        after = inside[inside > high[0]]
        low = after[active[after] < 0.5]
        ends.append(float(time_ns[low[0]]) if low.size else float(stop))
    return np.array(ends)


def dummy_ghz(step_ps):
    return 1e3 / (LARGEST_STEPS_PER_PERIOD * step_ps)


# DECK

def deck(errors_ps, widths_ns, vdd, includes, stdcells, wave_file, nets, step_ps):
    ref, div = edge_times(errors_ps)
    stop_ns = ref[-1] + PERIOD_NS
    half = 0.5 * EDGE_PS * 1e-3
    starts, stops = windows(errors_ps)
    tied = tied_ports((spice.ROOT / "spice/tdc.sp").read_text())
    loads = "\n".join(f"Xload_{port} load_{port} {port} vload 0 sg13g2_inv_1" for port in PORTS if port not in tied)
    probes = [net for pair in nets.values() for net in pair]
    kept = " ".join(f"v({name})" for name in ["ref", "div", "active"] + PORTS + probes)
    saved = " ".join(f"v({name})" for name in ["ref", "div", "supply", "active"] + PORTS + probes)
    frequency = dummy_ghz(step_ps)
    active = active_source(vdd, "done" in tied)
    return f"""tdc transfer bench
{includes}
.include {stdcells}
.include {spice.ROOT / 'spice/tdc.sp'}

{spice.ramped("Vdd", "vdd", 0, "{vdd}", SUPPLY_RAMP_NS * 1e-9)}
{spice.ramped("Vload", "vload", 0, "{vdd}", SUPPLY_RAMP_NS * 1e-9)}
Vrefsrc refsrc 0 PWL({clock_pwl(ref - half, PERIOD_NS / 2, vdd)})
Rref refsrc ref {SOURCE_OHM:g}
Vdivsrc divsrc 0 PWL({clock_pwl(div - half, widths_ns, vdd)})
Rdiv divsrc div {SOURCE_OHM:g}
Xdut ref div {' '.join(PORTS)} vdd 0 tdc
{loads}

* STEP LIMIT IN THE WINDOWS
* Two RC pairs apart from the circuit, driven in quadrature at {frequency:.4g} GHz over each window.
Venvelope envelope 0 PWL({window_envelope(starts, stops)})
{active}
Bsine sine 0 V = v(active) * sin(2 * pi * {frequency:.6g}e9 * time)
Rsine sine sine_c 1
Csine sine_c 0 1p
Bcosine cosine 0 V = v(active) * cos(2 * pi * {frequency:.6g}e9 * time)
Rcosine cosine cosine_c 1
Ccosine cosine_c 0 1p

.save {kept} i(Vdd)
.option method=trap
.tran 1p {stop_ns:.3f}n 0 {OUTSIDE_STEP_PS:g}p
.control
set num_threads=1
run
let supply = -i(Vdd)
wrdata {wave_file} {saved}
quit
.endc
.end
"""


# EDGES

def crossing_time(time, wave, level, start, stop):
    """First crossing of level (either direction) within (start, stop), by a cubic through four points."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.size != wave.size or time.size < 4:
        raise ValueError("a waveform needs four or more points and one time a point")
    inside = np.flatnonzero((time > start) & (time < stop))
    if inside.size < 2:
        raise ValueError(f"no points between {start:.4g} and {stop:.4g}")
    above = wave[inside] > level
    changes = np.flatnonzero(above[1:] != above[:-1])
    if changes.size == 0:
        raise ValueError(f"no crossing of {level:g} between {start:.4g} and {stop:.4g}")
    index = inside[changes[0]]
    before, after = wave[index] - level, wave[index + 1] - level
    linear = time[index] + before / (before - after) * (time[index + 1] - time[index])
    low = min(max(index - 1, 0), time.size - 4)
    t = time[low:low + 4]
    origin, scale = t[1], t[-1] - t[0]
    poly = np.polyfit((t - origin) / scale, wave[low:low + 4] - level, 3)

    # the cubic's root nearest the linear estimate, allowing half a step either side
    # because a crossing on a sample can fall just outside the interval
    roots = np.roots(poly)
    roots = origin + roots[np.abs(roots.imag) < 1e-9].real * scale
    margin = 0.5 * (time[index + 1] - time[index])
    near = roots[(roots > time[index] - margin) & (roots < time[index + 1] + margin)]
    if near.size == 0:
        return float(linear)
    return float(near[np.argmin(np.abs(near - linear))])


def stage_edges(time_ns, waves, nets, starts_ns, stops_ns, vdd):
    """Times in ns of the r and d edges of every stage in each window: {k: (r_times, d_times)}.

    A stage's edges are searched from the earlier edge of the stage before it, because the
    re-arm of the last stages can still be falling through their pipes as a cycle starts.
    """
    edges = {}
    starts_ns = np.asarray(starts_ns, dtype=float)
    for stage in sorted(nets, reverse=True):
        if stage + 1 in edges:
            starts = np.maximum(starts_ns, np.minimum(*edges[stage + 1]))
        else:
            starts = starts_ns
        pair = []
        for net in nets[stage]:
            if net not in waves:
                raise ValueError(f"no waveform of {net}")
            times = []
            for start, stop in zip(starts, stops_ns):
                try:
                    times.append(crossing_time(time_ns, waves[net], vdd / 2, start, stop))
                except ValueError as error:
                    raise ValueError(f"stage {stage}, {net}: {error}") from None
            pair.append(np.array(times))
        edges[stage] = tuple(pair)
    return edges


def late_edges(edges, stops_ns):
    """Number of stage edges after the end of their cycle's window of small steps."""
    stops_ns = np.asarray(stops_ns, dtype=float)
    return int(sum(np.sum(times > stops_ns) for pair in edges.values() for times in pair))


def residues_ps(edges):
    """Residue of each stage, t(d) - t(r) in ps, keyed by stage."""
    return {stage: (d_times - r_times) * 1e3 for stage, (r_times, d_times) in edges.items()}


# STAGE TABLE

def stage_table(residues, decisions):
    """Rows of (cycle, stage, input residue, decision before, own decision, output residue, step).

    decisions[cycle, k] is compare k's decision; the decision before stage k is that of
    k + 1 (-1 for the sign stage); output residue and step are NaN for the last stage.
    """
    decisions = np.asarray(decisions)
    stages = sorted(residues, reverse=True)
    if not stages or any(stages[index] - stages[index + 1] != 1 for index in range(len(stages) - 1)):
        raise ValueError("the stages must be consecutive")
    cycles = residues[stages[0]].size
    if decisions.ndim != 2 or decisions.shape[0] != cycles or decisions.shape[1] <= stages[0]:
        raise ValueError("need one row of decisions a cycle covering every stage")
    rows = []
    for cycle in range(cycles):
        for stage in stages:
            before = int(decisions[cycle, stage + 1]) if stage + 1 in residues else -1
            value_in = residues[stage][cycle]
            value_out = residues[stage - 1][cycle] if stage - 1 in residues else np.nan
            rows.append((cycle, stage, value_in, before, int(decisions[cycle, stage]), value_out,
                         abs(value_out - value_in)))
    return np.array(rows, dtype=float)


def step_summary(table):
    """Mean step of each stage by own decision, their difference and the dependence on the decision before.

    Returns {stage: dict(up, down, direction, dependence, up_count, down_count)}, where up is
    the step after a decision of 1 (div lagging), direction is up - down, and dependence is
    the largest difference of the mean step between the two decisions before it at either
    own decision (NaN where only one decision before was met). A direction never taken
    in the stage cycles has a NaN step.
    """
    table = np.asarray(table, dtype=float)
    if table.ndim != 2 or table.shape[1] != 7:
        raise ValueError("a stage table has seven columns")
    summary = {}
    for stage in sorted({int(value) for value in table[:, 1]}, reverse=True):
        rows = table[(table[:, 1] == stage) & np.isfinite(table[:, 6])]
        if rows.size == 0:
            continue
        entry = {}
        for name, own in (("up", 1), ("down", 0)):
            steps = rows[rows[:, 4] == own, 6]
            entry[name] = float(steps.mean()) if steps.size else float("nan")
            entry[f"{name}_count"] = int(steps.size)
        entry["direction"] = entry["up"] - entry["down"]
        changes = []
        for own in (0, 1):
            mine = rows[rows[:, 4] == own]
            after_one, after_zero = mine[mine[:, 3] == 1, 6], mine[mine[:, 3] == 0, 6]
            if after_one.size and after_zero.size:
                changes.append(abs(after_one.mean() - after_zero.mean()))
        entry["dependence"] = max(changes) if changes else float("nan")
        summary[stage] = entry
    if not summary:
        raise ValueError("no stage has a step")
    return summary


def dependence_ps(summary):
    """Largest change of any stage's step with the decision of the stage before."""
    values = [entry["dependence"] for entry in summary.values() if np.isfinite(entry["dependence"])]
    if not values:
        raise ValueError("no stage met both decisions of the stage before it")
    return float(max(values))


def convergence_ps(residues, reference, decisions, reference_decisions):
    """Largest move of any stage residue against the reference run, and the cycles where a decision differed.

    Residues are compared down each cycle's stages until the first stage whose decision
    differs between the runs, since past that the two runs took different paths.
    """
    stages = sorted(residues, reverse=True)
    if sorted(reference, reverse=True) != stages:
        raise ValueError("the runs saved different stages")
    decisions = np.asarray(decisions)
    reference_decisions = np.asarray(reference_decisions)
    cycles = reference[stages[0]].size
    if decisions.shape != reference_decisions.shape or decisions.shape[0] != cycles:
        raise ValueError("decisions do not match the cycles")
    worst, split = 0.0, 0
    for cycle in range(cycles):
        for stage in stages:
            worst = max(worst, abs(residues[stage][cycle] - reference[stage][cycle]))
            if decisions[cycle, stage] != reference_decisions[cycle, stage]:
                split += 1
                break
    return worst, split


def largest_steps(time_ns, starts_ns, stops_ns):
    """Largest time step in ps inside the windows."""
    time_ns = np.asarray(time_ns, dtype=float)
    steps = np.diff(time_ns)
    middle = 0.5 * (time_ns[1:] + time_ns[:-1])
    inside = np.zeros(steps.size, dtype=bool)
    for start, stop in zip(starts_ns, stops_ns):
        inside |= (middle > start + 0.02) & (middle < stop - 0.02)
    if not inside.any():
        raise ValueError("no time step lies inside a window")
    return float(steps[inside].max() * 1e3)


# READING

def sample_ports(time, waves, sample_ns, vdd):
    """Logic levels of the TDC's ports at the given times, one row a sample in PORTS order."""
    if len(waves) != len(PORTS):
        raise ValueError(f"{len(waves)} port waveforms for {len(PORTS)} ports")
    levels = [np.interp(np.asarray(sample_ns, dtype=float) * 1e-9, time, wave) > vdd / 2 for wave in waves]
    return np.column_stack(levels).astype(int)


def reading(levels, weights, offset=0):
    """The logic's error estimate in half steps from sampled port levels."""
    levels = np.asarray(levels)
    if levels.ndim != 2 or levels.shape[1] != len(PORTS):
        raise ValueError(f"port levels must be rows of {len(PORTS)}")
    decisions = tdc_code.from_ports(levels[:, :tdc_code.COMPARES])
    return tdc_code.decode(decisions, levels[:, -1], weights, offset)


def decisions_by_compare(levels):
    """Decisions indexed by compare (column k is q[k]) from port levels."""
    levels = np.asarray(levels)
    return tdc_code.from_ports(levels[:, :tdc_code.COMPARES])


# SWEEP FIGURES

def half_step_fit(errors_ps, values):
    """Least-squares time per half step of the reading, in ps."""
    return measure.slope(np.asarray(values, dtype=float), np.asarray(errors_ps, dtype=float))


def _sorted_pair(errors_ps, values):
    errors_ps = np.asarray(errors_ps, dtype=float)
    values = np.asarray(values)
    if errors_ps.size != values.size or errors_ps.size < 2:
        raise ValueError("need matching error and reading arrays of two or more points")
    order = np.argsort(errors_ps, kind="stable")
    return errors_ps[order], values[order]


def reversals(errors_ps, values):
    """Number of decreases of the reading along increasing error."""
    errors_ps, values = _sorted_pair(errors_ps, values)
    return int(np.sum(np.diff(values) < 0))


def widest_flat(errors_ps, values):
    """Widest span of error over which the reading holds one value, in ps.

    A run of equal readings reaches halfway to the neighbouring points on either side,
    so a run of n points on a 1 ps grid counts as n ps.
    """
    errors_ps, values = _sorted_pair(errors_ps, values)
    middles = (errors_ps[1:] + errors_ps[:-1]) / 2
    edges = np.concatenate([[errors_ps[0]], middles, [errors_ps[-1]]])
    changes = np.flatnonzero(np.diff(values) != 0) + 1
    starts = np.concatenate([[0], changes])
    stops = np.concatenate([changes, [values.size]])
    return float(np.max(edges[stops] - edges[starts]))


def zero_jump(errors_ps, values, half_step_ps):
    """Step of the reading across zero, in ps.

    The reading at the largest lag that reads negative is subtracted from the reading at
    the smallest lag that reads positive, and the difference in half steps is taken at
    the fitted half step. A converter without a gap reads 2 half steps, one step.
    """
    errors_ps, values = _sorted_pair(errors_ps, values)
    negative = np.flatnonzero(values < 0)
    positive = np.flatnonzero(values > 0)
    if negative.size == 0 or positive.size == 0:
        raise ValueError("the reading does not take both signs over the sweep")
    return float((values[positive[0]] - values[negative[-1]]) * half_step_ps)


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


def sweep_figures(errors_ps, values):
    """Figures of the 1 ps sweep, the reading in half steps; a step is two half steps."""
    half_step_ps = half_step_fit(errors_ps, values)
    return {
        "step_ps": 2 * half_step_ps,
        "half_step_ps": half_step_ps,
        "nonmonotonic": reversals(errors_ps, values),
        "flat_ps": widest_flat(errors_ps, values),
        "jump_zero_ps": zero_jump(errors_ps, values, half_step_ps),
        "zero_ps": zero_offset(errors_ps, values),
    }


# RANGE SEARCH

def probes(bracket, count=RANGE_PROBES):
    """Magnitudes that split a bracket (inside, outside) into count + 1 equal parts."""
    inside, outside = bracket
    return inside + (outside - inside) * np.arange(1, count + 1) / (count + 1)


def narrow(bracket, magnitudes, saturated):
    """The bracket after probes: the largest unsaturated magnitude below the smallest saturated one."""
    inside, outside = bracket
    magnitudes = np.asarray(magnitudes, dtype=float)
    saturated = np.asarray(saturated, dtype=bool)
    if magnitudes.size != saturated.size or magnitudes.size == 0:
        raise ValueError("need one saturation flag a probe")
    if np.any((magnitudes <= inside) | (magnitudes >= outside)):
        raise ValueError("a probe lies outside its bracket")
    hits = magnitudes[saturated]
    if hits.size:
        outside = float(hits.min())
    misses = magnitudes[~saturated & (magnitudes < outside)]
    if misses.size:
        inside = float(misses.max())
    return inside, outside


def range_plan(negative, positive, count=RANGE_PROBES):
    """Lags of one search run: a warm cycle, then the probes of both sides in turn."""
    down, up = -probes(negative, count), probes(positive, count)
    lags = np.concatenate([[0.0], np.ravel(np.column_stack([up, down]))])
    kinds = np.concatenate([[WARM], np.full(2 * count, PROBE)])
    return lags, kinds


# TIMING

def _all_crossings(time, bits, vdd):
    found = []
    for wave in bits:
        for finder in (measure.rising_edges, measure.falling_edges):
            try:
                found.append(finder(time, wave, vdd / 2))
            except ValueError:
                pass
    return np.sort(np.concatenate(found)) * 1e9 if found else np.zeros(0)


def last_transitions(time, bits, starts_ns, stops_ns, vdd):
    """Latest crossing of any bit in each window, or the window start if none moved."""
    every = _all_crossings(time, bits, vdd)
    latest = np.asarray(starts_ns, dtype=float).copy()
    for index, (start, stop) in enumerate(zip(starts_ns, stops_ns)):
        inside = every[(every > start) & (every < stop)]
        if inside.size:
            latest[index] = inside[-1]
    return latest


def first_transitions(time, bits, starts_ns, stops_ns, vdd):
    """Earliest crossing of any bit in each window, or the window stop if none moved."""
    every = _all_crossings(time, bits, vdd)
    earliest = np.asarray(stops_ns, dtype=float).copy()
    for index, (start, stop) in enumerate(zip(starts_ns, stops_ns)):
        inside = every[(every > start) & (every < stop)]
        if inside.size:
            earliest[index] = inside[0]
    return earliest


# RUNS

def worker_count():
    limit = os.environ.get("PHEASANT_WORKERS", "1")
    if not limit.strip().isdigit() or int(limit) < 1:
        raise ValueError(f"PHEASANT_WORKERS must be a positive count, got {limit!r}")
    return int(limit)


def simulate(errors_ps, widths_ns, vdd, includes, folder, name, nets, step_ps):
    """One transient in its own folder; returns its waveforms with time in ns."""
    folder = pathlib.Path(folder) / name
    wave_file = folder / f"{name}.dat"
    text = deck(errors_ps, widths_ns, vdd, includes, spice.stdcell_netlist(), wave_file.name, nets, step_ps)
    spice.run(text, name, folder)
    probes_saved = [net for pair in nets.values() for net in pair]
    waves = spice.read_wrdata(wave_file, ["ref", "div", "supply", "active"] + PORTS + probes_saved)
    waves["time_ns"] = waves["time"] * 1e9
    return waves


def cycle_levels(waves, errors_ps, vdd):
    """Port levels at capture and once the hold time has passed, and the pin lags in ps."""
    ref, _ = edge_times(errors_ps)
    time = waves["time"]
    outputs = [waves[port] for port in PORTS]
    measured_ref = measure.rising_edges(time, waves["ref"], vdd / 2) * 1e9
    measured_div = measure.rising_edges(time, waves["div"], vdd / 2) * 1e9
    if measured_ref.size != ref.size or measured_div.size != ref.size:
        raise spice.SimulationError("the input edges do not match the cycle plan")
    capture = ref + CAPTURE_NS
    return (sample_ports(time, outputs, capture, vdd), sample_ports(time, outputs, capture + HOLD_NS, vdd),
            (measured_div - measured_ref) * 1e3, measured_ref, measured_div)


def search_range(vdd, includes, folder, nets, weights, offset):
    """Both range edges by splitting their brackets in runs of RANGE_PROBES probes a side.

    A side saturates where its reading reaches the value it reads at RANGE_OUTER_PS, which
    must be the far end of the reading on that side. The last compare may still decide
    there, so that value can differ from the done rule's full scale.
    """
    negative = (RANGE_INNER_PS, RANGE_OUTER_PS)
    positive = (RANGE_INNER_PS, RANGE_OUTER_PS)
    count, run = RANGE_PROBES, 0
    high = low = None
    while max(negative[1] - negative[0], positive[1] - positive[0]) > RANGE_RESOLUTION_PS:
        lags, kinds = range_plan(negative, positive, count)
        if high is None:
            lags = np.concatenate([lags, [RANGE_OUTER_PS, -RANGE_OUTER_PS]])
            kinds = np.concatenate([kinds, [PROBE, PROBE]])
        waves = simulate(lags, np.full(lags.size, DIV_WIDTH_NS), vdd, includes, folder, f"range{run}", nets,
                         WINDOW_STEP_PS)
        levels = cycle_levels(waves, lags, vdd)[0]
        values = reading(levels, weights, offset)
        probe = kinds == PROBE
        if high is None:
            high, low = values[lags == RANGE_OUTER_PS][0], values[lags == -RANGE_OUTER_PS][0]
            probe &= np.abs(lags) != RANGE_OUTER_PS
            if np.any(values[probe & (lags > 0)] > high) or np.any(values[probe & (lags < 0)] < low):
                raise spice.SimulationError(f"the reading at +-{RANGE_OUTER_PS:g} ps is not its far end")
        up, down = probe & (lags > 0), probe & (lags < 0)
        positive = narrow(positive, lags[up], values[up] == high)
        negative = narrow(negative, -lags[down], values[down] == low)
        run += 1
    return float(np.mean(negative)), float(np.mean(positive)), run, int(low), int(high)


def print_stage_table(table, summary, stream):
    print("stage cycles: residue in ps at the compare inputs, t(d) - t(r)", file=stream)
    print(f"{'cycle':>5} {'stage':>5} {'in_ps':>9} {'before':>6} {'own':>4} {'out_ps':>9} {'step_ps':>8}", file=stream)
    for row in table:
        before = "-" if row[3] < 0 else f"{int(row[3])}"
        print(f"{int(row[0]):5d} {int(row[1]):5d} {row[2]:9.3f} {before:>6} {int(row[4]):4d} {row[5]:9.3f} {row[6]:8.3f}",
              file=stream)
    print(f"{'stage':>5} {'up_ps':>8} {'down_ps':>8} {'dir_ps':>7} {'dep_ps':>7}", file=stream)
    for stage, entry in summary.items():
        print(f"{stage:5d} {entry['up']:8.3f} {entry['down']:8.3f} {entry['direction']:7.3f} {entry['dependence']:7.3f}",
              file=stream)


def write_steps(path, summary, corner, unit_note):
    lines = [f"# per-stage steps of the tdc bench, corner {corner}, {unit_note}",
             "stage,up_ps,down_ps,direction_ps,dependence_ps,up_count,down_count"]
    for stage, entry in summary.items():
        lines.append(f"{stage},{entry['up']:.4f},{entry['down']:.4f},{entry['direction']:.4f},"
                     f"{entry['dependence']:.4f},{entry['up_count']},{entry['down_count']}")
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def commit_id():
    try:
        result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=spice.ROOT, capture_output=True,
                                text=True, check=True)
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=spice.ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
        return result.stdout.strip() + ("+changes" if dirty else "")
    except (OSError, subprocess.CalledProcessError):
        return "unknown"


def split_plan(errors_ps, widths_ns, kinds):
    """The main run's cycles as two runs of about equal length for two workers.

    The second run starts with a warm cycle of its own, and the first keeps every stage
    and sign cycle.
    """
    errors_ps, widths_ns, kinds = (np.asarray(item) for item in (errors_ps, widths_ns, kinds))
    kept = np.flatnonzero(np.isin(kinds, [STAGE, REPEAT, SIGN]))
    middle = max((errors_ps.size + 1) // 2, kept[-1] + 1 if kept.size else 1)
    if middle >= errors_ps.size:
        raise ValueError("the plan has no cycles to split off")
    second = (np.concatenate([[0.0], errors_ps[middle:]]), np.concatenate([[DIV_WIDTH_NS], widths_ns[middle:]]),
              np.concatenate([[WARM], kinds[middle:]]))
    return [(errors_ps[:middle], widths_ns[:middle], kinds[:middle]), second]


def analyse(waves, errors_ps, vdd, weights, offset):
    """Readings and timing of every cycle of one run."""
    levels, late, pins_ps, measured_ref, measured_div = cycle_levels(waves, errors_ps, vdd)
    outputs = [waves[port] for port in PORTS]
    capture = measured_ref + CAPTURE_NS
    later = np.maximum(measured_ref, measured_div)
    settled = last_transitions(waves["time"], outputs, later, capture + HOLD_NS, vdd)
    following = np.append(np.minimum(measured_ref, measured_div)[1:], measured_ref[-1] + PERIOD_NS)
    rearmed = first_transitions(waves["time"], outputs, capture, following, vdd)
    whole = waves["time_ns"] >= measured_ref[1]
    starts, stops = windows(errors_ps)
    stops = active_stops(waves["time_ns"], waves["active"], starts, stops)
    return {
        "levels": levels, "late": late, "pins_ps": pins_ps, "values": reading(levels, weights, offset),
        "resolve_ns": settled - later, "hold_ns": rearmed - capture,
        "energy": float(np.trapezoid(waves["supply"][whole], waves["time"][whole])),
        "span": float(waves["time"][whole][-1] - waves["time"][whole][0]),
        "window_step_ps": largest_steps(waves["time_ns"], starts, stops),
    }


def main():
    started = resource.getrusage(resource.RUSAGE_CHILDREN)
    folder = spice.run_dir()
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    weights = tdc_code.read_weights()
    offset = tdc_code.read_offset()
    includes = spice.signoff_includes()
    nets = stage_nets((spice.ROOT / "spice/tdc.sp").read_text())
    errors_ps, widths_ns, kinds = sweep_plan()
    parts = split_plan(errors_ps, widths_ns, kinds)
    head_ps, head_widths, head_kinds = reference_plan()

    # the two parts of the main run, the reference run and the range search, longest first
    with concurrent.futures.ThreadPoolExecutor(max_workers=min(2, worker_count())) as pool:
        part_runs = [pool.submit(simulate, lags, widths, vdd, includes, folder, f"sweep{index}", nets, WINDOW_STEP_PS)
                     for index, (lags, widths, _) in enumerate(parts)]
        range_run = pool.submit(search_range, vdd, includes, folder, nets, weights, offset)
        reference_run = pool.submit(simulate, head_ps, head_widths, vdd, includes, folder, "reference", nets,
                                    REFERENCE_STEP_PS)
        part_waves = [run.result() for run in part_runs]
        reference = reference_run.result()
        range_neg, range_pos, range_runs, far_low, far_high = range_run.result()

    # readings at capture, cycle by cycle over both parts
    results = [analyse(waves, part[0], vdd, weights, offset) for waves, part in zip(part_waves, parts)]
    errors_ps = np.concatenate([part[0] for part in parts])
    widths_ns = np.concatenate([part[1] for part in parts])
    kinds = np.concatenate([part[2] for part in parts])
    levels, late, pins_ps, values, resolve, hold = (np.concatenate([result[name] for result in results]) for name in
                                                    ("levels", "late", "pins_ps", "values", "resolve_ns", "hold_ns"))
    decisions = decisions_by_compare(levels)
    sweep = (kinds == FINE) | (kinds == STAGE)
    if sorted(np.round(errors_ps[sweep], 6)) != sorted(FINE_PS):
        raise ValueError("the sweep does not hold every 1 ps point once")
    figures = sweep_figures(pins_ps[sweep], values[sweep])
    if np.any(np.isin(values[sweep][np.abs(errors_ps[sweep]) >= RANGE_INNER_PS], [far_low, far_high])):
        raise spice.SimulationError(f"the reading is saturated at +-{RANGE_INNER_PS:g} ps")
    signed = kinds == SIGN
    figures["wrong_signs"] = wrong_signs(pins_ps[signed], values[signed])
    figures["range_neg_ps"], figures["range_pos_ps"] = range_neg, range_pos
    figures["resolve_ns"] = float(np.max(resolve[sweep]))
    figures["hold_ns"] = float(np.min(hold[sweep]))
    held = int(np.sum(np.any(levels[sweep] != late[sweep], axis=1)))
    figures["power_mw"] = sum(result["energy"] for result in results) / sum(result["span"] for result in results) \
        * vdd * 1e3
    figures["window_step_ps"] = max(result["window_step_ps"] for result in results)

    # stage table over both passes, all in the first part
    first_kinds = parts[0][2]
    staged = (first_kinds == STAGE) | (first_kinds == REPEAT)
    if np.sum(staged) != np.sum((kinds == STAGE) | (kinds == REPEAT)):
        raise ValueError("the stage cycles must all lie in the first part of the main run")
    starts, stops = windows(parts[0][0])
    stops = active_stops(part_waves[0]["time_ns"], part_waves[0]["active"], starts, stops)
    capture = edge_times(parts[0][0])[0] + CAPTURE_NS
    edges = stage_edges(part_waves[0]["time_ns"], part_waves[0], nets, starts[staged], capture[staged], vdd)
    figures["late_edges"] = late_edges(edges, stops[staged])
    residues = residues_ps(edges)
    first_decisions = decisions[:first_kinds.size][staged]
    table = stage_table(residues, first_decisions)
    summary = step_summary(table)
    figures["dependence_ps"] = dependence_ps(summary)

    # convergence against the reference run on its stage cycles
    head_starts, head_stops = windows(head_ps)
    checked = head_kinds == STAGE
    head_capture = edge_times(head_ps)[0] + CAPTURE_NS
    reference_edges = stage_edges(reference["time_ns"], reference, nets, head_starts[checked], head_capture[checked],
                                  vdd)
    reference_levels = cycle_levels(reference, head_ps, vdd)[0]
    ours = {stage: value[:CHECKED] for stage, value in residues.items()}
    figures["converged_ps"], figures["split_decisions"] = convergence_ps(
        ours, residues_ps(reference_edges), first_decisions[:CHECKED], decisions_by_compare(reference_levels)[checked])
    head_stops = active_stops(reference["time_ns"], reference["active"], head_starts, head_stops)
    reference_step = largest_steps(reference["time_ns"], head_starts, head_stops)
    if reference_step > REFERENCE_STEP_PS * 1.001:
        raise spice.SimulationError(f"the reference run stepped {reference_step:.3f} ps inside a window")
    figures["full_scale"] = tdc_code.full_scale(weights)
    figures["range_runs"] = range_runs

    # files
    print_stage_table(table, summary, sys.stderr)
    with open(folder / "tdc_stages.txt", "w") as stream:
        print_stage_table(table, summary, stream)
    np.savetxt(folder / "tdc_stages.csv", table, delimiter=",", comments="",
               header="cycle,stage,in_ps,before,own,out_ps,step_ps", fmt=["%d", "%d", "%.4f", "%d", "%d", "%.4f", "%.4f"])
    write_steps(folder / "tdc_steps.csv", summary, corner,
                f"commit {commit_id()}, {clock.strftime('%Y-%m-%d %H:%M UTC', clock.gmtime())}")
    order = np.argsort(pins_ps[sweep], kind="stable")
    table = np.column_stack([pins_ps[sweep][order], values[sweep][order], levels[sweep][order]])
    np.savetxt(folder / "tdc_reading.csv", table, delimiter=",", header="e_ps,half_steps," + ",".join(PORTS),
               comments="", fmt=["%.3f"] + ["%d"] * (1 + len(PORTS)))
    table = np.column_stack([pins_ps[signed], widths_ns[signed], values[signed], levels[signed]])
    np.savetxt(folder / "tdc_sign.csv", table, delimiter=",", header="e_ps,div_ns,half_steps," + ",".join(PORTS),
               comments="", fmt=["%.3f", "%.2f"] + ["%d"] * (1 + len(PORTS)))
    (folder / "tdc_hold.log").write_text(f"readings that changed within {HOLD_NS:g} ns after capture: {held}\n")

    finished = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    figures["cpu_s"] = (finished.ru_utime - started.ru_utime + finished.ru_stime - started.ru_stime
                        + own.ru_utime + own.ru_stime)
    names = ["step_ps", "range_neg_ps", "range_pos_ps", "nonmonotonic", "flat_ps", "jump_zero_ps", "dependence_ps",
             "resolve_ns", "wrong_signs", "hold_ns", "converged_ps", "split_decisions", "late_edges", "window_step_ps",
             "half_step_ps", "zero_ps", "power_mw", "full_scale", "range_runs", "cpu_s"]
    for name in names:
        value = figures[name]
        if not np.isfinite(value):
            raise spice.SimulationError(f"{name} is not a number")
        print(f"{name} = {value:.6g}")
    if figures["late_edges"]:
        raise spice.SimulationError(f"{figures['late_edges']} stage edges came after their window of small steps "
                                    f"(done, or {WINDOW_NS:g} ns after ref), so the stage table and the sweep are not "
                                    "converged there")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, KeyError) as error:
        print(f"tdc bench failed: {error}", file=sys.stderr)
        sys.exit(1)
