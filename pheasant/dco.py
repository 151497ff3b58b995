import concurrent.futures
import os
import pathlib
import re
import resource

import numpy as np

from pheasant import measure, spice

ROOT = spice.ROOT
BANDS = 16
UNITS = 15
CODES = 256

# FREQUENCY ESTIMATE
# Band 0 is the lowest frequency. The estimate sets the time step and the hold times
# only; every figure comes from the run. Process speed is given at 27 C and scaled by
# the rsil loads' temperature coefficient, so a crossing at -40 C gets its own step.
TYP_CENTRE_GHZ = 1.195
BAND_RATIO = 1.091
FINE_RANGE = 0.18       # share of the centre from code 0 to code 255
PROCESS_SPEED = {"typ": 1.0, "slow": 0.79, "fast": 1.33}
# The ring is HBTs, rsil and MIM plates, so its speed follows the passives' corner, not
# the MOS process: ss with bcs passives runs near the fast corner's speed.
PASSIVES_SPEED = {"typ": "typ", "wcs": "slow", "bcs": "fast"}
PASSIVES = re.compile(r"^\.lib\s+\S*corner(RES|CAP|HBT)\.lib\s+(?:res|cap|hbt)_(typ|wcs|bcs)(?:_\w+)?\s*$",
                      re.IGNORECASE | re.MULTILINE)
RSIL_TC = 3.1e-3

# TIMING
STEPS_PER_CYCLE = 56    # on the estimate; every counted cycle must get at least 50
MIN_STEPS = 50
START_PULSE = "0.1n 0 0.2n 0.5m 0.3n 0"  # 50 fC into p0 and out of p4
START_NS = 2.0          # start-up and the first hold's settling, before two cycles more
BAND_SETTLE_NS = 1.0
CODE_SETTLE_NS = 0.6     # tail and feed-forward pair, about 0.8 ns to 0.01% at fast
SETTLE_CYCLES = 2
MEASURE_CYCLES = 4      # counted at the end of every hold
HOLD_MARGIN = 1.12      # the ring may run slower than its estimate
LINE_EDGE_NS = 0.1
LINE_OHMS = 100
GROUP_RATIO = 1.1       # widest spread of estimated frequency in one transient
DRIFT_LIMIT_PCT = 0.067  # between the halves of a counted window, 0.1% over three cycles

# SAVED NODES
RING_NODES = [f"p{k}" for k in range(8)]
SUPPLY_VECTORS = [("ivcc", "i(vvcc)"), ("ivdd", "i(vvdd)"), ("vcc", "v(vcc)"), ("vdd", "v(vdd)")]
JUNCTION_CELLS = ("ring_stage", "divbuf", "phase_buffer")
HBT_MODEL = "npn13g2"


# CONTROL LINES

def band_lines(band):
    """Thermometer lines b0..b14 for a band; unit k is in when k < 15 - band."""
    if int(band) != band or not 0 <= band < BANDS:
        raise ValueError(f"band must be 0..{BANDS - 1}, got {band}")
    return [1 if k < UNITS - band else 0 for k in range(UNITS)]


def code_bits(code):
    """DAC lines d0..d7 of a binary code."""
    if int(code) != code or not 0 <= code < CODES:
        raise ValueError(f"DAC code must be 0..{CODES - 1}, got {code}")
    return [(int(code) >> k) & 1 for k in range(8)]


# SCHEDULE

def speed(corner="typ", temp=None):
    """Speed against typ at 27 C; a corner not listed is taken at the speed of typ."""
    process = PROCESS_SPEED.get(corner, 1.0)
    if temp is None:
        temp = {"slow": 125, "fast": -40}.get(corner, 27)
    return process / (1 + RSIL_TC * (float(temp) - 27))


def passives_corner(header):
    """The speed estimate's corner for the passives' corner named in a model header."""
    found = {kind.upper(): corner.lower() for kind, corner in PASSIVES.findall(header)}
    if set(found) != {"RES", "CAP", "HBT"}:
        raise ValueError(f"the model header names passives' corners for {sorted(found)}, not for res, cap and hbt")
    if len(set(found.values())) != 1:
        raise ValueError(f"the passives' corners differ ({found}), so the ring's speed has no estimate")
    return PASSIVES_SPEED[found["RES"]]


def estimate_ghz(band, corner="typ", temp=None, code=128):
    """Expected frequency of a band at a code."""
    return TYP_CENTRE_GHZ * BAND_RATIO ** band * (1 + FINE_RANGE * (code / 255 - 0.5)) * speed(corner, temp)


def _check_points(points):
    points = [(int(band), int(code)) for band, code in points]
    if not points:
        raise ValueError("no (band, code) points to run")
    for band, code in points:
        band_lines(band)
        code_bits(code)
    if len(set(points)) != len(points):
        raise ValueError("a (band, code) point is listed twice")
    return points


def group_points(points, corner="typ", temp=None, ratio=GROUP_RATIO):
    """Split points into transients of neighbouring bands, bands and codes rising in each."""
    points = sorted(_check_points(points))
    groups, current = [], []
    for band, code in points:
        if current and estimate_ghz(band, corner, temp, code) > ratio * estimate_ghz(current[0][0], corner, temp, current[0][1]):
            groups.append(current)
            current = []
        current.append((band, code))
    groups.append(current)
    return groups


def schedule(points, corner="typ", temp=None, steps_per_cycle=STEPS_PER_CYCLE):
    """Hold times of one transient: a list of (band, code, start, count_from, stop) in s, and tmax."""
    fastest = max(estimate_ghz(band, corner, temp, code) for band, code in points)
    step = 1e-9 / fastest / steps_per_cycle
    segments, time, previous = [], 0.0, None
    for band, code in points:
        period = 1e-9 / estimate_ghz(band, corner, temp, code)
        if previous is None:
            settle = START_NS * 1e-9 + SETTLE_CYCLES * period
        elif previous != band:
            settle = BAND_SETTLE_NS * 1e-9 + SETTLE_CYCLES * period
        else:
            settle = CODE_SETTLE_NS * 1e-9 + SETTLE_CYCLES * period
        stop = time + settle + HOLD_MARGIN * (MEASURE_CYCLES + 1) * period
        segments.append((band, code, time, time + settle, stop))
        time, previous = stop, band
    return segments, step


# DECK

def _line_source(name, levels, segments):
    """PWL of a control line: each hold's level, changed with a real edge at its start."""
    pairs = [(0.0, levels[0])]
    for level, segment in zip(levels[1:], segments[1:]):
        if level != pairs[-1][1]:
            start = segment[2]
            pairs += [(start, pairs[-1][1]), (start + LINE_EDGE_NS * 1e-9, level)]
    text = " ".join(f"{t:.6g} {'{vdd}' if v else '0'}" for t, v in pairs)
    return [f"v{name} {name}_source 0 pwl({text})", f"r{name} {name}_source {name} {LINE_OHMS}"]


def oscillator_line():
    return ("xdco p0 p1 p2 p3 p4 p5 p6 p7 div_p div_n "
            + " ".join(f"b{k}" for k in range(14, -1, -1)) + " "
            + " ".join(f"d{k}" for k in range(7, -1, -1)) + " "
            + " ".join(f"ib{k}" for k in range(8)) + " vcc vdd 0 dco")


def phase_line(k):
    return f"xphase{k} p{k} p{(k + 4) % 8} phase{k} ib_phase{k} vcc_load vdd_load 0 phase_buffer"


def saved_vectors(nodes=()):
    """(name, ngspice vector) of everything a run writes: ring nodes, supplies, then extra nodes."""
    vectors = [(node, f"v({node})") for node in RING_NODES] + SUPPLY_VECTORS
    named = {name for name, _ in vectors}
    for node in nodes:
        if node == "0":
            continue
        if node not in named:
            vectors.append((node, f"v({node})"))
            named.add(node)
    return vectors


def deck(includes, segments, step, probe="wave.txt", nodes=()):
    """ngspice deck of the DCO with its real loads and bias, stepped through its holds."""
    stop = segments[-1][4]
    lines = ["* DCO stepped through bands and codes", includes, f".include {ROOT / 'spice' / 'dco.sp'}"]

    # Every supply is up from the operating point, so the band bank's plates start at VSS.
    lines += ["* SUPPLIES",
              "vvcc vcc_source 0 {vcc}",
              "rvcc vcc_source vcc 0.5",
              "vvdd vdd_source 0 {vdd}",
              "rvdd vdd_source vdd 0.5",
              "vvcc_load vcc_load 0 {vcc}",
              "vvdd_load vdd_load 0 {vdd}"]

    lines.append("* BAND AND DAC LINES")
    bands = [band_lines(segment[0]) for segment in segments]
    codes = [code_bits(segment[1]) for segment in segments]
    for k in range(UNITS):
        lines += _line_source(f"b{k}", [lines_[k] for lines_ in bands], segments)
    for k in range(8):
        lines += _line_source(f"d{k}", [bits[k] for bits in codes], segments)

    # The divider's two bias inputs are its own reference diodes, kit devices of div2's
    # and cml2cmos's sizes.
    phases = " ".join(f"ib_phase{k}" for k in range(8))
    lines += ["* BIAS",
              "xbias ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib_div2 ib_c2c " + phases + " vcc_load 0 bias",
              "xref_div2 ib_div2 ib_div2 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1",
              "xref_c2c ib_c2c ib_c2c 0 0 sg13_lv_nmos w=1u l=0.26u ng=1 m=1"]

    lines += ["* OSCILLATOR",
              oscillator_line(),
              "* DIVIDER INPUT",
              "xcdivp div_p 0 cap_cmim w=4.4e-6 l=4.4e-6",
              "xcdivn div_n 0 cap_cmim w=4.4e-6 l=4.4e-6",
              "* PHASE BUFFERS AND LANES"]
    for k in range(8):
        lines.append(phase_line(k))
        lines.append(f"xlane{k} phase{k} lane{k}_s1 lane{k}_s2 lane{k}_s3 lane{k}_s4 0 lane_load")

    # A charge pulse into the ring starts it from its balanced operating point. The supply
    # and the bias stay where the operating point put them, so the ring is not left to
    # creep while they settle, as it did after a kick from a VCC step.
    lines += ["* START", f"istart p4 p0 pwl(0 0 {START_PULSE})"]

    # The save list follows the options line, where the noise runs cut this deck.
    vectors = " ".join(vector for _, vector in saved_vectors(nodes))
    lines += [".options method=trap klu",
              f".save {vectors}",
              f".tran {step:.4g} {stop:.4g} 0 {step:.4g}",
              ".control",
              "run",
              f"wrdata {probe} {vectors}",
              "quit",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def cells_missing(includes, names=("bias", "ring_stage", "divbuf", "phase_buffer", "lane_load")):
    """Cells that the included netlists do not define."""
    found = set()
    for line in includes.splitlines():
        if line.lower().startswith(".include"):
            path = pathlib.Path(line.split(None, 1)[1].strip().strip("'\""))
            if not path.is_file():
                raise spice.SimulationError(f"included netlist {path} does not exist")
            for text in path.read_text(errors="replace").lower().splitlines():
                if text.startswith(".subckt"):
                    found.add(text.split()[1])
    return [name for name in names if name not in found]


def included_cells(includes):
    """Subcircuits of every included netlist and of the DCO's own level."""
    texts = []
    for line in includes.splitlines():
        if line.lower().startswith(".include"):
            path = pathlib.Path(line.split(None, 1)[1].strip().strip("'\""))
            if not path.is_file():
                raise spice.SimulationError(f"included netlist {path} does not exist")
            texts.append(path.read_text(errors="replace"))
    texts.append((ROOT / "spice" / "dco.sp").read_text())
    return spice.subcircuits("\n".join(texts))


def hbt_junctions(cells):
    """(device, base, collector, cell) of every npn13G2 in the ring stages, divider buffers
    and phase buffers, one device for each distinct pair of nets."""
    for cell in JUNCTION_CELLS:
        if cell not in cells:
            raise spice.SimulationError(f"no subcircuit {cell} to find its HBTs in")
        if not any([word for word in words if "=" not in word][-1] == HBT_MODEL for words in cells[cell][1]):
            raise spice.SimulationError(f"{cell} holds no {HBT_MODEL}")
    devices = spice.devices_below(cells, oscillator_line(), [HBT_MODEL])
    for k in range(8):
        devices += spice.devices_below(cells, phase_line(k), [HBT_MODEL])
    pairs = {}
    for name, nets, cell in devices:
        if len(nets) != 4:
            raise spice.SimulationError(f"{name} has {len(nets)} terminals, an {HBT_MODEL} has four")
        if cell not in JUNCTION_CELLS:
            raise spice.SimulationError(f"{name} lies in {cell}, outside the cells whose HBTs are read")
        collector, base = nets[0], nets[1]
        if base != collector:
            pairs.setdefault((base, collector), (name, cell))
    return [(name, base, collector, cell) for (base, collector), (name, cell) in pairs.items()]


def junction_nodes(junctions):
    return sorted({net for _, base, collector, _ in junctions for net in (base, collector)} - {"0"})


# WAVEFORMS

def read_wave(path, nodes=()):
    return spice.read_wrdata(path, [name for name, _ in saved_vectors(nodes)])


def _node(wave, node):
    if node == "0":
        return np.zeros(wave["time"].size)
    if node not in wave:
        raise spice.SimulationError(f"node {node} is not in the saved waveform")
    values = np.asarray(wave[node], dtype=float)
    if values.size != wave["time"].size or not np.all(np.isfinite(values)):
        raise ValueError(f"node {node} has missing, NaN or infinite samples")
    return values


def _window(wave, start, stop):
    window = (wave["time"] >= start) & (wave["time"] <= stop)
    if np.count_nonzero(window) < 2:
        raise spice.SimulationError(f"no samples between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    return window


def stage_swings(wave, start, stop):
    """Differential amplitude of each stage, the largest |v(p_k) - v(p_k+4)|, between two times."""
    window = _window(wave, start, stop)
    return [float(np.max(np.abs(_node(wave, f"p{k}")[window] - _node(wave, f"p{k + 4}")[window])))
            for k in range(4)]


def forward_bias(wave, junctions, start, stop):
    """Largest v(base) - v(collector) between two times of the junctions, (device, base,
    collector, cell) each, in all and in each cell: ((volts, device), {cell: volts})."""
    if not junctions:
        raise ValueError("no junctions to read the forward bias of")
    window = _window(wave, start, stop)
    worst, device, cells = -np.inf, None, {}
    for name, base, collector, cell in junctions:
        value = float(np.max(_node(wave, base)[window] - _node(wave, collector)[window]))
        cells[cell] = max(cells.get(cell, -np.inf), value)
        if value > worst:
            worst, device = value, name
    return (worst, device), cells


def startup_ns(wave, fraction=0.9, until=None):
    """Time at which the differential swing first reaches a share of its final amplitude."""
    diff = np.abs(wave["p0"] - wave["p4"])
    time = wave["time"]
    if not np.all(np.isfinite(diff)):
        raise ValueError("the ring waveform holds NaN or infinite samples")
    end = time[-1] if until is None else until
    inside = time <= end
    last = inside & (time >= end - 0.25 * (end - time[0]))
    if not np.any(last):
        raise spice.SimulationError("no samples before the end of the first hold")
    final = diff[last].max()
    if final <= 0.05:
        raise spice.SimulationError(f"no oscillation: differential amplitude {final:.3f} V")
    index = int(np.argmax(diff >= fraction * final))
    return time[index] * 1e9


def hold_figures(wave, segment, edges, first=False):
    """Frequency, drift, time steps and power of one hold from the counted edges at its end."""
    band, code, start, count_from, stop = segment
    if first:
        period = np.median(np.diff(edges[(edges > start) & (edges < stop)])) if edges.size > 2 else 0
        count_from = max(count_from, startup_ns(wave, until=stop) * 1e-9 + 2 * period)
    counted = edges[(edges >= count_from) & (edges <= stop)]
    if counted.size < MEASURE_CYCLES + 1:
        raise spice.SimulationError(f"band {band} code {code}: {counted.size} edges between "
                                    f"{count_from * 1e9:.2f} and {stop * 1e9:.2f} ns, needs {MEASURE_CYCLES + 1}")
    counted = counted[-(MEASURE_CYCLES + 1):]
    half = MEASURE_CYCLES // 2
    early = measure.frequency_ghz(counted[:half + 1])
    late = measure.frequency_ghz(counted[half:])
    ghz = measure.frequency_ghz(counted)

    time = wave["time"]
    steps = int(np.histogram(time, bins=counted)[0].min())
    window = (time >= counted[0]) & (time <= counted[-1])
    power = wave["vcc"][window] * wave["ivcc"][window] + wave["vdd"][window] * wave["ivdd"][window]
    power_mw = -1e3 * np.trapezoid(power, time[window]) / (time[window][-1] - time[window][0])
    swings = stage_swings(wave, counted[0], counted[-1])
    return {"band": band, "code": code, "ghz": ghz, "drift_pct": (late - early) / ghz * 100,
            "steps": steps, "power_mw": power_mw, "count_from_ns": counted[0] * 1e9,
            "swing_v": swings[0], "swing_low_v": min(swings), "swing_high_v": max(swings)}


def curve_from_wave(wave, segments, junctions=(), drift_limit_pct=DRIFT_LIMIT_PCT):
    """Results of every hold of one transient, keyed by (band, code).

    With junctions, each hold also gets the largest base-collector forward bias from its
    start, or from its first counted edge in the first hold, to its end. A hold whose
    frequency moves by more than drift_limit_pct within its counted window fails, unless
    the limit is None.
    """
    edges = measure.differential_edges(wave["time"], wave["p0"], wave["p4"])
    if edges.size < 3:
        raise spice.SimulationError(f"{edges.size} edges in the whole run: no oscillation")
    results = {}
    for index, segment in enumerate(segments):
        result = hold_figures(wave, segment, edges, first=index == 0)
        if result["steps"] < MIN_STEPS:
            raise spice.SimulationError(f"band {segment[0]} code {segment[1]}: {result['steps']} "
                                        f"time steps in a cycle, needs {MIN_STEPS}")
        if drift_limit_pct is not None and abs(result["drift_pct"]) > drift_limit_pct:
            raise spice.SimulationError(f"band {segment[0]} code {segment[1]}: frequency moved by "
                                        f"{result['drift_pct']:+.3f}% within the counted window, not settled")
        if junctions:
            start = result["count_from_ns"] * 1e-9 if index == 0 else segment[2]
            (result["bc_forward_v"], result["bc_device"]), result["bc_cells_v"] = forward_bias(
                wave, junctions, start, segment[4])
        results[(segment[0], segment[1])] = result
    results[(segments[0][0], segments[0][1])]["startup_ns"] = startup_ns(wave, until=segments[0][4])
    return results


# RUNS

def _run_group(includes, folder, points, corner, temp, name, junctions, drift_limit_pct, steps_per_cycle):
    segments, step = schedule(points, corner, temp, steps_per_cycle)
    probe = f"{name}.txt"
    nodes = junction_nodes(junctions)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    spice.run(deck(includes, segments, step, probe, nodes), name, folder)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    results = curve_from_wave(read_wave(pathlib.Path(folder) / probe, nodes), segments, junctions, drift_limit_pct)
    for result in results.values():
        result["sim_ns"] = segments[-1][4] * 1e9
    return results, (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


def workers_allowed(requested):
    """Worker count within the PHEASANT_WORKERS limit, at least one."""
    limit = os.environ.get("PHEASANT_WORKERS")
    if limit is not None:
        if not limit.strip().isdigit() or int(limit) < 1:
            raise ValueError(f"PHEASANT_WORKERS must be a positive count, got {limit!r}")
        requested = min(requested, int(limit))
    return max(1, int(requested))


def measure_curve(includes, folder, points, corner="typ", temp=None, workers=1, name="dco", group_ratio=GROUP_RATIO,
                  drift_limit_pct=DRIFT_LIMIT_PCT, steps_per_cycle=STEPS_PER_CYCLE):
    """Run the DCO through (band, code) points in a few transients.

    group_ratio is the widest spread of estimated frequency in one transient; a wider
    spread saves the start of a transient and costs finer steps on the slower points.
    drift_limit_pct is the settling check of every hold (curve_from_wave), and
    steps_per_cycle the time steps of an estimated cycle, of which every counted cycle
    must get MIN_STEPS.

    Returns ({(band, code): GHz}, details), where details holds each hold's figures, the
    CPU seconds of the ngspice runs and the number of transients.
    """
    missing = cells_missing(includes)
    if missing:
        raise spice.SimulationError("the DCO deck needs its real loads and bias; the included "
                                    "netlists lack " + ", ".join(missing))
    junctions = hbt_junctions(included_cells(includes))
    groups = group_points(points, corner, temp, group_ratio)
    folder = pathlib.Path(folder)
    details, cpu = {}, 0.0
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers_allowed(workers)) as pool:
        jobs = [pool.submit(_run_group, includes, folder / f"{name}{k}", group, corner, temp, f"{name}{k}", junctions,
                            drift_limit_pct, steps_per_cycle)
                for k, group in enumerate(groups)]
        for job in jobs:
            results, seconds = job.result()
            details.update(results)
            cpu += seconds
    curve = {key: result["ghz"] for key, result in details.items()}
    return curve, {"points": details, "cpu_s": cpu, "runs": len(groups)}


def simulate(includes, band, code, folder, corner="typ", use_cells=True):
    """Frequency in GHz at one band and code, with the real loads and bias."""
    if not use_cells:
        raise ValueError("the DCO runs only with its real phase buffers, lanes and bias")
    curve, _ = measure_curve(includes, folder, [(band, code)], corner)
    return curve[(band, code)]


# TUNING FIGURES

def centres_ghz(table, ends=(0, 255)):
    """Geometric mean of each band's end frequencies."""
    return [float(np.sqrt(table[(band, ends[0])] * table[(band, ends[1])])) for band in range(BANDS)]


def nearest_band(table, target_ghz, ends=(0, 255)):
    """Band whose centre lies nearest a target."""
    centres = centres_ghz(table, ends)
    return min(range(BANDS), key=lambda band: abs(centres[band] - target_ghz))


def band_steps_pct(table, ends=(0, 255)):
    """Step between the centres of adjacent bands, as a share of their mean like the fine range."""
    centres = centres_ghz(table, ends)
    return [measure.fine_range_pct(low, high) for low, high in zip(centres, centres[1:])]


def gain_pct_per_code(table, band, codes=(112, 128, 144)):
    """Least-squares slope over codes near mid-code, in percent of the frequency at 128 a code."""
    codes = sorted(codes)
    if len(codes) < 2 or not codes[0] <= 128 <= codes[-1]:
        raise ValueError(f"band {band}: the gain needs codes on both sides of 128, got {codes}")
    ghz = [table[(band, code)] for code in codes]
    middle = float(np.interp(128, codes, ghz))
    return measure.kdco_per_code(codes, ghz) / middle * 100, measure.kdco_per_code(codes, ghz) * 1e3


def tuning_figures(table, gain_band, ends=(0, 255), gain_codes=(112, 128, 144)):
    """Figures of a {(band, code): GHz} table over every band."""
    bands, fine = [], []
    for band in range(BANDS):
        low, high = table[(band, ends[0])], table[(band, ends[1])]
        if not high > low:
            raise ValueError(f"band {band} does not rise with code: {low} GHz at {ends[0]}, {high} GHz at {ends[1]}")
        bands.append((low, high))
        fine.append(measure.fine_range_pct(low, high))
    centres = centres_ghz(table, ends)
    falling = [band for band in range(BANDS - 1) if not centres[band + 1] > centres[band]]
    if falling:
        raise ValueError(f"band {falling[0] + 1} is not above band {falling[0]}")
    steps = band_steps_pct(table, ends)
    gain_pct, gain_mhz = gain_pct_per_code(table, gain_band, gain_codes)
    return {
        "f_low_ghz": min(table.values()),
        "f_high_ghz": max(table.values()),
        "overlap_pct": measure.overlap_pct(bands),
        "fine_range_pct_min": min(fine),
        "fine_range_pct_max": max(fine),
        "band_step_pct_min": min(steps),
        "band_step_pct_max": max(steps),
        "fine_ratio": min(fine) / max(steps),
        "gain_pct_per_code": gain_pct,
        "kdco_mhz_per_code": gain_mhz,
    }


def swing_figures(holds, gain_band):
    """Swing of the gain band at code 128 and over all its holds and stages, and the largest
    base-collector forward bias over every hold, in all and in each cell; also the hold
    that has the largest."""
    band = [hold for hold in holds if hold["band"] == gain_band]
    centre = [hold for hold in band if hold["code"] == 128]
    if not centre:
        raise ValueError(f"no hold at band {gain_band} code 128 to read the swing at")
    worst = max(holds, key=lambda hold: hold["bc_forward_v"])
    figures = {
        "swing_v": centre[0]["swing_v"],
        "swing_min_v": min(hold["swing_low_v"] for hold in band),
        "swing_max_v": max(hold["swing_high_v"] for hold in band),
        "bc_forward_v": worst["bc_forward_v"],
    }
    for cell in JUNCTION_CELLS:
        figures[f"bc_{cell}_v"] = max(hold["bc_cells_v"][cell] for hold in holds)
    return figures, worst
