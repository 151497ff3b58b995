import numpy as np

PHASES = 8


def pair_errors(edges):
    """Error in ps of each adjacent phase pair in each cycle of one sampler input.

    edges holds the edge times of phases 0 to 7 in seconds. A cycle runs from one edge of
    phase 0 to the next, and must hold exactly one edge of every other phase. Row c,
    column k is the time from phase k to phase k + 1 (phase 7 to the next edge of phase
    0) less one eighth of that cycle's period, so the eight errors of a cycle add to zero.
    """
    if len(edges) != PHASES:
        raise ValueError(f"need the edges of {PHASES} phases, got {len(edges)}")
    phases = []
    for phase, values in enumerate(edges):
        times = np.asarray(values, dtype=float)
        if times.ndim != 1 or not np.all(np.isfinite(times)) or np.any(np.diff(times) <= 0):
            raise ValueError(f"phase {phase}: edges must be finite and increasing")
        phases.append(times)
    first = phases[0]
    if first.size < 2:
        raise ValueError("phase 0 needs two edges or more to make a cycle")

    rows = []
    for start, stop in zip(first[:-1], first[1:]):
        times = [start]
        for phase in range(1, PHASES):
            inside = phases[phase][(phases[phase] > start) & (phases[phase] <= stop)]
            if inside.size != 1:
                raise ValueError(f"phase {phase}: {inside.size} edges in the cycle of phase 0 "
                                 f"from {start * 1e9:.4f} ns")
            times.append(inside[0])
        times.append(stop)
        rows.append(np.diff(times) - (stop - start) / PHASES)
    return np.array(rows) * 1e12


def spacing_errors(edges):
    """Mean error of each adjacent phase pair over the cycles of one sampler input, in ps."""
    return pair_errors(edges).mean(axis=0)


def worst(errors):
    """Key and value of the error of largest magnitude in {key: [error of each pair]}.

    Returns (key, pair, error), the error with its sign.
    """
    if not errors:
        raise ValueError("no sampler inputs to compare")
    best = None
    for key, values in errors.items():
        values = np.asarray(values, dtype=float)
        if values.shape != (PHASES,) or not np.all(np.isfinite(values)):
            raise ValueError(f"{key}: need {PHASES} finite pair errors")
        pair = int(np.argmax(np.abs(values)))
        if best is None or abs(values[pair]) > abs(best[2]):
            best = (key, pair, float(values[pair]))
    return best


def drift(cycles):
    """Largest change of a pair's mean error from the first half of the cycles to the second, in ps."""
    cycles = np.asarray(cycles, dtype=float)
    if cycles.ndim != 2 or cycles.shape[1] != PHASES or cycles.shape[0] < 2:
        raise ValueError(f"need two cycles or more of {PHASES} pair errors")
    half = cycles.shape[0] // 2
    return float(np.max(np.abs(cycles[-half:].mean(axis=0) - cycles[:half].mean(axis=0))))
