"""Sampled z-domain model of the loop, in the time units of the TDC and the reference."""

import dataclasses

import control
import numpy as np

REF_PERIOD = 8e-9
LOOP_DELAY = 2              # cycles from the compare to the DAC load, as in the RTL
BAND_LOW = 10e3             # integration band of the jitter row
BAND_HIGH = 62.5e6
REFERENCE_DBC = -150.0      # reference phase noise, flat


# LOOP

@dataclasses.dataclass
class Loop:
    ratio: int              # N
    kdco: float             # Hz a DAC code near the working code
    step: float             # TDC step, seconds a code
    kp: float               # DAC codes a TDC code
    ki: float
    delay: int = LOOP_DELAY
    period: float = REF_PERIOD

    def __post_init__(self):
        for name in ("ratio", "kdco", "step", "kp", "period"):
            value = getattr(self, name)
            if not np.isfinite(value) or value <= 0:
                raise ValueError(f"{name} must be positive, got {value}")
        if not np.isfinite(self.ki) or self.ki < 0:
            raise ValueError(f"ki must be zero or positive, got {self.ki}")
        if int(self.delay) != self.delay or self.delay < 0:
            raise ValueError(f"delay must be a whole number of cycles, got {self.delay}")

    @property
    def f0(self):
        return self.ratio / self.period

    @property
    def alpha(self):
        """Proportional gain around the loop: divider edge moved a second of error."""
        return self.kp * self.period * self.kdco / (self.f0 * self.step)

    @property
    def beta(self):
        return self.alpha * self.ki / self.kp


def open_loop(loop):
    """G(z) from the difference equations

        c[n] = e[n] / D
        u[n] = Kp c[n] + Ki sum(c[0..n])
        e[n+1] = e[n] - T (K / f0) u[n - d]

    so G(z) = alpha (1 + (Ki/Kp) / (1 - z^-1)) z^-d / (z - 1).
    """
    ratio = loop.ki / loop.kp
    delay = np.concatenate([[1.0], np.zeros(loop.delay)])
    if ratio == 0:
        numerator, denominator = [loop.alpha], np.polymul([1, -1], delay)
    else:
        numerator = loop.alpha * np.array([1 + ratio, -1])
        denominator = np.polymul(np.polymul([1, -1], [1, -1]), delay)
    return control.tf(numerator, denominator, loop.period)


def closed_loop(loop):
    return control.feedback(open_loop(loop), 1)


def response(system, frequency, period=REF_PERIOD):
    """Complex frequency response at z = exp(j 2 pi f T)."""
    z = np.exp(2j * np.pi * np.asarray(frequency, dtype=float) * period)
    num, den = control.tfdata(system)
    return np.polyval(num[0][0], z) / np.polyval(den[0][0], z)


def is_stable(loop):
    return bool(np.all(np.abs(control.poles(closed_loop(loop))) < 1))


def grid(period=REF_PERIOD, points=4000):
    return np.logspace(3, np.log10(0.5 / period) - 1e-6, points)


def bandwidth(loop, points=4000):
    """Lowest frequency at which |H| falls to -3 dB, in Hz."""
    if not is_stable(loop):
        raise ValueError("the closed loop is unstable")
    frequency = grid(loop.period, points)
    gain = np.abs(response(closed_loop(loop), frequency, loop.period))
    below = np.flatnonzero(gain < 1 / np.sqrt(2))
    if below.size == 0:
        raise ValueError("|H| stays above -3 dB up to half the reference rate")
    k = below[0]
    if k == 0:
        raise ValueError("|H| is below -3 dB at the lowest frequency")
    # interpolate in log frequency and dB
    level = -10 * np.log10(2)
    db = 20 * np.log10(gain[k - 1:k + 1])
    x = np.log10(frequency[k - 1:k + 1])
    return float(10 ** np.interp(level, db[::-1], x[::-1]))


def peaking(loop, points=4000):
    """Largest |H| in dB up to half the reference rate."""
    if not is_stable(loop):
        raise ValueError("the closed loop is unstable")
    frequency = grid(loop.period, points)
    gain = np.abs(response(closed_loop(loop), frequency, loop.period))
    return float(max(0.0, 20 * np.log10(gain.max())))


# TDC

class LinearTdc:
    """c = e / D, saturating at +-limit codes."""

    def __init__(self, step, limit=np.inf):
        if not step > 0:
            raise ValueError("the TDC step must be positive")
        self.step = float(step)
        self.limit = float(limit)

    def __call__(self, error):
        return float(np.clip(error / self.step, -self.limit, self.limit))


def sorted_transfer(errors, codes):
    """Swept errors and their codes as float arrays in rising order of error, checked."""
    errors = np.asarray(errors, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if errors.ndim != 1 or errors.shape != codes.shape or errors.size < 4:
        raise ValueError("need matching error and code arrays of four or more points")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(codes))):
        raise ValueError("the transfer holds NaN or infinite values")
    order = np.argsort(errors, kind="stable")
    return errors[order], codes[order]


class MeasuredTdc:
    """The transfer swept on transistors: each error reads the code of the nearest swept
    point at or below it, so flats and saturation are kept. Codes are given about the
    transfer's own zero (half a code on either side of zero error)."""

    def __init__(self, errors, codes):
        self.errors, self.codes = sorted_transfer(errors, codes)
        if not (self.errors[0] < 0 < self.errors[-1]):
            raise ValueError("the transfer must span zero error")

    def __call__(self, error):
        if error < self.errors[0]:
            return float(self.codes[0])
        index = np.searchsorted(self.errors, error, side="right") - 1
        return float(self.codes[index])

    def slope(self, span):
        """Least-squares seconds a code over errors within +-span."""
        inside = np.abs(self.errors) <= span
        if inside.sum() < 3:
            raise ValueError(f"fewer than three transfer points within {span:g} s")
        e, c = self.errors[inside], self.codes[inside]
        dc = c - c.mean()
        return float(np.sum(dc * (e - e.mean())) / np.sum(dc * dc))

    def widest_flat(self, span):
        """Widest error interval within +-span that reads one code."""
        inside = np.abs(self.errors) <= span
        e, c = self.errors[inside], self.codes[inside]
        widest, start = 0.0, 0
        for k in range(1, e.size + 1):
            if k == e.size or c[k] != c[start]:
                end = e[k] if k < e.size else e[-1]
                widest = max(widest, end - e[start])
                start = k
        return float(widest)


# TIME DOMAIN

def run(loop, tdc, cycles, start_error=0.0, frequency_error=0.0, modulator=False, reference_step=0.0,
        step_cycle=0, integral=0.0, residue=0.0, pending=None):
    """Edge errors e[n] of the sampled loop, one a reference cycle.

    frequency_error is the oscillator's fractional offset at the held code (positive
    fast), which moves the divider edge earlier by T times it each cycle. With
    modulator, the DAC takes whole codes and a first-order modulator carries the
    fraction, as the RTL does. A reference_step (seconds, later reference) is applied
    from step_cycle on.

    A run can start from a loop in motion: integral is the integrator in DAC codes,
    residue the modulator's carried fraction (-0.5 to 0.5), and pending the loop.delay
    commands already on their way to the DAC, oldest first.
    """
    if cycles < 1:
        raise ValueError("cycles must be at least one")
    errors = np.zeros(cycles)
    queue = [0.0] * loop.delay if pending is None else [float(value) for value in pending]
    if len(queue) != loop.delay or not np.all(np.isfinite(queue)):
        raise ValueError(f"pending must hold {loop.delay} finite commands, got {pending}")
    if not (np.isfinite(integral) and np.isfinite(residue) and -0.5 <= residue <= 0.5):
        raise ValueError(f"integral must be finite and residue within +-0.5, got {integral} and {residue}")
    integral = float(integral)
    residue = float(residue)
    error = float(start_error)
    for n in range(cycles):
        if n == step_cycle and reference_step:
            error -= reference_step
        errors[n] = error

        code = tdc(error)
        integral += loop.ki * code
        command = loop.kp * code + integral
        if modulator:
            total = command + residue
            loaded = np.floor(total + 0.5)
            residue = total - loaded
            command = loaded
        queue.append(command)

        applied = queue.pop(0)
        error += -loop.period * loop.kdco / loop.f0 * applied - loop.period * frequency_error
    return errors


def step_response(loop, tdc, cycles, step):
    """Edge errors after a reference phase step at cycle 0, from a settled loop."""
    return run(loop, tdc, cycles, reference_step=step, step_cycle=0)


def settling(errors, threshold, tail):
    """Cycles until the error stays inside the threshold, and the largest error of the tail."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size <= tail or tail < 1 or not np.all(np.isfinite(errors)):
        raise ValueError("a step response needs more finite cycles than its tail")
    outside = np.flatnonzero(np.abs(errors) > threshold)
    cycles = int(outside[-1] + 1) if outside.size else 0
    return cycles, float(np.max(np.abs(errors[-tail:])))


# NOISE

def tdc_quantisation(loop, step=None):
    """L_tdc in 1/Hz, flat: (2 pi)^2 / 12 (D / T0)^2 / f_ref."""
    step = loop.step if step is None else step
    return (2 * np.pi) ** 2 / 12 * (step * loop.f0) ** 2 * loop.period


def dco_quantisation(loop, frequency):
    """Phase noise of the DAC's LSB after a first-order modulator at the reference rate.

    The code error is white with variance 1/12 at f_ref, shaped by (1 - z^-1); the
    frequency noise K^2/12 T |1 - z^-1|^2 is a two-sided density, so it is the phase noise
    L(f) after division by f^2 and the hold's sinc^2.
    """
    frequency = np.asarray(frequency, dtype=float)
    z = np.exp(2j * np.pi * frequency * loop.period)
    shaped = np.abs(1 - 1 / z) ** 2
    hold = np.sinc(frequency * loop.period) ** 2
    return loop.kdco ** 2 / 12 * loop.period * shaped * hold / frequency ** 2


def noise_sources(loop, frequency, ring, tdc_step=None, reference_dbc=REFERENCE_DBC):
    """Each source's L(f) at the output after the loop's shaping, in 1/Hz.

    ring is a callable giving the free ring's L(f), or a dict of such callables by name.
    """
    frequency = np.asarray(frequency, dtype=float)
    h = response(closed_loop(loop), frequency, loop.period)
    low, high = np.abs(h) ** 2, np.abs(1 - h) ** 2
    rings = ring if isinstance(ring, dict) else {"ring": ring}
    sources = {
        "tdc": tdc_quantisation(loop, tdc_step) * low * np.ones_like(frequency),
        "reference": 10 ** (reference_dbc / 10) * loop.ratio ** 2 * low,
        "dco_quantisation": dco_quantisation(loop, frequency) * high,
    }
    for name, function in rings.items():
        sources[name] = np.asarray(function(frequency), dtype=float) * high
    return sources


def integrate(frequency, density, low=BAND_LOW, high=BAND_HIGH):
    """Integral of L(f) over [low, high] on a log grid (trapezoid in f)."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise ValueError("the frequency grid does not cover the integration band")
    inside = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    return float(np.trapezoid(density[inside], frequency[inside]))


def jitter_rms(loop, frequency, density):
    """sigma_t = sqrt(2 * integral of L) / (2 pi f0), in seconds."""
    return float(np.sqrt(2 * integrate(frequency, density)) / (2 * np.pi * loop.f0))


def jitter_budget(loop, ring, tdc_step=None, points=2000):
    """Total rms jitter and each source's share of the variance."""
    frequency = np.logspace(np.log10(BAND_LOW), np.log10(BAND_HIGH), points)
    sources = noise_sources(loop, frequency, ring, tdc_step)
    each = {name: jitter_rms(loop, frequency, density) for name, density in sources.items()}
    total = float(np.sqrt(sum(value ** 2 for value in each.values())))
    shares = {name: value ** 2 / total ** 2 for name, value in each.items()}
    return total, each, shares, frequency, sources


# TRIM RULE

def gains_for(ratio, kdco, step, alpha, beta_ratio, period=REF_PERIOD):
    """Kp and Ki that give a loop gain alpha and Ki/Kp = beta_ratio for these blocks."""
    f0 = ratio / period
    kp = alpha * f0 * step / (period * kdco)
    return kp, kp * beta_ratio


def unit_loop(alpha, beta_ratio, delay=LOOP_DELAY, period=REF_PERIOD):
    """A loop whose Kp is its alpha."""
    return Loop(1, 1 / period, period, alpha, alpha * beta_ratio, delay, period)


def design_low_gear(bandwidth_target=4.2e6, max_peaking=1.0, delay=LOOP_DELAY, period=REF_PERIOD):
    """alpha and Ki/Kp of the low gear: the bandwidth target at the least peaking found on
    a grid of integral ratios, with peaking held under max_peaking."""
    best = None
    for ratio in np.linspace(0.005, 0.1, 20):
        alpha = _alpha_for_bandwidth(bandwidth_target, ratio, delay, period)
        if alpha is None:
            continue
        value = peaking(unit_loop(alpha, ratio, delay, period))
        if value <= max_peaking and (best is None or ratio > best[1]):
            best = (alpha, ratio, value)
    if best is None:
        raise ValueError("no low-gear design meets the peaking limit")
    return best[0], best[1]


def _alpha_for_bandwidth(target, ratio, delay, period):
    """Bisection in log alpha; an unstable loop counts as too wide."""
    def wider(alpha):
        try:
            return bandwidth(unit_loop(alpha, ratio, delay, period)) >= target
        except ValueError:
            return True

    low, high = 1e-4, 2.0
    if wider(low) or not wider(high):
        return None
    for _ in range(30):
        middle = np.sqrt(low * high)
        if wider(middle):
            high = middle
        else:
            low = middle
    alpha = float(np.sqrt(low * high))
    return alpha if is_stable(unit_loop(alpha, ratio, delay, period)) else None
