import numpy as np
import pytest

from pheasant import measure


REF_PERIOD = 8e-9


def trapezoid_clock(period, rise, high, start, cycles, step):
    """Piecewise-linear clock from 0 to 1 V, sampled on an uneven grid so that
    linear interpolation gives its crossings exactly."""
    corners_t, corners_v = [0.0], [0.0]
    for k in range(cycles):
        t0 = start + k * period
        corners_t += [t0, t0 + rise, t0 + rise + high, t0 + 2 * rise + high]
        corners_v += [0.0, 1.0, 1.0, 0.0]
    end = start + cycles * period
    grid = np.arange(0.0, end, step)
    grid = grid + 0.37 * step * np.sin(np.arange(grid.size))
    time = np.unique(np.concatenate([np.clip(grid, 0.0, end), corners_t]))
    return time, np.interp(time, corners_t, corners_v)


# EDGES

def test_rising_and_falling_edges_of_trapezoid():
    period, rise, high, start = 400e-12, 40e-12, 160e-12, 100e-12
    time, v = trapezoid_clock(period, rise, high, start, cycles=6, step=7e-12)
    k = np.arange(6)

    rising = measure.rising_edges(time, v, 0.25)
    falling = measure.falling_edges(time, v, 0.25)

    np.testing.assert_allclose(rising, start + k * period + 0.25 * rise, rtol=0, atol=1e-16)
    np.testing.assert_allclose(falling, start + k * period + rise + high + 0.75 * rise,
                               rtol=0, atol=1e-16)


def test_rising_edges_of_sampled_sine():
    frequency, phase = 2.5e9, 0.7
    time = np.arange(0, 4e-9, 1 / frequency / 50)
    v = 0.6 + 0.3 * np.sin(2 * np.pi * frequency * time + phase)

    edges = measure.rising_edges(time, v, 0.6)

    expected = (np.arange(1, 11) - phase / (2 * np.pi)) / frequency
    np.testing.assert_allclose(edges, expected, rtol=0, atol=0.05e-12)


def test_sample_on_threshold_counts_once():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 0.5, 1.0, 0.5, 0.0])

    np.testing.assert_array_equal(measure.rising_edges(time, v, 0.5), [1.0])
    np.testing.assert_array_equal(measure.falling_edges(time, v, 0.5), [3.0])


def test_differential_edges():
    frequency = 2.5e9
    time = np.arange(0, 2e-9, 1 / frequency / 64)
    swing = 0.2 * np.sin(2 * np.pi * frequency * time)
    v_p, v_n = 1.3 + swing, 1.3 - swing + 0.02

    # v_p - v_n = 0.4 sin(wt) - 0.02 rises through zero at sin(wt) = 0.05
    delay = np.arcsin(0.05) / (2 * np.pi * frequency)
    expected = np.arange(0, 5) / frequency + delay
    np.testing.assert_allclose(measure.differential_edges(time, v_p, v_n), expected,
                               rtol=0, atol=0.05e-12)

    swapped = np.arange(0, 5) / frequency + 0.5 / frequency - delay
    np.testing.assert_allclose(measure.differential_edges(time, v_n, v_p), swapped,
                               rtol=0, atol=0.05e-12)


@pytest.mark.parametrize("time, v, threshold", [
    ([], [], 0.5),
    ([0.0, 1.0, 2.0], [0.0, 1.0], 0.5),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0], 0.5),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 1.0], 0.5),
    ([0.0, np.nan, 2.0], [0.0, 1.0, 0.0], 0.5),
    ([0.0, 1.0, 2.0], [0.0, 1.0, 0.0], np.nan),
    ([0.0, 1.0, 2.0], [0.0, 0.4, 0.0], 0.5),
    ([0.0, 1.0, 2.0], [1.0, 0.8, 0.0], 0.5),
    (None, [0.0, 1.0], 0.5),
])
def test_rising_edges_rejects_garbled_input(time, v, threshold):
    with pytest.raises(ValueError):
        measure.rising_edges(time, v, threshold)


def test_falling_edges_rejects_signal_that_only_rises():
    with pytest.raises(ValueError):
        measure.falling_edges([0.0, 1.0, 2.0], [0.0, 0.2, 1.0], 0.5)


def test_differential_edges_rejects_mismatched_legs():
    with pytest.raises(ValueError):
        measure.differential_edges([0.0, 1.0, 2.0], [0.0, 1.0, 0.0], [0.5, 0.5])


# FREQUENCY

def test_frequency_from_edges_after_skip():
    edges = 1e-9 + np.arange(20) * 400e-12
    edges[1::2] += 3e-12
    startup = np.array([0.1e-9, 0.5e-9])

    frequency = measure.frequency_ghz(np.concatenate([startup, edges]), skip=2)

    # +3 ps on odd edges moves the fitted period by 3 ps * 5 / 665 = 3 ps / 133
    assert frequency == pytest.approx(1 / (400e-12 + 3e-12 / 133) / 1e9, rel=1e-9)
    assert 2.49 < frequency < 2.5


def test_frequency_uses_all_edges_without_skip():
    edges = np.arange(5) * 500e-12
    assert measure.frequency_ghz(edges) == pytest.approx(2.0, rel=1e-12)


@pytest.mark.parametrize("edges, skip", [
    ([], 0),
    ([0.0, 1e-9], 0),
    ([0.0, 1e-9, 2e-9, 3e-9], 2),
    ([0.0, 1e-9, np.nan, 3e-9], 0),
    ([0.0, 2e-9, 1e-9, 3e-9], 0),
    ([0.0, 1e-9, 2e-9, 3e-9], -1),
])
def test_frequency_rejects_garbled_edges(edges, skip):
    with pytest.raises(ValueError):
        measure.frequency_ghz(edges, skip=skip)


def test_kdco_per_code():
    codes = np.arange(0, 256, 15)
    rising = 2.1e9 + 1.5e6 * codes
    falling = 2.1e9 - 1.2e6 * codes

    assert measure.kdco_per_code(codes, rising) == pytest.approx(1.5e6, rel=1e-9)
    assert measure.kdco_per_code(codes, falling) == pytest.approx(-1.2e6, rel=1e-9)


@pytest.mark.parametrize("codes, freqs", [
    ([], []),
    ([10], [2.4e9]),
    ([10, 20, 30], [2.4e9, 2.5e9]),
    ([10, 10, 10], [2.4e9, 2.5e9, 2.6e9]),
    ([10, 20, 30], [2.4e9, np.nan, 2.6e9]),
])
def test_kdco_rejects_garbled_input(codes, freqs):
    with pytest.raises(ValueError):
        measure.kdco_per_code(codes, freqs)


# PHASE ERROR AND LOCK

def reference_edges(count=24):
    return 10e-9 + np.arange(count) * REF_PERIOD


@pytest.mark.parametrize("offset_ps", [30.0, -45.0])
def test_phase_error_sign_follows_divider(offset_ps):
    ref = reference_edges()
    div = ref + offset_ps * 1e-12

    times, errors = measure.phase_errors_ps(ref, div)

    np.testing.assert_array_equal(times, ref)
    np.testing.assert_allclose(errors, offset_ps, rtol=0, atol=1e-6)


def test_phase_error_tracks_each_edge():
    ref = reference_edges()
    wander_ps = np.linspace(-300.0, 250.0, ref.size)
    div = np.concatenate([[ref[0] - 5e-9], ref + wander_ps * 1e-12, [ref[-1] + 6e-9]])

    times, errors = measure.phase_errors_ps(ref, div)

    assert times.size == ref.size
    np.testing.assert_allclose(errors, wander_ps, rtol=0, atol=1e-6)


def test_phase_error_takes_nearer_of_two_candidates():
    ref = reference_edges(4)
    div = ref + np.array([3.9e-9, -3.9e-9, 3.9e-9, -3.9e-9])

    _, errors = measure.phase_errors_ps(ref, div)

    np.testing.assert_allclose(errors, [3900.0, -3900.0, 3900.0, -3900.0], rtol=0, atol=1e-6)


def test_phase_error_rejects_missed_count():
    ref = reference_edges()
    div = np.delete(ref + 20e-12, 9)

    with pytest.raises(ValueError, match="no divider edge"):
        measure.phase_errors_ps(ref, div)


def test_phase_error_rejects_extra_count():
    ref = reference_edges()
    div = np.sort(np.append(ref + 20e-12, ref[5] + 3e-9))

    with pytest.raises(ValueError, match="divider edges for"):
        measure.phase_errors_ps(ref, div)


@pytest.mark.parametrize("ref, div", [
    ([], [1e-9]),
    ([1e-9], [1e-9]),
    (reference_edges(4), []),
    (reference_edges(4), [10e-9, np.nan, 26e-9, 34e-9]),
    ([1e-9, 9e-9, 9e-9, 17e-9], [1e-9, 9e-9, 17e-9]),
])
def test_phase_error_rejects_garbled_edges(ref, div):
    with pytest.raises(ValueError):
        measure.phase_errors_ps(ref, div)


@pytest.mark.parametrize("drift_ps, ppm", [(0.8, 100.0), (-0.4, -50.0)])
def test_lock_frequency_error_from_ramp(drift_ps, ppm):
    errors = 5.0 + drift_ps * np.arange(16)

    lock_error, freq_error = measure.lock_figures(errors, REF_PERIOD)

    assert freq_error == pytest.approx(ppm, rel=1e-9)
    assert lock_error == pytest.approx(max(abs(errors[0]), abs(errors[-1])), rel=1e-12)


@pytest.mark.parametrize("peak, trough", [(12.0, -7.0), (7.0, -12.0)])
def test_lock_error_is_largest_magnitude(peak, trough):
    errors = np.zeros(16)
    errors[3], errors[11] = peak, trough

    lock_error, _ = measure.lock_figures(errors, REF_PERIOD)

    assert lock_error == 12.0


def test_lock_figures_use_last_cycles_only():
    errors = np.concatenate([[500.0, -400.0], 2.0 * np.ones(8), [2.0, -3.0] * 4])

    lock_error, freq_error = measure.lock_figures(errors, REF_PERIOD, cycles=16)

    assert lock_error == 3.0
    assert freq_error < 0


@pytest.mark.parametrize("errors, period, cycles", [
    (np.zeros(15), REF_PERIOD, 16),
    ([], REF_PERIOD, 16),
    (np.r_[np.zeros(15), np.nan], REF_PERIOD, 16),
    (np.zeros(16), 0.0, 16),
    (np.zeros(16), np.nan, 16),
    (np.zeros(16), REF_PERIOD, 1),
])
def test_lock_figures_reject_garbled_input(errors, period, cycles):
    with pytest.raises(ValueError):
        measure.lock_figures(errors, period, cycles)


# TUNING RANGE

def test_overlap_picks_least_pair_in_either_order():
    wide = [(1.00e9, 1.20e9), (1.15e9, 1.40e9)]
    narrow = [(1.38e9, 1.60e9)]

    # pairs overlap by 0.05/0.20 = 25 % and 0.02/0.22 = 9.09 %
    last = measure.overlap_pct(wide + narrow)
    first = measure.overlap_pct([(1.60e9, 1.82e9)] + [(1.80e9, 2.05e9), (2.00e9, 2.20e9)])

    assert last == pytest.approx(2 / 22 * 100, rel=1e-9)
    assert first == pytest.approx(2 / 22 * 100, rel=1e-9)


def test_overlap_is_negative_for_gap():
    bands = [(2.00e9, 2.20e9), (2.15e9, 2.40e9), (2.45e9, 2.75e9)]

    assert measure.overlap_pct(bands) == pytest.approx(-0.05 / 0.25 * 100, rel=1e-9)
    assert measure.overlap_pct(bands[::-1]) == pytest.approx(-20.0, rel=1e-9)


@pytest.mark.parametrize("bands", [
    [],
    [(2.0e9, 2.2e9)],
    [(2.0e9, 2.2e9), (2.3e9, 2.3e9)],
    [(2.0e9, 2.2e9), (2.4e9, 2.3e9)],
    [(2.0e9, 2.2e9), (np.nan, 2.4e9)],
    [(2.0e9, 2.2e9), (2.1e9,)],
])
def test_overlap_rejects_garbled_bands(bands):
    with pytest.raises(ValueError):
        measure.overlap_pct(bands)


def test_fine_range():
    assert measure.fine_range_pct(2.2e9, 2.5e9) == pytest.approx(0.3 / 2.35 * 100, rel=1e-12)


@pytest.mark.parametrize("f_min, f_max", [(2.5e9, 2.2e9), (2.2e9, 2.2e9), (np.nan, 2.5e9),
                                          (0.0, 2.5e9)])
def test_fine_range_rejects_garbled_input(f_min, f_max):
    with pytest.raises(ValueError):
        measure.fine_range_pct(f_min, f_max)


# SPAN FREQUENCY

def test_span_frequency_averages_a_modulation_within_the_span():
    # 2.5 GHz whose period swings by 30 ps with a 5-cycle period, spans of 20 cycles
    k = np.arange(60)
    edges = k * 400e-12 + 24e-12 * np.sin(2 * np.pi * k / 5)
    assert measure.span_frequency_ghz(edges, 20) == pytest.approx(2.5, rel=1e-9)
    # a slower ring reads slower, and a span of 10 gives the same mean on an even ring
    assert measure.span_frequency_ghz(k * 404e-12, 20) == pytest.approx(1 / 0.404, rel=1e-9)
    assert measure.span_frequency_ghz(k * 500e-12, 10) == pytest.approx(2.0, rel=1e-9)


@pytest.mark.parametrize("edges, cycles", [
    (np.arange(21) * 400e-12, 20),
    (np.arange(30) * 400e-12, 0),
    (np.arange(30) * 400e-12, 2.5),
    (np.concatenate([np.arange(29) * 400e-12, [np.nan]]), 20),
    (np.arange(30)[::-1] * 400e-12, 20),
])
def test_span_frequency_rejects_garbled_input(edges, cycles):
    with pytest.raises(ValueError):
        measure.span_frequency_ghz(edges, cycles)
