#!/usr/bin/env python3
import os
import pathlib
import resource
import sys
import time

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import loop  # noqa: E402
from pheasant import blocks, closed_loop, cycles, measure, model, spice, tdc_code  # noqa: E402

# Every block on transistors, started in lock: the same deck and writes as the held-open
# runs of the loop bench, with the preset code, so the divider restarts at nearly the
# same point of the ring's phase and the reference can be moved by the restart offset
# that the held-open run measured.

N = loop.N
REF_PERIOD = loop.REF_PERIOD
FIRST_COMPARE = loop.FIRST_COMPARE
LOCK_CYCLES = 10
STEP_EDGE = FIRST_COMPARE + LOCK_CYCLES
RESPONSE_CYCLES = 8
PHASE_STEP = 40e-12                          # reference later, so div leads
LOOP_DELAY = 2                               # compare to DAC load, as in the RTL
TOTAL_CYCLES = STEP_EDGE + RESPONSE_CYCLES + LOOP_DELAY + 1
SAMPLER = "lane0_s4"                         # last sampler input on the lane 0 wire
SIGN_THRESHOLD_PS = 10
CAPTURE_DELAY = 0.2e-9                       # after the falling edge of ref, where the logic takes the code


def codes_read(wave, ref_edges, vdd):
    """The TDC code in half steps as the logic reads it after each reference edge."""
    times = ref_edges + REF_PERIOD / 2 + CAPTURE_DELAY
    q = np.column_stack([np.interp(times, wave["time"], wave[f"q{bit}"]) > vdd / 2 for bit in range(9)])
    done = np.interp(times, wave["time"], wave["done"]) > vdd / 2
    return tdc_code.decode(q.astype(int), done.astype(int), tdc_code.read_weights())


def model_response(kdco_hz, step_s, gains, cycles_after):
    """The sampled model's edge errors in ps after the reference step, in the high gear."""
    loop_model = model.Loop(N, kdco_hz, step_s, 2 * gains["kp_high"] * blocks.KP_SCALE,
                            2 * gains["ki_high"] * blocks.KI_SCALE)
    errors = model.run(loop_model, model.LinearTdc(step_s), cycles_after, reference_step=PHASE_STEP)
    return errors * 1e12


def main():
    run_dir = spice.run_dir()
    corner = os.environ["SIGNOFF_CORNER"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    started = time.time()

    # PRESET
    band, dco_code, kdco, found = loop.measure_dco(run_dir)
    top = loop.measure_top(run_dir, band, dco_code, vdd)
    if top["restart_s"] is None:
        raise spice.SimulationError("the held-open run shows no divider edge after its second start")
    loop.write_preset(run_dir / "preset.txt", corner, band, dco_code, kdco, found, top)
    preset_cpu = resource.getrusage(resource.RUSAGE_CHILDREN)

    # RUN IN LOCK
    writes = loop.closed_writes(band, top["code"])
    steps = ((FIRST_COMPARE, top["restart_s"]), (STEP_EDGE, PHASE_STEP))
    spice.run(loop.loop_deck(run_dir, writes, TOTAL_CYCLES, steps, probes=(SAMPLER,)), "cycles", run_dir,
              timeout_s=3 * 3600)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    run_cpu = (after.ru_utime + after.ru_stime) - (preset_cpu.ru_utime + preset_cpu.ru_stime)

    wave = spice.read_wrdata(run_dir / "loop_wave.txt", list(loop.WAVE) + [SAMPLER])
    ref_edges = measure.rising_edges(wave["time"], wave["ref"], vdd / 2)
    ref_times, errors = loop.lock_errors(wave, vdd)
    first = int(np.argmin(np.abs(ref_edges - ref_times[0])))
    if first != FIRST_COMPARE:
        raise spice.SimulationError(f"the first compare came at reference edge {first}, not {FIRST_COMPARE}")
    div_edges = measure.rising_edges(wave["time"], wave["div"], vdd / 2)
    div_edges = div_edges[div_edges > ref_times[0] - REF_PERIOD / 2]

    # LOCK
    lock_div = div_edges[:LOCK_CYCLES + 1]
    phase_edges = measure.rising_edges(wave["time"], wave["phase0"], vdd / 2)
    counts = cycles.counts_per_cycle(phase_edges, lock_div)
    sampler_edges = measure.rising_edges(wave["time"], wave[SAMPLER], vdd / 2)
    window = ref_edges[FIRST_COMPARE:STEP_EDGE + 1]
    lock_edges = sampler_edges[(sampler_edges >= window[0]) & (sampler_edges < window[-1])]
    spur, multiple = cycles.spur_dbc(lock_edges, closed_loop.REF_HZ, N * closed_loop.REF_HZ)
    dj = float(np.ptp(cycles.edge_errors(lock_edges)))
    dj_within = cycles.within_cycle_pp(lock_edges, window)

    # PHASE STEP
    mid_cycle = ref_edges + REF_PERIOD / 2
    dac = loop.dac_code_at(wave, mid_cycle, vdd)
    base = float(np.mean(dac[FIRST_COMPARE + LOOP_DELAY:STEP_EDGE + LOOP_DELAY]))
    response = errors[LOCK_CYCLES:LOCK_CYCLES + RESPONSE_CYCLES]
    applied = dac[STEP_EDGE + LOOP_DELAY:STEP_EDGE + LOOP_DELAY + RESPONSE_CYCLES]
    wrong = cycles.wrong_sign(response, applied, base, SIGN_THRESHOLD_PS)
    # MODEL
    read = codes_read(wave, ref_edges[FIRST_COMPARE:FIRST_COMPARE + errors.size], vdd)
    step_ps = cycles.tdc_step_ps(errors, read)
    codes_run = sorted(top["found"])
    kdco_hz = (top["found"][codes_run[1]] - top["found"][codes_run[0]]) * 1e9 / (codes_run[1] - codes_run[0])
    gains = cycles.rtl_gains((spice.ROOT / "rtl/pll_logic.sv").read_text())
    baseline = float(np.mean(errors[LOCK_CYCLES - 6:LOCK_CYCLES]))
    predicted = model_response(kdco_hz, step_ps * 1e-12, gains, RESPONSE_CYCLES)
    model_error = cycles.model_error_pct(response - baseline, predicted, PHASE_STEP * 1e12)

    np.savetxt(run_dir / "cycles_transient.csv",
               np.column_stack([ref_times * 1e9, errors, dac[FIRST_COMPARE:FIRST_COMPARE + errors.size]]),
               delimiter=",", header="time_ns,error_ps,dac_code", comments="", fmt="%.4f")

    total = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"band = {band}")
    print(f"preset_code = {top['code']:.2f}")
    loop.print_top(top)
    print(f"lock_start_error_ps = {errors[0]:.1f}")
    print(f"lock_error_ps = {np.max(np.abs(errors[:LOCK_CYCLES])):.2f}")
    print(f"counts = {' '.join(str(int(c)) for c in counts)}")
    print(f"count_error = {int(np.count_nonzero(counts != N))}")
    print(f"spur_dbc = {spur:.1f}")
    print(f"spur_multiple = {multiple}")
    print(f"dj_pp_ps = {dj:.2f}")
    print(f"dj_within_cycle_ps = {dj_within:.2f}")
    print(f"step_response_ps = {' '.join(f'{e:.1f}' for e in response)}")
    print(f"wrong_sign = {wrong}")
    print(f"tdc_step_ps = {step_ps:.2f}")
    print(f"kdco_mhz_per_code = {kdco_hz / 1e6:.3f}")
    print(f"model_response_ps = {' '.join(f'{e:.1f}' for e in predicted)}")
    print(f"model_error_pct = {model_error:.1f}")
    print(f"run_cpu_s = {run_cpu:.0f}")
    print(f"cpu_s = {total.ru_utime + total.ru_stime:.0f}")
    print(f"wall_s = {time.time() - started:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        print(f"cycles bench failed: {error}", file=sys.stderr)
        sys.exit(1)
