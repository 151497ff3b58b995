import pathlib

import numpy as np

from pheasant import measure, spice

ROOT = spice.ROOT
BANDS = 16
UNITS = 15
CODES = 256

# Band 0 is the lowest frequency. The time step and the run length follow an
# estimate of the band's frequency, scaled by the corner's speed against typ.
TYP_CENTRE_GHZ = 1.23
BAND_RATIO = 1.095
CORNER_SPEED = {"typ": 1.0, "slow": 0.66, "fast": 1.7}

STEPS_PER_CYCLE = 72  # on the estimate, so a ring 40% faster still gets 50
KICK = "0.2n {0.9 * vcc} 0.7n"  # VCC of the DCO
START_NS = 2.0
MEASURE_CYCLES = 10   # counted after START_NS
START_CYCLES = 4      # for a slow start-up, which delays the first counted edge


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


def estimate_ghz(band, corner="typ"):
    """Expected mid-code frequency; a corner not listed is taken at the speed of typ."""
    return TYP_CENTRE_GHZ * BAND_RATIO ** band * CORNER_SPEED.get(corner, 1.0)


def timing(band, corner="typ"):
    """Maximum time step, settling time and stop time in seconds."""
    period = 1e-9 / estimate_ghz(band, corner)
    step = period / STEPS_PER_CYCLE
    start = START_NS * 1e-9
    stop = start + (1.3 * MEASURE_CYCLES + START_CYCLES) * period
    return step, start, stop


def cells_present(includes, names=("phase_buffer", "lane_load")):
    """True when the included netlists define every one of the named cells."""
    found = set()
    for line in includes.splitlines():
        if line.lower().startswith(".include"):
            path = pathlib.Path(line.split(None, 1)[1].strip().strip("'\""))
            if path.is_file():
                for text in path.read_text(errors="replace").lower().splitlines():
                    if text.startswith(".subckt"):
                        found.add(text.split()[1])
    return all(name in found for name in names)


def _phase_loads(use_cells):
    """Each ring node drives one phase buffer input, on supplies of its own."""
    lines = ["* PHASE BUFFERS"]
    for k in range(8):
        if use_cells:
            lines.append(f"xphase{k} p{k} p{(k + 4) % 8} phase{k} ib_phase{k} vcc_load vdd_load 0 phase_buffer")
            lines.append(f"xlane{k} phase{k} lane{k}_s1 lane{k}_s2 lane{k}_s3 lane{k}_s4 0 lane_load")
        else:
            lines.append(f"xphase{k} p{k} p{(k + 4) % 8} vcc_load 0 phase_input")
    return lines


PHASE_INPUT = """
* Input pair of a phase buffer: four npn13G2 a side with a resistor tail
.subckt phase_input in_p in_n vcc vss
xqa3 col_n in_p tail vss npn13G2 Nx=1
xqa2 col_n in_p tail vss npn13G2 Nx=1
xqa1 col_n in_p tail vss npn13G2 Nx=1
xqa0 col_n in_p tail vss npn13G2 Nx=1
xqb3 col_p in_n tail vss npn13G2 Nx=1
xqb2 col_p in_n tail vss npn13G2 Nx=1
xqb1 col_p in_n tail vss npn13G2 Nx=1
xqb0 col_p in_n tail vss npn13G2 Nx=1
xrp vcc col_p vss rppd w=1e-6 l=4e-6 m=1 b=0
xrn vcc col_n vss rppd w=1e-6 l=4e-6 m=1 b=0
xrt tail vss vss rppd w=1e-6 l=7e-6 m=1 b=0
.ends phase_input
"""


IB_SINK = """
* Input of a bias consumer: its diode-connected NMOS
.subckt ib_sink ib vss
xmd ib ib vss vss sg13_lv_nmos w=8u l=0.5u ng=1 m=1
.ends ib_sink
"""


def _bias(use_bias, use_cells):
    """The bias cell feeds the DCO, the phase buffers and the divider's two inputs."""
    lines = ["* BIAS"]
    if not use_bias:
        lines += [f"ib{k} 0 ib{k} 100u" for k in range(8)]
        return lines
    phases = " ".join(f"ib_phase{k}" for k in range(8))
    lines.append("xbias ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib_div2 ib_c2c " + phases + " vcc_load 0 bias")
    lines += ["xsink_div2 ib_div2 0 ib_sink", "xsink_c2c ib_c2c 0 ib_sink"]
    if not use_cells:
        lines += [f"xsink_phase{k} ib_phase{k} 0 ib_sink" for k in range(8)]
    return lines


def deck(includes, band, code, corner="typ", use_cells=False, use_bias=False, probe="wave.txt"):
    """ngspice deck of the DCO with its loads, from the supplies ramping up."""
    step, start, stop = timing(band, corner)
    lines = ["* DCO frequency run", includes, f".include {ROOT / 'spice' / 'dco.sp'}"]
    if not use_cells:
        lines.append(PHASE_INPUT)
    if use_bias:
        lines.append(IB_SINK)

    # Every supply is up from the operating point, so the band bank's bottom plates start
    # at VSS. A last 10% step of VCC kicks the ring through its start-up capacitor, and
    # couples too little into the plates to move their switches.
    lines += ["* SUPPLIES",
              f"vvcc vcc_source 0 pwl(0 {{0.9 * vcc}} {KICK} {{vcc}})",
              "rvcc vcc_source vcc 0.5",
              "vvdd vdd_source 0 {vdd}",
              "rvdd vdd_source vdd 0.5",
              "vvcc_load vcc_load 0 {vcc}",
              "vvdd_load vdd_load 0 {vdd}"]

    lines.append("* BAND AND DAC LINES")
    names = []
    for k, bit in enumerate(band_lines(band)):
        names.append((f"b{k}", bit))
    for k, bit in enumerate(code_bits(code)):
        names.append((f"d{k}", bit))
    for name, bit in names:
        level = "{vdd}" if bit else "0"
        lines.append(f"v{name} {name}_source 0 {level}")
        lines.append(f"r{name} {name}_source {name} 100")

    lines += _bias(use_bias, use_cells)

    lines.append("* OSCILLATOR")
    lines.append("xdco p0 p1 p2 p3 p4 p5 p6 p7 div_p div_n "
                 + " ".join(f"b{k}" for k in range(14, -1, -1)) + " "
                 + " ".join(f"d{k}" for k in range(7, -1, -1)) + " "
                 + " ".join(f"ib{k}" for k in range(8)) + " vcc vdd 0 dco")
    lines.append("* DIVIDER INPUT")
    lines.append("xcdivp div_p 0 cap_cmim w=4.4e-6 l=4.4e-6 m=1")
    lines.append("xcdivn div_n 0 cap_cmim w=4.4e-6 l=4.4e-6 m=1")
    lines += _phase_loads(use_cells)

    lines += [".options method=trap",
              f".tran {step:.4g} {stop:.4g} 0 {step:.4g}",
              ".control",
              "run",
              f"wrdata {probe} v(p0) v(p4) i(vvcc) i(vvdd) v(vcc) v(vdd)",
              "quit",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def read_wave(path):
    return spice.read_wrdata(path, ["p0", "p4", "ivcc", "ivdd", "vcc", "vdd"])


def settled_edges(wave, start):
    """Differential edges from START_NS on, and at least two cycles after start-up."""
    edges = measure.differential_edges(wave["time"], wave["p0"], wave["p4"])
    if edges.size < 3:
        raise spice.SimulationError(f"{edges.size} edges in the whole run: no oscillation")
    period = np.median(np.diff(edges))
    start = max(start, startup_ns(wave) * 1e-9 + 2 * period)
    settled = edges[edges >= start]
    if settled.size < MEASURE_CYCLES:
        raise spice.SimulationError(f"only {settled.size} edges after {start * 1e9:.1f} ns")
    return settled


def frequency_from_wave(wave, start):
    """Frequency in GHz over the differential rising edges after start."""
    return measure.frequency_ghz(settled_edges(wave, start))


def steps_per_cycle(wave, start):
    """Fewest time points in any settled cycle."""
    edges = settled_edges(wave, start)
    counts = np.histogram(wave["time"], bins=edges)[0]
    return int(counts.min())


def startup_ns(wave, fraction=0.9):
    """Time at which the differential swing first reaches a share of its final amplitude."""
    diff = np.abs(wave["p0"] - wave["p4"])
    time = wave["time"]
    last = time >= time[-1] - 0.25 * (time[-1] - time[0])
    final = diff[last].max()
    if final <= 0.05:
        raise spice.SimulationError(f"no oscillation: differential amplitude {final:.3f} V")
    index = int(np.argmax(diff >= fraction * final))
    return time[index] * 1e9


def supply_power_mw(wave, start):
    """Mean power of the DCO alone (ring, band lines, DAC and divider buffers)."""
    settled = wave["time"] >= start
    time = wave["time"][settled]
    vcc = wave["vcc"][settled] * wave["ivcc"][settled]
    vdd = wave["vdd"][settled] * wave["ivdd"][settled]
    return -1e3 * np.trapezoid(vcc + vdd, time) / (time[-1] - time[0])


def simulate(includes, band, code, folder, corner="typ", use_cells=None, use_bias=None):
    """Run the DCO at one band and code and return its frequency in GHz."""
    return run_point(includes, band, code, folder, corner, use_cells, use_bias)["ghz"]


def run_point(includes, band, code, folder, corner="typ", use_cells=None, use_bias=None):
    """Run one band and code; loads and bias default to what the included netlists hold."""
    folder = pathlib.Path(folder)
    name = f"dco_b{band}_c{code}"
    probe = f"{name}.txt"
    if use_cells is None:
        use_cells = cells_present(includes, ("phase_buffer", "lane_load"))
    if use_bias is None:
        use_bias = cells_present(includes, ("bias",))
    spice.run(deck(includes, band, code, corner, use_cells, use_bias, probe), name, folder)
    wave = read_wave(folder / probe)
    _, start, _ = timing(band, corner)
    steps = steps_per_cycle(wave, start)
    if steps < 50:
        raise spice.SimulationError(f"band {band} code {code}: {steps} time steps in a cycle, needs 50")
    return {"band": band, "code": code, "ghz": frequency_from_wave(wave, start),
            "startup_ns": startup_ns(wave), "steps": steps, "sim_ns": wave["time"][-1] * 1e9,
            "power_mw": supply_power_mw(wave, start), "wave": wave, "start": start}


# TUNING FIGURES

def nearest_band(table, target_ghz, code=128):
    """Band whose frequency at a code lies nearest a target."""
    return min(range(BANDS), key=lambda band: abs(table[(band, code)] - target_ghz))


def tuning_figures(table, kdco_band, codes=(0, 128, 255)):
    """Figures of a {(band, code): GHz} table over every band."""
    bands, fine = [], []
    for band in range(BANDS):
        values = [table[(band, code)] for code in codes]
        if any(later <= earlier for earlier, later in zip(values, values[1:])):
            raise ValueError(f"band {band} does not rise with code: {values}")
        bands.append((values[0], values[-1]))
        fine.append(measure.fine_range_pct(values[0], values[-1]))
    slope_codes = sorted(code for (band, code) in table if band == kdco_band and 0 < code < 255)
    kdco = measure.kdco_per_code(slope_codes, [table[(kdco_band, code)] for code in slope_codes])
    return {
        "f_low_ghz": min(table.values()),
        "f_high_ghz": max(table.values()),
        "overlap_pct": measure.overlap_pct(bands),
        "kdco_mhz_per_code": kdco * 1e3,
        "fine_range_pct_min": min(fine),
        "carry_step_mhz": (table[(kdco_band, 128)] - table[(kdco_band, 127)]) * 1e3,
    }
