import dataclasses
import pathlib

import numpy as np

from pheasant import cycles, logic_deck, measure, spice, tdc_code

BIAS_OUTPUTS = ("ib_ring0", "ib_ring1", "ib_ring2", "ib_ring3", "ib_divbuf0", "ib_divbuf1",
                "ib_divbuf2", "ib_divbuf3", "ib_div2", "ib_c2c", "ib_phase0", "ib_phase1",
                "ib_phase2", "ib_phase3", "ib_phase4", "ib_phase5", "ib_phase6", "ib_phase7")
RING_SWING = 0.35                    # single-ended, peak to peak, as the ring drives divbuf


def tdc_line(nodes, ref="ref", div="div", vdd="vdd", vss="vss", name="xtdc"):
    """The TDC instance, with its decision lines (and done, where the logic has one) from nodes."""
    outputs = list(nodes.code)
    done = getattr(nodes, "done", None)
    if done:
        outputs.append(done)
    return f"{name} {ref} {div} {' '.join(outputs)} {vdd} {vss} tdc"


# DIVIDER RUN

@dataclasses.dataclass(frozen=True)
class DividerFit:
    latency_s: float                 # div_rst falling to the first div rising edge
    rise_s: float                    # 20 to 80% at the TDC's div input
    fall_s: float
    width_s: float                   # at half VDD
    period_cycles: float             # div period in input cycles after the first edge


DIVIDER_SETTLE = 6e-9                # bias start and coupling caps before the release
DIVIDER_PERIODS = 2                  # div periods after the release
# A step of a 25th of the input period against a 50th moved the fitted latency by 1.3 ps,
# the 20 to 80% rise and fall by 1.0 and 1.8 ps and the width by 0.2 ps at slow, and by
# 1.6, 1.5, 2.4 and 0.9 ps at fast. With two periods in place of three the run at slow
# took 55 CPU seconds where it had taken about 130 (2026-12-21).
DIVIDER_STEPS = 25                   # time steps an input period


def divider_deck(includes, frequency_ghz, ratio_select, nodes):
    """Divider chain from divbuf to the counter, the TDC's div input as its load.

    A source with the ring's swing and its rsil load stands in for the ring node.
    """
    period = 1e-9 / frequency_ghz
    divide = 2 * (8 + ratio_select)
    release = (np.ceil(DIVIDER_SETTLE / period) + 0.3) * period
    stop = release + (DIVIDER_PERIODS + 0.5) * divide * period
    edge = 0.2 * period
    high, low = "{vcc}", f"{{vcc - {RING_SWING:g}}}"
    pulse = f"{edge:g} {edge:g} {period / 2 - edge:g} {period:g}"
    m1, m0 = (ratio_select >> 1) & 1, ratio_select & 1
    lines = [
        "* divider restart and div edges",
        includes,
        f".include {spice.ROOT / 'spice/divider.sp'}",
        f".include {spice.ROOT / 'spice/tdc.sp'}",
        f".include {spice.stdcell_netlist()}",
        "vvcc vcc 0 {vcc}",
        "vvdd vdd 0 {vdd}",
        "xbias " + " ".join(BIAS_OUTPUTS) + " vcc 0 bias",
    ]
    for name in BIAS_OUTPUTS:
        if name not in ("ib_divbuf0", "ib_div2", "ib_c2c"):
            lines.append(f"xload_{name} {name} {name} 0 0 sg13_lv_nmos w=2u l=0.5u ng=1")
    lines += [
        f"vring_p ring_p 0 pulse({low} {high} 0 {pulse})",
        f"vring_n ring_n 0 pulse({high} {low} 0 {pulse})",
        "xsource_p ring_p in_p 0 rsil w=1e-6 l=34e-6 b=0",
        "xsource_n ring_n in_n 0 rsil w=1e-6 l=34e-6 b=0",
        "xbuf in_p in_n div_p div_n ib_divbuf0 vcc 0 divbuf",
        f"vm1 m1 0 {'{vdd}' if m1 else 0}",
        f"vm0 m0 0 {'{vdd}' if m0 else 0}",
        f"vrst rst_source 0 pwl(0 {{vdd}} {release:.6e} {{vdd}} {release + 30e-12:.6e} 0)",
        "xrst rst_source div_rst 0 rppd w=1e-6 l=3.6e-6 b=0",
        "xdivider div_p div_n m1 m0 div_rst div ib_div2 ib_c2c vcc vdd 0 divider",
        "vref_low ref 0 0",
        tdc_line(nodes, vss="0"),
        ".options method=trap",
        ".control",
        f"tran {period / DIVIDER_STEPS:.4e} {stop:.6e} 0 {period / DIVIDER_STEPS:.4e}",
        "wrdata divider.txt v(div) v(div_rst)",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def divider_fit(time, div, div_rst, vdd, frequency_ghz, divide):
    """Restart latency, edges and width of div, and its period in input cycles."""
    release = measure.falling_edges(time, div_rst, vdd / 2)[-1]
    after = time >= release
    time, div = time[after], div[after]
    rises = measure.rising_edges(time, div, vdd / 2)
    falls = measure.falling_edges(time, div, vdd / 2)
    if rises.size < 2:
        raise spice.SimulationError(f"{rises.size} div edges after the release, needs 2")
    period_cycles = np.diff(rises) * frequency_ghz * 1e9
    if np.any(np.abs(period_cycles - divide) > 0.25):
        raise spice.SimulationError(f"div periods of {np.round(period_cycles, 2)} input cycles, not {divide}")
    falls = falls[falls > rises[0]]
    if falls.size == 0:
        raise spice.SimulationError("div never falls after its first rise")
    width = falls[0] - rises[0]
    rise = (measure.rising_edges(time, div, 0.8 * vdd)[0] - measure.rising_edges(time, div, 0.2 * vdd)[0])
    fall = (measure.falling_edges(time, div, 0.2 * vdd)[0] - measure.falling_edges(time, div, 0.8 * vdd)[0])
    if not (0 < rise < width and 0 < fall < width):
        raise spice.SimulationError(f"div edges of {rise * 1e12:.1f} and {fall * 1e12:.1f} ps "
                                    f"for a {width * 1e12:.1f} ps pulse")
    return DividerFit(latency_s=float(rises[0] - release), rise_s=float(rise), fall_s=float(fall),
                      width_s=float(width), period_cycles=float(np.mean(period_cycles)))


# DCO FIT

@dataclasses.dataclass(frozen=True)
class DcoFit:
    band: int                        # band the curve was run in
    codes: tuple                     # DAC codes of the curve, rising
    ghz: tuple                       # frequency at each code
    band_ratio: float                # frequency ratio of adjacent bands

    def frequency_ghz(self, code, band=None):
        band = self.band if band is None else band
        return float(np.interp(code, self.codes, self.ghz)) * self.band_ratio ** (band - self.band)

    def code_for(self, target_ghz):
        """Code of the curve at the target, by linear interpolation."""
        freqs = np.asarray(self.ghz)
        if not freqs[0] <= target_ghz <= freqs[-1]:
            raise spice.SimulationError(f"band {self.band} spans {freqs[0]:.4f} to {freqs[-1]:.4f} GHz, "
                                        f"not {target_ghz} GHz")
        return float(np.interp(target_ghz, freqs, self.codes))


def dco_fit(band, curve, band_ratio):
    """Fit from {code: GHz} of one band and the ratio of adjacent bands."""
    codes = np.array(sorted(curve), dtype=float)
    if codes.size < 2:
        raise ValueError(f"need at least two codes, got {codes.size}")
    freqs = np.array([curve[code] for code in sorted(curve)], dtype=float)
    if not np.all(np.isfinite(freqs)) or not np.all(np.diff(freqs) > 0):
        raise spice.SimulationError(f"band {band}: frequency does not rise with code: {curve}")
    if not band_ratio > 1:
        raise spice.SimulationError(f"band ratio {band_ratio} does not rise with band")
    return DcoFit(band=int(band), codes=tuple(codes), ghz=tuple(freqs), band_ratio=float(band_ratio))


# TDC SWEEP
# The TDC behind the logic's input loads, with div shaped as the fitted divider's pulse,
# moved against ref over +-40 ps in a fixed shuffled order after one cycle at zero. The
# least-squares step near zero converts the lock window, as a calibration would.
SWEEP_PS = np.arange(-40.0, 41.0, 8.0)
SWEEP_SEED = 20261221
SWEEP_FIRST = 2e-9
SWEEP_REF_EDGE = 50e-12              # 0 to 100%
SWEEP_SOURCE_OHM = 100.0
SWEEP_STEP = 25e-12                  # the tdc bench's step
CAPTURE_DELAY = 30e-12               # the logic's input bridge after the falling edge of ref
WINDOW_LIMITS = (2, 255)             # half steps, as the logic's own conversion


def sweep_plan():
    order = np.random.default_rng(SWEEP_SEED).permutation(SWEEP_PS.size)
    return np.concatenate([[0.0], SWEEP_PS[order]])


def pulse_pwl(middles, width, rise, fall, vdd):
    """PWL points of pulses that cross half VDD at each middle and width later."""
    points = ["0 0"]
    for middle in middles:
        for time, value in ((middle - rise / 2, "0"), (middle + rise / 2, vdd),
                            (middle + width - fall / 2, vdd), (middle + width + fall / 2, "0")):
            points.append(f"{time:.6e} {value}")
    return " ".join(points)


def sweep_deck(includes, divider, nodes, ref_period_s, vdd="{vdd}", method="trap"):
    plan = sweep_plan()
    ref = SWEEP_FIRST + ref_period_s * np.arange(plan.size)
    div = ref + plan * 1e-12
    outputs = list(nodes.code) + [nodes.done]
    loads = "\n".join(f"xload{index} load{index} {node} vdd 0 sg13g2_inv_1" for index, node in enumerate(outputs))
    ref_pwl = pulse_pwl(ref, ref_period_s / 2, SWEEP_REF_EDGE, SWEEP_REF_EDGE, vdd)
    div_pwl = pulse_pwl(div, divider.width_s, divider.rise_s / 0.6, divider.fall_s / 0.6, vdd)
    probes = " ".join(f"v({node})" for node in ["ref", "div"] + outputs)
    return f"""* tdc near zero for the lock window
{includes}
.include {spice.stdcell_netlist()}
.include {spice.ROOT / 'spice/tdc.sp'}
vvdd vdd 0 {vdd}
vref_source ref_source 0 pwl({ref_pwl})
rref ref_source ref {SWEEP_SOURCE_OHM:g}
vdiv_source div_source 0 pwl({div_pwl})
rdiv div_source div {SWEEP_SOURCE_OHM:g}
{tdc_line(nodes, vss="0")}
{loads}
.options method={method}
.tran {SWEEP_STEP:.4e} {ref[-1] + ref_period_s:.6e} 0 {SWEEP_STEP:.4e}
.control
run
wrdata sweep_wave.txt {probes}
quit
.endc
.end
"""


def readings(wave, ref_rises, nodes, vdd, weights, offset=0):
    """The codes in half steps that the logic takes for each reference rise, at the next fall of ref."""
    rises = np.asarray(ref_rises, dtype=float)
    ref_falls = measure.falling_edges(wave["time"], wave["ref"], vdd / 2)
    following = np.searchsorted(ref_falls, rises)
    if rises.size == 0 or np.any(following >= ref_falls.size):
        raise spice.SimulationError("ref does not fall after every rise that is read")
    times = ref_falls[following] + CAPTURE_DELAY
    if times[-1] > wave["time"][-1]:
        raise spice.SimulationError("the wave ends before the logic takes the last code")
    ports = [np.interp(times, wave["time"], wave[node]) > vdd / 2 for node in nodes.code]
    q = tdc_code.from_ports(np.column_stack(ports).astype(int))
    done = (np.interp(times, wave["time"], wave[nodes.done]) > vdd / 2).astype(int)
    return tdc_code.decode(q, done, weights, offset)


def sweep_readings(wave, nodes, vdd, weights):
    """Edge errors in ps and the codes in half steps that the logic takes, after the first cycle."""
    plan = sweep_plan()
    ref_rises = measure.rising_edges(wave["time"], wave["ref"], vdd / 2)
    div_rises = measure.rising_edges(wave["time"], wave["div"], vdd / 2)
    if ref_rises.size != plan.size or div_rises.size != plan.size:
        raise spice.SimulationError(f"TDC sweep: {ref_rises.size} ref and {div_rises.size} div edges "
                                    f"for {plan.size} points")
    errors = (div_rises - ref_rises)[1:] * 1e12
    return errors, readings(wave, ref_rises[1:], nodes, vdd, weights)


def longest_run(inside):
    """Most consecutive true values."""
    best = count = 0
    for value in inside:
        count = count + 1 if value else 0
        best = max(best, count)
    return best


def lock_window_half_steps(step_ps, window_ps):
    """A window of plus or minus window_ps in half steps of the TDC, as the logic rounds and limits it."""
    if not (np.isfinite(step_ps) and step_ps > 0):
        raise ValueError(f"TDC step of {step_ps} ps")
    if not (np.isfinite(window_ps) and window_ps > 0):
        raise ValueError(f"lock window of {window_ps} ps")
    half_steps = int(np.floor(2 * window_ps / step_ps + 0.5))
    return int(min(max(half_steps, WINDOW_LIMITS[0]), WINDOW_LIMITS[1]))


def stalled(error):
    return "Timestep too small" in str(error)


def sweep_window(run_dir, includes, divider, nodes, ref_period_s, vdd, window_ps):
    """TDC step in ps from a sweep at the corner, the lock window it gives in half steps and the method.

    A sweep that stalls with trap is run again with Gear (at fast on 2026-12-21 trap
    stalled on the TDC's reference input gate after five cycles).
    """
    folder = pathlib.Path(run_dir)
    folder.mkdir(parents=True, exist_ok=True)
    method = "trap"
    try:
        spice.run(sweep_deck(includes, divider, nodes, ref_period_s), "sweep", folder)
    except spice.SimulationError as error:
        if not stalled(error):
            raise
        method = "gear"
        spice.run(sweep_deck(includes, divider, nodes, ref_period_s, method=method), "sweep", folder)
    outputs = ["ref", "div"] + list(nodes.code) + [nodes.done]
    wave = spice.read_wrdata(folder / "sweep_wave.txt", outputs)
    errors, codes = sweep_readings(wave, nodes, vdd, tdc_code.read_weights())
    step = cycles.tdc_step_ps(errors, codes)
    return step, lock_window_half_steps(step, window_ps), method


# SETTLING DECK

def level(node, vdd="{vdd}"):
    """0 to 1 as a line driven by a kit inverter crosses half VDD, over a tenth of VDD."""
    return f"min(max((v({node}) - {vdd}/2)/(0.1*{vdd}) + 0.5, 0), 1)"


def pwl_arguments(xs, ys):
    return ", ".join(f"{x:g}, {y:.6g}" for x, y in zip(xs, ys))


def oscillator_lines(fit, divider, nodes):
    """Behavioural oscillator and divider.

    The oscillator reads the band and DAC lines at half VDD as the ring's switches do,
    and integrates its phase (node cycles, in output cycles) from the fitted curve.
    While div_rst is high the count is held at the value that puts the first div edge
    at the fitted restart latency. The divider reads the ratio lines, so N follows the
    logic, and gives a pulse of the fitted width and edges once every N cycles.
    """
    units = " + ".join(level(node) for node in nodes.band)
    code = " + ".join(f"{2 ** (7 - index)}*{level(node)}" for index, node in enumerate(nodes.dac))
    ratio = f"2*(8 + 2*{level(nodes.m[0])} + {level(nodes.m[1])})"
    return f"""* BEHAVIOURAL OSCILLATOR
* Band 15 has no unit switched in, so the band is 15 less the units that are on.
Bband osc_band 0 V = 15 - ({units})
Bcode osc_code 0 V = {code}
Bfreq osc_ghz 0 V = pwl(v(osc_code), {pwl_arguments(fit.codes, fit.ghz)}) * pow({fit.band_ratio:.6f}, v(osc_band) - {fit.band})
Bratio osc_ratio 0 V = {ratio}
Bhold osc_hold 0 V = {level(nodes.div_rst)}
* The count starts at N less the cycles of the restart latency. It is not driven at the
* operating point, where the capacitor is open.
Ccycles cycles 0 1p
Rcycles cycles 0 1e15
Bcycles 0 cycles I = 1p * ((time > 0) * (1 - v(osc_hold)) * v(osc_ghz) * 1e9
+ - v(osc_hold) * (v(cycles) - v(osc_ratio) + {divider.latency_s * 1e9:.6e} * v(osc_ghz)) * 1e12)

* BEHAVIOURAL DIVIDER
* The pulse rises as the count passes a multiple of N, lasts the fitted width, and has
* linear edges whose 20 to 80% times are the fitted ones.
Bphase div_phase 0 V = (v(cycles) - v(osc_ratio) * floor(v(cycles)/v(osc_ratio) + 0.5)) / (v(osc_ghz) * 1e9)
Bdiv div 0 V = {{vdd}} * (v(cycles) > 0.5 * v(osc_ratio)) * (1 - v(osc_hold))
+ * min(min(max(v(div_phase)/{divider.rise_s / 0.6:.4e} + 0.5, 0), 1),
+ min(max(({divider.width_s:.4e} - v(div_phase))/{divider.fall_s / 0.6:.4e} + 0.5, 0), 1))
"""


def reference_pwl(edges, vdd, step_edge, step_s, first_edge_s, period_s, edge_s):
    """PWL text of the reference at its source: 50% duty, step_s later from step_edge on."""
    points = ["0 0"]
    for edge in range(edges + 1):
        rise = first_edge_s + edge * period_s + (step_s if edge >= step_edge else 0.0) - edge_s / 2
        fall = rise + period_s / 2
        for time, value in ((rise, "0"), (rise + edge_s, vdd), (fall, vdd), (fall + edge_s, "0")):
            points.append(f"{time:.6e} {value}")
    return " ".join(points)


def control_lines(close_s, stop_s, after_lock_s, vdd, probes):
    """Run until the lock line rises and after_lock_s more, or until stop_s.

    The lock line is watched only from close_s on, because it is undefined while the
    logic leaves reset.
    """
    return f""".control
stop when time > {close_s:.6e}
run
delete all
stop when lock > {0.8 * vdd:.4f}
resume
let lock_seen = time[length(time) - 1]
if lock_seen < {stop_s - 1e-9:.6e}
  let settle_end = lock_seen + {after_lock_s:.6e}
  delete all
  stop when time > $&settle_end
  resume
end
wrdata settle_wave.txt {probes}
quit
.endc
"""


# SETTLED RUN

def cycle_count(output_edges, div_edges, ratio, ref_hz=125e6):
    """Oscillator cycles from the first to the last divider edge, against ratio a divider cycle.

    The behavioural divider makes each edge as the count passes a multiple of ratio, so
    every divider edge falls on an output edge, and a window that opens and closes at the
    divider edges counts such an edge or not by rounding. The window therefore opens and
    closes half an output period before the divider edges. Returns the count less ratio
    times the divider cycles, and the output frequency over the window against ratio
    times ref_hz in ppm.
    """
    edges = np.asarray(output_edges, dtype=float)
    div = np.asarray(div_edges, dtype=float)
    if div.ndim != 1 or div.size < 2 or not np.all(np.isfinite(div)) or np.any(np.diff(div) <= 0):
        raise ValueError("need at least two increasing divider edges")
    if edges.ndim != 1 or edges.size < 3 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise ValueError("need at least three increasing output edges")
    if int(ratio) != ratio or ratio < 1:
        raise ValueError(f"ratio must be a positive count, got {ratio}")
    if not ref_hz > 0:
        raise ValueError(f"reference rate must be positive, got {ref_hz}")

    near = edges[(edges >= div[0]) & (edges <= div[-1])]
    if near.size < 2:
        raise ValueError("fewer than two output edges between the divider edges")
    half_period = float(np.median(np.diff(near))) / 2
    start, stop = div[0] - half_period, div[-1] - half_period
    if edges[0] > start - half_period or edges[-1] < stop + half_period:
        raise ValueError("output edges do not cover the divider window")

    inside = edges[(edges >= start) & (edges < stop)]
    count = inside.size
    frequency = (inside.size - 1) / (inside[-1] - inside[0])
    return count - int(ratio) * (div.size - 1), (frequency / (int(ratio) * ref_hz) - 1) * 1e6
