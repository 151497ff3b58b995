import importlib.util
import pathlib

import numpy as np
import pytest

PATH = pathlib.Path(__file__).resolve().parent.parent / "benches" / "periphery.py"
SPEC = importlib.util.spec_from_file_location("periphery_bench", PATH)
periphery = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(periphery)


def trapezoid(rise, fall, high, period, cycles=4, step=1e-12):
    """0 to 1 V clock: rise, stay high, fall, stay low."""
    time = np.arange(0, cycles * period, step)
    phase = np.mod(time, period)
    v = np.clip(phase / rise, 0, 1)
    v = np.where(phase > rise + high, np.clip(1 - (phase - rise - high) / fall, 0, 1), v)
    return time, v


# TRANSITIONS

def test_rise_and_fall_are_told_apart():
    time, v = trapezoid(rise=100e-12, fall=50e-12, high=150e-12, period=400e-12)
    rise = periphery.transition_times(time, v, 0.1, 0.9).mean()
    fall = periphery.transition_times(time, v, 0.1, 0.9, rising=False).mean()
    assert rise == pytest.approx(80e-12, rel=0.02)
    assert fall == pytest.approx(40e-12, rel=0.02)


def test_transition_levels_must_be_ordered():
    time, v = trapezoid(rise=100e-12, fall=50e-12, high=150e-12, period=400e-12)
    with pytest.raises(ValueError):
        periphery.transition_times(time, v, 0.9, 0.1)


def test_transition_needs_a_whole_edge():
    time = np.linspace(0, 1e-9, 101)
    with pytest.raises(ValueError):
        periphery.transition_times(time, np.full_like(time, 0.5), 0.1, 0.9)


# DUTY CYCLE

@pytest.mark.parametrize("high", [100e-12, 260e-12])
def test_duty_cycle_known_share(high):
    period = 400e-12
    time, v = trapezoid(rise=10e-12, fall=10e-12, high=high, period=period)
    expected = (high + 10e-12) / period
    assert periphery.duty_cycle(time, v, 0.5).mean() == pytest.approx(expected, abs=0.005)


def test_duty_cycle_rejects_nan_and_flat():
    time, v = trapezoid(rise=10e-12, fall=10e-12, high=190e-12, period=400e-12)
    v[len(v) // 2] = np.nan
    with pytest.raises(ValueError):
        periphery.duty_cycle(time, v, 0.5)
    with pytest.raises(ValueError):
        periphery.duty_cycle(time, np.zeros_like(time), 0.5)


# DELAYS

def test_delay_pairs_each_cause_with_the_next_effect():
    cause = np.array([0.0, 1e-9, 2e-9])
    effect = np.array([-0.7e-9, 0.3e-9, 1.3e-9, 2.3e-9])
    assert periphery.delays(cause, effect) == pytest.approx([0.3e-9] * 3)


def test_delay_is_not_symmetric():
    cause = np.array([0.0, 1e-9])
    effect = np.array([0.9e-9, 1.9e-9])
    assert periphery.delays(cause, effect).mean() == pytest.approx(0.9e-9)
    assert periphery.delays(effect, cause).mean() == pytest.approx(0.1e-9)


def test_delay_needs_edges():
    with pytest.raises(ValueError):
        periphery.delays([], [1e-9])
    with pytest.raises(ValueError):
        periphery.delays([2e-9], [1e-9])


# AVERAGES

def test_window_mean_of_offset_sine():
    time = np.linspace(0, 4e-9, 4001)
    v = 0.3 + np.sin(2 * np.pi * 1e9 * time)
    assert periphery.window_mean(time, v, 1e-9, 3e-9) == pytest.approx(0.3, abs=1e-4)


def test_window_mean_of_ramp_uses_the_window():
    time = np.linspace(0, 1.0, 11)
    assert periphery.window_mean(time, 2 * time, 0.25, 0.75) == pytest.approx(1.0)
    assert periphery.window_mean(time, 2 * time, 0.0, 0.5) == pytest.approx(0.5)


def test_window_mean_rejects_bad_input():
    time = np.linspace(0, 1.0, 11)
    with pytest.raises(ValueError):
        periphery.window_mean(time, time, 0.5, 1.5)
    with pytest.raises(ValueError):
        periphery.window_mean(time, time[:-1], 0.1, 0.5)
    values = time.copy()
    values[3] = np.nan
    with pytest.raises(ValueError):
        periphery.window_mean(time, values, 0.1, 0.5)


# CORNERS

def test_corner_header_carries_its_models(monkeypatch, tmp_path):
    (tmp_path / "ihp-sg13g2").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    slow = periphery.header("slow")
    fast = periphery.header("fast")
    assert "mos_ss" in slow and "hbt_wcs" in slow and "res_wcs" in slow and "cap_wcs" in slow
    assert ".temp 125" in slow and "vcc=1.425" in slow and "vdd=1.14" in slow
    assert "mos_ff" in fast and "hbt_bcs" in fast and ".temp -40" in fast and "vcc=1.575" in fast


def test_unknown_corner_fails():
    with pytest.raises(KeyError):
        periphery.header("hot")


# START-UP

def test_settling_of_a_first_order_rise():
    time = np.linspace(0, 50e-9, 5001)
    tau = 4e-9
    current = 100e-6 * (1 - np.exp(-(time - 2e-9).clip(0) / tau))
    ten = periphery.settling_time(time, current, 100e-6, 0.1, start=2e-9)
    one = periphery.settling_time(time, current, 100e-6, 0.01, start=2e-9)
    assert ten == pytest.approx(tau * np.log(10), rel=0.01)
    assert one == pytest.approx(tau * np.log(100), rel=0.01)


def test_settling_waits_for_an_overshoot_to_return():
    time = np.linspace(0, 20e-9, 2001)
    current = np.where(time < 5e-9, 115e-6, 100e-6)
    current[time < 1e-9] = 0
    assert periphery.settling_time(time, current, 100e-6, 0.1) == pytest.approx(5e-9, abs=2e-11)
    assert periphery.settling_time(time, current, 100e-6, 0.2) == pytest.approx(1e-9, abs=2e-11)


def test_settling_rejects_bad_input():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(ValueError):
        periphery.settling_time(time, time * 1e4, 50e-6, 0.1)
    with pytest.raises(ValueError):
        periphery.settling_time(time, np.full_like(time, 1e-4), -1e-4, 0.1)
    with pytest.raises(ValueError):
        periphery.settling_time(time, np.full_like(time, 1e-4)[:-1], 1e-4, 0.1)
    values = np.full_like(time, 1e-4)
    values[7] = np.nan
    with pytest.raises(ValueError):
        periphery.settling_time(time, values, 1e-4, 0.1)


def test_overshoot_above_final_only():
    assert periphery.overshoot_pct([0, 60e-6, 112e-6, 100e-6], 100e-6) == pytest.approx(12)
    assert periphery.overshoot_pct([0, 60e-6, 99e-6], 100e-6) == 0
    assert periphery.overshoot_pct([0, 60e-6, 99e-6], 50e-6) == pytest.approx(98)
    with pytest.raises(ValueError):
        periphery.overshoot_pct([], 100e-6)
    with pytest.raises(ValueError):
        periphery.overshoot_pct([1e-6, np.nan], 100e-6)
