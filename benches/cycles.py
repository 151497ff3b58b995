#!/usr/bin/env python3
import concurrent.futures
import os
import pathlib
import resource
import sys
import time

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import loop  # noqa: E402
from pheasant import blocks, closed_loop, cycles, logic_deck, measure, model, spice, tdc_code  # noqa: E402

# Every block on transistors, started in lock. A first held-open run of the loop deck
# at two codes gives the preset code, and a second one holds the preset's whole code
# through the dividers' release, with the same writes as the closed run, so the closed
# run's first divider edge lands where that run measured it and the reference is moved
# by that restart offset.

N = loop.N
REF_PERIOD = loop.REF_PERIOD
FIRST_COMPARE = loop.SECOND_COMPARE
LOCK_CYCLES = 10
STEP_EDGE = FIRST_COMPARE + LOCK_CYCLES
RESPONSE_CYCLES = 8
PHASE_STEP = 40e-12                          # reference later, so div leads
LOOP_DELAY = 2                               # compare to DAC load, as in the RTL
TOTAL_CYCLES = STEP_EDGE + RESPONSE_CYCLES + LOOP_DELAY
SAMPLER = "lane0_s4"                         # last sampler input on the lane 0 wire
SIGN_THRESHOLD_PS = 10
START_LIMIT_PS = 20                          # first compare's edge error, else the run is no start in lock
CAPTURE_DELAY = 0.2e-9                       # after the falling edge of ref, where the logic takes the code

# GAINS IN LOCK
# The loop starts in the low gear with the gains that the RTL's trim would set at this
# corner, written to KP_LOW and KI_LOW after the second start: G from the held-open
# run's gain a code and the TDC's step near zero. The held-open run writes the reset
# gains on the same edges, so both runs take the same register events.
GAIN_WRITE = loop.SECOND_START + 1
FILTER_START = loop.SECOND_START + 5         # first edge at which the modulator drives the DAC

# TIME STEP
# The held-open and closed runs take a 16 ps largest step with ngspice's usual truncation
# tolerance of 7, which ngspice would lower to 1 for the whole deck because of the
# logic's XSPICE devices. Against a 4 ps run this kept the gain a code and the ring's
# edges within a reference cycle closer than the loop bench's 8 ps step with trtol 1, at
# half its points; the ring runs 0.5% slower, which the held-open preset takes up
# (doc/failures/cycles-bench-cost.md). The held-open run stops half a reference cycle
# after the first compare, which comes after its first divider edge at every corner, and
# the closed run once the last DAC code that the correction-sign row reads has been loaded.
MAX_STEP = 16e-12
TRTOL = 7
HELD_STOP = loop.edge_time(loop.SECOND_COMPARE) + REF_PERIOD / 2
RELEASED_WINDOW = (loop.edge_time(loop.SECOND_START + 2) + 0.5e-9, HELD_STOP - 0.1e-9)
HELD_ROUNDS = 3                              # rounds of held-open runs after the first, to bracket the target
CLOSED_STOP = loop.edge_time(STEP_EDGE + LOOP_DELAY + RESPONSE_CYCLES - 1) + REF_PERIOD / 2 + 0.5e-9
TARGET_GHZ = loop.TARGET_GHZ

# TDC SWEEP
# The TDC alone behind the logic's input loads, div moved against ref over +-60 ps in a
# fixed shuffled order after one cycle at zero, at the tdc bench's 25 ps time step. The
# step for the trimmed gains is fitted within +-40 ps, and the model reads the whole
# transfer, which covers the 40 ps phase step.
SWEEP_PS = np.arange(-60.0, 61.0, 4.0)
SWEEP_SEED = 20261221
SWEEP_FIRST_NS = 2.0
SWEEP_EDGE_PS = 50.0
SWEEP_DIV_WIDTH_NS = 0.38                    # as in the tdc bench
SWEEP_SOURCE_OHM = 100.0
SWEEP_STEP = 25e-12


def codes_read(wave, ref_edges, vdd):
    """The TDC code in half steps as the logic reads it after each reference edge."""
    times = ref_edges + REF_PERIOD / 2 + CAPTURE_DELAY
    q = np.column_stack([np.interp(times, wave["time"], wave[f"q{bit}"]) > vdd / 2 for bit in range(9)])
    done = np.interp(times, wave["time"], wave["done"]) > vdd / 2
    return tdc_code.decode(q.astype(int), done.astype(int), tdc_code.read_weights(), tdc_code.read_offset())


def model_response(state, sweep, kdco_hz, gains, cycles_after):
    """The sampled model's edge errors in ps from the closed run's state at the step.

    The model takes the integrator with its fraction, the modulator's residue, the two
    codes on their way to the DAC and the edge error of the step's compare, all from the
    closed run, with the TDC transfer swept at the corner and the modulator on. Its
    codes are half steps, as the logic reads them.
    """
    loop_model = model.Loop(N, kdco_hz, sweep["step_ps"] * 1e-12 / 2, gains["kp_low"] * blocks.KP_SCALE,
                            gains["ki_low"] * blocks.KI_SCALE)
    tdc = cycles.swept_tdc(sweep["errors_ps"], sweep["codes"])
    frequency_error = -kdco_hz * state["target_code"] / loop_model.f0
    errors = model.run(loop_model, tdc, cycles_after, start_error=state["error_ps"] * 1e-12,
                       frequency_error=frequency_error, modulator=True,
                       integral=state["integrator"] / 2 ** cycles.FRACTION,
                       residue=state["residue"] / 256 - 0.5, pending=state["pending"])
    return errors * 1e12


def sweep_plan():
    order = np.random.default_rng(SWEEP_SEED).permutation(SWEEP_PS.size)
    return np.concatenate([[0.0], SWEEP_PS[order]])


def pulse_pwl(starts_s, width_s, vdd):
    edge = SWEEP_EDGE_PS * 1e-12
    points = ["0 0"]
    for start in starts_s:
        for time, level in ((start, 0.0), (start + edge, vdd), (start + width_s, vdd),
                            (start + width_s + edge, 0.0)):
            points.append(f"{time:.6e} {level:g}")
    return " ".join(points)


def tdc_sweep(folder, vdd):
    """The sweep's edge errors and readings, and the TDC step in ps near zero from them."""
    folder = pathlib.Path(folder)
    plan = sweep_plan()
    ref = SWEEP_FIRST_NS * 1e-9 + REF_PERIOD * np.arange(plan.size)
    div = ref + plan * 1e-12
    half = SWEEP_EDGE_PS * 1e-12 / 2
    ports = " ".join(loop.tdc_outputs())
    loads = "\n".join(f"xload{k} load{k} {node} vdd 0 sg13g2_inv_1" for k, node in enumerate(loop.tdc_outputs()))
    deck = f"""* tdc near zero for the trimmed gains
{spice.signoff_includes()}
.include {spice.stdcell_netlist()}
.include {spice.ROOT / 'spice/tdc.sp'}
vvdd vdd 0 {{vdd}}
vref_source ref_source 0 pwl({pulse_pwl(ref - half, REF_PERIOD / 2, vdd)})
rref ref_source ref {SWEEP_SOURCE_OHM:g}
vdiv_source div_source 0 pwl({pulse_pwl(div - half, SWEEP_DIV_WIDTH_NS * 1e-9, vdd)})
rdiv div_source div {SWEEP_SOURCE_OHM:g}
xtdc ref div {ports} vdd 0 tdc
{loads}
.options method=trap
.tran {SWEEP_STEP:.4e} {ref[-1] + REF_PERIOD:.6e} 0 {SWEEP_STEP:.4e}
.control
run
wrdata sweep_wave.txt v(ref) v(div) {' '.join(f'v({node})' for node in loop.tdc_outputs())}
quit
.endc
.end
"""
    spice.run(deck, "sweep", folder)
    wave = spice.read_wrdata(folder / "sweep_wave.txt", ["ref", "div"] + loop.tdc_outputs())
    ref_edges = measure.rising_edges(wave["time"], wave["ref"], vdd / 2)
    div_edges = measure.rising_edges(wave["time"], wave["div"], vdd / 2)
    if ref_edges.size != plan.size or div_edges.size != plan.size:
        raise spice.SimulationError(f"TDC sweep: {ref_edges.size} ref and {div_edges.size} div edges for "
                                    f"{plan.size} points")
    errors = (div_edges - ref_edges)[1:] * 1e12
    read = codes_read(wave, ref_edges[1:], vdd)
    return {"errors_ps": errors, "codes": read, "step_ps": cycles.tdc_step_ps(errors, read)}


stalled = loop.stalled
first_line = loop.first_line
stall_note = loop.stall_note


def measure_dco(run_dir):
    """Band, code at the target and gain a code from DCO runs at the corner.

    Three bands at mid-code place the target on the band ladder, and then only the codes
    of the chosen band that bracket the target are run, one outward at a time, because
    the preset takes nothing else from the curve.
    """
    found = closed_loop.dco_points(closed_loop.ladder_bands(TARGET_GHZ), run_dir, "ladder")
    band, _ = closed_loop.ladder_band(found, TARGET_GHZ)
    while True:
        curve = {code: ghz for (key, code), ghz in found.items() if key == band}
        more = cycles.curve_codes(curve, TARGET_GHZ)
        if not more:
            break
        found.update(closed_loop.dco_points([(band, code) for code in more], run_dir, f"code{more[0]}_"))
    codes = np.array(sorted(curve))
    freqs = np.array([curve[code] for code in codes])
    code = float(np.interp(TARGET_GHZ, freqs, codes))
    kdco = measure.kdco_per_code(codes, freqs) * 1e3
    return band, code, kdco, found


def deck(run_dir, writes, cycles_run, steps=(), probes=(), method="trap", stop_s=None):
    text = loop.loop_deck(run_dir, writes, cycles_run, steps, probes=probes, method=method, shunt=True)
    return cycles.with_time_step(text, MAX_STEP, TRTOL, stop_s)


def held_open(run_dir, band, codes, vdd, extra_writes, method):
    """One run of the loop deck held open at two codes, up to the first divider edge.

    The first code is held before the dividers' release and gives only a slope to aim
    with. The second is held through the release as the closed run holds the preset's
    whole code, and its frequency is read after the release, as the closed run sees it.
    """
    first, second = codes
    folder = run_dir / f"open_{second}"
    folder.mkdir(parents=True, exist_ok=True)
    writes = loop.closed_writes(band, second, first=first) + list(extra_writes)
    spice.run(deck(folder, writes, loop.HELD_CYCLES, method=method, stop_s=HELD_STOP), "open", folder,
              timeout_s=3600)
    wave = spice.read_wrdata(folder / "loop_wave.txt", loop.WAVE)
    first_window, _ = loop.top_windows(loop.TOP_START)
    second_window, ripple_window = loop.top_windows(loop.SECOND_START)
    loop.held_code(wave, first_window, first, vdd)
    loop.held_code(wave, second_window, second, vdd)
    loop.held_code(wave, RELEASED_WINDOW, second, vdd)
    ripple, periods = loop.held_supplies(wave, ripple_window, vdd)
    divider = loop.first_divider_edge(wave, vdd)
    if divider is None:
        raise spice.SimulationError(f"the held-open run at code {second} shows no divider edge after its release")
    return {"first_ghz": loop.window_frequency_ghz(wave["time"], wave["phase0"], first_window, vdd),
            "ghz": loop.window_frequency_ghz(wave["time"], wave["phase0"], RELEASED_WINDOW, vdd),
            "ripple": ripple, "periods": periods, "restart_s": divider[0] - divider[1]}


def held_runs(run_dir, band, dco_code, vdd, extra_writes, method):
    """Preset code, held whole code, gain a code and restart offset from held-open runs.

    The DAC code is found between two adjacent codes, each held through the release in
    a run of its own, because the DAC's steps differ from code to code by more than the
    loop can take up at the start. The closed run holds the lower one until the
    modulator starts, so its restart offset is measured, not moved from another code.
    """
    first, second = loop.top_codes(dco_code)
    runs = {second: held_open(run_dir, band, (first, second), vdd, extra_writes, method)}
    slope = (runs[second]["ghz"] - runs[second]["first_ghz"]) / (second - first)
    if not slope > 0:
        raise spice.SimulationError(f"held-open run: no rise of frequency from code {first} to {second}")
    for _ in range(HELD_ROUNDS):
        found = {code: run["ghz"] for code, run in runs.items()}
        bracket = cycles.bracket_code(found, TARGET_GHZ)
        if bracket is not None:
            break
        codes = cycles.next_codes(found, TARGET_GHZ, slope)
        with concurrent.futures.ThreadPoolExecutor(loop.workers(len(codes))) as pool:
            done = pool.map(lambda code: held_open(run_dir, band, (first, code), vdd, extra_writes, method), codes)
            runs.update(zip(codes, done))
    else:
        raise spice.SimulationError(f"no two adjacent held codes bracket {TARGET_GHZ} GHz: {found}")
    whole, preset = bracket
    if logic_deck.integrator_word(preset) >> 8 != whole:
        preset = whole + 255 / 256
    # The gain a code for the trimmed gains and the model is the first run's slope over six
    # codes: the DAC's single steps differ too much (at slow 111 to 112 falls by 5 MHz).
    held = runs[whole]
    found = {code: run["ghz"] for code, run in runs.items()}
    return {"code": preset, "whole": whole, "codes": (first, second), "found": found, "held_ghz": held["ghz"],
            "kdco_hz": slope * 1e9,
            "step_hz": (found[whole + 1] - found[whole]) * 1e9, "first_ghz": runs[second]["first_ghz"],
            "ripple": held["ripple"], "periods": held["periods"], "restart_s": held["restart_s"]}


def held_preset(run_dir, band, dco_code, vdd, writes, method):
    """The held-open runs, all repeated with Gear when trap stalls; returns them and the method used."""
    try:
        return held_runs(run_dir, band, dco_code, vdd, writes, method), method
    except spice.SimulationError as error:
        if method != "trap" or not stalled(error):
            raise
        print(f"held-open run stalled with trap {stall_note(error)}, repeated with gear", file=sys.stderr)
        return held_runs(run_dir, band, dco_code, vdd, writes, "gear"), "gear"


def cpu_seconds():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def gain_writes(gains):
    return [logic_deck.Write(GAIN_WRITE, logic_deck.KP_LOW, gains["kp_low"]),
            logic_deck.Write(GAIN_WRITE + 1, logic_deck.KI_LOW, gains["ki_low"])]


def main():
    run_dir = spice.run_dir()
    corner = os.environ["SIGNOFF_CORNER"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    started = time.time()

    # PRESET
    rtl = cycles.rtl_text(spice.ROOT)
    reset = cycles.rtl_gains(rtl)
    held_gains = gain_writes(reset)
    # the TDC sweep beside the DCO runs when two workers are allowed
    with concurrent.futures.ThreadPoolExecutor(1) as pool:
        sweep = pool.submit(tdc_sweep, run_dir / "sweep", vdd)
        if loop.workers(2) < 2:
            sweep.result()
        band, dco_code, kdco, found = measure_dco(run_dir)
        sweep = sweep.result()
    dco_cpu = cpu_seconds()

    def trimmed(top):
        loop.write_preset(run_dir / "preset.txt", corner, band, dco_code, kdco, found, top)
        with open(run_dir / "preset.txt", "a") as out:
            out.write(f"held code {top['whole']}, restart offset {top['restart_s'] * 1e12:.1f} ps, "
                      f"preset {top['code']:.3f}\n")
        return cycles.trimmed_gains(rtl, cycles.loop_gain(top["kdco_hz"], sweep["step_ps"], N, REF_PERIOD))

    top, method = held_preset(run_dir, band, dco_code, vdd, held_gains, "trap")
    gains = trimmed(top)
    preset_cpu = cpu_seconds()

    # RUN IN LOCK
    # The DAC holds the preset's whole code from the second start until the modulator
    # takes over, so div drifts by drift_s a cycle over the two cycles after the first
    # compare; the first compare is placed that much early, so the phase is near zero
    # when the modulator starts. Both runs carry the shunt and the iteration limit of
    # the divider bench, because the closed run at typ stalled on divbuf's HBT at 139 ns
    # without them (doc/failures/cycles-timestep-stall.md). A closed run that stalls with
    # trap takes the held-open runs again with Gear: the restart offset sums the ring's
    # phase over the 60 ns before the release, so the runs must see the same oscillator.
    closed_method = method
    while True:
        drift_s = REF_PERIOD * (loop.TARGET_GHZ / top["held_ghz"] - 1)
        planned_error = -(FILTER_START - FIRST_COMPARE) * drift_s
        control = logic_deck.START | logic_deck.LOW_GEAR
        writes = (loop.closed_writes(band, top["code"], first=top["codes"][0], control=control)
                  + gain_writes(gains))
        steps = ((FIRST_COMPARE, top["restart_s"] - planned_error), (STEP_EDGE, PHASE_STEP))
        try:
            spice.run(deck(run_dir, writes, TOTAL_CYCLES, steps, probes=(SAMPLER,), method=closed_method,
                           stop_s=CLOSED_STOP), "cycles", run_dir, timeout_s=3 * 3600)
            break
        except spice.SimulationError as error:
            if closed_method != "trap" or not stalled(error):
                raise
            print(f"closed run stalled with trap {stall_note(error)}, held-open and closed runs repeated with gear",
                  file=sys.stderr)
            closed_method = method = "gear"
            top = held_runs(run_dir, band, dco_code, vdd, held_gains, method)
            gains = trimmed(top)
    run_cpu = cpu_seconds() - preset_cpu

    wave = spice.read_wrdata(run_dir / "loop_wave.txt", list(loop.WAVE) + [SAMPLER])
    # At slow the reference buffer's output crosses half of VDD once while the supplies
    # ramp, so edges are counted from the first reference edge on.
    ref_edges = measure.rising_edges(wave["time"], wave["ref"], vdd / 2)
    ref_edges = ref_edges[ref_edges > loop.FIRST_EDGE / 2]
    ref_times, errors = loop.lock_errors(wave, vdd)
    compare = int(np.argmin(np.abs(ref_edges - ref_times[0])))
    if compare != FIRST_COMPARE:
        raise spice.SimulationError(f"the first compare came at reference edge {compare}, not {FIRST_COMPARE}")
    if errors.size < LOCK_CYCLES + RESPONSE_CYCLES:
        raise spice.SimulationError(f"only {errors.size} compares after the release")
    div_edges = measure.rising_edges(wave["time"], wave["div"], vdd / 2)
    div_edges = div_edges[div_edges > ref_times[0] - REF_PERIOD / 2]
    start_error = float(errors[0])

    # LOCK
    phase_edges = measure.rising_edges(wave["time"], wave["phase0"], vdd / 2)
    counts = cycles.counts_per_cycle(phase_edges, div_edges)
    if counts.size < LOCK_CYCLES + RESPONSE_CYCLES:
        raise spice.SimulationError(f"only {counts.size} divider periods after the first compare")
    sampler_edges = measure.rising_edges(wave["time"], wave[SAMPLER], vdd / 2)
    window = ref_edges[FIRST_COMPARE:STEP_EDGE + 1]
    lock_edges = sampler_edges[(sampler_edges >= window[0]) & (sampler_edges < window[-1])]
    spur, multiple = cycles.spur_dbc(lock_edges, closed_loop.REF_HZ, N * closed_loop.REF_HZ)
    dj = cycles.clock_deviation_pp(lock_edges, REF_PERIOD / N)
    dj_fit = float(np.ptp(cycles.edge_errors(lock_edges)))
    dj_within = cycles.within_cycle_pp(lock_edges, window)

    # PHASE STEP
    dac = loop.dac_code_at(wave, ref_edges + REF_PERIOD / 2, vdd)
    base = float(np.mean(dac[FIRST_COMPARE + LOOP_DELAY:STEP_EDGE + LOOP_DELAY]))
    response = errors[LOCK_CYCLES:LOCK_CYCLES + RESPONSE_CYCLES]
    applied = dac[STEP_EDGE + LOOP_DELAY:STEP_EDGE + LOOP_DELAY + RESPONSE_CYCLES]
    wrong = cycles.wrong_sign(response, applied, base, SIGN_THRESHOLD_PS)

    # STATE AT THE STEP
    # The logic's readings from the compare before the first one on, replayed through the
    # RTL's filter from the preset load, must give every DAC code of the run up to the
    # step; the replay's integrator and residue are then the logic's own. The code at
    # which the ring runs at the target comes from the codes and edge errors of the
    # cycles of lock, the reference step taken out of the last error.
    readings = np.full(ref_edges.size, np.nan)
    read_from = FIRST_COMPARE - 1
    readings[read_from:] = codes_read(wave, ref_edges[read_from:], vdd)
    integrator, residue, filter_first = cycles.filter_state(
        logic_deck.integrator_word(top["code"]), readings, dac, gains["kp_low"], gains["ki_low"],
        range(read_from, FIRST_COMPARE + 3), STEP_EDGE, LOOP_DELAY)
    lock_errors = errors[1:LOCK_CYCLES + 1].copy()
    lock_errors[-1] += PHASE_STEP * 1e12
    target_code = cycles.code_at_target(lock_errors, dac[FIRST_COMPARE + 1:STEP_EDGE], top["kdco_hz"], N,
                                        REF_PERIOD)
    state = {"error_ps": float(errors[LOCK_CYCLES]), "integrator": integrator, "residue": residue,
             "pending": dac[STEP_EDGE:STEP_EDGE + LOOP_DELAY], "target_code": target_code}

    # MODEL
    # The step that the loop's own codes show is printed beside the sweep's when they span
    # enough of the TDC; the compare at the first divider edge after the release is never
    # used by the filter, and at typ it read full scale, so that fit starts at the next one.
    judged = LOCK_CYCLES + RESPONSE_CYCLES
    loop_read = readings[FIRST_COMPARE + 1:FIRST_COMPARE + judged]
    try:
        step_ps = cycles.tdc_step_ps(errors[1:judged], loop_read)
    except ValueError:
        step_ps = None
    predicted = model_response(state, sweep, top["kdco_hz"], gains, RESPONSE_CYCLES)
    model_error = cycles.model_error_pct(response, predicted, PHASE_STEP * 1e12)

    compares = np.arange(FIRST_COMPARE, FIRST_COMPARE + errors.size)
    np.savetxt(run_dir / "cycles_transient.csv",
               np.column_stack([compares, ref_times * 1e9, errors, readings[compares], dac[compares]]),
               delimiter=",", header="edge,time_ns,error_ps,tdc_half_steps,dac_code", comments="", fmt="%.4f")
    np.savetxt(run_dir / "tdc_sweep.csv", np.column_stack([sweep["errors_ps"], sweep["codes"]]),
               delimiter=",", header="error_ps,tdc_half_steps", comments="", fmt="%.4f")

    total = resource.getrusage(resource.RUSAGE_CHILDREN)
    first, second = top["codes"]
    print(f"band = {band}")
    print(f"held_gear = {int(method == 'gear')}")
    print(f"closed_gear = {int(closed_method == 'gear')}")
    print(f"preset_code = {top['code']:.2f}")
    print(f"held_code = {top['whole']}")
    print(f"held_ghz = {top['held_ghz']:.5f}")
    print(f"start_drift_ps_per_cycle = {drift_s * 1e12:.2f}")
    print(f"planned_start_error_ps = {planned_error * 1e12:.1f}")
    print(f"open_first_code = {first}")
    print(f"open_first_ghz = {top['first_ghz']:.4f}")
    print(f"held_codes = {' '.join(str(code) for code in sorted(top['found']))}")
    held_ghz = " ".join(f"{top['found'][code]:.5f}" for code in sorted(top["found"]))
    print(f"held_codes_ghz = {held_ghz}")
    print(f"held_step_mhz = {top['step_hz'] / 1e6:.3f}")
    loop.print_top(top)
    print(f"start_error_ps = {start_error:.1f}")
    print(f"lock_error_ps = {np.max(np.abs(errors[:LOCK_CYCLES])):.2f}")
    print(f"lock_errors_ps = {' '.join(f'{e:.1f}' for e in errors[:LOCK_CYCLES])}")
    print(f"counts = {' '.join(str(int(c)) for c in counts)}")
    print(f"count_error = {int(np.count_nonzero(counts != N))}")
    print(f"spur_dbc = {spur:.1f}")
    print(f"spur_multiple = {multiple}")
    print(f"dj_pp_ps = {dj:.2f}")
    print(f"dj_fitted_clock_pp_ps = {dj_fit:.2f}")
    print(f"dj_within_cycle_ps = {dj_within:.2f}")
    print(f"step_response_ps = {' '.join(f'{e:.1f}' for e in response)}")
    print(f"wrong_sign = {wrong}")
    print(f"tdc_step_ps = {sweep['step_ps']:.2f}")
    print(f"loop_tdc_step_fitted = {int(step_ps is not None)}")
    if step_ps is not None:
        print(f"loop_tdc_step_ps = {step_ps:.2f}")
    print(f"kdco_mhz_per_code = {top['kdco_hz'] / 1e6:.3f}")
    print(f"trim_g = {gains['trim_gain'] / 256:.3f}")
    print(f"kp_low = {gains['kp_low']}")
    print(f"ki_low = {gains['ki_low']}")
    print(f"filter_first_compare = {filter_first}")
    print(f"step_integrator_code = {integrator / 2 ** cycles.FRACTION:.4f}")
    print(f"step_residue = {residue}")
    print(f"lock_target_code = {target_code:.3f}")
    print(f"model_response_ps = {' '.join(f'{e:.1f}' for e in predicted)}")
    print(f"model_error_pct = {model_error:.1f}")
    print(f"dco_sweep_cpu_s = {dco_cpu:.0f}")
    print(f"held_cpu_s = {preset_cpu - dco_cpu:.0f}")
    print(f"preset_cpu_s = {preset_cpu:.0f}")
    print(f"run_cpu_s = {run_cpu:.0f}")
    print(f"cpu_s = {total.ru_utime + total.ru_stime:.0f}")
    print(f"wall_s = {time.time() - started:.0f}")
    if not abs(start_error) <= START_LIMIT_PS:
        raise spice.SimulationError(f"the first compare's edge error is {start_error:.1f} ps, more than "
                                    f"{START_LIMIT_PS} ps, so the run did not start in lock")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        print(f"cycles bench failed: {error}", file=sys.stderr)
        sys.exit(1)
