import pathlib
import re

import numpy as np

from pheasant import model


def _edges(name, values, minimum=2):
    edges = np.asarray(values, dtype=float)
    if edges.ndim != 1 or edges.size < minimum:
        raise ValueError(f"{name} needs at least {minimum} edges")
    if not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise ValueError(f"{name} must be finite and increasing")
    return edges


def counts_per_cycle(output_edges, div_edges):
    """Output edges counted in each divider period [div_k, div_k+1)."""
    output = _edges("output edges", output_edges)
    div = _edges("divider edges", div_edges)
    if output[0] > div[0] or output[-1] < div[-1]:
        raise ValueError("output edges do not cover the divider periods")
    return np.diff(np.searchsorted(output, div))


def edge_errors(edges):
    """Deviation in ps of each edge from the least-squares ideal clock through them."""
    edges = _edges("edges", edges, minimum=3)
    index = np.arange(edges.size)
    line = np.polyfit(index, edges, 1)
    return (edges - np.polyval(line, index)) * 1e12


def spur_dbc(edges, spacing_hz, carrier_hz=None):
    """Largest phase-modulation sideband at a multiple of spacing_hz, from edge times.

    Each edge's deviation from the ideal clock is fitted with a sine and a cosine at
    every multiple of spacing_hz below half the edge rate, together with the line; a
    timing sine of amplitude a gives sidebands of pi f a each. Returns the level in dBc
    and the multiple.
    """
    edges = _edges("edges", edges, minimum=8)
    rate = (edges.size - 1) / (edges[-1] - edges[0])
    carrier_hz = rate if carrier_hz is None else carrier_hz
    if not spacing_hz > 0:
        raise ValueError("spacing_hz must be positive")
    multiples = np.arange(1, int(np.floor(rate / 2 / spacing_hz)) + 1)
    if multiples.size == 0:
        raise ValueError("no multiple of the spacing lies below half the edge rate")
    if (edges[-1] - edges[0]) * spacing_hz < 1 - 1e-6:
        raise ValueError("the edges span less than one period of the spacing")
    errors = edge_errors(edges) * 1e-12
    time = edges - edges[0]
    columns = [np.ones_like(time), time]
    for multiple in multiples:
        phase = 2 * np.pi * multiple * spacing_hz * time
        columns += [np.cos(phase), np.sin(phase)]
    fit, *_ = np.linalg.lstsq(np.column_stack(columns), errors, rcond=None)
    amplitude = np.hypot(fit[2::2], fit[3::2])
    worst = int(np.argmax(amplitude))
    if amplitude[worst] <= 0:
        return -np.inf, int(multiples[worst])
    return float(20 * np.log10(np.pi * carrier_hz * amplitude[worst])), int(multiples[worst])


def within_cycle_pp(edges, ref_edges):
    """Largest peak-to-peak edge deviation inside one reference cycle, in ps."""
    edges = _edges("edges", edges, minimum=3)
    ref = _edges("reference edges", ref_edges)
    errors = edge_errors(edges)
    spans = []
    for start, stop in zip(ref[:-1], ref[1:]):
        inside = errors[(edges >= start) & (edges < stop)]
        if inside.size >= 2:
            spans.append(inside.max() - inside.min())
    if not spans:
        raise ValueError("no reference cycle holds two edges")
    return float(max(spans))


def wrong_sign(errors_ps, codes, base_code, threshold_ps):
    """Cycles whose correction moves the DAC against the error.

    errors_ps[k] is the edge error of cycle k (div later than ref is positive, the
    oscillator slow) and codes[k] the DAC code that the filter applies for it. A late
    divider needs a higher code. A cycle counts when its error exceeds threshold_ps and
    either its own code, or the sum of the codes since the error took its sign, lies a
    whole code or more from base_code (base_code times the cycles summed) on the wrong
    side.

    The modulator keeps each code within one code of the filter's word, and a sum of
    codes within one code of the sum of the words, so a filter whose correction has the
    right sign is never counted, and the sum shows a correction under one code a cycle.
    """
    errors = np.asarray(errors_ps, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if errors.shape != codes.shape or errors.ndim != 1 or errors.size == 0:
        raise ValueError("errors and codes must be one-dimensional and of one length")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(codes)) and np.isfinite(base_code)):
        raise ValueError("errors, codes and base code must be finite")
    large = np.abs(errors) > threshold_ps
    against = (codes - base_code) * np.sign(errors) <= -1
    sums = np.zeros_like(codes)
    for k in range(codes.size):
        same = k > 0 and np.sign(errors[k]) == np.sign(errors[k - 1])
        sums[k] = (sums[k - 1] if same else 0.0) + codes[k] - base_code
    summed = sums * np.sign(errors) <= -1
    return int(np.count_nonzero(large & (against | summed)))


def model_error_pct(measured_ps, model_ps, step_ps):
    """Largest difference of two step responses as a share of the step."""
    measured = np.asarray(measured_ps, dtype=float)
    model = np.asarray(model_ps, dtype=float)
    if measured.shape != model.shape or measured.ndim != 1 or measured.size == 0:
        raise ValueError("responses must be one-dimensional and of one length")
    if not step_ps or not np.isfinite(step_ps):
        raise ValueError("the step must be finite and non-zero")
    if not (np.all(np.isfinite(measured)) and np.all(np.isfinite(model))):
        raise ValueError("responses must be finite")
    return float(np.max(np.abs(measured - model)) / abs(step_ps) * 100)


def rtl_text(root):
    """Every block of the loop logic (rtl/*.sv under root) as one text."""
    files = sorted((pathlib.Path(root) / "rtl").glob("*.sv"))
    if not files:
        raise ValueError(f"no RTL under {root}")
    return "\n".join(path.read_text() for path in files)


def rtl_gains(text):
    """Reset values of the filter gain registers, from the RTL's localparams."""
    gains = {}
    for name in ("KP_LOW", "KI_LOW", "KP_HIGH", "KI_HIGH"):
        found = re.findall(rf"localparam\s+logic\s*\[15:0\]\s*{name}_RESET\s*=\s*16'd(\d+)\s*;", text)
        if len(found) != 1:
            raise ValueError(f"expected one {name}_RESET in the RTL, found {len(found)}")
        gains[name.lower()] = int(found[0])
    return gains


def rtl_constant(text, name, width=None):
    """Value of one sized decimal localparam of the RTL."""
    size = r"\d+" if width is None else str(width)
    found = re.findall(rf"localparam\s+logic\s*\[\d+:0\]\s*{name}\s*=\s*{size}'d(\d+)\s*;", text)
    if len(found) != 1:
        raise ValueError(f"expected one {name} in the RTL, found {len(found)}")
    return int(found[0])


def loop_gain(kdco_hz, step_ps, ratio, period_s):
    """G as the trim measures it: half steps of divider phase a reference cycle for one DAC code."""
    values = np.array([kdco_hz, step_ps, ratio, period_s], dtype=float)
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise ValueError(f"gain, step, ratio and period must be positive: {values}")
    carrier_hz = ratio / period_s
    return float(period_s * kdco_hz / carrier_hz / (step_ps * 1e-12 / 2))


def trimmed_gains(text, gain):
    """Low-gear gains that the RTL's trim sets for a loop gain G, with G in 8.8 as the trim keeps it."""
    word = int(np.floor(gain * 256)) if np.isfinite(gain) else -1
    low, high = rtl_constant(text, "TRIM_G_MIN", 16), rtl_constant(text, "TRIM_G_MAX", 16)
    if not low <= word <= high:
        raise ValueError(f"G of {gain:.3f} lies outside the trim's {low / 256:g} to {high / 256:g}, so the trim fails")
    kp = rtl_constant(text, "KP_LOW_TARGET", 32) // word
    ki = rtl_constant(text, "KI_LOW_TARGET", 32) // word
    return {"kp_low": min(kp, 0xFFFF), "ki_low": min(ki, 0xFFFF), "trim_gain": word}


def tdc_step_ps(errors_ps, half_steps, span_ps=40.0):
    """TDC step from the codes the loop read against its edge errors, least squares within +-span_ps."""
    errors = np.asarray(errors_ps, dtype=float)
    codes = np.asarray(half_steps, dtype=float)
    if errors.shape != codes.shape or errors.ndim != 1:
        raise ValueError("errors and codes must be one-dimensional and of one length")
    inside = np.abs(errors) <= span_ps
    if np.count_nonzero(inside) < 4 or np.ptp(errors[inside]) < 10:
        raise ValueError("too few edge errors, or too narrow a spread, inside the span")
    slope = np.polyfit(codes[inside], errors[inside], 1)[0]
    if not slope > 0:
        raise ValueError(f"the code does not rise with the edge error (slope {slope:g} ps a half step)")
    return float(2 * slope)


def curve_codes(curve_ghz, target_ghz, order=(0, 64, 128, 192, 255)):
    """The next DAC code to run on the chosen band, or none once the curve brackets the target.

    curve_ghz holds {code: GHz} of the codes run so far on that band. The band's middle
    code comes first, then the codes outward towards the target, one at a time.
    """
    if not np.isfinite(target_ghz) or target_ghz <= 0:
        raise ValueError(f"the target must be a positive frequency, got {target_ghz}")
    order = sorted(order)
    if any(code not in order for code in curve_ghz):
        raise ValueError(f"codes {sorted(curve_ghz)} are not all among {order}")
    if not curve_ghz:
        return [order[len(order) // 2]]
    codes = sorted(curve_ghz)
    freqs = np.array([curve_ghz[code] for code in codes], dtype=float)
    if not np.all(np.isfinite(freqs)) or np.any(np.diff(freqs) <= 0):
        raise ValueError(f"frequency does not rise with code: {curve_ghz}")
    if freqs[0] <= target_ghz <= freqs[-1]:
        return []
    if target_ghz < freqs[0]:
        lower = [code for code in order if code < codes[0]]
        if not lower:
            raise ValueError(f"the target {target_ghz} GHz lies below code {codes[0]} ({freqs[0]:.4f} GHz)")
        return [lower[-1]]
    higher = [code for code in order if code > codes[-1]]
    if not higher:
        raise ValueError(f"the target {target_ghz} GHz lies above code {codes[-1]} ({freqs[-1]:.4f} GHz)")
    return [higher[0]]


def with_time_step(deck, step_s, trtol, stop_s=None):
    """The deck with another maximum step, truncation tolerance and optionally stop time.

    ngspice lowers trtol from 7 to 1 for the whole circuit when it holds XSPICE devices,
    such as the logic's d_cosim, unless the control variable xtrtol is set before the run.
    """
    if not step_s > 0 or not trtol > 0 or (stop_s is not None and not stop_s > 0):
        raise ValueError("the step, the tolerance and the stop time must be positive")
    pattern = re.compile(r"^\.tran\s+(\S+)\s+(\S+)\s+0\s+(\S+)\s*$", re.MULTILINE)
    lines = pattern.findall(deck)
    if len(lines) != 1:
        raise ValueError(f"expected one .tran line of the form '.tran STEP STOP 0 MAX', found {len(lines)}")
    stop = lines[0][1] if stop_s is None else f"{stop_s:.6e}"
    deck = pattern.sub(f".tran {step_s:.4e} {stop} 0 {step_s:.4e}", deck)
    control = re.compile(r"^\.control\s*\nrun\s*$", re.MULTILINE)
    if len(control.findall(deck)) != 1:
        raise ValueError("expected one control block that begins with run")
    return control.sub(f".control\nset xtrtol={trtol:g}\nrun", deck)


def clock_deviation_pp(edges, period_s):
    """Peak-to-peak deviation in ps of edges from an ideal clock of the given period.

    Each edge is numbered by its distance from the first in whole periods, so a missing
    or extra edge fails rather than folding into the figure.
    """
    edges = _edges("edges", edges, minimum=3)
    if not np.isfinite(period_s) or period_s <= 0:
        raise ValueError("the period must be positive")
    index = np.round((edges - edges[0]) / period_s)
    if np.any(np.diff(index) != 1):
        raise ValueError("edges are not one period apart: an edge is missing or doubled")
    deviation = edges - edges[0] - index * period_s
    return float(np.ptp(deviation) * 1e12)


# RTL FILTER
# The arithmetic of the filter and modulator as the RTL writes them: Kp in 2^-16 DAC
# codes a half step, Ki in 2^-20, an integrator of 8 whole and 20 fraction bits, and a
# modulator on the top eight fraction bits.
FRACTION = 20
WORD_MAX = 2 ** (8 + FRACTION) - 1


def filter_update(integrator, residue, error, kp, ki):
    """One compare through the RTL's low-gear filter: new integrator, residue and DAC code."""
    values = (integrator, residue, error, kp, ki)
    if not all(isinstance(value, (int, np.integer)) for value in values):
        raise ValueError(f"the filter takes whole numbers, got {values}")
    if not (0 <= integrator <= WORD_MAX and 0 <= residue <= 0xFF and 0 <= kp <= 0xFFFF and 0 <= ki <= 0xFFFF):
        raise ValueError(f"integrator, residue or gain outside its register: {values}")
    integrator = min(max(integrator + ki * error, 0), WORD_MAX)
    word = min(max(integrator + kp * error * 2 ** (FRACTION - 16), 0), WORD_MAX)
    dither = ((word >> (FRACTION - 8)) & 0xFF) + residue
    dac = min((word >> FRACTION) + (dither >> 8), 255)
    return integrator, dither & 0xFF, dac


def filter_state(load_word, readings, dacs, kp, ki, first_candidates, stop, delay=2):
    """Integrator and modulator residue of the RTL filter before compare `stop`.

    readings[k] is the logic's reading of compare k in half steps and dacs[k] the DAC
    code over reference cycle k; compare k moves the DAC from cycle k + delay. The
    filter starts from the integrator load (an 8.8 word, residue cleared) at one of
    first_candidates, and the replay of each candidate must give every measured code
    from the earliest candidate's first update through cycle stop + delay - 1. Returns
    the integrator word, the residue and the first compare of the one replay that does.
    """
    readings = np.asarray(readings, dtype=float)
    dacs = np.asarray(dacs, dtype=float)
    if readings.ndim != 1 or readings.shape != dacs.shape:
        raise ValueError("readings and codes must be one-dimensional and of one length")
    if not 0 <= load_word <= 0xFFFF or stop + delay - 1 >= dacs.size:
        raise ValueError("the load word or the stop lies outside the run")
    checked = range(min(first_candidates) + delay, stop + delay)
    if not np.all(np.isfinite(dacs[list(checked)])):
        raise ValueError("a measured DAC code is missing")
    found = {}
    misses = []
    for first in first_candidates:
        if not np.all(np.isfinite(readings[first:stop])) or np.any(readings[first:stop] % 1):
            raise ValueError(f"a reading from compare {first} to {stop - 1} is missing or not whole")
        integrator, residue = int(load_word) << (FRACTION - 8), 0
        predicted = {cycle: int(load_word) >> 8 for cycle in checked}
        for compare in range(first, stop):
            integrator, residue, predicted[compare + delay] = filter_update(
                integrator, residue, int(readings[compare]), kp, ki)
        wrong = [cycle for cycle in checked if predicted[cycle] != dacs[cycle]]
        if wrong:
            misses.append(f"from compare {first}: cycle {wrong[0]} reads {dacs[wrong[0]]:g}, "
                          f"replay {predicted[wrong[0]]}")
        else:
            found[first] = (integrator, residue)
    if not found:
        raise ValueError("no replay of the filter gives the measured DAC codes (" + "; ".join(misses) + ")")
    if len(set(found.values())) > 1:
        raise ValueError(f"replays from compares {sorted(found)} give the codes but differ in state")
    first = min(found)
    return found[first][0], found[first][1], first


def code_at_target(errors_ps, dacs, kdco_hz, ratio, period_s):
    """DAC code at which the oscillator runs at ratio times the reference, from a closed run.

    errors_ps[k] is the edge error of cycle k (div late positive) and dacs[k] the code
    over cycle k, which moves the next edge by -T kdco / f0 (code - target) a cycle, so
    the codes' mean and the error's change over the span give the target code.
    """
    errors = np.asarray(errors_ps, dtype=float)
    codes = np.asarray(dacs, dtype=float)
    if errors.ndim != 1 or codes.ndim != 1 or errors.size != codes.size + 1 or codes.size < 2:
        raise ValueError("need one more edge error than codes, and two codes or more")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(codes))):
        raise ValueError("errors and codes must be finite")
    if not kdco_hz > 0 or not ratio > 0 or not period_s > 0:
        raise ValueError("gain, ratio and period must be positive")
    carrier_hz = ratio / period_s
    shift = (errors[-1] - errors[0]) * 1e-12 * carrier_hz / (period_s * kdco_hz * codes.size)
    return float(codes.mean() + shift)


def swept_tdc(errors_ps, codes, spacing_ps=0.1):
    """The model's TDC from a sweep: codes interpolated between the swept points and
    rounded to whole readings, held at the end codes beyond the sweep."""
    errors, codes = model.sorted_transfer(errors_ps, codes)
    if np.any(np.diff(errors) <= 0):
        raise ValueError("the sweep repeats an error")
    grid = np.arange(errors[0], errors[-1] + spacing_ps / 2, spacing_ps)
    return model.MeasuredTdc(grid * 1e-12, np.round(np.interp(grid, errors, codes)))


def bracket_code(found_ghz, target_ghz):
    """The held code and the preset from two adjacent codes that bracket the target.

    found_ghz holds {code: GHz} of held-open runs. Returns (W, code) for the lowest W
    with f(W) <= target < f(W + 1), the code interpolated between them, or None.
    """
    if not np.isfinite(target_ghz) or target_ghz <= 0:
        raise ValueError(f"the target must be a positive frequency, got {target_ghz}")
    if any(not np.isfinite(ghz) or ghz <= 0 for ghz in found_ghz.values()):
        raise ValueError(f"a held frequency is not a positive number: {found_ghz}")
    for whole in sorted(found_ghz):
        if whole + 1 in found_ghz and found_ghz[whole] <= target_ghz < found_ghz[whole + 1]:
            low, high = found_ghz[whole], found_ghz[whole + 1]
            return whole, float(whole + (target_ghz - low) / (high - low))
    return None


def next_codes(found_ghz, target_ghz, slope_ghz):
    """Codes to hold next: the pair around the target on the slope from the nearest code,
    or, when both are known, one code further from the nearest towards the target."""
    if not found_ghz or not slope_ghz > 0 or not np.isfinite(target_ghz):
        raise ValueError("need a held code, a positive slope and a finite target")
    nearest = min(found_ghz, key=lambda code: abs(found_ghz[code] - target_ghz))
    aim = int(np.floor(nearest + (target_ghz - found_ghz[nearest]) / slope_ghz))
    codes = [code for code in (aim, aim + 1) if 0 <= code <= 255 and code not in found_ghz]
    if codes:
        return codes
    step = 1 if found_ghz[nearest] < target_ghz else -1
    code = nearest + step
    while code in found_ghz:
        code += step
    if not 0 <= code <= 255:
        raise ValueError(f"no DAC code left towards {target_ghz} GHz from {found_ghz}")
    return [code]
