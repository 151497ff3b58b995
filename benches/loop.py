#!/usr/bin/env python3
"""Whole loop on transistors: preset from the corner's DCO, settle, and measure lock."""

import concurrent.futures
import os
import pathlib
import resource
import sys
import time

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from pheasant import dco, logic_deck, measure, spice  # noqa: E402

ROOT = spice.ROOT
REF_HZ = 125e6
REF_PERIOD = 1 / REF_HZ
RATIO_SELECT = 2                      # M = 10, so N = 20
N = 2 * (8 + RATIO_SELECT)
TARGET_GHZ = N * REF_HZ / 1e9

# RUN LENGTH
# The bias needs a few cycles after the supplies ramp, so the loop starts at edge 4.
RESET_CYCLES = 1
FIRST_WRITE = 2
TOTAL_CYCLES = 46
# Breakpoints every 1/200 of a DCO cycle over the last 10 cycles made ngspice cut each
# following step to a tenth of their spacing, so that stretch ran ten times slower than
# planned. The whole run therefore keeps 50 steps a DCO cycle.
FINE_CYCLES = 0
LOCK_CYCLES = 16
FIRST_EDGE = 4e-9                     # first rising edge of ref at the source

# PHASE STEP
# The start write at edge 4 releases the dividers at edge 6, so their first edge lands near
# edge 7. From edge 7 on the reference comes this much later, so the loop starts with div
# leading by the step plus what the restart leaves (-176 ps in all at typ in the signoff
# sim run of 2026-12-20), over the 100 ps that the bench must start from.
STEP_EDGE = 7
PHASE_STEP = 130e-12
REF_EDGE = 100e-12                    # 0 to 100% at the 50 ohm source

# PRESET IN THE TOP
# The DCO in the loop's own deck (supply wires, the logic's drivers on the DAC lines,
# the bias cell and every load) runs slower than in the dco runs, so the code is taken
# from two runs of that deck with the loop held open. The integrator written at edge 3
# reaches the DAC at edge 4 (36 ns); the frequency of phase0 is read from 2 ns later
# over 14 ns, 35 edges at 2.5 GHz.
TOP_CODE_SPAN = 6
DAC_EDGE = FIRST_WRITE + 2
TOP_WINDOW = (FIRST_EDGE + DAC_EDGE * REF_PERIOD + 2e-9, FIRST_EDGE + DAC_EDGE * REF_PERIOD + 16e-9)

# PACKAGE
# Each supply reaches the die through a bond wire and the board's plane.
SUPPLY_R = 0.2
SUPPLY_L = 1e-9
LOGIC_CHARGE = 13e-12                 # about 2 mW of logic at 1.2 V and 125 MHz, drawn after each edge
LOGIC_RISE = 0.1e-9
LOGIC_FALL = 0.5e-9

WORKERS = 4


def includes():
    return spice.signoff_includes()


def dco_point(args):
    band, code, folder = args
    return band, code, dco.simulate(includes(), band, code, folder, corner=os.environ["SIGNOFF_CORNER"],
                                    use_cells=True)


def run_points(points, run_dir):
    jobs = [(band, code, run_dir / f"dco_{band}_{code}") for band, code in points]
    with concurrent.futures.ProcessPoolExecutor(WORKERS) as pool:
        return {(band, code): ghz for band, code, ghz in pool.map(dco_point, jobs)}


def measure_dco(run_dir):
    """Band and DAC code for the target, from a few DCO runs at the corner.

    Four bands at mid-code place the target on the geometric band ladder; the chosen
    band is then run at three more codes and the code is interpolated.
    """
    found = run_points([(band, 128) for band in (0, 5, 10, 15)], run_dir)
    bands = np.array([band for band, _ in found])
    log_freqs = np.log([found[key] for key in found])
    step, offset = np.polyfit(bands, log_freqs, 1)
    if step <= 0:
        raise spice.SimulationError(f"band frequencies do not rise with band: {found}")
    band = int(np.clip(round((np.log(TARGET_GHZ) - offset) / step), 0, dco.BANDS - 1))

    found.update(run_points([(band, code) for code in (0, 64, 128, 192, 255)
                             if (band, code) not in found], run_dir))
    curve = {code: found[(band, code)] for b, code in found if b == band}
    codes = np.array(sorted(curve))
    freqs = np.array([curve[c] for c in codes])
    if not np.all(np.diff(freqs) > 0):
        raise spice.SimulationError(f"band {band}: frequency is not monotonic in code: {curve}")
    if not freqs[0] <= TARGET_GHZ <= freqs[-1]:
        raise spice.SimulationError(f"band {band} spans {freqs[0]:.3f} to {freqs[-1]:.3f} GHz, "
                                    f"not {TARGET_GHZ} GHz")
    code = float(np.interp(TARGET_GHZ, freqs, codes))
    kdco = measure.kdco_per_code(codes, freqs) * 1e3
    return band, code, kdco, found


def preset_code(codes, freqs_ghz, target_ghz):
    """DAC code at the target on the line through two runs, within 0 to 255."""
    codes = np.asarray(codes, dtype=float)
    freqs = np.asarray(freqs_ghz, dtype=float)
    if codes.shape != (2,) or freqs.shape != (2,) or not np.all(np.isfinite(freqs)):
        raise ValueError(f"need two codes with two finite frequencies, got {codes} and {freqs}")
    gain = (freqs[1] - freqs[0]) / (codes[1] - codes[0])
    if not gain > 0:
        raise spice.SimulationError(f"frequency does not rise with code: {dict(zip(codes, freqs))}")
    code = codes[0] + (target_ghz - freqs[0]) / gain
    if not 0 <= code <= 255:
        raise spice.SimulationError(f"the target needs DAC code {code:.1f}, outside 0 to 255")
    return float(code)


def window_frequency_ghz(time, wave, window, vdd):
    """Frequency of a CMOS phase over the N-cycle spans of its rising edges in a window.

    The logic's charge at each reference edge makes the supplies ring and modulates the
    ring's period within a reference cycle (by 15% with 100 pF on VDD, see
    doc/failures/loop-supply-ringing.md); spans of N cycles are what the divider counts.
    """
    edges = measure.rising_edges(time, wave, vdd / 2)
    inside = edges[(edges >= window[0]) & (edges <= window[1])]
    if inside.size < N + 2:
        raise spice.SimulationError(f"{inside.size} edges in the window, needs {N + 2}")
    return measure.span_frequency_ghz(inside, N)


def top_point(args):
    band, code, folder, vdd = args
    folder.mkdir(parents=True, exist_ok=True)
    spice.run(loop_deck(folder, band, code, close=False), "open", folder, timeout_s=3600)
    wave = spice.read_wrdata(folder / "loop_wave.txt", WAVE)
    return code, window_frequency_ghz(wave["time"], wave["phase0"], TOP_WINDOW, vdd)


def measure_top(run_dir, band, code, vdd):
    """Code for the target from the loop's own deck, held open, at two codes near code."""
    low = int(np.clip(round(code), 0, 255 - TOP_CODE_SPAN))
    jobs = [(band, c, run_dir / f"top_{band}_{c}", vdd) for c in (low, low + TOP_CODE_SPAN)]
    with concurrent.futures.ProcessPoolExecutor(2) as pool:
        found = dict(pool.map(top_point, jobs))
    codes = sorted(found)
    return preset_code(codes, [found[c] for c in codes], TARGET_GHZ), found


def tick_source(start, dco_period):
    """Breakpoints every 1/200 of a DCO cycle from start on: ngspice steps at least that finely."""
    if FINE_CYCLES == 0:
        return ""
    step = dco_period / 200
    return (f"vtick tick 0 pulse(0 1 {start:.6e} {step:.4e} {step:.4e} {step:.4e} {4 * step:.4e})\n"
            "rtick tick 0 1meg\n")


def reference_pwl(cycles, vdd):
    """PWL text of the reference at its source: 50% duty, with the phase step."""
    points = ["0 0"]
    for edge in range(cycles + 1):
        rise = FIRST_EDGE + edge * REF_PERIOD + (PHASE_STEP if edge >= STEP_EDGE else 0.0) - REF_EDGE / 2
        fall = rise + REF_PERIOD / 2
        for time, level in ((rise, "0"), (rise + REF_EDGE, vdd), (fall, vdd), (fall + REF_EDGE, "0")):
            points.append(f"{time:.6e} {level}")
    return " ".join(points)


def loop_deck(run_dir, band, code, close=True):
    """The whole loop; with close False the dividers stay in reset and the DAC holds code."""
    cycles = TOTAL_CYCLES if close else int(np.ceil((TOP_WINDOW[1] - FIRST_EDGE) / REF_PERIOD))
    stop = FIRST_EDGE + cycles * REF_PERIOD
    fine_start = stop - FINE_CYCLES * REF_PERIOD
    dco_period = 1 / (TARGET_GHZ * 1e9)
    max_step = dco_period / 50

    # Ratio and gear keep their reset values (N = 20, high gear).
    writes = [logic_deck.Write(FIRST_WRITE, logic_deck.BAND, band),
              logic_deck.Write(FIRST_WRITE + 1, logic_deck.INTEGRATOR, logic_deck.integrator_word(code))]
    if close:
        writes.append(logic_deck.Write(FIRST_WRITE + 2, logic_deck.CONTROL, logic_deck.START))
    logic = logic_deck.logic_deck(run_dir, writes, nodes=logic_deck.Nodes(vss="0"), ref_period_s=REF_PERIOD,
                                  first_edge_s=FIRST_EDGE, reset_cycles=RESET_CYCLES)

    logic_peak = 2 * LOGIC_CHARGE / (LOGIC_RISE + LOGIC_FALL)
    phases = " ".join(f"phase{k}" for k in range(8))
    codes = " ".join(f"code{bit}" for bit in range(7, -1, -1))
    bands = " ".join(f"b{unit}" for unit in range(14, -1, -1))
    dacs = " ".join(f"d{bit}" for bit in range(7, -1, -1))
    lanes = "\n".join(f"xlane{k} phase{k} lane{k}_s1 lane{k}_s2 lane{k}_s3 lane{k}_s4 0 lane_load"
                      for k in range(8))
    return f"""* pheasant-lanes closed loop
{includes()}
.include {ROOT / 'spice/dco.sp'}
.include {ROOT / 'spice/divider.sp'}
.include {ROOT / 'spice/pll_top.sp'}

* SUPPLIES
* VCC rises after VDD and the control lines, so its step kicks the ring off its balanced point.
vvdd vdd_board 0 pwl(0 0 2n {{vdd}})
rvdd vdd_board vdd_wire {SUPPLY_R}
lvdd vdd_wire vdd {SUPPLY_L}
vvcc vcc_board 0 pwl(0 0 2n 0 6n {{vcc}})
rvcc vcc_board vcc_wire {SUPPLY_R}
lvcc vcc_wire vcc {SUPPLY_L}

* LOGIC SUPPLY CURRENT
* The logic runs in d_cosim and draws nothing, so its charge is drawn here after every
* rising edge of the reference.
ilogic vdd 0 pulse(0 {logic_peak:.4e} {FIRST_EDGE:.4e} {LOGIC_RISE:.3e} {LOGIC_FALL:.3e} 1p {REF_PERIOD:.4e})

* REFERENCE
* 50 ohm source with 100 ps edges, PHASE_STEP later from edge STEP_EDGE on
vref ref_source 0 pwl({reference_pwl(cycles, "{vdd}")})
rref ref_source ref_in 50

* PLL
xtop ref_in ref div {codes} {bands} {dacs} m1 m0 div_rst {phases} vdd vcc 0 pll_top

* LANES
{lanes}

* LOGIC
{logic}
{tick_source(fine_start, dco_period)}
.options method=trap klu
.tran {max_step:.4e} {stop:.6e} 0 {max_step:.4e}
.control
run
wrdata loop_wave.txt v(phase0) v(ref) v(div) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(div_rst) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
quit
.endc
.end
"""


WAVE = ["phase0", "ref", "div", "d0", "d1", "d2", "d3", "d4", "d5", "d6", "d7", "div_rst",
        "code7", "code6", "code5", "code4", "code3", "code2", "code1", "code0"]


def dac_code_at(wave, times, vdd):
    """DAC code on the analog lines at each given time."""
    code = np.zeros(len(times))
    for bit in range(8):
        level = np.interp(times, wave["time"], wave[f"d{bit}"]) > vdd / 2
        code += level * 2 ** bit
    return code


def lock_errors(wave, vdd):
    """Edge errors at the TDC inputs from the first divider edge after the restart on."""
    releases = measure.falling_edges(wave["time"], wave["div_rst"], vdd / 2)
    ref_edges = measure.rising_edges(wave["time"], wave["ref"], vdd / 2)
    div_edges = measure.rising_edges(wave["time"], wave["div"], vdd / 2)
    div_edges = div_edges[div_edges > releases[-1]]
    if div_edges.size < LOCK_CYCLES + 2:
        raise spice.SimulationError(f"only {div_edges.size} divider edges after the restart")
    window = (ref_edges > div_edges[0] - REF_PERIOD / 2) & (ref_edges < div_edges[-1] + REF_PERIOD / 2)
    return measure.phase_errors_ps(ref_edges[window], div_edges)


def main():
    run_dir = spice.run_dir()
    corner = os.environ["SIGNOFF_CORNER"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    started = time.time()

    band, dco_code, kdco, found = measure_dco(run_dir)
    code, top = measure_top(run_dir, band, dco_code, vdd)
    with open(run_dir / "preset.txt", "w") as out:
        out.write(f"corner {corner}\nband {band}\ncode from the dco runs {dco_code:.3f}\n"
                  f"code from the loop deck held open {code:.3f}\nkdco_mhz_per_code {kdco:.4f}\n")
        for key in sorted(found):
            out.write(f"dco run band {key[0]} code {key[1]}: {found[key]:.4f} GHz\n")
        for key in sorted(top):
            out.write(f"loop deck held open band {band} code {key}: {top[key]:.4f} GHz\n")

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    spice.run(loop_deck(run_dir, band, code), "loop", run_dir, timeout_s=3 * 3600)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    loop_cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)

    wave = spice.read_wrdata(run_dir / "loop_wave.txt", WAVE)
    ref_times, errors = lock_errors(wave, vdd)
    lock_error, freq_error = measure.lock_figures(errors, REF_PERIOD, LOCK_CYCLES)
    codes = dac_code_at(wave, ref_times, vdd)
    np.savetxt(run_dir / "lock_transient.csv", np.column_stack([ref_times * 1e9, errors, codes]),
               delimiter=",", header="time_ns,error_ps,dac_code", comments="", fmt="%.4f")

    total = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"band = {band}")
    print(f"dco_code = {dco_code:.2f}")
    print(f"preset_code = {code:.2f}")
    print(f"kdco_mhz_per_code = {kdco:.4f}")
    print(f"initial_error_ps = {errors[0]:.1f}")
    print(f"lock_error_ps = {lock_error:.2f}")
    print(f"freq_error_ppm = {abs(freq_error):.2f}")
    print(f"freq_error_signed_ppm = {freq_error:.2f}")
    print(f"loop_cpu_s = {loop_cpu:.0f}")
    print(f"cpu_s = {total.ru_utime + total.ru_stime:.0f}")
    print(f"wall_s = {time.time() - started:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
