"""Ring phase noise from the impulse sensitivity function and frozen-bias .noise runs.

The method is that of Hajimiri and Lee, "A general theory of phase noise in electrical
oscillators" (IEEE JSSC, 1998), sections III and IV. ngspice has no periodic noise
analysis and its devices are silent in transient, so every figure here is an estimate.
"""

import pathlib
import re

import numpy as np

from pheasant import dco, measure, spice

STAGES = 4                  # each drives one differential node pair
KICKS = 20
KICK_SPACING = 3            # cycles from one kick to the next
KICK_SETTLE = 1.5           # cycles after a kick before its crossings are used
KICK_WIDTH = 0.02           # of a period, triangular
FREE_CYCLES = 9             # before the first kick, for the bias to settle
START_CYCLES = 4            # the ring's start-up after the DCO deck's settling time
FIT_LEAD = 3                # cycles before the first kick that the fit uses
DRIFT_ORDER = 3             # polynomial in time for the ring's slow settling
STEPS_PER_CYCLE = 100         # half a jitter run's 200, for CPU; the fit's residual is printed
BIAS_POINTS = 10

# The kick is 1% of q_max for a node of about 300 fF swinging 0.15 V. The bench reads the
# real share back from the voltage jump, and Gamma over q_max is what the sum uses, so the
# estimate only sets the kick's size.
NODE_CAP_ESTIMATE = 300e-15
SWING_ESTIMATE = 0.15
KICK_SHARE = 0.01

NOISE_START = 1e4
NOISE_STOP = 20e9          # past the third harmonic of the fastest ring
HARMONICS = 3
NOISE_POINTS_PER_DECADE = 3
FIT_STOP = 20e6             # top of the white and flicker fit; the referral drops above


# KICK PLAN

def kick_charge():
    return KICK_SHARE * NODE_CAP_ESTIMATE * SWING_ESTIMATE


def kick_times(first, period, kicks=KICKS, spacing=KICK_SPACING):
    """Kick centres that step by 1/kicks of a cycle, so together they cover one cycle."""
    if kicks < 2 or period <= 0:
        raise ValueError("need two or more kicks and a positive period")
    return first + period * np.arange(kicks) * (spacing + 1.0 / kicks)


def kick_pwl(times, charge, width):
    """Triangular current pulses of the given charge, as PWL points."""
    peak = 2 * charge / width
    points = ["0 0"]
    for centre in times:
        points += [f"{centre - width / 2:.6e} 0", f"{centre:.6e} {peak:.6e}", f"{centre + width / 2:.6e} 0"]
    return " ".join(points)


# RING DECKS

def dco_circuit(includes, band, code, corner):
    """The DCO bench's circuit (supplies, lines, bias, ring and loads) held at one band and
    code, without its analysis."""
    missing = dco.cells_missing(includes)
    if missing:
        raise spice.SimulationError("the ring runs need the DCO's real loads and bias; the included "
                                    "netlists lack " + ", ".join(missing))
    segments, step = dco.schedule([(band, code)], corner)
    text = dco.deck(includes, segments, step)
    circuit, found, _ = text.partition("\n.options method=trap")
    if not found:
        raise spice.SimulationError("the DCO deck has no analysis section to replace")
    return circuit


RING_NODES = [f"p{k}" for k in range(8)]


def ring_deck(includes, band, code, corner, period, probe, kicks=None, width=None, stop=None):
    """One transient of the free ring, with small differential kicks into (p0, p4) if any."""
    step = period / STEPS_PER_CYCLE
    saved = " ".join(f"v({node})" for node in RING_NODES)
    lines = [dco_circuit(includes, band, code, corner)]
    if kicks is not None:
        lines += ["* KICKS",
                  "* Current into p0 and out of p4, so the differential node takes the charge.",
                  f"ikick p4 p0 pwl({kick_pwl(kicks, kick_charge(), width)})"]
    lines += [".options method=trap klu",
              f".tran {step:.4g} {stop:.4g} 0 {step:.4g}",
              ".control",
              "run",
              f"wrdata {probe} {saved}",
              "quit",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def free_stop(period):
    """End of the free run: the kick run's start-up and free cycles, and a few more."""
    return dco.START_NS * 1e-9 + (START_CYCLES + FREE_CYCLES + 2) * period


def place_kicks(wave, period_estimate):
    """Kick times for a run identical to this free run up to its first kick.

    The ring's period at the kick run's time step differs by a few percent from the DCO
    bench's, which leaves half the cycle without a kick, so the kicks are placed on the
    period and the last rising crossing of the free run itself.
    """
    diff = wave["p0"] - wave["p4"]
    rising = measure.rising_edges(wave["time"], diff, 0.0)
    if rising.size < 8:
        raise spice.SimulationError(f"{rising.size} rising crossings in the free run")
    period = measure.slope(np.arange(6), rising[-6:])
    if abs(period / period_estimate - 1) > 0.3:
        raise spice.SimulationError(f"free-run period {period * 1e12:.1f} ps against "
                                    f"{period_estimate * 1e12:.1f} ps expected")
    first = rising[-1] + period * (0.5 / KICKS)
    return kick_times(first, period), period


def read_ring(path):
    return spice.read_wrdata(path, RING_NODES)


# IMPULSE SENSITIVITY

def crossings(time, diff):
    """Rising and falling zero crossings of a differential wave, merged in time order."""
    rising = measure.rising_edges(time, diff, 0.0)
    falling = measure.falling_edges(time, diff, 0.0)
    times = np.concatenate([rising, falling])
    kind = np.concatenate([np.zeros(rising.size), np.ones(falling.size)])
    order = np.argsort(times)
    times, kind = times[order], kind[order]
    if np.any(kind[1:] == kind[:-1]):
        raise ValueError("rising and falling crossings do not alternate")
    return times, kind


def fit_shifts(times, kind, kicks, settle, lead):
    """Joint least-squares fit of the crossings: one period, a slow drift, one offset for
    the falling crossings and one time advance for each kick, leaving out the crossings
    that fall within the settling time after a kick. Crossings earlier than lead before
    the first kick are not used.

    The bias and the supplies are still settling by a few tenths of a picosecond a cycle
    when the kicks start, and without the drift terms that trend reads as a delay from
    every kick.

    Returns the period, the advances (positive when the crossings come earlier) and the
    fitted time of an unperturbed rising crossing near the first crossing used.
    """
    kicks = np.asarray(kicks, dtype=float)
    used = times > kicks[0] - lead
    times, kind = times[used], kind[used]
    index = np.arange(times.size)
    keep = np.ones(times.size, bool)
    for kick in kicks:
        keep &= ~((times > kick) & (times < kick + settle))
    after = (times[:, None] > kicks[None, :]).astype(float)
    scaled = index / max(index[-1], 1)
    drift = [scaled ** power for power in range(2, DRIFT_ORDER + 1)]
    design = np.column_stack([np.ones(times.size), kind, index / 2.0] + drift + [-after])
    design, target = design[keep], times[keep]
    if np.linalg.matrix_rank(design) < design.shape[1]:
        raise ValueError("too few crossings between the kicks to fit every advance")
    solution, *_ = np.linalg.lstsq(design, target, rcond=None)
    residual = float(np.sqrt(np.mean((design @ solution - target) ** 2)))
    offset, _, period = solution[:3]
    if kind[0] == 1:
        # the first crossing used is a falling one, so the rising crossings lie half a
        # period after the fitted origin
        offset += period / 2
    advances = solution[-kicks.size:]
    return period, advances, offset, residual


def kick_phases(kicks, offset, period):
    """Phase of each kick in cycles after the unperturbed rising crossing, in [0, 1)."""
    return np.mod((np.asarray(kicks) - offset) / period, 1.0)


def isf(advances, period, charge):
    """Gamma over q_max, in 1/C, from each kick's advance."""
    return 2 * np.pi * np.asarray(advances) / period / charge


def charge_share(time, diff, kicks, width, period):
    """q / q_max of each kick, from the jump of the differential voltage against the
    cycle before it, divided by half the peak-to-peak differential swing."""
    def delta(at):
        return np.interp(at, time, diff) - np.interp(at - period, time, diff)

    jumps = np.array([delta(kick + width) - delta(kick - width) for kick in kicks])
    settled = time > kicks[0] - 2 * period
    amplitude = 0.5 * (diff[settled].max() - diff[settled].min())
    return jumps / amplitude


def periodic_interp(phase, at, values):
    """Linear interpolation over one cycle that wraps at both ends."""
    order = np.argsort(at)
    at, values = np.asarray(at)[order], np.asarray(values)[order]
    return np.interp(np.mod(phase, 1.0), np.concatenate([at - 1, at, at + 1]),
                     np.tile(values, 3))


def largest_gap(phase):
    """Widest stretch of the cycle without a kick, in cycles."""
    ordered = np.sort(np.mod(phase, 1.0))
    return float(np.max(np.diff(np.concatenate([ordered, [ordered[0] + 1]]))))


def isf_figures(phase, gamma):
    """Mean and rms of Gamma over a cycle, from unevenly spaced points."""
    grid = (np.arange(256) + 0.5) / 256
    values = periodic_interp(grid, phase, gamma)
    return float(values.mean()), float(np.sqrt(np.mean(values ** 2)))


# FROZEN-BIAS NOISE
# Stage 0 drives (p0, p4). Its inputs and those of the stages it loads are held by
# sources at the ring's voltages at one instant; its outputs keep every load they have
# in the DCO. The input-referred noise of a differential current into (p0, p4) is then
# the equivalent noise current of that node at this point of the cycle.

# The phase buffers on (p0, p4) are their input pairs, collector resistors and tail
# mirror: their noise reaches the node only through base currents, and the CMOS stages
# and lanes beyond them made each frequency point several times slower.
PHASE_INPUT = """
* Input pair of a phase buffer with its collector resistors and tail mirror
.subckt phase_input in_p in_n ib vcc vss
xqp3 col_p in_p tail vss npn13G2 Nx=1
xqp2 col_p in_p tail vss npn13G2 Nx=1
xqp1 col_p in_p tail vss npn13G2 Nx=1
xqp0 col_p in_p tail vss npn13G2 Nx=1
xqn3 col_n in_n tail vss npn13G2 Nx=1
xqn2 col_n in_n tail vss npn13G2 Nx=1
xqn1 col_n in_n tail vss npn13G2 Nx=1
xqn0 col_n in_n tail vss npn13G2 Nx=1
xrp vcc col_p vss rppd w=2e-6 l=13.8e-6 m=1 b=0
xrn vcc col_n vss rppd w=2e-6 l=13.8e-6 m=1 b=0
xmb ib ib vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1
xmt tail ib vss vss sg13_lv_nmos w=5u l=0.5u ng=2 m=1
xcwcp col_p vss cparasitic C=3f
xcwcn col_n vss cparasitic C=3f
xcwt tail vss cparasitic C=3f
.ends phase_input
"""

# Bias outputs whose consumers are not in the noise deck end in a diode-connected NMOS
# of that consumer's input size, so that each output sits at its own voltage.
BIAS_SINKS = {
    "ib3": "w=16u l=0.5u ng=2",             # ring stage 3
    "ib5": "w=8u l=0.5u ng=1",              # divider buffers 1 to 3
    "ib6": "w=8u l=0.5u ng=1",
    "ib7": "w=8u l=0.5u ng=1",
    "ib_div2": "w=4u l=0.13u ng=1",
    "ib_c2c": "w=1u l=0.26u ng=1",
    **{f"ib_phase{k}": "w=2u l=0.5u ng=1" for k in (1, 2, 3, 5, 6, 7)},
}


def control_sources(band, code):
    """Held band lines, DAC lines and their complements."""
    lines = [f"vb{k} b{k} 0 {'{vdd}' if bit else '0'}" for k, bit in enumerate(dco.band_lines(band))]
    for k, bit in enumerate(dco.code_bits(code)):
        lines.append(f"vd{k} d{k} 0 {'{vdd}' if bit else '0'}")
        lines.append(f"vdn{k} dn{k} 0 {'0' if bit else '{vdd}'}")
    return lines


def bias_deck(includes, band, code, voltages, probe, nodeset=None, dump=None):
    held = [f"v{node} f{node} 0 {voltages[node]:.6f}" for node in ("p1", "p2", "p3", "p5", "p6", "p7")]
    controls = (" ".join(f"b{k}" for k in range(14, -1, -1)) + " "
                + " ".join(f"d{k}" for k in range(7, -1, -1)) + " "
                + " ".join(f"dn{k}" for k in range(7, -1, -1)))
    phases = " ".join(f"ib_phase{k}" for k in range(8))
    lines = ["* ring stage noise at a frozen point of the cycle", includes, PHASE_INPUT]
    lines += ["* SUPPLIES", "vvcc vcc 0 {vcc}", "vvdd vdd 0 {vdd}", "vvcc_load vcc_load 0 {vcc}",
              "* LINES"] + control_sources(band, code)
    lines += ["* HELD NODES"] + held
    lines += ["* BIAS",
              "xbias ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib_div2 ib_c2c " + phases + " vcc_load 0 bias"]
    lines += [f"xsink_{node} {node} {node} 0 0 sg13_lv_nmos {size} m=1" for node, size in BIAS_SINKS.items()]
    lines += ["* STAGE 0 AND THE STAGES IT LOADS",
              f"xstage0 fp7 fp3 fp6 fp2 p0 p4 {controls} ib0 vcc vdd 0 ring_stage",
              f"xstage1 p0 p4 fp7 fp3 o1p o1n {controls} ib1 vcc vdd 0 ring_stage",
              f"xstage2 fp1 fp5 p0 p4 o2p o2n {controls} ib2 vcc vdd 0 ring_stage",
              "xbuf0 p0 p4 div_p div_n ib4 vcc 0 divbuf",
              "xcdivp div_p 0 cap_cmim w=4.4e-6 l=4.4e-6",
              "xcdivn div_n 0 cap_cmim w=4.4e-6 l=4.4e-6",
              "xcs0 p0 vcc cap_cmim w=3.6e-6 l=3.6e-6",
              "xcs4 p4 0 cap_cmim w=3.6e-6 l=3.6e-6",
              "* stages 1 and 2 drive their own start-up capacitors only",
              "xco1p o1p 0 cap_cmim w=3.6e-6 l=3.6e-6", "xco1n o1n 0 cap_cmim w=3.6e-6 l=3.6e-6",
              "xco2p o2p 0 cap_cmim w=3.6e-6 l=3.6e-6", "xco2n o2n 0 cap_cmim w=3.6e-6 l=3.6e-6",
              "* PHASE BUFFER INPUTS"]
    for k in (0, 4):
        lines.append(f"xphase{k} p{k} p{(k + 4) % 8} ib_phase{k} vcc_load 0 phase_input")
    if nodeset:
        # The operating point of an earlier bias point as the first guess: without it the
        # bias cell's start-up makes gmin and source stepping fail at most points.
        lines += ["* FIRST GUESS"] + [f".nodeset v({node})={value:.6g}" for node, value in nodeset.items()]
    lines += ["* NOISE INPUT", "iin p4 p0 dc 0 ac 1",
              ".options sparse",
              ".control",
              "set sparse"]
    if dump:
        lines += ["op", f"print all > {dump}"]
    lines += [f"noise v(p0,p4) iin dec {NOISE_POINTS_PER_DECADE} {NOISE_START:g} {NOISE_STOP:g}",
              "setplot noise1",
              f"wrdata {probe} inoise_spectrum",
              "quit",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def read_operating_point(path):
    """Node voltages of a 'print all' after op, without device-internal nodes and currents."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise spice.SimulationError(f"missing operating point {path}")
    values = {}
    for line in path.read_text().splitlines():
        match = re.match(r"\s*([\w.]+)\s*=\s*(\S+)\s*$", line)
        if match and "#" not in line and not match.group(1).startswith("n."):
            values[match.group(1)] = float(match.group(2))
    if not values:
        raise spice.SimulationError(f"{path}: no node voltages")
    return values


def read_noise(path):
    data = spice.read_wrdata(path, ["inoise"])
    frequency, density = data["time"], data["inoise"]
    if frequency.size < 5 or np.any(~np.isfinite(density)) or np.any(density <= 0):
        raise spice.SimulationError(f"{path}: no usable noise spectrum")
    return frequency, density ** 2


def white_flicker(frequency, density, stop=FIT_STOP):
    """Fit S(f) = white + flicker / f by relative least squares below stop."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    used = frequency <= stop
    if used.sum() < 4:
        raise ValueError("fewer than four noise points to fit")
    f, s = frequency[used], density[used]
    design = np.column_stack([1 / s, 1 / (f * s)])
    (white, flicker), *_ = np.linalg.lstsq(design, np.ones(f.size), rcond=None)
    if white <= 0:
        raise ValueError(f"fitted white density {white:g} is not positive")
    return float(white), float(max(flicker, 0.0))


# PHASE NOISE

def ring_phase_noise(offset, gamma_phase, gamma, bias_phase, white, flicker, stages=STAGES):
    """Single-sideband L(f) of the free ring for noise that is white at every frequency
    apart from its flicker part, linear units: white and flicker terms.

    gamma is Gamma over q_max (1/C) at gamma_phase; white (A^2/Hz) and flicker (A^2) are
    the noise densities of one stage's output node at bias_phase. Flicker is slow against
    the cycle, so its modulated amplitudes add before squaring.
    """
    offset = np.asarray(offset, dtype=float)
    at_bias = periodic_interp(bias_phase, gamma_phase, gamma)
    white_term = np.mean(at_bias ** 2 * np.asarray(white))
    flicker_term = np.mean(at_bias * np.sqrt(np.asarray(flicker))) ** 2
    omega2 = (2 * np.pi * offset) ** 2
    return stages * white_term / (2 * omega2), stages * flicker_term / (2 * omega2 * offset)


def density_at(frequency, density, at):
    """Noise density at the given frequencies, interpolated in log-log."""
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    at = np.atleast_1d(np.asarray(at, float))
    if at.max() > frequency[-1] * (1 + 1e-9) or at.min() < frequency[0] * (1 - 1e-9):
        raise ValueError(f"the noise run ends at {frequency[-1]:g} Hz, below {at.max():g} Hz")
    return np.exp(np.interp(np.log(at), np.log(frequency), np.log(density)))


def ring_phase_noise_bands(offset, gamma_phase, gamma, bias_phase, spectra, period, stages=STAGES,
                           harmonics=HARMONICS, points=256):
    """Single-sideband L(f) of the free ring from noise densities that are not white.

    Noise near zero frequency (flicker, and the bias cell's noise, which is low-pass)
    reaches the phase through the cycle mean of Gamma, and noise near the n-th harmonic
    through the n-th Fourier coefficient of Gamma, each weighted by the density at that
    frequency and bias point. For white noise the two parts add up to the Gamma_rms
    form. spectra holds (frequency, density) of one stage's node at each bias phase.
    Returns the low-frequency part and the part from the harmonics.
    """
    offset = np.atleast_1d(np.asarray(offset, dtype=float))
    grid = np.arange(points) / points
    isf_grid = periodic_interp(grid, gamma_phase, gamma)
    omega2 = (2 * np.pi * offset) ** 2

    # upconverted from low frequencies
    fits = [white_flicker(f, d) for f, d in spectra]
    low = np.zeros(offset.size)
    for k, f in enumerate(offset):
        amplitude = np.sqrt([white + flick / f for white, flick in fits])
        low[k] = np.mean(isf_grid * periodic_interp(grid, bias_phase, amplitude)) ** 2

    # near the harmonics, both sidebands
    near = 0.0
    for n in range(1, harmonics + 1):
        amplitude = np.sqrt([density_at(f, d, n / period)[0] for f, d in spectra])
        weighted = isf_grid * periodic_interp(grid, bias_phase, amplitude)
        coefficient = np.mean(weighted * np.exp(-2j * np.pi * n * grid))
        near += 2 * np.abs(coefficient) ** 2
    return stages * low / (2 * omega2), stages * near / (2 * omega2)


def diffusion_from_white(gamma_rms, white, period):
    """Growth of the timing variance (s^2 a second) of a free oscillator whose node takes
    white current noise of one-sided density white (A^2/Hz); gamma_rms in 1/C."""
    return gamma_rms ** 2 * white / 2 * (period / (2 * np.pi)) ** 2


def measured_diffusion(rising_edges):
    """Timing variance growth (s^2 a second) from the spread of the period."""
    edges = np.asarray(rising_edges, dtype=float)
    periods = np.diff(edges)
    if periods.size < 10:
        raise ValueError(f"{periods.size} periods, needs at least 10")
    return float(np.var(periods, ddof=1) / np.mean(periods))


def folder_for(base, name):
    path = pathlib.Path(base) / name
    path.mkdir(parents=True, exist_ok=True)
    return path


# FROM ONE KICK RUN

def analyse_kicks(wave, kicks, period_estimate, charge=None):
    """Gamma over q_max at each kick's phase, with the figures of the fit."""
    charge = kick_charge() if charge is None else charge
    time = wave["time"]
    diff = wave["p0"] - wave["p4"]
    times, kind = crossings(time, diff)
    period, advances, offset, residual = fit_shifts(times, kind, kicks, KICK_SETTLE * period_estimate,
                                                    FIT_LEAD * period_estimate)
    phase = kick_phases(kicks, offset, period)
    gamma = isf(advances, period, charge)
    share = charge_share(time, diff, kicks, KICK_WIDTH * period_estimate, period)
    mean, rms = isf_figures(phase, gamma)
    return {"period": period, "offset": offset, "phase": phase, "gamma": gamma, "advances": advances,
            "residual": residual, "share": float(np.median(share)), "gamma_mean": mean, "gamma_rms": rms,
            "gap": largest_gap(phase)}


def bias_points(wave, offset, period, points=BIAS_POINTS):
    """Ring node voltages at even phases of the free cycle that starts at offset."""
    phases = np.arange(points) / points
    at = offset + phases * period
    if at[0] < wave["time"][0] or at[-1] > wave["time"][-1]:
        raise ValueError("the bias points fall outside the run")
    return phases, [{node: float(np.interp(when, wave["time"], wave[node])) for node in RING_NODES}
                    for when in at]
