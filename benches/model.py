#!/usr/bin/env python3
import concurrent.futures
import csv
import datetime
import os
import pathlib
import re
import resource
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from pheasant import blocks, closed_loop, dco, logic_sim, measure, model, noise, spice, tdc_code  # noqa: E402

ROOT = spice.ROOT
RATIOS = (16, 18, 20, 22)
WORKING_RATIO = 20           # 2.5 GHz, where the blocks are measured
TARGET_HZ = WORKING_RATIO / model.REF_PERIOD
WORKERS = 2

# TDC SWEEP
PERIOD_NS = 8.0
FIRST_EDGE_NS = 2.0
DIV_WIDTH_NS = 0.38          # as in the tdc bench
TDC_LEVEL = spice.ROOT / "spice/tdc.sp"
EDGE_PS = 50.0
SOURCE_OHM = 100.0
CAPTURE_NS = 4.0             # falling edge of ref
STEP_LIMIT_PS = 25.0
HOLD_NS = 0.2                # the code must stay this long after capture, as in the tdc bench
FINE_PS = np.arange(-40.0, 41.0, 1.0)
COARSE_PS = np.array([45.0, 50.0, 60.0, 70.0, 80.0, 100.0, 120.0, 150.0, 180.0, 220.0, 260.0, 300.0])
WIDE_PS = np.concatenate([-COARSE_PS[::-1], COARSE_PS])
WARM_UP = 2                  # zero-lag cycles that arm every stage before a deck's sweep
TDC_DECKS = 2
SEED = 20261221
VERNIER_SPAN = 40e-12

BAND_GROUP_RATIO = 2.0      # every band of one pass in one transient

COLD_START_CYCLES = 2500     # 20 us
MIN_BIAS_POINTS = 8

# PHASE STEP
STEP_PS = 100.0
SETTLED_PS = 10.0
STEP_CYCLES = 600
STEP_TAIL = 64


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# DCO CURVE

def mid_estimate(mids, band):
    """Mid-code frequency of a band, log-linear in band through the nearest two known
    mid-code frequencies ({band: Hz}, two or more)."""
    if len(mids) < 2:
        raise ValueError("a band estimate needs the mid-code frequency of two bands")
    if band in mids:
        return float(mids[band])
    known = sorted(mids)
    below = [b for b in known if b < band]
    above = [b for b in known if b > band]
    if below and above:
        low, high = below[-1], above[0]
    elif above:
        low, high = above[0], above[1]
    else:
        low, high = below[-2], below[-1]
    slope = np.log(mids[high] / mids[low]) / (high - low)
    return float(mids[low] * np.exp(slope * (band - low)))


def bracket(mids, target):
    """The highest band below the target at mid-code and the band above it, as the
    RTL's search decides (a count of at least the window is at or above the target).
    Either is None where the bands end."""
    if any(mids[b] >= mids[c] for b, c in zip(sorted(mids), sorted(mids)[1:])):
        raise ValueError(f"mid-code frequency does not rise with band: {mids}")
    below = [b for b in range(dco.BANDS) if mid_estimate(mids, b) < target]
    lower = below[-1] if below else None
    if lower is None:
        return None, 0
    return lower, (lower + 1 if lower + 1 < dco.BANDS else None)


def bands_needed(mids, targets):
    """Every band that brackets a target, from the mid-code frequencies known so far."""
    needed = set()
    for target in targets:
        needed.update(band for band in bracket(mids, target) if band is not None)
    return sorted(needed)


def first_bands(corner, targets, temp=None):
    """The two bands that should bracket the lowest and highest targets by estimate."""
    estimates = {band: dco.estimate_ghz(band, corner, temp) * 1e9 for band in range(dco.BANDS)}
    low, _ = bracket(estimates, min(targets))
    _, high = bracket(estimates, max(targets))
    low = 0 if low is None else low
    high = dco.BANDS - 1 if high is None else high
    return low, max(high, low + 1)


def measure_bands(includes, corner, targets, folder, passes=4, temp=None):
    """Codes 0, 128 and 255 of every band that brackets a target, measured at the corner.

    The first transient runs mid-code in the bands that should bracket the lowest and
    highest targets; the next one every code still needed on those two mid-codes, and a
    further one only where a measured mid-code moves a bracket onto a band not run.
    Returns {(band, code): Hz}, the CPU seconds and the number of transients.
    """
    known, cpu, runs = {}, 0.0, 0
    points = [(band, 128) for band in first_bands(corner, targets, temp)]
    for index in range(passes):
        found, details = dco.measure_curve(includes, folder, points, corner, temp, name=f"bands{index}",
                                           group_ratio=BAND_GROUP_RATIO)
        known.update({key: ghz * 1e9 for key, ghz in found.items()})
        cpu += details["cpu_s"]
        runs += details["runs"]
        mids = {band: hz for (band, code), hz in known.items() if code == 128}
        points = [(band, code) for band in bands_needed(mids, targets) for code in blocks.MEASURED_CODES
                  if (band, code) not in known]
        if not points:
            return known, cpu, runs
    raise spice.SimulationError(f"the bands that bracket the targets were not found in {passes} transients")


def measured_dco(known):
    """The Dco block of every band measured at all three codes."""
    bands = sorted({band for band, _ in known
                    if all((band, code) in known for code in blocks.MEASURED_CODES)})
    return blocks.MeasuredDco(tuple(bands), tuple(tuple(known[(band, code)] for code in blocks.MEASURED_CODES)
                                                  for band in bands))


def working_band(dco_model, target=TARGET_HZ):
    """Of the bands that bracket the target, the one whose code lies nearer mid-code."""
    mids = {band: hz[1] for band, hz in zip(dco_model.bands, dco_model.hz)}
    choices = [(abs(code - 128), band) for band in bracket(mids, target)
               if band in mids and (code := dco_model.code_for(band, target)) is not None]
    if not choices:
        raise spice.SimulationError(f"no measured band reaches {target / 1e9:.3f} GHz")
    return min(choices)[1]


def working_code(codes, hz, target=TARGET_HZ):
    """Code at the target on a curve through the measured codes (quadratic when three)."""
    codes, hz = np.asarray(codes, float), np.asarray(hz, float)
    if np.any(np.diff(hz[np.argsort(codes)]) <= 0):
        raise ValueError(f"the DCO does not rise with code: {hz}")
    fit = np.polyfit(codes, hz, min(2, codes.size - 1))
    grid = np.arange(0, 256, 0.25)
    return float(grid[np.argmin(np.abs(np.polyval(fit, grid) - target))])


def local_gain(codes, hz, code):
    """Hz a code at code, from the curve through every measured code."""
    codes, hz = np.asarray(codes, float), np.asarray(hz, float)
    fit = np.polyfit(codes, hz, min(3, codes.size - 1))
    return float(np.polyval(np.polyder(fit), code))


# TDC TRANSFER

def tdc_ports(netlist):
    """Output ports of the loop's tdc cell, in its port order."""
    text = pathlib.Path(netlist).read_text(errors="replace")
    match = re.search(r"^\.subckt\s+tdc\s+(.*?)(?=^[^+])", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise spice.SimulationError(f"no .subckt tdc in {netlist}")
    ports = match.group(1).replace("\n+", " ").split()
    if ports[:2] != ["ref", "div"] or ports[-2:] != ["vdd", "vss"]:
        raise spice.SimulationError(f"tdc ports not understood: {ports}")
    return ports[2:-2]


def decode(ports, levels):
    """Error estimate in TDC steps from the output levels (True is high), by port name.

    Decisions q[k] are summed with the RTL's weights in half steps; with done low the
    estimate is full scale with q[8]'s sign.
    """
    q, done = port_decisions(ports, levels)
    return float(tdc_code.decode(np.array(q), done, tdc_code.read_weights(), tdc_code.read_offset())) / 2


def tdc_plan(decks=TDC_DECKS, seed=SEED):
    """Lags of each deck in ps: the fine and wide points in one random order, dealt out
    to the decks in turn, each deck led by its warm-up cycles."""
    errors = np.concatenate([FINE_PS, WIDE_PS])
    order = np.random.default_rng(seed).permutation(errors.size)
    return [np.concatenate([np.zeros(WARM_UP), errors[order][k::decks]]) for k in range(decks)]


def port_decisions(ports, levels):
    """Decisions q[k] indexed by compare and done, from the output levels by port name."""
    names = [re.sub(r"[\[\]]", "", port).lower() for port in ports]
    if len(names) != len(levels) or len(set(names)) != len(names):
        raise spice.SimulationError(f"tdc outputs not understood: {ports}")
    values = dict(zip(names, levels))
    decisions = [f"q{k}" for k in range(tdc_code.COMPARES)]
    if not all(name in values for name in decisions + ["done"]):
        raise spice.SimulationError(f"tdc outputs not understood: {ports}")
    return tuple(int(bool(values[name])) for name in decisions), int(bool(values["done"]))


def last_transitions(time, outputs, starts, stops, threshold):
    """Latest crossing of any output inside each window, or the window's start if none moved."""
    crossings = []
    for wave in outputs:
        for finder in (measure.rising_edges, measure.falling_edges):
            try:
                crossings.append(finder(time, wave, threshold))
            except ValueError:
                pass
    every = np.sort(np.concatenate(crossings)) if crossings else np.zeros(0)
    starts, stops = np.asarray(starts, dtype=float), np.asarray(stops, dtype=float)
    if starts.shape != stops.shape or np.any(stops <= starts):
        raise ValueError("each window must end after it starts")
    latest = starts.copy()
    for index, (start, stop) in enumerate(zip(starts, stops)):
        inside = every[(every > start) & (every < stop)]
        if inside.size:
            latest[index] = inside[-1]
    return latest


def resolve_time(ref_edges, div_edges, settled):
    """Longest time from the later input edge to the last output transition, in s."""
    ref_edges, div_edges, settled = (np.asarray(values, dtype=float) for values in (ref_edges, div_edges, settled))
    if ref_edges.size == 0 or not ref_edges.shape == div_edges.shape == settled.shape:
        raise ValueError("resolve time needs matching edge and transition arrays")
    if not np.all(np.isfinite(settled)):
        raise ValueError("a transition time is not a number")
    return float(np.max(settled - np.maximum(ref_edges, div_edges)))


def pulse_pwl(starts_ns, width_ns, vdd):
    edge = EDGE_PS * 1e-3
    points = ["0 0"]
    for start in starts_ns:
        for time, level in ((start, 0.0), (start + edge, vdd), (start + width_ns, vdd),
                            (start + width_ns + edge, 0.0)):
            points.append(f"{time:.6f}n {level:g}")
    return " ".join(points)


def tdc_deck(includes, ports, errors_ps, vdd, probe):
    ref = FIRST_EDGE_NS + PERIOD_NS * np.arange(errors_ps.size)
    div = ref + errors_ps * 1e-3
    half = 0.5 * EDGE_PS * 1e-3
    nodes = [f"out{k}" for k in range(len(ports))]
    loads = "\n".join(f"xload{k} load{k} {node} vload 0 sg13g2_inv_1" for k, node in enumerate(nodes))
    saved = " ".join(f"v({node})" for node in nodes)
    return f"""tdc transfer near zero for the loop model
{includes}
.include {spice.stdcell_netlist()}
.include {TDC_LEVEL}
vvdd vdd 0 {{vdd}}
vload vload 0 {{vdd}}
vref_source ref_source 0 pwl({pulse_pwl(ref - half, PERIOD_NS / 2, vdd)})
rref ref_source ref {SOURCE_OHM:g}
vdiv_source div_source 0 pwl({pulse_pwl(div - half, DIV_WIDTH_NS, vdd)})
rdiv div_source div {SOURCE_OHM:g}
xdut ref div {' '.join(nodes)} vdd 0 tdc
{loads}
.options method=trap
.tran {STEP_LIMIT_PS:g}p {ref[-1] + PERIOD_NS:.3f}n 0 {STEP_LIMIT_PS:g}p
.control
run
wrdata {probe} v(ref) v(div) {saved}
quit
.endc
.end
""", ref


def tdc_transfer(includes, vdd, folder, errors_ps, name="tdc"):
    """One deck of the sweep: the lag at the pins, decisions and done at the logic's
    capture, the reading in steps and the time to the last output transition of each
    point after the warm-up."""
    before = child_cpu()
    ports = tdc_ports(TDC_LEVEL)
    text, ref = tdc_deck(includes, ports, errors_ps, vdd, f"{name}.txt")
    spice.run(text, name, folder)
    outputs = [f"out{k}" for k in range(len(ports))]
    wave = spice.read_wrdata(pathlib.Path(folder) / f"{name}.txt", ["ref", "div"] + outputs)

    # errors at the pins
    ref_edges = measure.rising_edges(wave["time"], wave["ref"], vdd / 2)
    div_edges = measure.rising_edges(wave["time"], wave["div"], vdd / 2)
    if ref_edges.size != errors_ps.size or div_edges.size != errors_ps.size:
        raise spice.SimulationError("the TDC input edges do not match the sweep plan")
    pins = div_edges - ref_edges

    capture = (ref + CAPTURE_NS) * 1e-9
    decisions, done, steps = [], [], []
    for when in capture:
        levels = [np.interp(when, wave["time"], wave[node]) > vdd / 2 for node in outputs]
        q, resolved = port_decisions(ports, levels)
        decisions.append(q)
        done.append(resolved)
        steps.append(decode(ports, levels))

    # The TDC re-arms after ref falls, so only transitions up to the end of the hold
    # count towards the resolve time.
    used = slice(WARM_UP, None)
    settled = last_transitions(wave["time"], [wave[node] for node in outputs],
                               np.maximum(ref_edges, div_edges), capture + HOLD_NS * 1e-9, vdd / 2)
    return {"errors": pins[used], "steps": np.array(steps)[used], "q": np.array(decisions)[used],
            "done": np.array(done)[used], "ref": ref_edges[used], "div": div_edges[used],
            "settled": settled[used], "cpu": child_cpu() - before}


def join_sweeps(parts):
    """One table from the sweep's decks, in rising lag."""
    joined = {key: np.concatenate([part[key] for part in parts]) for key in
              ("errors", "steps", "q", "done", "ref", "div", "settled")}
    order = np.argsort(joined["errors"], kind="stable")
    joined = {key: value[order] for key, value in joined.items()}
    joined["resolve"] = resolve_time(joined["ref"], joined["div"], joined["settled"])
    joined["cpu"] = sum(part["cpu"] for part in parts)
    return joined


# RING NOISE

def kick_run(includes, corner, band, code, period, folder):
    before = child_cpu()
    folder = pathlib.Path(folder)
    spice.run(noise.ring_deck(includes, band, code, corner, period, "free.txt", stop=noise.free_stop(period)),
              "free", folder)
    kicks, period = noise.place_kicks(noise.read_ring(folder / "free.txt"), period)
    width = noise.KICK_WIDTH * period
    stop = kicks[-1] + noise.KICK_SPACING * period
    spice.run(noise.ring_deck(includes, band, code, corner, period, "kick.txt", kicks, width, stop), "kick", folder)
    wave = noise.read_ring(folder / "kick.txt")
    result = noise.analyse_kicks(wave, kicks, period)
    phases, voltages = noise.bias_points(wave, result["offset"], result["period"])
    result.update({"bias_phase": phases, "bias_voltages": voltages, "cpu": child_cpu() - before})
    return result


def bias_chain(includes, band, code, voltages, folders, guess):
    """Frozen-bias noise at neighbouring points in turn, each operating point the first
    guess of the next; away from the crossings the bias cell's start-up defeats gmin and
    source stepping from a cold guess."""
    before = child_cpu()
    spectra = []
    for point, folder in zip(voltages, folders):
        try:
            spice.run(noise.bias_deck(includes, band, code, point, "noise.txt", guess, "op.txt"), "noise", folder)
        except spice.SimulationError as error:
            # A point whose operating point is not found is left out, and the next one
            # starts from the last good guess.
            print(f"bias point in {pathlib.Path(folder).name} left out: {str(error).splitlines()[-1]}")
            spectra.append(None)
            continue
        guess = noise.read_operating_point(pathlib.Path(folder) / "op.txt")
        spectra.append(noise.read_noise(pathlib.Path(folder) / "noise.txt"))
    return spectra, child_cpu() - before


# RTL AROUND THE MODEL'S BLOCKS

def logic_blocks(dco_model, sweep, corner):
    """The blocks of the RTL's cold start: the measured bands, and the TDC as the table of
    decisions and done captured at each swept lag with the measured resolve time."""
    rows = tuple((float(lag * 1e12),) + tuple(int(bit) for bit in q[::-1]) + (int(done),)
                 for lag, q, done in zip(sweep["errors"], sweep["q"], sweep["done"]))
    tdc_model = blocks.MeasuredTransferTdc(rows, run=f"model bench, {corner}", capture_ns=CAPTURE_NS,
                                           resolve_ns=float(sweep["resolve"] * 1e9))
    return blocks.Blocks(f"model bench, {corner}", dco_model, tdc_model)


def rtl_runs(blocks_set, folder):
    """The RTL's cold start at every ratio; lock cycles and the trimmed low gear."""
    before = child_cpu()
    build = logic_sim.build(folder / "icarus")
    runs = {}
    for index, ratio in enumerate(RATIOS):
        runs[ratio] = logic_sim.cold_start(blocks_set, index, folder / f"cold_{ratio}", build,
                                           cycles=COLD_START_CYCLES)
    return runs, child_cpu() - before


def write_tables(folder, corner, dco_model, sweep):
    """The measured blocks of the run: the TDC table in the form that the logic bench
    reads, each swept point's reading and resolve time, and the DCO's bands."""
    run = f"model bench, {corner} corner, {datetime.datetime.now(datetime.timezone.utc):%Y-%m-%d}, schematic"
    columns = ["lag_ps"] + [f"q{k}" for k in range(tdc_code.COMPARES - 1, -1, -1)] + ["done"]
    with open(pathlib.Path(folder) / "tdc_table.csv", "w") as out:
        out.write(f"# {run}\n")
        out.write(",".join(columns) + "\n")
        for lag, q, done in zip(sweep["errors"], sweep["q"], sweep["done"]):
            out.write(f"{lag * 1e12:.3f}," + ",".join(str(int(bit)) for bit in q[::-1]) + f",{int(done)}\n")
    with open(pathlib.Path(folder) / "tdc_sweep.csv", "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(["lag_ps", "reading_steps", "resolve_ns"])
        for lag, reading, ref, div, settled in zip(sweep["errors"], sweep["steps"], sweep["ref"], sweep["div"],
                                                   sweep["settled"]):
            writer.writerow([f"{lag * 1e12:.3f}", f"{reading:g}", f"{(settled - max(ref, div)) * 1e9:.4f}"])
    with open(pathlib.Path(folder) / "dco_bands.csv", "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(["band"] + [f"ghz_code{code}" for code in blocks.MEASURED_CODES])
        for band, row in zip(dco_model.bands, dco_model.hz):
            writer.writerow([band] + [f"{value / 1e9:.5f}" for value in row])


def state_path(trace):
    """The sequencer's states in the order visited, each with its first cycle and band."""
    steps = []
    for cycle, (state, band) in enumerate(zip(trace["state"], trace["band"])):
        if state is not None and (not steps or steps[-1][0] != state):
            steps.append((state, cycle, band))
    names = logic_sim.STATES
    return ", ".join(f"{names[state] if 0 <= state < len(names) else state}@{cycle} (band {band})"
                     for state, cycle, band in steps)


def trimmed_loops(blocks_set, runs, step):
    """The low gear that each cold start left, on the model's blocks at its own code.

    The RTL's gains are in DAC codes a half step (KP_SCALE and KI_SCALE a unit); the
    loop model takes codes a step.
    """
    loops = {}
    for ratio, outcome in runs.items():
        if outcome.lock_cycle is None or outcome.band is None or outcome.code is None:
            loops[ratio] = None
            continue
        hz = float(blocks_set.dco.frequency(outcome.band, outcome.code))
        kdco = blocks_set.dco.local_gain(outcome.band, outcome.code) * hz
        kp = 2 * outcome.kp_low * blocks.KP_SCALE
        ki = 2 * outcome.ki_low * blocks.KI_SCALE
        loops[ratio] = model.Loop(ratio, kdco, step, kp, ki)
    return loops


# MAIN

def main():
    includes = spice.signoff_includes()
    corner = os.environ.get("SIGNOFF_CORNER", "typ")
    vdd = float(os.environ["SIGNOFF_VDD"])
    folder = spice.run_dir()
    workers = max(1, min(WORKERS, int(os.environ.get("PHEASANT_WORKERS", WORKERS))))
    cpu = 0.0

    # BLOCKS
    # One TDC deck and the DCO's passes share the pool first; the second deck waits for a
    # worker.
    targets = [ratio / model.REF_PERIOD for ratio in RATIOS]
    plan = tdc_plan()
    with concurrent.futures.ProcessPoolExecutor(max_workers=workers) as pool:
        tdc_jobs = [pool.submit(tdc_transfer, includes, vdd, folder / "tdc0", plan[0], "tdc0")]
        dco_job = pool.submit(measure_bands, includes, corner, targets, folder / "dco",
                              temp=closed_loop.corner_temp())
        tdc_jobs += [pool.submit(tdc_transfer, includes, vdd, folder / f"tdc{k}", errors, f"tdc{k}")
                     for k, errors in enumerate(plan[1:], 1)]
        known, cpu_dco, transients = dco_job.result()
        cpu += cpu_dco
        sweep = join_sweeps([job.result() for job in tdc_jobs])
        cpu += sweep["cpu"]

    dco_model = measured_dco(known)
    band = working_band(dco_model)
    codes = list(blocks.MEASURED_CODES)
    hz = list(dco_model.hz[dco_model.bands.index(band)])
    code = int(round(working_code(codes, hz)))
    mids = {b: row[1] for b, row in zip(dco_model.bands, dco_model.hz)}
    lower, upper = bracket(mids, TARGET_HZ)
    if lower not in mids or upper not in mids:
        raise spice.SimulationError(f"the bands that bracket {TARGET_HZ / 1e9:.3f} GHz were not both measured")
    band_ratio = mids[upper] / mids[lower]
    for measured_band, row in zip(dco_model.bands, dco_model.hz):
        print(f"band {measured_band}: " + ", ".join(f"{value / 1e9:.4f}" for value in row)
              + " GHz at codes 0, 128, 255")
    for ratio, target in zip(RATIOS, targets):
        print(f"N = {ratio}: bands {bracket(mids, target)} bracket {target / 1e9:.3f} GHz at mid-code")
    tdc = model.MeasuredTdc(sweep["errors"], sweep["steps"])
    step = tdc.slope(VERNIER_SPAN)
    write_tables(folder, corner, dco_model, sweep)
    print(f"dco_transients = {transients}")
    print(f"cpu_dco_s = {cpu_dco:.6g}")
    print(f"cpu_tdc_s = {sweep['cpu']:.6g}")
    print(f"tdc_step_ps = {step * 1e12:.6g}")
    print(f"tdc_widest_flat_ps = {tdc.widest_flat(VERNIER_SPAN) * 1e12:.6g}")
    print(f"tdc_resolve_ns = {sweep['resolve'] * 1e9:.6g}")

    # RING NOISE
    # The kicks are placed on the period of the DCO runs at the working code.
    period = 1 / np.interp(code, codes, hz)
    kicks = kick_run(includes, corner, band, code, period, folder / "kick")
    cpu += kicks["cpu"]
    # The kick run's frequency is not mixed into the DCO curve: it runs at a finer step
    # and later in the start-up than the DCO runs, and differed from them by 3% at typ.
    f_work = float(np.polyval(np.polyfit(codes, hz, 2), code))
    kdco = local_gain(codes, hz, code)

    # The first bias point sits at the rising crossing, where the operating point is
    # found from a cold guess. Two chains walk from it round the cycle, one each way.
    voltages = kicks["bias_voltages"]
    count = len(voltages)
    spectra = [None] * count
    first_spectra, seconds = bias_chain(includes, band, code, voltages[:1], [folder / "noise0"], None)
    spectra[0] = first_spectra[0]
    cpu += seconds
    guess = noise.read_operating_point(folder / "noise0" / "op.txt")
    chains = [list(range(1, count // 2 + 1)), list(range(count - 1, count // 2, -1))]
    with concurrent.futures.ProcessPoolExecutor(max_workers=workers) as pool:
        jobs = [pool.submit(bias_chain, includes, band, code, [voltages[i] for i in chain],
                            [folder / f"noise{i}" for i in chain], guess) for chain in chains]
        for chain, job in zip(chains, jobs):
            part, seconds = job.result()
            cpu += seconds
            for i, spectrum in zip(chain, part):
                spectra[i] = spectrum
    found = [k for k, spectrum in enumerate(spectra) if spectrum is not None]
    if len(found) < MIN_BIAS_POINTS:
        raise spice.SimulationError(f"only {len(found)} of {count} bias points have an operating point")
    spectra = [spectra[k] for k in found]
    bias_phase = np.asarray(kicks["bias_phase"])[found]
    fits = [noise.white_flicker(*spectrum) for spectrum in spectra]
    white = np.array([fit[0] for fit in fits])
    flicker = np.array([fit[1] for fit in fits])
    ring_args = (kicks["phase"], kicks["gamma"], bias_phase, spectra, kicks["period"])

    def ring_low(f):
        return noise.ring_phase_noise_bands(f, *ring_args)[0]

    def ring_harmonics(f):
        return noise.ring_phase_noise_bands(f, *ring_args)[1]

    print(f"cpu_ring_noise_s = {cpu - cpu_dco - sweep['cpu']:.6g}")

    # RTL COLD START AND TRIM
    blocks_set = logic_blocks(dco_model, sweep, corner)
    runs, seconds = rtl_runs(blocks_set, folder)
    cpu += seconds
    print(f"cpu_logic_s = {seconds:.6g}")
    loops = trimmed_loops(blocks_set, runs, step)
    lines = []
    for ratio in RATIOS:
        outcome, trimmed = runs[ratio], loops[ratio]
        if trimmed is None:
            # No lock within the run (after cal_fail it never comes), so the run's length
            # is printed as the least lock time that it allows.
            lines.append(("lock_time_us", COLD_START_CYCLES * model.REF_PERIOD * 1e6))
            print(f"ratio {ratio}: lock not asserted within {COLD_START_CYCLES} cycles "
                  f"(cal_fail at cycle {outcome.cal_fail_cycle}, band {outcome.band}, code {outcome.code}); "
                  f"lock_time_us is that run's length")
            print(f"ratio {ratio} states: {state_path(outcome.trace)}")
            continue
        lines.append(("lock_time_us", outcome.lock_time_us))
        high = model.Loop(ratio, trimmed.kdco, step, 2 * outcome.kp_high * blocks.KP_SCALE,
                          2 * outcome.ki_high * blocks.KI_SCALE)
        for name, gear in (("", trimmed), ("high_gear_", high)):
            if model.is_stable(gear):
                if not name:
                    lines.append(("bandwidth_mhz", model.bandwidth(gear) / 1e6))
                lines.append((f"{name}peaking_db", model.peaking(gear)))
            else:
                label = "high gear" if name else "low gear"
                print(f"ratio {ratio}: the {label} is unstable on the model's blocks, so its figures "
                      f"are not printed")
        print(f"ratio {ratio}: lock at cycle {outcome.lock_cycle}, band {outcome.band}, code {outcome.code}, "
              f"kp_low {outcome.kp_low}, ki_low {outcome.ki_low}, kp_high {outcome.kp_high}, "
              f"ki_high {outcome.ki_high}, alpha {trimmed.alpha:.4f}")
    print(f"lock time and the trimmed gains come from the RTL's cold start in Icarus around the model's "
          f"blocks: the {len(dco_model.bands)} bands measured at codes 0, 128 and 255 that bracket the "
          f"targets, and the TDC's decisions and done captured at {sweep['errors'].size} swept lags "
          f"({sweep['errors'].min() * 1e12:.0f} to {sweep['errors'].max() * 1e12:.0f} ps) with the measured "
          f"resolve time of {sweep['resolve'] * 1e9:.3f} ns")
    for name, value in lines:
        if value is None or not np.isfinite(value):
            raise spice.SimulationError(f"{name} is not a number")
        print(f"{name} = {value:.6g}")
    loop = loops[WORKING_RATIO]
    if loop is None or not model.is_stable(loop):
        print(f"no trimmed loop at N = {WORKING_RATIO}, so bandwidth, peaking and jitter are not computed")
        print(f"cpu_s = {cpu:.6g}")
        return

    # PHASE STEP ON THE MEASURED TRANSFER
    # The flats of the measured transfer can hold the error off zero or make it cycle, so
    # the tail's largest error is a figure of its own rather than a stop.
    response = model.step_response(loop, tdc, STEP_CYCLES, STEP_PS * 1e-12)
    settle_cycles, residual = model.settling(response, SETTLED_PS * 1e-12, STEP_TAIL)
    if settle_cycles >= STEP_CYCLES:
        print(f"a {STEP_PS:g} ps step has not settled inside {SETTLED_PS:g} ps in {STEP_CYCLES} cycles "
              f"on the measured transfer")

    # JITTER
    total, each, share, frequency, sources = model.jitter_budget(
        loop, {"ring_low": ring_low, "ring_harmonics": ring_harmonics})
    free = ring_low(np.array([1e6]))[0] + ring_harmonics(np.array([1e6]))[0]
    with open(folder / "phase_noise.csv", "w", newline="") as out:
        writer = csv.writer(out)
        names = list(sources)
        writer.writerow(["frequency_hz"] + names)
        for k, f in enumerate(frequency):
            writer.writerow([f"{f:.6g}"] + [f"{sources[name][k]:.6g}" for name in names])

    # FIGURES
    figures = {"jitter_rms_ps": total * 1e12}
    for name, value in each.items():
        figures[f"jitter_{name}_ps"] = value * 1e12
        figures[f"share_{name}_pct"] = share[name] * 100
    figures.update({
        "f_work_ghz": f_work / 1e9,
        "band": band,
        "code": code,
        "band_ratio": band_ratio,
        "kdco_mhz_per_code": kdco / 1e6,
        "kdco_pct_per_code": kdco / f_work * 100,
        "alpha": loop.alpha,
        "beta_over_alpha": loop.ki / loop.kp,
        "kp_codes_per_step": loop.kp,
        "ki_codes_per_step": loop.ki,
        "step_settle_cycles": settle_cycles,
        "step_residual_ps": residual * 1e12,
        "ring_l_1mhz_dbc": 10 * np.log10(free),
        "isf_rms": kicks["gamma_rms"] * noise.kick_charge() / kicks["share"],
        "isf_largest_gap": kicks["gap"],
        "kick_share_pct": kicks["share"] * 100,
        "kick_fit_residual_fs": kicks["residual"] * 1e15,
        "bias_points": len(found),
        "white_density_pa": float(np.sqrt(white.mean())) * 1e12,
        "carrier_density_pa": float(np.sqrt(np.mean([noise.density_at(f, d, 1 / kicks["period"])[0]
                                                     for f, d in spectra]))) * 1e12,
        "flicker_corner_khz": float(np.mean(flicker) / np.mean(white)) / 1e3,
        "cpu_s": cpu,
    })
    print("jitter_rms_ps is an estimate: ring .noise at frozen bias points weighted by the "
          "impulse sensitivity function (noise below the carrier through its cycle mean, noise near "
          "the first three harmonics through their coefficients), TDC and DCO quantisation, and a "
          "flat reference; divider, buffers and the TDC's device noise are left out, and the shared "
          "bias cell's noise is counted in each stage as if it were independent")
    for name, value in figures.items():
        if not np.isfinite(value):
            raise spice.SimulationError(f"{name} is not a number")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, logic_sim.LogicSimError, ValueError, KeyError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
