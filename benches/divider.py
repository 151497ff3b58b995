#!/usr/bin/env python3
import concurrent.futures
import os
import pathlib
import re
import sys
import time

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from pheasant import spice  # noqa: E402
from pheasant.measure import falling_edges, rising_edges  # noqa: E402

ROOT = spice.ROOT
FREQUENCIES_GHZ = {"fast": (2.0, 2.75, 4.0)}   # 2.0 and 2.75 GHz elsewhere
RING_SWING = 0.35            # single-ended, peak to peak
EDGE_SHARE = 0.2             # of the input period, each edge of the ring stand-in
STEPS = 40                   # per input cycle
SETTLE_NS = 6.0              # bias start and coupling caps before the first release
RESET_NS = 1.0               # second reset pulse
# ratio, release phase as a share of the input period, whole div periods checked after the first edge
BLOCKS = [(8, 0.3, 1), (9, 0.3, 1), (10, 0.3, 1), (11, 0.3, 1), (8, 0.8, 1)]
# At 2.75 GHz the run starts from the operating point at M = 11, which once failed at slow.
BLOCKS_DOWN = [(11, 0.3, 1), (10, 0.3, 1), (9, 0.3, 1), (8, 0.3, 1), (11, 0.8, 1)]
WIDTH_WINDOW = (0.35, 0.65)  # div pulse width as a share of the counter clock period
WORKERS = 2
BIAS_OUTPUTS = ["ib_ring0", "ib_ring1", "ib_ring2", "ib_ring3", "ib_divbuf0", "ib_divbuf1",
                "ib_divbuf2", "ib_divbuf3", "ib_div2", "ib_c2c", "ib_phase0", "ib_phase1",
                "ib_phase2", "ib_phase3", "ib_phase4", "ib_phase5", "ib_phase6", "ib_phase7"]
VECTORS = ["v(clk_p)", "v(clk_n)", "v(xdivider.half)", "v(div)"]
LV_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")

# TDC LOAD
# div drives the loop's TDC (spice/tdc.sp) and one kit inverter for the logic, as in the
# top. The TDC's outputs are left open.
TDC_CELL = "tdc"
TDC_OUTPUTS = [f"q{bit}" for bit in range(8, -1, -1)] + ["done"]


def tdc_instance():
    return f"xtdc ref div {' '.join(TDC_OUTPUTS)} vdd 0 {TDC_CELL}"


# RESET TIMES
# One transient a frequency steps through every ratio, each released once from reset,
# and releases the first ratio a second time at another phase of the input clock.

def schedule(period, order=BLOCKS):
    """(ratio, phase, periods, assert, release, end) of each block; the ratio changes in reset."""
    blocks, asserted, hold = [], 0.0, SETTLE_NS * 1e-9
    for ratio, phase, periods in order:
        release = (np.ceil((asserted + hold) / period) + phase) * period
        end = release + (periods + 1) * 2 * ratio * period + 4 * period
        blocks.append((ratio, phase, periods, asserted, release, end))
        asserted, hold = end, RESET_NS * 1e-9
    return blocks


# NETLIST WALK

subcircuits = spice.subcircuits


def lv_devices(cells, top_line):
    """Terminal nets (d, g, s, b) of every sg13_lv device below one instance line, as ngspice names them."""
    devices = [(name, nets) for name, nets, _ in spice.devices_below(cells, top_line, LV_MODELS)]
    for name, nets in devices:
        if len(nets) != 4:
            raise ValueError(f"{name} has {len(nets)} terminals")
    return devices


def terminal_pairs(devices):
    """Distinct net pairs across the terminals of the devices, with one device that has each."""
    pairs = {}
    for name, nets in devices:
        for i in range(4):
            for j in range(i + 1, 4):
                a, b = sorted((nets[i], nets[j]))
                if a != b:
                    pairs.setdefault((a, b), name)
    return pairs


def pair_control(pairs):
    """ngspice control lines that print the largest |v(a) - v(b)| of each pair over the run."""
    lines = []
    for index, (a, b) in enumerate(pairs):
        left = f"v({a})" if a != "0" else "0"
        right = f"v({b})" if b != "0" else "0"
        lines.append(f"let lvpair{index} = vecmax(abs({left} - {right}))")
        lines.append(f"echo lvpair {index} $&lvpair{index}")
    return lines


def worst_pair(pairs, runs):
    """Largest terminal voltage over every run and the pair that saw it."""
    if not runs:
        raise ValueError("no run to take the largest terminal voltage from")
    best = max((value, index) for run in runs for index, value in enumerate(run))
    return best[0], pairs[best[1]]


def read_pairs(log_text, count):
    values = {}
    for match in re.finditer(r"^lvpair (\d+) (\S+)\s*$", log_text, re.MULTILINE):
        values[int(match.group(1))] = float(match.group(2))
    if sorted(values) != list(range(count)):
        raise ValueError(f"read {len(values)} of {count} terminal voltages from the log")
    return [values[index] for index in range(count)]


# DECK

def _logic_pwl(changes, vdd="{vdd}"):
    """PWL text of a line that leaves through a kit inverter: changes are (time, level) of the line."""
    ramp = 50e-12
    current, points = changes[0][1], []
    for moment, level in changes[1:]:
        if level != current:
            old, new = (vdd, "0") if level else ("0", vdd)
            points += [f"{moment:g} {old}", f"{moment + ramp:g} {new}"]
            current = level
    return f"pwl(0 {'0' if changes[0][1] else vdd} " + " ".join(points) + ")"


def ring_source(name, node, first, second, period):
    """From first to second and back once a period, with edges of EDGE_SHARE of it and
    second left at half a period, as pulse() draws it."""
    # A pulse source sets a breakpoint at each corner, where ngspice cuts the step to a
    # tenth and drops to first order, so the four corners of every cycle took a third
    # more time points than the step limit alone. A B source sets none.
    phase = f"(time / {period:g} - floor(time / {period:g}))"
    fall = 0.5 + EDGE_SHARE
    shape = f"max(0, min(1, min({phase} / {EDGE_SHARE:g}, ({fall:g} - {phase}) / {EDGE_SHARE:g})))"
    return f"{name} {node} 0 v = ({first}) + (({second}) - ({first})) * {shape}"


def deck(frequency_ghz, control):
    period = 1e-9 / frequency_ghz
    blocks = schedule(period, BLOCKS_DOWN if frequency_ghz == 2.75 else BLOCKS)
    stop = blocks[-1][5]

    # restart and ratio lines as the logic drives them; the ratio moves 0.2 ns into each reset
    rst = [(0.0, 1)]
    m1, m0 = [(0.0, (blocks[0][0] - 8) >> 1 & 1)], [(0.0, (blocks[0][0] - 8) & 1)]
    for ratio, _, _, asserted, release, _ in blocks:
        if asserted > 0:
            rst.append((asserted, 1))
            m1.append((asserted + 0.2e-9, (ratio - 8) >> 1 & 1))
            m0.append((asserted + 0.2e-9, (ratio - 8) & 1))
        rst.append((release, 0))

    high, low = "{vcc}", f"{{vcc - {RING_SWING:g}}}"
    ref_period = 2 * blocks[0][0] * period
    ref = f"0 {{vdd}} {blocks[0][4] + 0.5 * ref_period:g} 50p 50p {ref_period / 2 - 50e-12:g} {ref_period:g}"
    includes = [spice.signoff_includes(), f".include {spice.stdcell_netlist()}",
                f".include {ROOT / 'spice/divider.sp'}", f".include {ROOT / 'spice/tdc.sp'}"]
    lines = [f"* divider at {frequency_ghz} GHz, every ratio"] + includes + [
        "vcc vcc 0 {vcc}",
        "vdd vdd 0 {vdd}",
        "xbias " + " ".join(BIAS_OUTPUTS) + " vcc 0 bias",
    ]
    for name in BIAS_OUTPUTS:
        if name not in ("ib_divbuf0", "ib_div2", "ib_c2c"):
            lines.append(f"xload_{name} {name} {name} 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1")

    # ring node stand-in: the ring's own rsil load as source impedance
    lines += [
        ring_source("bring_p", "ring_p", low, high, period),
        ring_source("bring_n", "ring_n", high, low, period),
        "xsource_p ring_p in_p 0 rsil w=1e-6 l=34e-6 m=1 b=0",
        "xsource_n ring_n in_n 0 rsil w=1e-6 l=34e-6 m=1 b=0",
        "xbuf in_p in_n clk_p clk_n ib_divbuf0 vcc 0 divbuf",
        # logic drivers of the restart and the ratio
        f"vrst rst_source 0 {_logic_pwl(rst)}",
        f"vm1 m1_source 0 {_logic_pwl(m1)}",
        f"vm0 m0_source 0 {_logic_pwl(m0)}",
        "xrst_drive div_rst rst_source vdd 0 sg13g2_inv_2",
        "xm1_drive m1 m1_source vdd 0 sg13g2_inv_2",
        "xm0_drive m0 m0_source vdd 0 sg13g2_inv_2",
        DIVIDER_LINE,
        # reference through refbuf from a 50 ohm source
        f"vref ref_source 0 pulse({ref})",
        "xref_source ref_source ref_in 0 rsil w=2e-6 l=14e-6 m=1 b=0",
        "xrefbuf ref_in ref vdd 0 refbuf",
        tdc_instance(),
        "xlogic_load div_logic div vdd 0 sg13g2_inv_1",
        # rshunt and itl4 carry the VBIC HBTs of divbuf and div2 through the releases at fast,
        # where trap alone stopped with a time step too small
        ".options method=trap rshunt=1e9 itl4=50",
        ".control",
        f"tran {period / STEPS:g} {stop:g} 0 {period / STEPS:g}",
        "wrdata divider.dat " + " ".join(VECTORS),
    ] + control + [
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", blocks


DIVIDER_LINE = "xdivider clk_p clk_n m1 m0 div_rst div ib_div2 ib_c2c vcc vdd 0 divider"


# MEASUREMENTS

def _edges(name, values):
    edges = np.asarray(values, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise ValueError(f"{name} must be finite, increasing edge times")
    return edges


def count_release(clock_edges, rises, falls, ratio, periods, asserted, release, end, period):
    """Miscounts, first-edge latency in input cycles and pulse widths of div after one release.

    Every div period must hold exactly 2 M input cycles, and the given number of them must
    follow the first edge before the end; a div edge in reset or a missing period is a
    miscount too. Widths are in counter clock periods (two input periods).
    """
    clock_edges = _edges("clock edges", clock_edges)
    rises = _edges("div rising edges", rises)
    falls = _edges("div falling edges", falls)
    quiet_from = asserted + 0.5e-9 if asserted > 0 else release - 2e-9
    miscounts = int(np.sum((rises > quiet_from) & (rises < release)))
    after = rises[(rises > release) & (rises < end)]
    if after.size == 0:
        return miscounts + periods, None, []
    for start, stop in zip(after[:-1], after[1:]):
        cycles = np.sum((clock_edges > start) & (clock_edges <= stop))
        if cycles != 2 * ratio:
            miscounts += 1
    miscounts += max(0, periods - (after.size - 1))
    widths = []
    for rise in after:
        later = falls[falls > rise]
        widths.append((later[0] - rise) / (2 * period) if later.size else np.inf)
    return miscounts, (after[0] - release) / period, widths


def restart_spread(latencies):
    """Spread of the first-edge latencies, in input cycles; None if a release gave no edge."""
    if not latencies or any(latency is None for latency in latencies):
        return None
    return max(latencies) - min(latencies)


def moved_restarts(first_edges):
    """Groups of releases whose first div edge does not land on one input cycle.

    The first three prescaler cycles after a release take their mode from m1 alone, so
    every release of a ratio with the same m1, at either phase and after any earlier
    ratio, must give its first edge within one input cycle of the others. first_edges
    holds (ratio, latency in input cycles or None).
    """
    groups = {}
    for ratio, latency in first_edges:
        groups.setdefault((ratio - 8) >> 1, []).append(latency)
    moved = 0
    for latencies in groups.values():
        spread = restart_spread(latencies)
        if len(latencies) > 1 and (spread is None or spread >= 1.0):
            moved += 1
    return moved


def bad_widths(widths):
    low, high = WIDTH_WINDOW
    return sum(1 for width in widths if not low <= width <= high)


# RUNS

def run_frequency(folder, frequency_ghz, vdd, pairs):
    name = f"divider_{frequency_ghz:g}ghz"
    work = folder / name
    text, blocks = deck(frequency_ghz, pair_control(pairs))
    method = "trap"
    try:
        log = spice.run(text, name, work)
    except spice.SimulationError as error:
        # A time step stall in div2's HBTs after a release (fast, 2.75 GHz) goes away with
        # Gear integration, so a stalled run is repeated once that way and says so.
        if "timestep too small" not in str(error).lower():
            raise
        method = "gear"
        text = text.replace(".options method=trap", ".options method=gear maxord=2")
        log = spice.run(text, name, work)
    waves = spice.read_wrdata(work / "divider.dat", VECTORS)
    (work / "divider.dat").unlink()
    lv = read_pairs(log.read_text(errors="replace"), len(pairs))

    time_s = waves["time"]
    period = 1e-9 / frequency_ghz
    clock_edges = rising_edges(time_s, waves["v(clk_p)"] - waves["v(clk_n)"], 0.0)
    try:
        rises = rising_edges(time_s, waves["v(div)"], vdd / 2)
        falls = falling_edges(time_s, waves["v(div)"], vdd / 2)
    except ValueError:
        rises, falls = np.array([]), np.array([])

    results = []
    for ratio, phase, periods, asserted, release, end in blocks:
        missed, latency, widths = count_release(clock_edges, rises, falls, ratio, periods,
                                                asserted, release, end, period)
        results.append({"ratio": ratio, "phase": phase, "miscounts": missed,
                        "latency": latency, "widths": widths})

    results[-1]["miscounts"] += moved_restarts([(result["ratio"], result["latency"]) for result in results])
    return {"ghz": frequency_ghz, "blocks": results, "lv": lv, "method": method}


def main():
    folder = spice.run_dir()
    corner = os.environ["SIGNOFF_CORNER"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    workers = max(1, min(WORKERS, int(os.environ.get("PHEASANT_WORKERS", WORKERS))))
    started = time.process_time()

    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    cells = subcircuits(netlist + "\n" + (ROOT / "spice/divider.sp").read_text())
    devices = lv_devices(cells, DIVIDER_LINE)
    pairs = terminal_pairs(devices)
    pair_list = list(pairs)

    frequencies = FREQUENCIES_GHZ.get(corner, (2.0, 2.75))
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        runs = list(pool.map(lambda ghz: run_frequency(folder, ghz, vdd, pair_list), frequencies))

    miscounts, widths = 0, []
    with open(folder / "divider_bench.log", "w") as log:
        log.write(f"{len(devices)} sg13_lv devices, {len(pairs)} terminal pairs\n")
        for run in runs:
            period_ns = 1 / run["ghz"]
            top = int(np.argmax(run["lv"]))
            log.write(f"{run['ghz']:g} GHz ({run['method']}): largest lv voltage {run['lv'][top]:.3f} V "
                      f"on {pair_list[top]} ({pairs[pair_list[top]]})\n")
            for block in run["blocks"]:
                miscounts += block["miscounts"]
                widths += block["widths"]
                shares = [width for width in block["widths"] if np.isfinite(width)]
                first = "none" if block["latency"] is None else f"{block['latency'] * period_ns:.3f} ns"
                width = (f"{min(shares) * 2 * period_ns:.3f} to {max(shares) * 2 * period_ns:.3f} ns"
                         if shares else "none")
                log.write(f"  M = {block['ratio']}, release at {block['phase']:g}: "
                          f"miscounts {block['miscounts']}, first edge {first} after release, "
                          f"width {width}\n")
    lv_max, (node_a, node_b) = worst_pair(pair_list, [run["lv"] for run in runs])
    finite = [width for width in widths if np.isfinite(width)]

    children = os.times()
    cpu_s = time.process_time() - started + children.children_user + children.children_system
    print(f"miscounts = {miscounts}")
    print(f"bad_pulses = {bad_widths(widths)}")
    print(f"lv_max_v = {lv_max:.4f}")
    print(f"width_min_share = {min(finite) if finite else 0.0:.4f}")
    print(f"width_max_share = {max(finite) if finite else 0.0:.4f}")
    print(f"cpu_s = {cpu_s:.1f}")
    print(f"largest lv voltage between {node_a} and {node_b} ({pairs[(node_a, node_b)]})", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, KeyError) as error:
        print(f"divider bench failed: {error}", file=sys.stderr)
        sys.exit(1)
