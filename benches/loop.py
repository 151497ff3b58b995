#!/usr/bin/env python3
import concurrent.futures
import os
import pathlib
import re
import resource
import sys
import time

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from pheasant import closed_loop, logic_deck, measure, spice, tdc_code  # noqa: E402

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
# 36 closed cycles: the trap run of 2026-12-21 came within 10 ps by the 15th and read the
# same last 16 cycles when cut anywhere from edge 39 to edge 50 (doc/failures/loop-trap-breakpoint.md).
TOTAL_CYCLES = 42
LOCK_CYCLES = 16
LOCK_WINDOW_PS = 10
FIRST_EDGE = 4e-9                     # first rising edge of ref at the source

# PHASE STEP
# The closed run makes the held-open runs' writes with the preset code, so the dividers
# restart at nearly the same point of the ring's phase and the first divider edge lands
# near where the held-open run put it. From that edge on the
# reference comes later by the held-open run's restart offset and START_ERROR more, so
# the loop starts with div leading by about START_ERROR.
START_ERROR = 150e-12
# The ramps are 96 ps, not 100 ps. With 100 ps each falling ramp began exactly 486
# largest steps (8 ps) after ngspice had climbed back from the end of the rising ramp,
# and the closed run stalled with trap in the first cycle that nothing else broke
# (doc/failures/loop-trap-breakpoint.md).
REF_EDGE = 96e-12                     # 0 to 100% at the 50 ohm source

# PRESET IN THE TOP
# The DCO in the loop's own deck (package, the logic's drivers on the DAC lines, the bias
# cell and every load) runs slower than in the dco runs, so the code is taken from two
# runs of that deck held open, at two codes near the one from the dco runs. Each run
# presets its code and starts, and the start holds the preset code on the DAC through
# the divider restart until the filter takes over at edge START + 4. The frequency is
# read from 1.5 ns after the code reaches the DAC over 14 ns (35 edges at 2.5 GHz), the
# supplies over the cycle after the dividers' release, and the run goes on to the first
# divider edge, whose offset from its reference edge places the closed run's reference.
# A second start in one run, with the dividers running, stopped div2 with a timestep too
# small (doc/failures/loop-div2-restart-timestep.md).
TOP_CODE_SPAN = 6
TOP_START = FIRST_WRITE + 2
TOP_CYCLES = TOP_START + 4
FIRST_COMPARE = TOP_START + 3         # first reference edge that meets div after the start

# ONE RUN HELD OPEN AT TWO CODES
# The cycles bench reads both codes from one run: it presets the first code and starts,
# then presets the second and starts again two edges later, while the first start's
# restart still holds the dividers, so they are released once. Each code is on the DAC
# for two cycles and the second stays through the release until the filter would take
# over at edge SECOND_START + 4. The closed run makes the same writes with the preset
# code in place of the second.
SECOND_START = TOP_START + 2
HELD_CYCLES = SECOND_START + 4
SECOND_COMPARE = SECOND_START + 3
LOGIC_CHARGE = 13e-12                 # about 2 mW of logic at 1.2 V and 125 MHz, drawn after each edge
LOGIC_RISE = 0.1e-9
LOGIC_FALL = 0.5e-9

NODES = logic_deck.Nodes(vss="vss", lock="lock")


def includes():
    return spice.signoff_includes()


def measure_dco(run_dir):
    """Band and DAC code for the target from DCO runs at the corner, and the gain per code."""
    band, curve, _, found = closed_loop.dco_curve(run_dir, TARGET_GHZ)
    codes = np.array(sorted(curve))
    freqs = np.array([curve[c] for c in codes])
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


def edge_time(edge):
    return FIRST_EDGE + edge * REF_PERIOD


def top_windows(start=TOP_START):
    """Frequency window of the code held after a start, and the whole cycle after its release for the ripple."""
    loaded = edge_time(start + 1)
    release = edge_time(start + 2)
    return (loaded + 1.5e-9, loaded + 15.5e-9), (release, release + REF_PERIOD)


def top_codes(code):
    low = int(np.clip(round(code) - TOP_CODE_SPAN // 2, 0, 255 - TOP_CODE_SPAN))
    return low, low + TOP_CODE_SPAN


def first_divider_edge(wave, vdd):
    """Time of the first divider edge after the last restart and of the reference edge nearest it, or None."""
    release = measure.falling_edges(wave["time"], wave["div_rst"], vdd / 2)[-1]
    try:
        div_edges = measure.rising_edges(wave["time"], wave["div"], vdd / 2)
    except ValueError:
        return None
    div_edges = div_edges[div_edges > release]
    if div_edges.size == 0:
        return None
    ref_edges = measure.rising_edges(wave["time"], wave["ref"], vdd / 2)
    return float(div_edges[0]), float(ref_edges[np.argmin(np.abs(ref_edges - div_edges[0]))])


def restart_offset(wave, vdd):
    """Time from the nearest reference edge to the first divider edge after the last restart, or None."""
    edges = first_divider_edge(wave, vdd)
    return None if edges is None else edges[0] - edges[1]


def restart_for_code(restart_s, div_s, load_s, held_ghz, code_ghz):
    """Restart offset with another code in place of the held one from load_s on.

    The ring makes the same number of cycles from the load to the first divider edge
    (div_s), so that edge moves by the ratio of the two frequencies.
    """
    values = np.array([restart_s, div_s, load_s, held_ghz, code_ghz], dtype=float)
    if not np.all(np.isfinite(values)) or held_ghz <= 0 or code_ghz <= 0:
        raise ValueError(f"restart, times and frequencies must be finite and positive: {values}")
    if div_s <= load_s:
        raise ValueError("the divider edge must come after the load")
    return float(restart_s + (div_s - load_s) * (held_ghz / code_ghz - 1))


def held_code(wave, window, code, vdd):
    held = dac_code_at(wave, np.linspace(window[0], window[1], 8), vdd)
    if np.any(held != code):
        raise spice.SimulationError(f"held-open run: DAC lines read {held} in the window of code {code}")


def held_supplies(wave, window, vdd):
    """Supply ripple and the ring's shortest and longest period over a window."""
    ripple = {name: closed_loop.peak_to_peak(wave["time"], wave[name], window) for name in ("vdd", "vcc", "vss")}
    ripple["vdd_die"] = closed_loop.peak_to_peak(wave["time"], wave["vdd"] - wave["vss"], window)
    ripple["vcc_die"] = closed_loop.peak_to_peak(wave["time"], wave["vcc"] - wave["vss"], window)
    edges = measure.rising_edges(wave["time"], wave["phase0"], vdd / 2)
    return ripple, closed_loop.period_spread(edges, window)


def top_point(args):
    band, code, folder, vdd, method = args
    folder.mkdir(parents=True, exist_ok=True)
    spice.run(loop_deck(folder, closed_writes(band, code), TOP_CYCLES, method=method, shunt=True), "open", folder,
              timeout_s=3600)
    wave = spice.read_wrdata(folder / "loop_wave.txt", WAVE)
    window, ripple_window = top_windows()
    held_code(wave, window, code, vdd)
    ripple, periods = held_supplies(wave, ripple_window, vdd)
    return {"ghz": window_frequency_ghz(wave["time"], wave["phase0"], window, vdd), "ripple": ripple,
            "periods": periods, "restart_s": restart_offset(wave, vdd)}


def measure_top(run_dir, band, code, vdd, method="trap"):
    """Preset from two runs of the loop's own deck held open, at two codes near code.

    The runs take the closed run's options, method and shunt alike. Returns the preset
    code, the two codes, the frequency at each, and from the run whose code lies nearer
    the preset the supply ripple, the ring's shortest and longest period over one
    reference cycle and the divider's restart offset.
    """
    codes = top_codes(code)
    jobs = [(band, value, run_dir / f"open_{value}", vdd, method) for value in codes]
    with concurrent.futures.ProcessPoolExecutor(workers(len(jobs))) as pool:
        points = dict(zip(codes, pool.map(top_point, jobs)))
    found = {value: points[value]["ghz"] for value in codes}
    preset = preset_code(codes, [found[value] for value in codes], TARGET_GHZ)
    nearer = min(codes, key=lambda value: abs(value - preset))
    return {"code": preset, "codes": codes, "found": found, "ripple": points[nearer]["ripple"],
            "periods": points[nearer]["periods"], "restart_s": points[nearer]["restart_s"]}


def measure_held(run_dir, band, code, vdd, extra_writes=(), method="trap", shunt=False):
    """Preset from one run of the loop's own deck held open at two codes near code.

    The lower code comes first and the higher second, because the loop's deck ran slower
    than the dco runs at typ, so the second code lies nearer the preset. Returns what
    measure_top returns, with the supplies over the cycle after the release, and the
    restart offset both as measured (restart_open_s) and as moved to the preset's whole
    code, which the DAC holds from the second load through the release (restart_s).
    """
    first, second = top_codes(code)
    folder = run_dir / "open"
    folder.mkdir(parents=True, exist_ok=True)
    writes = closed_writes(band, second, first=first) + list(extra_writes)
    spice.run(loop_deck(folder, writes, HELD_CYCLES, method=method, shunt=shunt), "open", folder, timeout_s=3600)
    wave = spice.read_wrdata(folder / "loop_wave.txt", WAVE)

    first_window, _ = top_windows(TOP_START)
    second_window, ripple_window = top_windows(SECOND_START)
    held_code(wave, first_window, first, vdd)
    held_code(wave, second_window, second, vdd)
    found = {first: window_frequency_ghz(wave["time"], wave["phase0"], first_window, vdd),
             second: window_frequency_ghz(wave["time"], wave["phase0"], second_window, vdd)}
    preset = preset_code((first, second), (found[first], found[second]), TARGET_GHZ)
    ripple, periods = held_supplies(wave, ripple_window, vdd)
    top = {"code": preset, "codes": (first, second), "found": found, "ripple": ripple, "periods": periods,
           "restart_open_s": None, "restart_s": None, "held_ghz": None}

    divider = first_divider_edge(wave, vdd)
    if divider is not None:
        slope = (found[second] - found[first]) / (second - first)
        top["held_ghz"] = float(found[second] + (np.floor(preset) - second) * slope)
        top["restart_open_s"] = divider[0] - divider[1]
        top["restart_s"] = restart_for_code(top["restart_open_s"], divider[0], edge_time(SECOND_START + 1),
                                            found[second], top["held_ghz"])
    return top


def workers(wanted):
    """Pool size within PHEASANT_WORKERS, at least one."""
    limit = os.environ.get("PHEASANT_WORKERS", "")
    if limit == "":
        return wanted
    if not limit.isdigit() or int(limit) < 1:
        raise ValueError(f"PHEASANT_WORKERS must be a positive count, got {limit!r}")
    return min(wanted, int(limit))


def print_top(top):
    for name in ("vdd", "vcc", "vss", "vdd_die", "vcc_die"):
        print(f"open_{name}_ripple_mv = {top['ripple'][name] * 1e3:.1f}")
    print(f"open_period_min_ps = {top['periods'][0] * 1e12:.1f}")
    print(f"open_period_max_ps = {top['periods'][1] * 1e12:.1f}")
    if top.get("restart_open_s") is not None:
        print(f"open_restart_offset_ps = {top['restart_open_s'] * 1e12:.1f}")
        print(f"preset_restart_offset_ps = {top['restart_s'] * 1e12:.1f}")
    elif top["restart_s"] is not None:
        print(f"open_restart_offset_ps = {top['restart_s'] * 1e12:.1f}")


def reference_pwl(cycles, vdd, steps=()):
    """PWL text of the reference at its source: 50% duty, each (edge, shift) moving it later from that edge on."""
    points = ["0 0"]
    for edge in range(cycles + 1):
        shift = sum(step for first, step in steps if edge >= first)
        rise = FIRST_EDGE + edge * REF_PERIOD + shift - REF_EDGE / 2
        fall = rise + REF_PERIOD / 2
        for time, level in ((rise, "0"), (rise + REF_EDGE, vdd), (fall, vdd), (fall + REF_EDGE, "0")):
            points.append(f"{time:.6e} {level}")
    return " ".join(points)


def closed_writes(band, code, first=None, control=logic_deck.START):
    """Preset band and integrator, then start: divider restart and the loop closed in the high gear.

    With a first code, that code is preset and started first, and code is preset and
    started again at SECOND_START, before the first start releases the dividers.
    """
    writes = [logic_deck.Write(FIRST_WRITE, logic_deck.BAND, band)]
    if first is None:
        return writes + [logic_deck.Write(FIRST_WRITE + 1, logic_deck.INTEGRATOR, logic_deck.integrator_word(code)),
                         logic_deck.Write(TOP_START, logic_deck.CONTROL, control)]
    return writes + [logic_deck.Write(FIRST_WRITE + 1, logic_deck.INTEGRATOR, logic_deck.integrator_word(first)),
                     logic_deck.Write(TOP_START, logic_deck.CONTROL, logic_deck.START),
                     logic_deck.Write(SECOND_START - 1, logic_deck.INTEGRATOR, logic_deck.integrator_word(code)),
                     logic_deck.Write(SECOND_START, logic_deck.CONTROL, control)]


def loop_deck(run_dir, writes, cycles, steps=(), probes=(), method="trap", shunt=False, currents=()):
    """The whole loop on transistors with the logic's register writes, for a number of reference cycles.

    method is trap, or gear (second order) for a run that stalls with trap. shunt puts
    1 Gohm on every node and allows 50 iterations a time point, as the divider bench does
    to carry the VBIC HBTs of divbuf and div2 through their stalls. currents names
    voltage sources whose currents are written after the probed voltages.
    """
    if method not in ("trap", "gear"):
        raise ValueError(f"integration method must be trap or gear, got {method!r}")
    options = "method=trap" if method == "trap" else "method=gear maxord=2"
    if shunt:
        options += " rshunt=1e9 itl4=50"
    stop = FIRST_EDGE + cycles * REF_PERIOD
    dco_period = 1 / (TARGET_GHZ * 1e9)
    max_step = dco_period / 50
    logic = logic_deck.logic_deck(run_dir, writes, nodes=NODES, ref_period_s=REF_PERIOD,
                                  first_edge_s=FIRST_EDGE, reset_cycles=RESET_CYCLES)

    logic_peak = 2 * LOGIC_CHARGE / (LOGIC_RISE + LOGIC_FALL)
    phases = " ".join(f"phase{k}" for k in range(8))
    codes = " ".join(tdc_outputs())
    bands = " ".join(f"b{unit}" for unit in range(14, -1, -1))
    dacs = " ".join(f"d{bit}" for bit in range(7, -1, -1))
    lanes = "\n".join(f"xlane{k} phase{k} lane{k}_s1 lane{k}_s2 lane{k}_s3 lane{k}_s4 vss lane_load"
                      for k in range(8))
    probes = " ".join([f"v({name})" for name in list(WAVE) + list(probes)] + [f"i({name})" for name in currents])
    return f"""* pheasant-lanes closed loop
{includes()}
.include {ROOT / 'spice/dco.sp'}
.include {ROOT / 'spice/divider.sp'}
.include {ROOT / 'spice/tdc.sp'}
.include {ROOT / 'spice/pll_top.sp'}

* SUPPLIES AND PACKAGE
{closed_loop.package_lines()}

* LOGIC SUPPLY CURRENT
* The logic runs in d_cosim and draws nothing, so its charge is drawn here after every
* rising edge of the reference.
ilogic vdd vss pulse(0 {logic_peak:.4e} {FIRST_EDGE:.4e} {LOGIC_RISE:.3e} {LOGIC_FALL:.3e} 1p {REF_PERIOD:.4e})

* REFERENCE
* 50 ohm source on the board with 100 ps edges and its phase steps
vref ref_source 0 pwl({reference_pwl(cycles, "{vdd}", steps)})
rref ref_source ref_in 50

* PLL
xtop ref_in ref div {codes} {bands} {dacs} m1 m0 div_rst {phases} vdd vcc vss pll_top

* LANES
{lanes}

* LOGIC
{logic}
.options {options} klu
.tran {max_step:.4e} {stop:.6e} 0 {max_step:.4e}
.control
run
wrdata loop_wave.txt {probes}
quit
.endc
.end
"""


def tdc_outputs():
    """The TDC's decision lines as the logic reads them, with done where the logic has one."""
    done = getattr(NODES, "done", None)
    return list(NODES.code) + ([done] if done else [])


WAVE = (["phase0", "ref", "div", "d0", "d1", "d2", "d3", "d4", "d5", "d6", "d7", "div_rst"]
        + tdc_outputs() + ["lock", "vdd", "vcc", "vss"])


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


def output_count(wave, ref_times, vdd):
    """Count of phase0 against N over the divider edges of the last LOCK_CYCLES cycles."""
    div_edges = measure.rising_edges(wave["time"], wave["div"], vdd / 2)
    last = ref_times[-LOCK_CYCLES:]
    chosen = np.array([div_edges[np.argmin(np.abs(div_edges - time))] for time in last])
    phase_edges = measure.rising_edges(wave["time"], wave["phase0"], vdd / 2)
    return closed_loop.output_count(phase_edges, chosen, N)


def tdc_readings(wave, ref_times, vdd):
    """The logic's reading of the TDC for each reference edge, in half steps.

    The logic captures the decisions and done on the falling edge of ref, half a period
    after the rising edge that they measure, so they are read 0.1 ns before it.
    """
    weights = tdc_code.read_weights()
    times = np.asarray(ref_times) + REF_PERIOD / 2 - 0.1e-9
    ports = np.column_stack([np.interp(times, wave["time"], wave[name]) > vdd / 2 for name in NODES.code])
    done = np.interp(times, wave["time"], wave[NODES.done]) > vdd / 2
    return tdc_code.decode(tdc_code.from_ports(ports.astype(int)), done.astype(int), weights,
                           tdc_code.read_offset())


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def lock_line(wave, vdd):
    """Time at which the lock line first rises, or None."""
    high = wave["lock"] > vdd / 2
    if not np.any(high):
        return None
    return float(wave["time"][np.argmax(high)])


def write_preset(path, corner, band, dco_code, kdco, found, top):
    with open(path, "w") as out:
        out.write(f"corner {corner}\nband {band}\ncode from the dco runs {dco_code:.3f}\n"
                  f"code from the loop deck held open {top['code']:.3f}\nkdco_mhz_per_code {kdco:.4f}\n")
        for key in sorted(found):
            out.write(f"dco run band {key[0]} code {key[1]}: {found[key]:.4f} GHz\n")
        for key in sorted(top["found"]):
            out.write(f"loop deck held open band {band} code {key}: {top['found'][key]:.4f} GHz\n")
        if top.get("restart_open_s") is not None:
            out.write(f"restart offset held open {top['restart_open_s'] * 1e12:.1f} ps, "
                      f"at the preset's whole code {top['restart_s'] * 1e12:.1f} ps\n")


def stalled(error):
    return "timestep too small" in str(error).lower()


def gear_on_stall(attempt):
    """attempt(method) with trap, and once more with Gear if that stalled; returns the method and the result.

    The preset and the closed run go together, because Gear slows the ring by about 0.2%
    against trap, 2.6 DAC codes at typ (doc/failures/loop-gear-preset.md).
    """
    try:
        return "trap", attempt("trap")
    except spice.SimulationError as error:
        if not stalled(error):
            raise
        print(f"stalled with trap {stall_note(error)}, preset and closed run repeated with gear", file=sys.stderr)
    return "gear", attempt("gear")


def stall_note(error):
    """Time and device of a stall, for the note that a rerun took its place.

    ngspice's own failure line is left out: the rerun replaces the stalled run, and
    signoff takes that line in a bench's output for a failed bench.
    """
    found = re.search(r"time\s*=\s*(\S+?),.*?trouble with\s+([^:\s]+)", str(error), re.IGNORECASE)
    return f"at {found[1]} s on {found[2]}" if found else "on the time step"


def first_line(error):
    lines = [line for line in str(error).splitlines() if "timestep too small" in line.lower()]
    return (lines or [str(error)])[0].strip()


def main():
    run_dir = spice.run_dir()
    corner = os.environ["SIGNOFF_CORNER"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    started = time.time()

    band, dco_code, kdco, found = measure_dco(run_dir)
    preset_cpu = children_cpu()

    def preset_and_close(method):
        nonlocal preset_cpu
        before = children_cpu()
        top = measure_top(run_dir, band, dco_code, vdd, method)
        preset_cpu += children_cpu() - before
        write_preset(run_dir / "preset.txt", corner, band, dco_code, kdco, found, top)
        if top["restart_s"] is None:
            raise spice.SimulationError("the held-open run shows no divider edge after its start")
        steps = ((FIRST_COMPARE, top["restart_s"] + START_ERROR),)
        spice.run(loop_deck(run_dir, closed_writes(band, top["code"]), TOTAL_CYCLES, steps, method=method,
                            shunt=True), "loop", run_dir, timeout_s=3 * 3600)
        return top

    method, top = gear_on_stall(preset_and_close)
    code = top["code"]
    total_cpu = children_cpu()

    wave = spice.read_wrdata(run_dir / "loop_wave.txt", WAVE)
    ref_times, errors = lock_errors(wave, vdd)
    lock_error, freq_error = measure.lock_figures(errors, REF_PERIOD, LOCK_CYCLES)
    slope_last, slope_before, shift = closed_loop.trend(errors, LOCK_CYCLES)
    count_error, phase0_ppm = output_count(wave, ref_times, vdd)
    locked_at = lock_line(wave, vdd)
    codes = dac_code_at(wave, ref_times, vdd)
    readings = tdc_readings(wave, ref_times, vdd)
    np.savetxt(run_dir / "lock_transient.csv", np.column_stack([ref_times * 1e9, errors, codes, readings]),
               delimiter=",", header="time_ns,error_ps,dac_code,tdc_half_steps", comments="", fmt="%.4f")
    print(f"band = {band}")
    print(f"dco_code = {dco_code:.2f}")
    print(f"preset_code = {code:.2f}")
    print(f"closed_gear = {int(method == 'gear')}")
    print(f"kdco_mhz_per_code = {kdco:.4f}")
    print_top(top)
    print(f"initial_error_ps = {errors[0]:.1f}")
    print(f"cycles_closed = {errors.size}")
    print(f"lock_error_ps = {lock_error:.2f}")
    print(f"freq_error_ppm = {abs(freq_error):.2f}")
    print(f"freq_error_signed_ppm = {freq_error:.2f}")
    print(f"trend_ps_per_cycle = {slope_last:.3f}")
    print(f"trend_before_ps_per_cycle = {slope_before:.3f}")
    print(f"mean_shift_ps = {shift:.2f}")
    print(f"count_error = {abs(count_error)}")
    print(f"phase0_error_ppm = {phase0_ppm:.1f}")
    print(f"cycles_inside_window = {closed_loop.cycles_inside(errors, LOCK_WINDOW_PS)}")
    print(f"lock_asserted = {0 if locked_at is None else 1}")
    if locked_at is not None:
        print(f"lock_time_ns = {locked_at * 1e9:.1f}")
    print(f"preset_cpu_s = {preset_cpu:.0f}")
    print(f"loop_cpu_s = {total_cpu - preset_cpu:.0f}")
    print(f"cpu_s = {total_cpu:.0f}")
    print(f"wall_s = {time.time() - started:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
