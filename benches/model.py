#!/usr/bin/env python3
import concurrent.futures
import csv
import os
import pathlib
import re
import resource
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from pheasant import blocks, dco, logic_sim, measure, model, noise, spice, tdc_code  # noqa: E402

ROOT = spice.ROOT
RATIOS = (16, 18, 20, 22)
WORKING_RATIO = 20           # 2.5 GHz, where the blocks are measured
TARGET_HZ = WORKING_RATIO / model.REF_PERIOD
WORKERS = 2

# TDC SWEEP
PERIOD_NS = 8.0
FIRST_EDGE_NS = 2.0
DIV_WIDTH_NS = 0.3           # as in the tdc bench
TDC_LEVEL = spice.ROOT / "spice/tdc.sp"
EDGE_PS = 50.0
SOURCE_OHM = 100.0
CAPTURE_NS = 4.0             # falling edge of ref
STEP_LIMIT_PS = 25.0
FINE_PS = np.arange(-40.0, 41.0, 2.0)
WIDE_PS = np.array([-600.0, -300.0, -150.0, -80.0, 80.0, 150.0, 300.0, 600.0])
SEED = 20261221
VERNIER_SPAN = 40e-12
RESOLVE_NS = 3.0             # the TDC's resolve limit at the slow corner, taken at every corner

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

def dco_points(includes, corner, points, folder, name):
    """Frequency in Hz of each (band, code), stepped through in as few transients as the
    DCO allows, and the CPU seconds of those runs."""
    curve, details = dco.measure_curve(includes, folder, points, corner, name=name)
    return {key: {"band": key[0], "code": key[1], "hz": ghz * 1e9} for key, ghz in curve.items()}, details["cpu_s"]


def guess_band(corner):
    return min(range(dco.BANDS), key=lambda band: abs(dco.estimate_ghz(band, corner) * 1e9 - TARGET_HZ))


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
    names = [re.sub(r"[\[\]]", "", port).lower() for port in ports]
    values = dict(zip(names, levels))
    weights = tdc_code.read_weights()
    decisions = [f"q{k}" for k in range(len(weights))]
    if not all(name in values for name in decisions + ["done"]):
        raise spice.SimulationError(f"tdc outputs not understood: {ports}")
    q = np.array([int(values[name]) for name in decisions])
    return float(tdc_code.decode(q, int(values["done"]), weights, tdc_code.read_offset())) / 2


def tdc_plan():
    errors = np.concatenate([FINE_PS, WIDE_PS])
    order = np.random.default_rng(SEED).permutation(errors.size)
    return np.concatenate([[0.0, 0.0], errors[order]])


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


def tdc_transfer(includes, vdd, folder):
    before = child_cpu()
    ports = tdc_ports(TDC_LEVEL)
    errors_ps = tdc_plan()
    text, ref = tdc_deck(includes, ports, errors_ps, vdd, "tdc.txt")
    spice.run(text, "tdc", folder)
    wave = spice.read_wrdata(pathlib.Path(folder) / "tdc.txt", ["ref", "div"] + [f"out{k}" for k in range(len(ports))])

    # errors at the pins
    ref_edges = measure.rising_edges(wave["time"], wave["ref"], vdd / 2)
    div_edges = measure.rising_edges(wave["time"], wave["div"], vdd / 2)
    if ref_edges.size != errors_ps.size or div_edges.size != errors_ps.size:
        raise spice.SimulationError("the TDC input edges do not match the sweep plan")
    pins = (div_edges - ref_edges)

    capture = (ref + CAPTURE_NS) * 1e-9
    steps = []
    for when in capture:
        levels = [np.interp(when, wave["time"], wave[f"out{k}"]) > vdd / 2 for k in range(len(ports))]
        steps.append(decode(ports, levels))
    used = slice(2, None)
    return {"errors": pins[used], "steps": np.array(steps)[used], "cpu": child_cpu() - before}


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

def dco_shape(codes, hz):
    """Mid-code fractional gain a code and its ratio at codes 0 and 255, from a cubic in
    log frequency through the measured codes of one band."""
    x = (np.asarray(codes, float) - 128) / 128
    cubic = np.polyfit(x, np.log(hz), min(3, len(codes) - 1))[::-1]
    cubic = np.concatenate([cubic, np.zeros(4 - cubic.size)])
    gain = cubic[1] / 128
    slope, bend = 2 * cubic[2] / cubic[1], 3 * cubic[3] / cubic[1]
    return gain, 1 + bend - slope, 1 + bend + slope


def logic_blocks(band, codes, hz, band_ratio, tdc, corner):
    order = np.argsort(codes)
    codes, hz = np.asarray(codes, float)[order], np.asarray(hz, float)[order]
    gain, low_end, high_end = dco_shape(codes, hz)
    mid = float(np.interp(128, codes, hz))
    dco_model = blocks.Dco(f_mid_hz=mid / band_ratio ** band, band_ratio=band_ratio, gain=gain,
                           gain_low_end=low_end, gain_high_end=high_end)
    beyond = np.abs(tdc.errors) > VERNIER_SPAN
    coarse = tdc.errors[beyond], tdc.codes[beyond]
    coarse_step = measure.slope(coarse[1], coarse[0]) if beyond.sum() >= 3 else tdc.slope(VERNIER_SPAN)
    step = tdc.slope(VERNIER_SPAN)
    full = max(abs(tdc.codes[0]), abs(tdc.codes[-1])) * step
    tdc_model = blocks.Tdc(step_ps=step * 1e12, range_ps=full * 1e12, resolve_ns=RESOLVE_NS,
                           coarse_slope=step / coarse_step)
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

    # BLOCKS, FIRST PASS
    band = guess_band(corner)
    with concurrent.futures.ProcessPoolExecutor(max_workers=workers) as pool:
        first_job = pool.submit(dco_points, includes, corner, [(band, 128)], folder / "dco", "first")
        tdc_job = pool.submit(tdc_transfer, includes, vdd, folder / "tdc")
        known, seconds = first_job.result()
        cpu += seconds
        first = known[(band, 128)]

        # band nearest the target at mid-code, on the plan's band ratio
        steps = int(round(np.log(TARGET_HZ / first["hz"]) / np.log(dco.BAND_RATIO)))
        band = min(max(band + steps, 0), dco.BANDS - 1)
        if band == first["band"]:
            neighbour = band + 1 if band < dco.BANDS - 1 else band - 1
        else:
            neighbour = band + (1 if first["band"] > band else -1)
        needed = [(band, code) for code in (0, 128, 255)] + [(neighbour, 128)]
        more, seconds = pool.submit(dco_points, includes, corner, [key for key in needed if key not in known],
                                    folder / "dco", "curve").result()
        known.update(more)
        cpu += seconds
        points = [known[(band, code)] for code in (0, 128, 255)]
        other = known[(neighbour, 128)]
        tdc_result = tdc_job.result()
        cpu += tdc_result["cpu"]

    codes = [p["code"] for p in sorted(points, key=lambda p: p["code"])]
    hz = [p["hz"] for p in sorted(points, key=lambda p: p["code"])]
    code = int(round(working_code(codes, hz)))
    mid = [p for p in points if p["code"] == 128][0]
    band_ratio = (other["hz"] / mid["hz"]) ** (1 if neighbour > band else -1)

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

    # RTL COLD START AND TRIM
    tdc = model.MeasuredTdc(tdc_result["errors"], tdc_result["steps"])
    step = tdc.slope(VERNIER_SPAN)
    blocks_set = logic_blocks(band, codes, hz, band_ratio, tdc, corner)
    runs, seconds = rtl_runs(blocks_set, folder)
    cpu += seconds
    loops = trimmed_loops(blocks_set, runs, step)
    lines = []
    for ratio in RATIOS:
        outcome, trimmed = runs[ratio], loops[ratio]
        if trimmed is None:
            # No lock within the run (after cal_fail it never comes), so the run's length
            # is printed as the least lock time that it allows.
            lines.append(("lock_time_us", COLD_START_CYCLES * model.REF_PERIOD * 1e6))
            print(f"ratio {ratio}: lock not asserted within {COLD_START_CYCLES} cycles "
                  f"(cal_fail at cycle {outcome.cal_fail_cycle}); lock_time_us is that run's length")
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
    print("lock time and the trimmed gains come from the RTL's cold start in Icarus around the model's "
          "blocks; that TDC is the measured step, range and coarse slope without the flats, which the "
          "model's own phase-step run keeps")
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
        "tdc_step_ps": step * 1e12,
        "tdc_widest_flat_ps": tdc.widest_flat(VERNIER_SPAN) * 1e12,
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
