import numpy as np


def window_mean(time, values, start, stop):
    """Mean of a sampled signal over [start, stop] by the trapezoid rule, with both ends interpolated."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or values.shape != time.shape or time.size < 2:
        raise ValueError("time and values must be one-dimensional and of one length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))) or np.any(np.diff(time) < 0):
        raise ValueError("time and values must be finite, and time must not run back")
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"the window {start:g} to {stop:g} s lies outside the run, {time[0]:g} to {time[-1]:g} s")
    inside = (time > start) & (time < stop)
    if inside.sum() < 2:
        raise ValueError("fewer than two samples inside the window")
    points = np.concatenate([[start], time[inside], [stop]])
    samples = np.concatenate([[np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]])
    return float(np.trapezoid(samples, points) / (stop - start))


def whole_cycles(start, stop, period):
    """Number of whole periods from start to stop; a window of a part period fails."""
    if not period > 0 or not stop > start:
        raise ValueError("the period must be positive and the window must not be empty")
    count = (stop - start) / period
    if abs(count - round(count)) > 1e-6 or round(count) < 1:
        raise ValueError(f"the window holds {count:.4f} periods, not a whole number")
    return int(round(count))


def supply_mw(time, volts, amps, start, stop, period):
    """Mean power in mW that a source delivers over whole periods.

    ngspice gives a voltage source's current flowing into its positive terminal, so a
    source that feeds the circuit reads a negative current.
    """
    whole_cycles(start, stop, period)
    return -1e3 * window_mean(time, np.asarray(volts, dtype=float) * np.asarray(amps, dtype=float), start, stop)
