#!/usr/bin/env python3
import os
import pathlib
import resource
import sys
import time

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from pheasant import closed_loop, logic_deck, measure, settle, spice, tdc_code  # noqa: E402

# The settling run of the two-run alternative. Behavioural: the oscillator and the
# dividers, fitted to DCO and divider runs made here at the corner. On transistors:
# the reference buffer and the TDC. The logic runs in d_cosim behind the kit cells.

REF_PERIOD = closed_loop.REF_PERIOD
RATIO_SELECT = 2                      # M = 10, so N = 20
N = 2 * (8 + RATIO_SELECT)
TARGET_GHZ = N * closed_loop.REF_HZ / 1e9

# RUN LENGTH
RESET_CYCLES = 1
FIRST_WRITE = 2
CLOSE_EDGE = 8                        # the lock line is watched from here on
# The loop closes at edge 7. The logic needs 80 cycles after the pull-in to assert lock,
# the bench 16 more, and the last 80 cycles must come after the pull-in. At typ on
# 2026-12-21 the error stayed between -3.2 and +10.2 ps from about 50 cycles after the
# close on, so the run ends at edge 160 (56 cycles for the pull-in) unless lock rose
# earlier.
MAX_CYCLES = 160
AFTER_LOCK_CYCLES = 16
LOCK_CYCLES = 16
SETTLED_CYCLES = 80
LOCK_WINDOW_PS = 10
FIRST_EDGE = 4e-9
# A 10 ps step took 8 CPU s a reference cycle at typ, 25 ps 5.3 s with edges 1.3 ps
# earlier at the TDC inputs (development runs of 20 cycles, first-build TDC and logic).
# A 50 ps step at slow, and ngspice's trtol of 7 in place of the 1 it sets for XSPICE
# devices at fast (xtrtol), each moved the first compare's edge error by about 6 ps for
# 18 and 20% less CPU (2026-12-21), so the step stays at 25 ps.
MAX_STEP = 25e-12

# PHASE STEP
# The reference moves by the step from edge 7 on, the first edge that can meet div. The
# step is set from the fitted restart latency so that div leads by START_ERROR at the
# first compare. RELEASE_DELAY is the time from a reference edge to the fall of div_rst
# through the logic's bridges and driver (0.14 ns in a development run at typ).
STEP_EDGE = 7
START_ERROR = 130e-12
RELEASE_DELAY = 0.14e-9
REF_EDGE = 100e-12                    # 0 to 100% at the 50 ohm source
LEAST_START_PS = 100

NODES = logic_deck.Nodes(vss="vss", lock="lock")
PROBES = ("ref", "div", "div_rst", "lock", "cycles", "osc_code") + NODES.code + (NODES.done,)


def edge_time(edge):
    return FIRST_EDGE + edge * REF_PERIOD


def phase_step(divider):
    return RELEASE_DELAY + divider.latency_s - REF_PERIOD + START_ERROR


def writes(band, code, lock_window):
    """Preset band and integrator, the start, and the lock window converted at the corner.

    The window is written after the start, as a calibration would set it after the trim.
    It leaves the acquisition's hand-over at its reset value.
    """
    return [logic_deck.Write(FIRST_WRITE, logic_deck.BAND, band),
            logic_deck.Write(FIRST_WRITE + 1, logic_deck.INTEGRATOR, logic_deck.integrator_word(code)),
            logic_deck.Write(FIRST_WRITE + 2, logic_deck.CONTROL, logic_deck.START),
            logic_deck.Write(FIRST_WRITE + 3, logic_deck.LOCK_WINDOW, lock_window)]


def deck(run_dir, fit, divider, band, code, lock_window, vdd):
    stop = edge_time(MAX_CYCLES)
    logic = logic_deck.logic_deck(run_dir, writes(band, code, lock_window), nodes=NODES,
                                  ref_period_s=REF_PERIOD, first_edge_s=FIRST_EDGE, reset_cycles=RESET_CYCLES)
    reference = settle.reference_pwl(MAX_CYCLES, "{vdd}", STEP_EDGE, phase_step(divider), FIRST_EDGE,
                                     REF_PERIOD, REF_EDGE)
    probes = " ".join(f"v({name})" for name in PROBES)
    return f"""* pheasant-lanes settling run, behavioural oscillator and dividers
{spice.signoff_includes()}
.include {spice.ROOT / 'spice/tdc.sp'}

* SUPPLIES
vvdd vdd 0 {{vdd}}
vvss vss 0 0

* REFERENCE
vref ref_source 0 pwl({reference})
rref ref_source ref_in 50
xrefbuf ref_in ref vdd vss refbuf

{settle.oscillator_lines(fit, divider, NODES)}
* PHASE DETECTOR
{settle.tdc_line(NODES)}

* LOGIC
{logic}
.options method=trap klu
.save {probes}
.tran {MAX_STEP:.4e} {stop:.6e} 0 {MAX_STEP:.4e}
{settle.control_lines(edge_time(CLOSE_EDGE), stop, (AFTER_LOCK_CYCLES + 0.5) * REF_PERIOD, vdd, probes)}
.end
"""


def settled_errors(wave, vdd):
    """Edge errors at the TDC inputs from the first divider edge after the restart on."""
    release = measure.falling_edges(wave["time"], wave["div_rst"], vdd / 2)[-1]
    ref_edges = measure.rising_edges(wave["time"], wave["ref"], vdd / 2)
    div_edges = measure.rising_edges(wave["time"], wave["div"], vdd / 2)
    div_edges = div_edges[div_edges > release]
    if div_edges.size < SETTLED_CYCLES:
        raise spice.SimulationError(f"only {div_edges.size} divider edges after the restart")
    window = (ref_edges > div_edges[0] - REF_PERIOD / 2) & (ref_edges < div_edges[-1] + REF_PERIOD / 2)
    ref_times, errors = measure.phase_errors_ps(ref_edges[window], div_edges)
    return ref_times, errors, div_edges, release


def output_edges(wave, release):
    """Times at which the behavioural oscillator's count passes a whole cycle after the release."""
    after = wave["time"] > release
    time, count = wave["time"][after], wave["cycles"][after]
    first, last = int(np.ceil(count[0])), int(np.floor(count[-1]))
    if last - first < N:
        raise spice.SimulationError("the oscillator's count hardly moved after the release")
    if np.any(np.diff(count) < 0):
        raise spice.SimulationError("the oscillator's count runs backwards")
    whole = np.arange(first, last + 1, dtype=float)
    return np.interp(whole, count, time)


def lock_time(wave, vdd):
    after = wave["time"] > edge_time(CLOSE_EDGE)
    high = after & (wave["lock"] > 0.8 * vdd)
    return float(wave["time"][np.argmax(high)]) if np.any(high) else None


def main():
    run_dir = spice.run_dir()
    corner = os.environ["SIGNOFF_CORNER"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    started = time.time()

    # FITS AT THE CORNER
    band, curve, band_ratio, found = closed_loop.dco_curve(run_dir, TARGET_GHZ)
    fit = settle.dco_fit(band, curve, band_ratio)
    code = fit.code_for(TARGET_GHZ)
    divider_dir = run_dir / "divider"
    spice.run(settle.divider_deck(spice.signoff_includes(), TARGET_GHZ, RATIO_SELECT, NODES),
              "divider", divider_dir)
    divider_wave = spice.read_wrdata(divider_dir / "divider.txt", ["div", "div_rst"])
    divider = settle.divider_fit(divider_wave["time"], divider_wave["div"], divider_wave["div_rst"],
                                 vdd, TARGET_GHZ, N)
    step_ps, lock_window, sweep_method = settle.sweep_window(run_dir / "sweep", spice.signoff_includes(), divider,
                                                             NODES, REF_PERIOD, vdd, LOCK_WINDOW_PS)
    with open(run_dir / "fit.txt", "w") as out:
        out.write(f"corner {corner}\nband {band}\nband ratio {band_ratio:.5f}\npreset code {code:.3f}\n")
        out.write(f"tdc step {step_ps:.3f} ps ({sweep_method} sweep)\nlock window {lock_window} half steps\n")
        for key in sorted(found):
            out.write(f"dco run band {key[0]} code {key[1]}: {found[key]:.5f} GHz\n")
        out.write(f"{divider}\n")
    fits = resource.getrusage(resource.RUSAGE_CHILDREN)

    # SETTLING RUN
    spice.run(deck(run_dir, fit, divider, band, code, lock_window, vdd), "settle", run_dir, timeout_s=3 * 3600)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    settle_cpu = (after.ru_utime + after.ru_stime) - (fits.ru_utime + fits.ru_stime)

    wave = spice.read_wrdata(run_dir / "settle_wave.txt", list(PROBES))
    ref_times, errors, div_edges, release = settled_errors(wave, vdd)
    lock_error, freq_error = measure.lock_figures(errors, REF_PERIOD, LOCK_CYCLES)
    slope_last, slope_before, shift = closed_loop.trend(errors, LOCK_CYCLES)
    settled = errors[-SETTLED_CYCLES:]
    tone, tone_offset = closed_loop.tone_dbc(settled, TARGET_GHZ * 1e9)
    last_div = np.array([div_edges[np.argmin(np.abs(div_edges - t))] for t in ref_times[-LOCK_CYCLES:]])
    count_error, phase0_ppm = settle.cycle_count(output_edges(wave, release), last_div, N, closed_loop.REF_HZ)
    locked_at = lock_time(wave, vdd)

    # CODES THAT THE LOCK DETECTOR COUNTS
    taken = ref_times[ref_times + REF_PERIOD / 2 + 2 * settle.CAPTURE_DELAY < wave["time"][-1]]
    codes = settle.readings(wave, taken, NODES, vdd, tdc_code.read_weights(), tdc_code.read_offset())
    inside_read = np.abs(codes) <= lock_window
    near = np.abs(errors[:codes.size]) <= LOCK_WINDOW_PS
    np.savetxt(run_dir / "settle_transient.csv", np.column_stack([ref_times * 1e9, errors]),
               delimiter=",", header="time_ns,error_ps", comments="", fmt="%.4f")
    if abs(errors[0]) < LEAST_START_PS:
        raise spice.SimulationError(f"the loop started from {errors[0]:.1f} ps, not over {LEAST_START_PS} ps")

    total = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"band = {band}")
    print(f"preset_code = {code:.2f}")
    print(f"band_ratio = {band_ratio:.4f}")
    print(f"kdco_mhz_per_code = {measure.kdco_per_code(fit.codes, fit.ghz) * 1e3:.4f}")
    print(f"div_latency_ns = {divider.latency_s * 1e9:.4f}")
    print(f"div_rise_ps = {divider.rise_s * 1e12:.1f}")
    print(f"div_width_ps = {divider.width_s * 1e12:.1f}")
    print(f"tdc_step_ps = {step_ps:.3f}")
    print(f"lock_window_half_steps = {lock_window}")
    print(f"initial_error_ps = {errors[0]:.1f}")
    print(f"cycles_closed = {errors.size}")
    print(f"lock_asserted = {0 if locked_at is None else 1}")
    if locked_at is not None:
        print(f"lock_cycles = {(locked_at - ref_times[0]) / REF_PERIOD:.0f}")
    print(f"cycles_inside_window = {closed_loop.cycles_inside(errors, LOCK_WINDOW_PS)}")
    print(f"codes_inside_window = {np.count_nonzero(inside_read)}")
    print(f"longest_run_inside_window = {settle.longest_run(inside_read)}")
    if np.any(near):
        print(f"least_code_within_10ps = {codes[near].min():.0f}")
        print(f"largest_code_within_10ps = {codes[near].max():.0f}")
    print(f"lock_error_ps = {lock_error:.2f}")
    print(f"freq_error_ppm = {abs(freq_error):.2f}")
    print(f"freq_error_signed_ppm = {freq_error:.2f}")
    print(f"trend_ps_per_cycle = {slope_last:.3f}")
    print(f"trend_before_ps_per_cycle = {slope_before:.3f}")
    print(f"mean_shift_ps = {shift:.2f}")
    print(f"settled_cycles = {settled.size}")
    print(f"dj_pp_ps = {np.ptp(settled):.2f}")
    print(f"tone_dbc = {tone:.1f}")
    print(f"tone_offset_mhz = {tone_offset / 1e6:.2f}")
    print(f"count_error = {abs(count_error)}")
    print(f"phase0_error_ppm = {phase0_ppm:.1f}")
    print(f"settle_cpu_s = {settle_cpu:.0f}")
    print(f"cpu_s = {total.ru_utime + total.ru_stime:.0f}")
    print(f"wall_s = {time.time() - started:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        print(f"settle bench failed: {error}", file=sys.stderr)
        sys.exit(1)
