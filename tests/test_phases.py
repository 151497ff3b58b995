import numpy as np
import pytest

from pheasant import phases

PERIOD = 400e-12


def clock(offsets_ps=None, cycles=5, start=1e-9):
    offsets = np.zeros(8) if offsets_ps is None else np.asarray(offsets_ps, dtype=float) * 1e-12
    return [start + np.arange(cycles) * PERIOD + phase * PERIOD / 8 + offsets[phase] for phase in range(8)]


# PAIR ERRORS

def test_even_phases_have_no_error():
    assert np.allclose(phases.pair_errors(clock()), 0, atol=1e-9)


def test_late_phase_known_answer():
    offsets = [0, 0, 0, 2.0, 0, 0, 0, 0]
    errors = phases.spacing_errors(clock(offsets))
    assert errors == pytest.approx([0, 0, 2.0, -2.0, 0, 0, 0, 0], abs=1e-9)


def test_last_pair_wraps_to_next_cycle_of_phase_zero():
    offsets = [0, 0, 0, 0, 0, 0, 0, 3.0]
    errors = phases.spacing_errors(clock(offsets))
    assert errors == pytest.approx([0, 0, 0, 0, 0, 0, 3.0, -3.0], abs=1e-9)


def test_errors_use_each_cycle_period():
    edges = clock()
    stretched = [times * 1.01 for times in edges]
    assert np.allclose(phases.pair_errors(stretched), 0, atol=1e-9)


def test_swapped_phases_give_a_large_error():
    edges = clock()
    edges[1], edges[2] = edges[2], edges[1]
    errors = phases.spacing_errors(edges)
    assert errors == pytest.approx([50, -100, 50, 0, 0, 0, 0, 0], abs=1e-6)


def test_cycle_count():
    assert phases.pair_errors(clock(cycles=6)).shape == (5, 8)


def test_missing_phase_fails():
    with pytest.raises(ValueError):
        phases.pair_errors(clock()[:7])


def test_phase_without_an_edge_in_a_cycle_fails():
    edges = clock()
    edges[5] = np.delete(edges[5], 2)
    with pytest.raises(ValueError):
        phases.pair_errors(edges)


def test_doubled_edge_fails():
    edges = clock()
    edges[4] = np.sort(np.append(edges[4], edges[4][1] + 10e-12))
    with pytest.raises(ValueError):
        phases.pair_errors(edges)


def test_garbled_edges_fail():
    edges = clock()
    edges[3] = edges[3].copy()
    edges[3][1] = np.nan
    with pytest.raises(ValueError):
        phases.pair_errors(edges)
    edges = clock()
    edges[2] = edges[2][::-1]
    with pytest.raises(ValueError):
        phases.pair_errors(edges)


def test_one_edge_of_phase_zero_fails():
    edges = clock(cycles=1)
    with pytest.raises(ValueError):
        phases.pair_errors(edges)


# WORST

def test_worst_keeps_sign_in_either_order():
    first = [0.5, -3.0, 1.0, 0, 0, 0, 0, 1.5]
    second = [0, 0, 2.0, 0, 0, 0, -1.0, 0]
    assert phases.worst({1: first, 4: second}) == (1, 1, -3.0)
    assert phases.worst({4: second, 1: first}) == (1, 1, -3.0)
    assert phases.worst({4: first, 1: second}) == (4, 1, -3.0)


def test_worst_positive_beats_smaller_negative():
    first = [0, 0, 0, 0, 0, -2.5, 0, 0]
    second = [0, 0, 0, 2.75, 0, 0, 0, 0]
    assert phases.worst({1: first, 2: second}) == (2, 3, 2.75)
    assert phases.worst({2: second, 1: first}) == (2, 3, 2.75)


def test_worst_rejects_bad_input():
    with pytest.raises(ValueError):
        phases.worst({})
    with pytest.raises(ValueError):
        phases.worst({1: [0] * 7})
    with pytest.raises(ValueError):
        phases.worst({1: [0, 0, np.nan, 0, 0, 0, 0, 0]})


# DRIFT

def test_drift_known_answer():
    cycles = np.zeros((6, 8))
    cycles[3:, 2] = 1.5
    cycles[:3, 5] = 0.5
    assert phases.drift(cycles) == pytest.approx(1.5)


def test_drift_needs_two_cycles():
    with pytest.raises(ValueError):
        phases.drift(np.zeros((1, 8)))
    with pytest.raises(ValueError):
        phases.drift(np.zeros((4, 7)))
