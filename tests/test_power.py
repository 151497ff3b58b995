import numpy as np
import pytest

from pheasant import power

PERIOD = 8e-9


def ripple_current(mean_amps, time):
    """A source current: a mean plus a tone at the reference and a spike at each edge."""
    spikes = 0.05 * np.exp(-np.mod(time, PERIOD) / 0.2e-9)
    return mean_amps + 0.01 * np.sin(2 * np.pi * time / PERIOD) + spikes - 0.05 * 0.2e-9 / PERIOD


# WINDOW MEAN

def test_mean_of_a_line_known_answer():
    time = np.linspace(0, 10e-9, 101)
    assert power.window_mean(time, 2 * time / 1e-9, 2e-9, 6e-9) == pytest.approx(8.0)


def test_mean_interpolates_window_ends():
    time = np.array([0, 1, 2, 3, 4.0]) * 1e-9
    values = np.array([0, 0, 4, 4, 4.0])
    assert power.window_mean(time, values, 0.5e-9, 3.5e-9) == pytest.approx(8 / 3)


def test_window_outside_run_fails():
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(ValueError):
        power.window_mean(time, np.ones(11), 2e-9, 12e-9)
    with pytest.raises(ValueError):
        power.window_mean(time, np.ones(11), 5e-9, 4e-9)


def test_garbled_samples_fail():
    time = np.linspace(0, 10e-9, 11)
    values = np.ones(11)
    values[4] = np.nan
    with pytest.raises(ValueError):
        power.window_mean(time, values, 1e-9, 9e-9)
    with pytest.raises(ValueError):
        power.window_mean(time, np.ones(10), 1e-9, 9e-9)
    with pytest.raises(ValueError):
        power.window_mean(time[::-1], np.ones(11), 1e-9, 9e-9)


# WHOLE CYCLES

def test_whole_cycles():
    assert power.whole_cycles(60e-9, 76e-9, PERIOD) == 2
    with pytest.raises(ValueError):
        power.whole_cycles(60e-9, 72e-9, PERIOD)
    with pytest.raises(ValueError):
        power.whole_cycles(60e-9, 60e-9, PERIOD)
    with pytest.raises(ValueError):
        power.whole_cycles(60e-9, 76e-9, 0)


# SUPPLY POWER

def test_supply_power_known_answer():
    time = np.linspace(0, 40e-9, 40001)
    amps = -ripple_current(0.02, time)
    volts = np.full(time.size, 1.2)
    assert power.supply_mw(time, volts, amps, 8e-9, 24e-9, PERIOD) == pytest.approx(24.0, rel=2e-3)


def test_supply_power_sign_follows_ngspice():
    time = np.linspace(0, 40e-9, 4001)
    amps = np.full(time.size, 0.01)
    assert power.supply_mw(time, np.full(time.size, 1.5), amps, 8e-9, 24e-9, PERIOD) == pytest.approx(-15.0)


def test_supply_power_needs_whole_cycles():
    time = np.linspace(0, 40e-9, 4001)
    with pytest.raises(ValueError):
        power.supply_mw(time, np.ones(time.size), -np.ones(time.size), 8e-9, 20e-9, PERIOD)
