import numpy as np

# A sampler clock edge counts only if the input swings from below LOW to above HIGH of
# VDD, so a buffer output that wobbles about half VDD clocks nothing.
LOW = 0.2
HIGH = 0.8

# An edge within this share of a period past the window's start or end still counts
# as on time there, so that the window's phase against the clock decides nothing.
WINDOW_SLACK = 0.02


def _wave(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or values.shape != time.shape or time.size < 2:
        raise ValueError(f"need matching one-dimensional time and values, got {time.shape} and {values.shape}")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(values)):
        raise ValueError("the waveform holds NaN or infinite samples")
    if np.any(np.diff(time) < 0):
        raise ValueError("time is not monotonic")
    return time, values


def full_swing_edges(time, values, vdd):
    """Rising edges that swing from below LOW * vdd to above HIGH * vdd.

    Each edge is timed at the last rising crossing of vdd / 2 between the sample that last
    lay below the low level and the first sample above the high level.
    """
    time, values = _wave(time, values)
    vdd = float(vdd)
    if not np.isfinite(vdd) or vdd <= 0:
        raise ValueError(f"vdd must be a positive voltage, got {vdd}")
    low, high, middle = LOW * vdd, HIGH * vdd, vdd / 2

    edges = []
    below = None
    for index in np.flatnonzero((values <= low) | (values >= high)):
        if values[index] <= low:
            below = index
            continue
        if below is None:
            continue
        span = np.arange(below, index)
        up = span[(values[span] < middle) & (values[span + 1] >= middle)][-1]
        fraction = (middle - values[up]) / (values[up + 1] - values[up])
        edges.append(time[up] + fraction * (time[up + 1] - time[up]))
        below = None
    return np.array(edges)


def edge_count_errors(edges, start, stop, period):
    """Missing and extra edges of a clock of one period between two times.

    Every interval between edges should hold one period: an interval of n periods,
    rounded, misses n - 1 edges, and one under half a period is an extra edge. The first
    and last edges must lie within a period of the window's ends, and every whole period
    beyond that is a missing edge. Returns (missing, extra).
    """
    start, stop, period = float(start), float(stop), float(period)
    if not all(np.isfinite([start, stop, period])) or period <= 0 or stop <= start + period:
        raise ValueError(f"need a window longer than one period, got {start} to {stop} with {period}")
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise ValueError("edges must be finite and increasing")

    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size == 0:
        return int(np.floor((stop - start) / period)), 0
    inner = np.diff(inside) / period
    ends = np.array([inside[0] - start, stop - inside[-1]]) / period
    missing = int(np.sum(np.maximum(np.rint(inner) - 1, 0)) + np.sum(np.maximum(np.floor(ends - WINDOW_SLACK), 0)))
    extra = int(np.count_nonzero(inner < 0.5))
    return missing, extra
