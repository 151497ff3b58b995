#!/usr/bin/env python3
import os
import sys
import time
import pathlib

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from pheasant import spice
from pheasant.measure import rising_edges, frequency_ghz

FREQUENCIES_GHZ = [2.0, 2.75, 4.0]
REQUIRED_GHZ = {"fast": 4.0}       # highest frequency that must divide, 2.75 elsewhere
POWER_GHZ = 2.75
RING_SWING = 0.35            # single-ended, peak to peak
STEPS = 50                   # per input cycle
SUPPLY_RAMP_NS = 2.0         # from 0 V, since the DC solve at slow and -40 C finds no operating point with the supplies up
SETTLE_NS = 16.0             # supply ramp, bias start and coupling caps before the first release
RUN_CYCLES = 24              # input cycles after each release
RESET_NS = 1.0               # second reset pulse
PHASES = (0.3, 0.8, 0.3)     # release points as a share of the input period
BIAS_OUTPUTS = ["ib_ring0", "ib_ring1", "ib_ring2", "ib_ring3", "ib_divbuf0", "ib_divbuf1",
                "ib_divbuf2", "ib_divbuf3", "ib_div2", "ib_c2c", "ib_phase0", "ib_phase1",
                "ib_phase2", "ib_phase3", "ib_phase4", "ib_phase5", "ib_phase6", "ib_phase7"]
VECTORS = ["v(clk_p)", "v(clk_n)", "v(half_p)", "v(half_n)", "v(half)", "v(rst)",
           "i(vccdiv)", "i(vdddiv)"]


# RESET TIMES

def releases(period):
    """(assert, release) times of rst, each release at its share of the input period."""
    schedule, asserted, hold = [], 0.0, SETTLE_NS * 1e-9
    for phase in PHASES:
        release = (np.ceil((asserted + hold) / period) + phase) * period
        schedule.append((asserted, release))
        asserted, hold = release + RUN_CYCLES * period, RESET_NS * 1e-9
    return schedule, asserted


# DECK

def deck(frequency_ghz, method="trap"):
    period = 1e-9 / frequency_ghz
    edge = 0.2 * period
    schedule, stop = releases(period)
    ramp = 50e-12
    high, low = "0", "{-vdd}"
    points = []
    for asserted, release in schedule:
        if asserted > 0:
            points += [f"{asserted:g} {low}", f"{asserted + ramp:g} {high}"]
        points += [f"{release:g} {high}", f"{release + ramp:g} {low}"]
    ramp_s = SUPPLY_RAMP_NS * 1e-9
    pulse = f"{edge:g} {edge:g} {period / 2 - edge:g} {period:g}"
    lines = [
        f"* div2 at {frequency_ghz} GHz",
        spice.signoff_includes(),
        spice.ramped("vcc", "vcc", 0, "{vcc}", ramp_s),
        spice.ramped("vdd", "vdd", 0, "{vdd}", ramp_s),
        spice.ramped("vccdiv", "vccdiv", 0, "{vcc}", ramp_s),
        spice.ramped("vdddiv", "vdddiv", 0, "{vdd}", ramp_s),
        "xbias " + " ".join(BIAS_OUTPUTS) + " vcc 0 bias",
    ]
    for name in BIAS_OUTPUTS:
        if name not in ("ib_divbuf0", "ib_div2", "ib_c2c"):
            lines.append(f"xload_{name} {name} {name} 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1")

    # ring node stand-in: the ring's own rsil load as source impedance
    # The ring and rst sources sit on the supply nodes, so that they follow the supply ramp.
    lines += [
        f"vring_p ring_p vcc pulse({-RING_SWING:g} 0 0 {pulse})",
        f"vring_n ring_n vcc pulse(0 {-RING_SWING:g} 0 {pulse})",
        "xsource_p ring_p in_p 0 rsil w=1e-6 l=34e-6 m=1 b=0",
        "xsource_n ring_n in_n 0 rsil w=1e-6 l=34e-6 m=1 b=0",
        "xbuf in_p in_n clk_p clk_n ib_divbuf0 vcc 0 divbuf",
        f"vrst rst_source vdd pwl(0 {high} " + " ".join(points) + ")",
        "xrst rst_source rst 0 rppd w=1e-6 l=3.6e-6 m=1 b=0",
        "xdiv2 clk_p clk_n rst half_p half_n ib_div2 vccdiv vdddiv 0 div2",
        "xc2c half_p half_n half ib_c2c vcc vdd 0 cml2cmos",
        # the counter as cml2cmos's load, at M = 11
        "xcounter half vdd vdd rst div vdd 0 counter",
        f".options method={method}",
        ".control",
        f"tran {period / STEPS:g} {stop:g} 0 {period / STEPS:g}",
        "wrdata div2.dat " + " ".join(VECTORS),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", schedule, stop


# MEASUREMENTS

def _edges(name, values):
    edges = np.asarray(values, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise ValueError(f"{name} must be finite, increasing edge times")
    return edges


def check_division(clock_edges, out_edges, start, stop, period):
    """Output edges in [start, stop] must come exactly every two input periods."""
    clock_edges = _edges("clock edges", clock_edges)
    out_edges = _edges("output edges", out_edges)
    inside = out_edges[(out_edges > start) & (out_edges < stop)]
    clocks = clock_edges[(clock_edges > start) & (clock_edges < stop)]
    if inside.size < 4 or clocks.size < 8:
        return False
    gaps = np.diff(inside) / period
    if np.any(np.abs(gaps - 2.0) > 0.1):
        return False
    ratio = frequency_ghz(clocks) / frequency_ghz(inside)
    return abs(ratio - 2.0) < 0.01


def restart_latency(out_edges, release, period, quiet_from):
    """Input cycles from release to the first output edge.

    None if the output moved in reset, or if the first period after release is a
    runt or lost an edge. A release close to the clock edge that decides the first
    output edge stretches that period a little, so it gets a quarter cycle of slack.
    """
    out_edges = _edges("output edges", out_edges)
    if np.any((out_edges > quiet_from) & (out_edges < release)):
        return None
    after = out_edges[out_edges > release]
    if after.size < 2 or abs((after[1] - after[0]) / period - 2.0) > 0.25:
        return None
    return (after[0] - release) / period


def same_restart(latencies, phases):
    """Releases at the same phase restart alike, and every first edge lands on the same clock phase."""
    if len(latencies) != len(phases) or any(latency is None for latency in latencies):
        return False
    for i in range(len(phases)):
        for j in range(i):
            if phases[i] == phases[j] and abs(latencies[i] - latencies[j]) > 0.1:
                return False
            spread = abs((latencies[i] + phases[i]) - (latencies[j] + phases[j])) % 1.0
            if min(spread, 1.0 - spread) > 0.2:
                return False
    return True


# RUNS

def run_frequency(folder, frequency_ghz, vdd):
    text, schedule, stop = deck(frequency_ghz)
    try:
        spice.run(text, f"div2_{frequency_ghz:g}ghz", folder)
    except spice.SimulationError as error:
        # A latch that hangs near its balance point can stall trap; Gear damps it.
        if "timestep too small" not in str(error).lower():
            raise
        print(f"div2 at {frequency_ghz:g} GHz stalled with trap, repeated with gear", file=sys.stderr)
        text, schedule, stop = deck(frequency_ghz, "gear")
        spice.run(text, f"div2_{frequency_ghz:g}ghz_gear", folder)
    waves = spice.read_wrdata(folder / "div2.dat", VECTORS)
    (folder / "div2.dat").rename(folder / f"div2_{frequency_ghz:g}ghz.dat")
    time_s = waves["time"]
    period = 1e-9 / frequency_ghz

    clock_edges = rising_edges(time_s, waves["v(clk_p)"] - waves["v(clk_n)"], 0.0)
    try:
        out_edges = rising_edges(time_s, waves["v(half)"], vdd / 2)
    except ValueError:
        out_edges = np.array([])

    # each run of RUN_CYCLES after a release, and its restart
    ends = [asserted for asserted, _ in schedule[1:]] + [stop]
    divided, latencies = True, []
    for (asserted, release), end in zip(schedule, ends):
        divided &= check_division(clock_edges, out_edges, release + 4 * period, end, period)
        quiet_from = asserted + 0.5e-9 if asserted > 0 else release - 2e-9
        latencies.append(restart_latency(out_edges, release, period, quiet_from))
    restarted = same_restart(latencies, PHASES)

    first_release, first_end = schedule[0][1], ends[0]
    window = (time_s > first_release + 4 * period) & (time_s < first_end)
    supply_w = -(np.mean(waves["i(vccdiv)"][window]) * float(os.environ["SIGNOFF_VCC"])
                 + np.mean(waves["i(vdddiv)"][window]) * vdd)
    return divided and restarted, latencies, supply_w


def main():
    folder = spice.run_dir()
    vdd = float(os.environ["SIGNOFF_VDD"])
    started = time.process_time()
    log = open(folder / "div2_bench.log", "w")

    required_ghz = REQUIRED_GHZ.get(os.environ["SIGNOFF_CORNER"], 2.75)
    failures, passed, power_mw, latency = 0, [], None, None
    for frequency in FREQUENCIES_GHZ:
        ok, latencies, supply_w = run_frequency(folder, frequency, vdd)
        restarts = ", ".join("none" if value is None else f"{value:.3f}" for value in latencies)
        log.write(f"{frequency} GHz: divides {ok}, restart cycles {restarts}, "
                  f"div2 {supply_w * 1e3:.3f} mW\n")
        if ok:
            passed.append(frequency)
        elif frequency <= required_ghz:
            failures += 1
        if frequency == POWER_GHZ:
            power_mw = supply_w * 1e3
            latency = latencies[0]
    log.close()

    children = os.times()
    cpu_s = time.process_time() - started + children.children_user + children.children_system
    print(f"fail_count = {failures}")
    print(f"f_max_ok_ghz = {max(passed) if passed else 0.0:g}")
    print(f"power_mw = {power_mw:.3f}")
    if latency is not None:
        print(f"restart_cycles = {latency:.3f}")
    print(f"cpu_s = {cpu_s:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, KeyError) as error:
        print(f"div2 bench failed: {error}", file=sys.stderr)
        sys.exit(1)
