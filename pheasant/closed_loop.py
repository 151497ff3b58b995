import os

import numpy as np

from pheasant import dco, measure, spice

REF_HZ = 125e6
REF_PERIOD = 1 / REF_HZ


# DCO RUNS

CURVE_CODES = (0, 64, 128, 192, 255)


def corner_temp():
    value = os.environ.get("SIGNOFF_TEMP")
    return None if value in (None, "") else float(value)


def dco_points(points, run_dir, name):
    """Frequency in GHz of each (band, code), stepped through in as few DCO transients as the DCO allows."""
    curve, _ = dco.measure_curve(spice.signoff_includes(), run_dir, points,
                                 corner=os.environ["SIGNOFF_CORNER"], temp=corner_temp(), workers=1,
                                 name=name)
    return curve


def ladder_bands(target_ghz):
    """The band whose estimate lies nearest the target and its two neighbours, at mid-code."""
    corner, temp = os.environ["SIGNOFF_CORNER"], corner_temp()
    guess = min(range(dco.BANDS), key=lambda band: abs(np.log(dco.estimate_ghz(band, corner, temp) / target_ghz)))
    guess = int(np.clip(guess, 1, dco.BANDS - 2))
    return [(band, 128) for band in (guess - 1, guess, guess + 1)]


def ladder_band(found, target_ghz):
    """Band nearest the target on the geometric ladder through {(band, code): GHz} at one code.

    Returns the band and the frequency ratio of adjacent bands.
    """
    bands = np.array([band for band, _ in found], dtype=float)
    if bands.size < 2 or len(set(code for _, code in found)) != 1:
        raise ValueError(f"need two or more bands at one code, got {sorted(found)}")
    log_freqs = np.log([found[key] for key in found])
    if not np.all(np.isfinite(log_freqs)):
        raise ValueError(f"frequencies must be positive and finite: {found}")
    step, offset = np.polyfit(bands, log_freqs, 1)
    if step <= 0:
        raise spice.SimulationError(f"band frequencies do not rise with band: {found}")
    band = int(np.clip(round((np.log(target_ghz) - offset) / step), 0, dco.BANDS - 1))
    return band, float(np.exp(step))


def dco_curve(run_dir, target_ghz):
    """Band for the target and that band's curve, from DCO runs at the corner.

    Three bands at mid-code around the estimate place the target on the geometric band
    ladder; the chosen band is then stepped through more codes. Returns the band,
    {code: GHz} of its curve, the ratio of adjacent bands and every point run.
    """
    found = dco_points(ladder_bands(target_ghz), run_dir, "ladder")
    band, ratio = ladder_band(found, target_ghz)
    found.update(dco_points([(band, code) for code in CURVE_CODES if (band, code) not in found],
                            run_dir, "curve"))
    curve = {code: found[(band, code)] for b, code in found if b == band}
    freqs = [curve[code] for code in sorted(curve)]
    if not np.all(np.diff(freqs) > 0):
        raise spice.SimulationError(f"band {band}: frequency is not monotonic in code: {curve}")
    return band, curve, ratio, found


# PACKAGE

SUPPLY_R = 0.2
SUPPLY_L = 1e-9
PIN_C = 0.5e-12                       # die end of a lead and its pad against the board's ground


def package_lines(vdd="{vdd}", vcc="{vcc}", vcc_delay_ns=6):
    """Board sources and the package: VDD, VCC and the die ground each through 0.2 ohm and 1 nH.

    Every on-die block sits on vdd, vcc and vss; node 0 is the board.
    VCC rises after VDD and the control lines, so its step kicks the ring off its
    balanced point.
    """
    # Each rail's pin has its capacitance to the board. Without it the die hangs on the
    # three wires alone, and once the logic's drives sit on the die (pheasant/logic_deck.py)
    # the solver meets a singular matrix at small steps.
    return "\n".join([
        f"vvdd vdd_board 0 pwl(0 0 2n {vdd})",
        f"rvdd vdd_board vdd_wire {SUPPLY_R}",
        f"lvdd vdd_wire vdd {SUPPLY_L}",
        f"cvdd_pin vdd 0 {PIN_C:g}",
        f"vvcc vcc_board 0 pwl(0 0 2n 0 {vcc_delay_ns}n {vcc})",
        f"rvcc vcc_board vcc_wire {SUPPLY_R}",
        f"lvcc vcc_wire vcc {SUPPLY_L}",
        f"cvcc_pin vcc 0 {PIN_C:g}",
        f"rvss 0 vss_wire {SUPPLY_R}",
        f"lvss vss_wire vss {SUPPLY_L}",
        f"cvss_pin vss 0 {PIN_C:g}",
    ])


# LOCK FIGURES

def trend(errors_ps, cycles=16):
    """Slope of the last cycles and of the cycles before them, in ps a cycle, and the shift of their means.

    A held lock shows a small slope in both windows and no shift between them; a loop
    still pulling in shows slopes of one sign and a shift of that sign.
    """
    cycles = int(cycles)
    errors = np.asarray(errors_ps, dtype=float)
    if errors.ndim != 1 or errors.size < 2 * cycles or cycles < 2:
        raise ValueError(f"need two windows of {cycles} cycles, got {errors.size} errors")
    if not np.all(np.isfinite(errors)):
        raise ValueError("errors hold NaN or infinite values")
    last = errors[-cycles:]
    before = errors[-2 * cycles:-cycles]
    index = np.arange(cycles)
    return (measure.slope(index, last), measure.slope(index, before),
            float(last.mean() - before.mean()))


def cycles_inside(errors_ps, window_ps):
    """Cycles at the end of the run whose error lies inside plus or minus window_ps."""
    errors = np.asarray(errors_ps, dtype=float)
    if errors.ndim != 1 or errors.size == 0 or not np.all(np.isfinite(errors)):
        raise ValueError("errors must be a non-empty finite sequence")
    outside = np.flatnonzero(np.abs(errors) > window_ps)
    return int(errors.size if outside.size == 0 else errors.size - 1 - outside[-1])


def output_count(phase_edges, div_edges, ratio):
    """Output periods counted between the first and the last divider edge against ratio a cycle.

    Returns the count's difference from ratio times the divider cycles, and the
    output frequency against ratio times the divider's mean rate in ppm.
    """
    phase = np.asarray(phase_edges, dtype=float)
    div = np.asarray(div_edges, dtype=float)
    if div.ndim != 1 or div.size < 2 or np.any(np.diff(div) <= 0):
        raise ValueError("need at least two increasing divider edges")
    if phase.ndim != 1 or np.any(np.diff(phase) <= 0):
        raise ValueError("output edges must increase")
    if int(ratio) != ratio or ratio < 1:
        raise ValueError(f"ratio must be a positive count, got {ratio}")
    if phase.size == 0 or phase[0] > div[0] or phase[-1] < div[-1]:
        raise ValueError("output edges do not cover the divider window")
    count = int(np.count_nonzero((phase >= div[0]) & (phase < div[-1])))
    expected = int(ratio) * (div.size - 1)
    inside = phase[(phase >= div[0]) & (phase <= div[-1])]
    if inside.size < 2:
        raise ValueError("fewer than two output edges in the divider window")
    periods = inside.size - 1
    frequency = periods / (inside[-1] - inside[0])
    return count - expected, (frequency / (int(ratio) * REF_HZ) - 1) * 1e6


# SETTLED CYCLES

def tone_dbc(errors_ps, carrier_hz, sample_hz=REF_HZ):
    """Largest phase-modulation sideband of an edge-error sequence, and its offset.

    The errors are sampled once a reference cycle, so offsets run up to half the
    reference rate. A straight line is removed first, since a constant frequency
    offset is no tone. A sine of amplitude a picoseconds on the edges is a phase
    modulation of 2 pi f a radians, and each sideband is half of that.
    """
    errors = np.asarray(errors_ps, dtype=float)
    if errors.ndim != 1 or errors.size < 8 or not np.all(np.isfinite(errors)):
        raise ValueError("need at least 8 finite edge errors")
    if not carrier_hz > 0 or not sample_hz > 0:
        raise ValueError("carrier and sample rates must be positive")
    index = np.arange(errors.size)
    line = np.polyfit(index, errors, 1)
    residue = errors - np.polyval(line, index)

    spectrum = np.fft.rfft(residue)
    amplitude_ps = 2 * np.abs(spectrum) / errors.size
    if errors.size % 2 == 0:
        amplitude_ps[-1] /= 2
    amplitude_ps[0] = 0.0
    peak = int(np.argmax(amplitude_ps))
    offset_hz = peak * sample_hz / errors.size
    radians = 2 * np.pi * carrier_hz * amplitude_ps[peak] * 1e-12
    if radians <= 0:
        return -np.inf, offset_hz
    return float(20 * np.log10(radians / 2)), float(offset_hz)


# SUPPLIES

def peak_to_peak(time, values, window):
    """Peak-to-peak swing of a waveform inside a time window."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.ndim != 1:
        raise ValueError("time and values must be one-dimensional and of one length")
    inside = (time >= window[0]) & (time <= window[1])
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"fewer than two points between {window[0]:.3e} and {window[1]:.3e} s")
    chosen = values[inside]
    if not np.all(np.isfinite(chosen)):
        raise ValueError("waveform holds NaN or infinite values")
    return float(chosen.max() - chosen.min())


def period_spread(edges, window):
    """Shortest and longest period of the edges inside a window, in seconds."""
    edges = np.asarray(edges, dtype=float)
    inside = edges[(edges >= window[0]) & (edges <= window[1])]
    if inside.size < 3:
        raise ValueError(f"{inside.size} edges in the window, needs 3")
    periods = np.diff(inside)
    if np.any(periods <= 0):
        raise ValueError("edges do not increase")
    return float(periods.min()), float(periods.max())
