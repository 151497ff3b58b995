import numpy as np
import pytest

from pheasant import lanes

VDD = 1.2
PERIOD = 400e-12


def square(stop=10e-9, low=0.0, high=VDD, delay=0.0, step=5e-12, drop=()):
    """A clock with 50 ps edges, rising through half VDD at delay + k * PERIOD + 25 ps."""
    time = np.arange(0, stop, step)
    phase = np.mod(time - delay, PERIOD)
    ramp = np.clip(phase / 50e-12, 0, 1) - np.clip((phase - PERIOD / 2) / 50e-12, 0, 1)
    values = low + (high - low) * ramp
    for cycle in drop:
        inside = (time - delay >= cycle * PERIOD) & (time - delay < (cycle + 1) * PERIOD)
        values[inside] = low
    return time, values


# FULL-SWING EDGES

def test_edges_of_a_clean_clock_known_answer():
    time, values = square(delay=100e-12)
    edges = lanes.full_swing_edges(time, values, VDD)
    assert edges.size == 25
    assert edges[0] == pytest.approx(125e-12, abs=1e-15)
    assert np.diff(edges) == pytest.approx(np.full(24, PERIOD), abs=1e-15)


def test_rising_edge_not_falling():
    time, values = square()
    edges = lanes.full_swing_edges(time, values, VDD)
    assert np.all(np.mod(edges, PERIOD) == pytest.approx(25e-12, abs=1e-15))


def test_small_swing_about_half_vdd_counts_nothing():
    time, values = square(low=0.35, high=0.85)
    assert lanes.full_swing_edges(time, values, VDD).size == 0


def test_swing_short_of_the_high_level_counts_nothing():
    time, values = square(low=0.0, high=0.75 * VDD)
    assert lanes.full_swing_edges(time, values, VDD).size == 0


def test_glitch_through_half_vdd_gives_one_edge():
    time = np.array([0, 1, 2, 3, 4, 5, 6]) * 1e-10
    values = np.array([0.0, 0.7, 0.5, 0.7, 1.1, 1.2, 1.2])
    edges = lanes.full_swing_edges(time, values, VDD)
    assert edges.size == 1
    assert edges[0] == pytest.approx(2.5e-10)


def test_garbled_waveforms_fail():
    time, values = square()
    values[10] = np.nan
    with pytest.raises(ValueError):
        lanes.full_swing_edges(time, values, VDD)
    with pytest.raises(ValueError):
        lanes.full_swing_edges(time[::-1], values, VDD)
    with pytest.raises(ValueError):
        lanes.full_swing_edges(time, values[:-1], VDD)
    with pytest.raises(ValueError):
        lanes.full_swing_edges(*square(), 0.0)


# MISSING AND EXTRA EDGES

def test_clean_clock_misses_nothing():
    edges = 25e-12 + np.arange(25) * PERIOD
    assert lanes.edge_count_errors(edges, 0, 10e-9, PERIOD) == (0, 0)


def test_dropped_edges_known_answer():
    time, values = square(drop=(5, 6, 12))
    edges = lanes.full_swing_edges(time, values, VDD)
    assert lanes.edge_count_errors(edges, 0, 10e-9, PERIOD) == (3, 0)


def test_stopped_clock_misses_every_period():
    assert lanes.edge_count_errors(np.array([]), 0, 10e-9, PERIOD) == (25, 0)
    edges = 25e-12 + np.arange(10) * PERIOD
    assert lanes.edge_count_errors(edges, 0, 10e-9, PERIOD) == (15, 0)


def test_late_start_counts_at_the_window_start():
    edges = 25e-12 + np.arange(8, 25) * PERIOD
    assert lanes.edge_count_errors(edges, 0, 10e-9, PERIOD) == (8, 0)


def test_double_edges_are_extra():
    edges = np.sort(np.concatenate([25e-12 + np.arange(25) * PERIOD, [3.3e-9, 6.1e-9]]))
    assert lanes.edge_count_errors(edges, 0, 10e-9, PERIOD) == (0, 2)


def test_divided_clock_against_its_period():
    edges = 25e-12 + np.arange(0, 25, 2) * PERIOD
    assert lanes.edge_count_errors(edges, 0, 10e-9, PERIOD) == (12, 0)
    assert lanes.edge_count_errors(edges, 0, 10e-9, 2 * PERIOD) == (0, 0)


def test_edges_outside_the_window_are_ignored():
    edges = 25e-12 + np.arange(-5, 30) * PERIOD
    assert lanes.edge_count_errors(edges, 0, 10e-9, PERIOD) == (0, 0)


def test_bad_window_or_edges_fail():
    edges = 25e-12 + np.arange(25) * PERIOD
    with pytest.raises(ValueError):
        lanes.edge_count_errors(edges, 10e-9, 0, PERIOD)
    with pytest.raises(ValueError):
        lanes.edge_count_errors(edges, 0, 10e-9, 0)
    with pytest.raises(ValueError):
        lanes.edge_count_errors(edges[::-1], 0, 10e-9, PERIOD)
    with pytest.raises(ValueError):
        lanes.edge_count_errors(np.array([1e-9, np.nan]), 0, 10e-9, PERIOD)


def test_window_end_slack():
    edges = 1.01 * PERIOD + np.arange(24) * PERIOD
    assert lanes.edge_count_errors(edges, 0, edges[-1] + 0.5 * PERIOD, PERIOD) == (0, 0)
    edges = 1.05 * PERIOD + np.arange(24) * PERIOD
    assert lanes.edge_count_errors(edges, 0, edges[-1] + 0.5 * PERIOD, PERIOD) == (1, 0)
    assert lanes.edge_count_errors(edges, 0, edges[-1] + 2.5 * PERIOD, PERIOD) == (3, 0)

