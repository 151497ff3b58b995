import numpy as np


# INPUT CHECKS

def _vector(name, values, minimum=1):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1:
        raise ValueError(f"{name} must be a one-dimensional array")
    if array.size < minimum:
        raise ValueError(f"{name} has {array.size} values, needs at least {minimum}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds NaN or infinite values")
    return array


def _number(name, value):
    number = float(value)
    if not np.isfinite(number):
        raise ValueError(f"{name} is NaN or infinite")
    return number


def _waveform(time, values, name="v"):
    time = _vector("time", time, minimum=2)
    values = _vector(name, values, minimum=2)
    if values.size != time.size:
        raise ValueError(f"{name} has {values.size} samples for {time.size} time points")
    if np.any(np.diff(time) < 0):
        raise ValueError("time is not monotonic")
    return time, values


def _increasing(name, edges, minimum):
    edges = _vector(name, edges, minimum=minimum)
    if np.any(np.diff(edges) <= 0):
        raise ValueError(f"{name} are not strictly increasing")
    return edges


def slope(x, y):
    """Least-squares slope of y against x."""
    x = _vector("x", x, minimum=2)
    y = _vector("y", y, minimum=2)
    if x.size != y.size:
        raise ValueError(f"{x.size} x values for {y.size} y values")
    dx = x - x.mean()
    spread = np.sum(dx * dx)
    if spread == 0:
        raise ValueError("x has a single value, so the slope is undefined")
    return float(np.sum(dx * (y - y.mean())) / spread)


# EDGES

def _crossings(time, values, threshold, rising, name="v"):
    time, values = _waveform(time, values, name)
    threshold = _number("threshold", threshold)
    before, after = values[:-1], values[1:]

    if rising:
        index = np.flatnonzero((before < threshold) & (after >= threshold))
    else:
        index = np.flatnonzero((before > threshold) & (after <= threshold))
    if index.size == 0:
        direction = "rising" if rising else "falling"
        raise ValueError(f"{name} never crosses {threshold:g} {direction}")

    # t = t0 + (threshold - v0) / (v1 - v0) * (t1 - t0)
    fraction = (threshold - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def rising_edges(time, v, threshold):
    return _crossings(time, v, threshold, rising=True)


def falling_edges(time, v, threshold):
    return _crossings(time, v, threshold, rising=False)


def differential_edges(time, v_p, v_n):
    time, v_p = _waveform(time, v_p, "v_p")
    time, v_n = _waveform(time, v_n, "v_n")
    return _crossings(time, v_p - v_n, 0.0, rising=True, name="v_p - v_n")


# FREQUENCY

def frequency_ghz(edges, skip=0):
    """Mean frequency from the least-squares period of edges[skip:]."""
    if int(skip) != skip or skip < 0:
        raise ValueError(f"skip must be a count of edges, got {skip}")
    edges = _increasing("edges", edges, minimum=1)[int(skip):]
    if edges.size < 3:
        raise ValueError(f"{edges.size} edges after skipping {skip}, needs at least 3")
    period = slope(np.arange(edges.size), edges)
    return 1e-9 / period


def span_frequency_ghz(edges, cycles):
    """Mean frequency from the time of every run of cycles periods along the edges.

    A divider that counts cycles sees this frequency; a modulation of the period that
    repeats within the span averages out, where a least-squares period over a window
    that holds no whole number of its cycles would not.
    """
    if int(cycles) != cycles or cycles < 1:
        raise ValueError(f"cycles must be a positive count, got {cycles}")
    edges = _increasing("edges", edges, minimum=int(cycles) + 2)
    spans = edges[int(cycles):] - edges[:-int(cycles)]
    return float(cycles / np.mean(spans) / 1e9)


def kdco_per_code(codes, freqs):
    return slope(codes, freqs)


# PHASE ERROR AND LOCK

def phase_errors_ps(ref_edges, div_edges):
    """Error t_div - t_ref in ps of the divider edge nearest each reference edge."""
    ref = _increasing("ref_edges", ref_edges, minimum=2)
    div = _increasing("div_edges", div_edges, minimum=1)
    half_period = np.median(np.diff(ref)) / 2

    # nearest divider edge
    later = np.clip(np.searchsorted(div, ref), 0, div.size - 1)
    earlier = np.clip(later - 1, 0, div.size - 1)
    nearer_is_earlier = np.abs(div[earlier] - ref) <= np.abs(div[later] - ref)
    nearest = np.where(nearer_is_earlier, earlier, later)
    errors = div[nearest] - ref

    # missed and extra counts
    missed = np.flatnonzero(np.abs(errors) >= half_period)
    if missed.size:
        raise ValueError(f"no divider edge within half a period of the reference edge "
                         f"at {ref[missed[0]] * 1e9:.4f} ns")
    inside = np.count_nonzero((div > ref[0] - half_period) & (div < ref[-1] + half_period))
    if inside != ref.size:
        raise ValueError(f"{inside} divider edges for {ref.size} reference edges")

    return ref.copy(), errors * 1e12


def lock_figures(errors_ps, ref_period_s, cycles=16):
    """Largest error and the frequency error of the last cycles, in ps and ppm.

    The frequency error is positive when the divider edges drift later, that is
    when the oscillator is slow.
    """
    if int(cycles) != cycles or cycles < 2:
        raise ValueError(f"cycles must be a count of at least 2, got {cycles}")
    errors = _vector("errors_ps", errors_ps, minimum=int(cycles))[-int(cycles):]
    ref_period_s = _number("ref_period_s", ref_period_s)
    if ref_period_s <= 0:
        raise ValueError(f"ref_period_s must be positive, got {ref_period_s}")

    lock_error_ps = float(np.max(np.abs(errors)))
    drift_ps = slope(np.arange(errors.size), errors)
    freq_error_ppm = drift_ps * 1e-12 / ref_period_s * 1e6
    return lock_error_ps, freq_error_ppm


# TUNING RANGE

def overlap_pct(bands):
    """Least overlap of adjacent bands, as a share of the narrower span."""
    try:
        table = np.asarray(bands, dtype=float)
    except ValueError as error:
        raise ValueError(f"bands must be (f_min, f_max) pairs: {error}") from None
    if table.ndim != 2 or table.shape[1] != 2:
        raise ValueError("bands must be a list of (f_min, f_max) pairs")
    if table.shape[0] < 2:
        raise ValueError(f"{table.shape[0]} bands, needs at least 2")
    if not np.all(np.isfinite(table)):
        raise ValueError("bands hold NaN or infinite values")
    f_min, f_max = table[:, 0], table[:, 1]
    span = f_max - f_min
    if np.any(span <= 0):
        band = int(np.flatnonzero(span <= 0)[0])
        raise ValueError(f"band {band} has f_max <= f_min")

    shared = np.minimum(f_max[:-1], f_max[1:]) - np.maximum(f_min[:-1], f_min[1:])
    narrower = np.minimum(span[:-1], span[1:])
    return float(np.min(shared / narrower * 100))


def fine_range_pct(f_min, f_max):
    f_min = _number("f_min", f_min)
    f_max = _number("f_max", f_max)
    if f_min <= 0 or f_max <= f_min:
        raise ValueError(f"need 0 < f_min < f_max, got {f_min:g} and {f_max:g}")
    return (f_max - f_min) / ((f_max + f_min) / 2) * 100
