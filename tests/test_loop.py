import sys

import numpy as np
import pytest

from pheasant import spice

sys.path.insert(0, str(spice.ROOT / "benches"))
import loop  # noqa: E402

VDD = 1.2
PERIOD = loop.REF_PERIOD


def square(time, edges, width, rise=40e-12):
    level = np.zeros_like(time)
    for edge in edges:
        level += np.clip((time - edge) / rise, 0, 1) - np.clip((time - edge - width) / rise, 0, 1)
    return VDD * level


def wave(div_shift_ps, release=20e-9, glitch=True, cycles=24):
    time = np.arange(0, cycles * PERIOD, 5e-12)
    ref_edges = 4e-9 + PERIOD * np.arange(cycles - 1)
    div_edges = [edge + shift * 1e-12 for edge, shift in zip(ref_edges, div_shift_ps) if edge > release + 1e-9]
    if glitch:
        div_edges = [1.5e-9] + div_edges
    result = {"time": time,
              "ref": square(time, ref_edges, PERIOD / 2),
              "div": square(time, div_edges, 2e-9),
              "div_rst": np.where(time < release, VDD, 0.0)}
    for bit in range(8):
        result[f"d{bit}"] = np.full_like(time, VDD if (137 >> bit) & 1 else 0.0)
    return result


def test_errors_start_after_the_restart_and_keep_their_sign():
    shifts = np.linspace(100, 10, 30)
    ref_times, errors = loop.lock_errors(wave(shifts), VDD)
    assert ref_times[0] > 20e-9
    assert errors[0] == pytest.approx(shifts[3], abs=0.5)
    assert errors[-1] == pytest.approx(shifts[len(errors) + 2], abs=0.5)

    _, leading = loop.lock_errors(wave(-shifts), VDD)
    assert leading[0] == pytest.approx(-shifts[3], abs=0.5)


def test_dac_code_read_from_the_lines():
    data = wave(np.zeros(30))
    assert list(loop.dac_code_at(data, np.array([10e-9, 50e-9]), VDD)) == [137, 137]


def test_too_few_divider_edges_fail():
    with pytest.raises(spice.SimulationError):
        loop.lock_errors(wave(np.zeros(30), release=150e-9), VDD)


def test_a_missed_divider_edge_fails():
    data = wave(np.zeros(30))
    late = (data["time"] > 100e-9) & (data["time"] < 107e-9)
    data["div"][late] = 0.0
    with pytest.raises(ValueError):
        loop.lock_errors(data, VDD)


def test_no_restart_fails():
    data = wave(np.zeros(30))
    data["div_rst"] = np.zeros_like(data["time"])
    with pytest.raises(ValueError):
        loop.lock_errors(data, VDD)
