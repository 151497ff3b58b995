import importlib.util

import numpy as np
import pytest

from pheasant import spice

_spec = importlib.util.spec_from_file_location("div2_bench", spice.ROOT / "benches/div2.py")
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)

PERIOD = 0.4e-9


def clock(count=60):
    return np.arange(count) * PERIOD


# DIVISION

def test_half_rate_output_passes():
    out = 0.3 * PERIOD + np.arange(30) * 2 * PERIOD
    assert bench.check_division(clock(), out, 2e-9, 20e-9, PERIOD)


def test_undivided_or_quartered_output_fails():
    same_rate = 0.3 * PERIOD + np.arange(60) * PERIOD
    quarter_rate = 0.3 * PERIOD + np.arange(15) * 4 * PERIOD
    assert not bench.check_division(clock(), same_rate, 2e-9, 20e-9, PERIOD)
    assert not bench.check_division(clock(), quarter_rate, 2e-9, 20e-9, PERIOD)


def test_missing_edge_fails():
    out = np.delete(0.3 * PERIOD + np.arange(30) * 2 * PERIOD, 12)
    assert not bench.check_division(clock(), out, 2e-9, 20e-9, PERIOD)


def test_no_output_fails():
    assert not bench.check_division(clock(), np.array([]), 2e-9, 20e-9, PERIOD)


def test_garbled_edges_raise():
    out = 0.3 * PERIOD + np.arange(30) * 2 * PERIOD
    out[10] = np.nan
    with pytest.raises(ValueError):
        bench.check_division(clock(), out, 2e-9, 20e-9, PERIOD)
    with pytest.raises(ValueError):
        bench.restart_latency(out[::-1], 10e-9, PERIOD, quiet_from=5e-9)


# RESTART

def test_restart_latency_in_cycles():
    release = 10e-9
    out = np.concatenate([[2e-9, 2.8e-9], release + 1.25 * PERIOD + np.arange(10) * 2 * PERIOD])
    assert bench.restart_latency(out, release, PERIOD, quiet_from=5e-9) == pytest.approx(1.25)


def test_edge_in_reset_or_runt_period_fails():
    release = 10e-9
    good = release + 1.25 * PERIOD + np.arange(10) * 2 * PERIOD
    in_reset = np.sort(np.append(good, 8e-9))
    runt = np.sort(np.append(good, good[0] + PERIOD))
    lost = np.delete(good, 1)
    assert bench.restart_latency(in_reset, release, PERIOD, quiet_from=5e-9) is None
    assert bench.restart_latency(runt, release, PERIOD, quiet_from=5e-9) is None
    assert bench.restart_latency(lost, release, PERIOD, quiet_from=5e-9) is None
    assert bench.restart_latency(np.array([2e-9]), release, PERIOD, quiet_from=5e-9) is None


def test_stretched_first_period_passes():
    release = 10e-9
    out = np.concatenate([[release + 1.4 * PERIOD], release + 3.25 * PERIOD + np.arange(10) * 2 * PERIOD])
    assert bench.restart_latency(out, release, PERIOD, quiet_from=5e-9) == pytest.approx(1.4)


def test_same_restart_needs_the_same_count_and_landing_phase():
    phases = (0.3, 0.8, 0.3)
    assert bench.same_restart([1.2, 0.7, 1.2], phases)
    assert bench.same_restart([1.2, 1.7, 1.25], phases)
    # the same release phase one whole cycle apart: the odd and even edge mixed up
    assert not bench.same_restart([1.2, 0.7, 2.2], phases)
    assert not bench.same_restart([2.2, 0.7, 1.2], phases)
    # landing half a cycle off
    assert not bench.same_restart([1.2, 1.2, 1.2], phases)
    assert not bench.same_restart([1.2, 0.7, None], phases)
    assert not bench.same_restart([1.2, 0.7], phases)


def test_releases_sit_at_their_phases():
    schedule, stop = bench.releases(PERIOD)
    assert len(schedule) == len(bench.PHASES)
    assert schedule[0][0] == 0 and schedule[0][1] >= bench.SETTLE_NS * 1e-9
    for (asserted, release), phase in zip(schedule, bench.PHASES):
        assert (release / PERIOD) % 1 == pytest.approx(phase)
        assert release > asserted
    for (_, release), (asserted, _) in zip(schedule, schedule[1:]):
        assert asserted - release == pytest.approx(bench.RUN_CYCLES * PERIOD)
    assert stop - schedule[-1][1] == pytest.approx(bench.RUN_CYCLES * PERIOD)
    assert all(release - asserted >= bench.RESET_NS * 1e-9 for asserted, release in schedule[1:])
