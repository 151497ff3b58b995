#!/usr/bin/env python3
import argparse
import pathlib
import resource
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from pheasant import spice  # noqa: E402
from pheasant.measure import differential_edges, falling_edges, rising_edges  # noqa: E402

CORNERS = {
    "typ": dict(process="tt", passive="typ", temp=27, vdd=1.2, vcc=1.5),
    "slow": dict(process="ss", passive="wcs", temp=125, vdd=1.14, vcc=1.425),
    "fast": dict(process="ff", passive="bcs", temp=-40, vdd=1.26, vcc=1.575),
}
CELLS = ["bias", "refbuf", "phase_buffer", "lane_load"]
BIAS_OUTPUTS = ([f"ib_ring{k}" for k in range(4)] + [f"ib_divbuf{k}" for k in range(4)]
                + ["ib_div2", "ib_c2c"] + [f"ib_phase{k}" for k in range(8)])

START_RAMP = 2e-9
START_STOP = 40e-9
REF_PERIOD = 8e-9
CLOCK_GHZ = 2.5
# The phase buffer's coupling capacitors settle through about 100 kohm of rhigh, so the
# run is about 60 ns long and the figures come from its last cycles.
CLOCK_CYCLES = 150
MEASURED_CYCLES = 10
RING_SWING = 0.35  # single-ended, peak to peak


# MEASUREMENTS

def transition_times(time, v, low, high, rising=True):
    """Time from each low crossing to the next high crossing (swapped for falling edges)."""
    if not low < high:
        raise ValueError(f"low level {low} is not below high level {high}")
    if rising:
        starts, ends = rising_edges(time, v, low), rising_edges(time, v, high)
    else:
        starts, ends = falling_edges(time, v, high), falling_edges(time, v, low)
    durations = []
    for end in ends:
        before = starts[starts < end]
        if before.size:
            durations.append(end - before[-1])
    if not durations:
        raise ValueError("no complete transition")
    return np.array(durations)


def duty_cycle(time, v, threshold):
    """Share of each whole period spent above threshold, from rising edge to rising edge."""
    rises = rising_edges(time, v, threshold)
    falls = falling_edges(time, v, threshold)
    if rises.size < 2:
        raise ValueError("fewer than two rising edges, so no whole period")
    shares = []
    for start, stop in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < stop)]
        if inside.size != 1:
            raise ValueError(f"{inside.size} falling edges between rising edges at {start:g} and {stop:g} s")
        shares.append((inside[0] - start) / (stop - start))
    return np.array(shares)


def delays(cause, effect):
    """For each cause edge, the time to the first effect edge after it (none for trailing causes)."""
    cause = np.asarray(cause, dtype=float)
    effect = np.asarray(effect, dtype=float)
    if cause.size == 0 or effect.size == 0:
        raise ValueError("no edges to pair")
    result = []
    for edge in cause:
        later = effect[effect > edge]
        if later.size:
            result.append(later[0] - edge)
    if not result:
        raise ValueError("no effect edge follows any cause edge")
    return np.array(result)


def window_mean(time, values, start, stop):
    """Time average of a waveform over [start, stop], trapezoidal."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.size != values.size or time.size < 2:
        raise ValueError("time and values must have the same length, at least 2")
    if not np.all(np.isfinite(values)):
        raise ValueError("values hold NaN or infinite samples")
    if not (time[0] <= start < stop <= time[-1]):
        raise ValueError(f"window {start:g} to {stop:g} s is outside the run")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(grid, time, values)
    return float(np.trapezoid(samples, grid) / (stop - start))


def settling_time(time, values, final, tolerance, start=0.0):
    """Time after start from which the waveform stays within tolerance (a share) of final."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.size != values.size or time.size < 2:
        raise ValueError("time and values must have the same length, at least 2")
    if not np.all(np.isfinite(values)):
        raise ValueError("values hold NaN or infinite samples")
    if not (final > 0 and 0 < tolerance < 1):
        raise ValueError(f"final {final:g} must be positive and tolerance {tolerance:g} between 0 and 1")
    outside = np.nonzero(np.abs(values - final) > tolerance * final)[0]
    if outside.size and outside[-1] == values.size - 1:
        raise ValueError(f"waveform ends outside {tolerance:.0%} of {final:g}")
    settled = time[outside[-1] + 1] if outside.size else time[0]
    return max(settled - start, 0.0)


def overshoot_pct(values, final):
    """Highest excursion above final, in percent of final (0 when it never goes above)."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("values are empty or hold NaN or infinite samples")
    if not final > 0:
        raise ValueError(f"final {final:g} must be positive")
    return max(values.max() / final - 1, 0.0) * 100


# DECKS

def header(corner):
    models = spice.kit_root() / "libs.tech/ngspice/models"
    settings = CORNERS[corner]
    lines = [
        f".lib {models}/cornerMOSlv.lib mos_{settings['process']}",
        f".lib {models}/cornerMOShv.lib mos_{settings['process']}",
        f".lib {models}/cornerHBT.lib hbt_{settings['passive']}",
        f".lib {models}/cornerRES.lib res_{settings['passive']}",
        f".lib {models}/cornerCAP.lib cap_{settings['passive']}",
        f".temp {settings['temp']}",
        f".param vdd={settings['vdd']} vcc={settings['vcc']}",
        ".options method=trap",
    ]
    lines += [f".include {ROOT / 'build/netlist' / (cell + '.spice')}" for cell in CELLS]
    return "\n".join(lines)


def bias_deck(corner, ramp, stop, data, mixed=True):
    # Mixed loads put HBT diodes on the even outputs and NMOS diodes on the odd ones.
    # With no ramp VCC starts from the operating point, as in the other benches.
    supply = f"pwl(0 0 {ramp:g} {{vcc}})" if ramp else "{vcc}"
    lines = [f"* bias, VCC ramp {ramp:g} s", header(corner),
             f"vcc vcc 0 {supply}",
             "xbias " + " ".join(BIAS_OUTPUTS) + " vcc 0 bias"]
    for k, name in enumerate(BIAS_OUTPUTS):
        lines.append(f"vsense{k} {name} load{k} 0")
        if k % 2 or not mixed:
            lines.append(f"xload{k} load{k} load{k} 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1")
        else:
            lines.append(f"xload{k} load{k} load{k} 0 0 npn13G2 Nx=1")
    vectors = ["i(vcc)"] + [f"i(vsense{k})" for k in range(len(BIAS_OUTPUTS))] + ["v(load0)", "v(load1)"]
    step = stop / 2000
    lines += [".control", f"tran {step:g} {stop:g} 0 {step:g}",
              f"wrdata {data} " + " ".join(vectors), ".endc", ".end"]
    return "\n".join(lines) + "\n", vectors


def refbuf_deck(corner, data):
    period = REF_PERIOD
    lines = ["* refbuf from a 50 ohm source", header(corner),
             "vdd vdd 0 {vdd}",
             f"vsource source 0 pulse(0 {{vdd}} {period / 4:g} 100p 100p {period / 2 - 100e-12:g} {period:g})",
             "rsource source ref_in 50",
             "xbuffer ref_in ref vdd 0 refbuf",
             "* TDC ref and logic clock inputs, with the wire between them",
             "xwire ref 0 cparasitic C=20f",
             "xloadn 0 ref 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1",
             "xloadp vdd ref vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1",
             ".control", f"tran 1p {4 * period:g}",
             f"wrdata {data} v(ref_in) v(ref) i(vdd)", ".endc", ".end"]
    return "\n".join(lines) + "\n", ["v(ref_in)", "v(ref)", "i(vdd)"]


def buffer_deck(corner, data, clock_ghz, swing):
    # The ring node is a VCC-referenced rsil load with a switched tail, so a sine about
    # VCC - swing/2 behind the ring's own load resistor stands in for it.
    frequency = clock_ghz * 1e9
    stop = CLOCK_CYCLES / frequency
    amplitude = swing / 2
    common = f"{{vcc - {amplitude}}}"
    lines = [f"* phase_buffer and lane_load at {clock_ghz} GHz", header(corner),
             "vcc vcc 0 {vcc}", "vdd vdd 0 {vdd}",
             "vbufcc bufcc 0 {vcc}", "vbufdd bufdd 0 {vdd}",
             f"vring_p ring_p 0 sin({common} {amplitude} {frequency:g})",
             f"vring_n ring_n 0 sin({common} {-amplitude} {frequency:g})",
             "xsource_p ring_p in_p 0 rsil w=1e-6 l=34e-6 m=1 b=0",
             "xsource_n ring_n in_n 0 rsil w=1e-6 l=34e-6 m=1 b=0",
             "xbias " + " ".join(BIAS_OUTPUTS) + " vcc 0 bias"]
    for name in BIAS_OUTPUTS[:-1]:
        lines.append(f"xload_{name} {name} {name} 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1")
    lines += ["xbuffer in_p in_n phase ib_phase7 bufcc bufdd 0 phase_buffer",
              "xlanes phase s1 s2 s3 s4 0 lane_load",
              ".control", f"tran 2p {stop:g}",
              f"wrdata {data} v(in_p) v(in_n) v(phase) v(s4) i(vbufcc) i(vbufdd)", ".endc", ".end"]
    return "\n".join(lines) + "\n", ["v(in_p)", "v(in_n)", "v(phase)", "v(s4)", "i(vbufcc)", "i(vbufdd)"]


# RUNS

def simulate(text, vectors, name, folder):
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    spice.run(text, name, folder)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    return spice.read_wrdata(folder / f"{name}.dat", vectors), cpu


def output_currents(wave):
    return np.array([wave[f"i(vsense{k})"] for k in range(len(BIAS_OUTPUTS))])


def bias_figures(corner, folder):
    settings = CORNERS[corner]
    figures = {}

    # Operating point with NMOS diode loads
    text, vectors = bias_deck(corner, 0, START_STOP, "bias_op.dat", mixed=False)
    wave, _ = simulate(text, vectors, "bias_op", folder)
    final = output_currents(wave)[:, 0]
    figures["bias_op_ua_min"] = final.min() * 1e6
    figures["bias_op_ua_max"] = final.max() * 1e6

    # Start from a fast VCC ramp, against the operating point
    text, vectors = bias_deck(corner, START_RAMP, START_STOP, "bias_start.dat", mixed=False)
    wave, cpu = simulate(text, vectors, "bias_start", folder)
    currents = output_currents(wave)
    time = wave["time"]
    for share, name in ((0.1, "bias_start90_ns"), (0.01, "bias_start99_ns")):
        figures[name] = max(settling_time(time, current, level, share, START_RAMP)
                            for current, level in zip(currents, final)) * 1e9
    figures["bias_overshoot_pct"] = max(overshoot_pct(current, level) for current, level in zip(currents, final))
    figures["bias_cpu_s_per_ns"] = cpu / (START_STOP * 1e9)

    text, vectors = bias_deck(corner, 20e-9, 200e-9, "bias.dat")
    wave, _ = simulate(text, vectors, "bias", folder)
    currents = output_currents(wave)[:, -1]
    figures["bias_ua_min"] = currents.min() * 1e6
    figures["bias_ua_max"] = currents.max() * 1e6
    supply = -wave["i(vcc)"][-1]
    figures["bias_total_mw"] = supply * settings["vcc"] * 1e3
    figures["bias_core_mw"] = (supply - currents.sum()) * settings["vcc"] * 1e3
    figures["bias_load_hbt_v"] = wave["v(load0)"][-1]
    figures["bias_load_nmos_v"] = wave["v(load1)"][-1]

    text, vectors = bias_deck(corner, 100e-6, 110e-6, "bias_slow.dat")
    wave, _ = simulate(text, vectors, "bias_slow", folder)
    figures["bias_slow_ramp_ua_min"] = output_currents(wave)[:, -1].min() * 1e6
    return figures


def refbuf_figures(corner, folder):
    vdd = CORNERS[corner]["vdd"]
    text, vectors = refbuf_deck(corner, "refbuf.dat")
    wave, _ = simulate(text, vectors, "refbuf", folder)
    time, output = wave["time"], wave["v(ref)"]
    return {
        "refbuf_rise_ps": transition_times(time, output, 0.1 * vdd, 0.9 * vdd).mean() * 1e12,
        "refbuf_fall_ps": transition_times(time, output, 0.1 * vdd, 0.9 * vdd, rising=False).mean() * 1e12,
        "refbuf_delay_ps": delays(rising_edges(time, wave["v(ref_in)"], vdd / 2),
                                  rising_edges(time, output, vdd / 2)).mean() * 1e12,
        "refbuf_duty_pct": duty_cycle(time, output, vdd / 2).mean() * 100,
        "refbuf_power_uw": -window_mean(time, wave["i(vdd)"], REF_PERIOD, 4 * REF_PERIOD) * vdd * 1e6,
    }


def buffer_figures(corner, folder, clock_ghz=CLOCK_GHZ, swing=RING_SWING):
    settings = CORNERS[corner]
    vdd = settings["vdd"]
    text, vectors = buffer_deck(corner, "buffer.dat", clock_ghz, swing)
    wave, cpu = simulate(text, vectors, "buffer", folder)
    period = 1e-9 / clock_ghz
    stop = wave["time"][-1]
    start = stop - MEASURED_CYCLES * period
    keep = wave["time"] >= start - period / 2
    time = wave["time"][keep]
    s4 = wave["v(s4)"][keep]
    crossings = differential_edges(time, wave["v(in_p)"][keep], wave["v(in_n)"][keep])
    supply_power = -(window_mean(wave["time"], wave["i(vbufcc)"], start, stop) * settings["vcc"]
                     + window_mean(wave["time"], wave["i(vbufdd)"], start, stop) * vdd)
    return {
        "buffer_delay_phase_ps": delays(crossings, rising_edges(time, wave["v(phase)"][keep], vdd / 2)).mean() * 1e12,
        "buffer_delay_s4_ps": delays(crossings, rising_edges(time, s4, vdd / 2)).mean() * 1e12,
        "buffer_s4_rise_ps": transition_times(time, s4, 0.1 * vdd, 0.9 * vdd).mean() * 1e12,
        "buffer_s4_fall_ps": transition_times(time, s4, 0.1 * vdd, 0.9 * vdd, rising=False).mean() * 1e12,
        "buffer_s4_duty_pct": duty_cycle(time, s4, vdd / 2).mean() * 100,
        "buffer_s4_swing_v": s4.max() - s4.min(),
        # The 100 uA that bias sources into ib comes from VCC too.
        "buffer_power_mw": (supply_power + 100e-6 * settings["vcc"]) * 1e3,
        "buffer_cpu_s_per_ns": cpu / (stop * 1e9),
    }


def build_netlists():
    targets = [f"build/netlist/{cell}.spice" for cell in CELLS]
    result = subprocess.run(["make", "-s"] + targets, cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise spice.SimulationError(f"netlists failed:\n{result.stdout}{result.stderr}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="typ", help="typ, slow, fast or all")
    parser.add_argument("--out", default="build/dev/periphery")
    parser.add_argument("--only", choices=["bias", "refbuf", "buffer"], action="append")
    parser.add_argument("--swing", type=float, default=RING_SWING, help="ring swing in V, single-ended")
    parser.add_argument("--temp", type=float, help="override the corner's temperature")
    parser.add_argument("--vdd", type=float, help="override the corner's VDD")
    parser.add_argument("--vcc", type=float, help="override the corner's VCC")
    parser.add_argument("--clock-ghz", type=float, default=CLOCK_GHZ, help="phase_buffer input frequency")
    arguments = parser.parse_args()
    corners = list(CORNERS) if arguments.corner == "all" else [arguments.corner]
    for corner in corners:
        if corner not in CORNERS:
            parser.error(f"unknown corner {corner}")
    parts = arguments.only or ["bias", "refbuf", "buffer"]
    measures = {"bias": bias_figures, "refbuf": refbuf_figures,
                "buffer": lambda corner, folder: buffer_figures(corner, folder, arguments.clock_ghz, arguments.swing)}

    for corner in corners:
        for key in ("temp", "vdd", "vcc"):
            if getattr(arguments, key) is not None:
                CORNERS[corner][key] = getattr(arguments, key)

    build_netlists()
    for corner in corners:
        folder = (ROOT / arguments.out / corner).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        for part in parts:
            for name, value in measures[part](corner, folder).items():
                print(f"{corner}_{name} = {value:.4g}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        print(f"periphery bench failed: {error}", file=sys.stderr)
        sys.exit(1)
