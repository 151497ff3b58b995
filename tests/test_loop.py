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


# PRESET FROM THE LOOP DECK HELD OPEN

def test_preset_code_on_the_line_through_two_runs():
    # 3.1 MHz a code: 2.4846 GHz at 131 reaches 2.5 GHz at 136
    assert loop.preset_code([131, 137], [2.4846, 2.4846 + 6 * 0.0031], 2.5) == pytest.approx(135.97, abs=0.01)
    # the same line given the other way round
    assert loop.preset_code([137, 131], [2.4846 + 6 * 0.0031, 2.4846], 2.5) == pytest.approx(135.97, abs=0.01)
    # a target below both runs lies below the lower code
    assert loop.preset_code([100, 110], [2.6, 2.631], 2.5) == pytest.approx(100 - 0.1 / 0.0031, abs=0.01)


def test_preset_code_fails_on_a_flat_or_falling_curve_or_garbled_input():
    with pytest.raises(spice.SimulationError):
        loop.preset_code([131, 137], [2.5, 2.5], 2.5)
    with pytest.raises(spice.SimulationError):
        loop.preset_code([131, 137], [2.52, 2.50], 2.5)
    with pytest.raises(ValueError):
        loop.preset_code([131], [2.5], 2.5)
    with pytest.raises(ValueError):
        loop.preset_code([131, 137], [2.5, float("nan")], 2.5)


def test_preset_code_outside_the_dac_fails():
    with pytest.raises(spice.SimulationError):
        loop.preset_code([250, 255], [2.40, 2.41], 2.5)


def clock(time, edges):
    """CMOS clock rising at the given edges, half a period high."""
    level = np.zeros_like(time)
    for start, stop in zip(edges[:-1], edges[1:]):
        level[(time >= start) & (time < (start + stop) / 2)] = VDD
    return level


def test_window_frequency_reads_the_mean_of_a_modulated_ring():
    # 2.5 GHz whose period swings by 30 ps with a 2 ns cycle, as the supply makes it
    time = np.arange(0, 60e-9, 1e-12)
    k = np.arange(150)
    edges = k * 400e-12 + 24e-12 * np.sin(2 * np.pi * k / 5)
    ghz = loop.window_frequency_ghz(time, clock(time, edges), (10e-9, 40e-9), VDD)
    assert ghz == pytest.approx(2.5, rel=2e-4)


def test_window_frequency_counts_only_the_window():
    time = np.arange(0, 60e-9, 1e-12)
    edges = np.concatenate([np.arange(0, 30e-9, 500e-12), 30e-9 + np.arange(1, 75) * 400e-12])
    assert loop.window_frequency_ghz(time, clock(time, edges), (31e-9, 59e-9), VDD) == pytest.approx(2.5, rel=1e-3)
    assert loop.window_frequency_ghz(time, clock(time, edges), (1e-9, 29e-9), VDD) == pytest.approx(2.0, rel=1e-3)


def test_window_frequency_fails_without_enough_edges():
    time = np.arange(0, 60e-9, 1e-12)
    edges = np.arange(0, 60e-9, 400e-12)
    with pytest.raises(spice.SimulationError):
        loop.window_frequency_ghz(time, clock(time, edges), (38e-9, 44e-9), VDD)
    with pytest.raises(ValueError):
        loop.window_frequency_ghz(time, np.zeros_like(time), (38e-9, 52e-9), VDD)


def test_top_windows_lie_between_the_start_and_the_filter():
    window, ripple = loop.top_windows()
    loaded = loop.edge_time(loop.TOP_START + 1)
    assert window[0] > loaded
    assert window[1] < loop.edge_time(loop.TOP_START + 3)
    assert (window[1] - window[0]) * 2.5e9 >= loop.N + 2
    # the ripple is read over one whole cycle after the release, with the code still held
    assert ripple[0] >= loop.edge_time(loop.TOP_START + 2)
    assert ripple[1] <= loop.edge_time(loop.TOP_START + 4) + 1e-15
    assert ripple[1] - ripple[0] == pytest.approx(loop.REF_PERIOD)
    assert ripple[1] <= loop.FIRST_EDGE + loop.TOP_CYCLES * loop.REF_PERIOD + 1e-15


def test_closed_writes_preset_then_start():
    writes = loop.closed_writes(7, 132.5)
    assert [(w.cycle, w.address, w.data) for w in writes] == [
        (loop.FIRST_WRITE, loop.logic_deck.BAND, 7),
        (loop.FIRST_WRITE + 1, loop.logic_deck.INTEGRATOR, 132 * 256 + 128),
        (loop.TOP_START, loop.logic_deck.CONTROL, loop.logic_deck.START)]


def test_workers_within_the_limit(monkeypatch):
    monkeypatch.delenv("PHEASANT_WORKERS", raising=False)
    assert loop.workers(2) == 2
    monkeypatch.setenv("PHEASANT_WORKERS", "1")
    assert loop.workers(2) == 1
    monkeypatch.setenv("PHEASANT_WORKERS", "zero")
    with pytest.raises(ValueError):
        loop.workers(2)


def test_top_codes_straddle_the_code_inside_the_dac():
    assert loop.top_codes(134.6) == (132, 138)
    assert loop.top_codes(1.2) == (0, 6)
    assert loop.top_codes(254.0) == (249, 255)


def test_output_count_of_the_last_cycles():
    time = np.arange(0, 200e-9, 2e-12)
    ref_edges = 4e-9 + PERIOD * np.arange(24)
    div_edges = ref_edges + 30e-12
    phase_edges = np.arange(0, 199e-9, 400e-12) + 10e-12
    data = {"time": time, "div": square(time, div_edges, 400e-12), "phase0": clock(time, phase_edges)}
    count, ppm = loop.output_count(data, ref_edges[2:], VDD)
    assert count == 0
    assert abs(ppm) < 100
    # 21 periods a reference cycle is counted
    phase_edges = np.arange(0, 199e-9, PERIOD / 21) + 10e-12
    data["phase0"] = clock(time, phase_edges)
    count, ppm = loop.output_count(data, ref_edges[2:], VDD)
    assert count == 15
    assert ppm == pytest.approx(5e4, rel=0.01)


def test_reference_steps_add_up():
    points = loop.reference_pwl(10, "1.2", ((3, 100e-12), (6, -40e-12))).split()
    starts = np.array([float(t) for t in points[0::2]])[1::4] + loop.REF_EDGE / 2
    expected = loop.FIRST_EDGE + loop.REF_PERIOD * np.arange(11)
    expected[3:] += 100e-12
    expected[6:] -= 40e-12
    assert starts == pytest.approx(expected, abs=1e-15)


# TDC READING AND INTEGRATION METHOD

def tdc_wave(bits_before, bits_after, done=1, cycles=6):
    """Decision lines that hold bits_before up to 0.05 ns before each falling edge of ref and bits_after from 0.05 ns after."""
    time = np.arange(0, cycles * PERIOD, 10e-12)
    ref_edges = 4e-9 + PERIOD * np.arange(cycles - 1)
    phase = (time - 4e-9) % PERIOD
    before = (phase < PERIOD / 2 - 0.05e-9) | (phase > PERIOD / 2 + 0.05e-9)
    data = {"time": time, "done": np.full_like(time, VDD * done)}
    for index, name in enumerate(loop.NODES.code):
        data[name] = np.where(before, VDD * bits_before[index], VDD * bits_after[index])
    return data, ref_edges


def test_tdc_reading_of_known_decisions():
    weights = loop.tdc_code.read_weights()
    # q8 and q7 high, the rest low, in port order q8 first
    high_two = [1, 1, 0, 0, 0, 0, 0, 0, 0]
    offset = loop.tdc_code.read_offset()
    expected = weights[8] + weights[7] - sum(weights[:7]) + offset
    data, edges = tdc_wave(high_two, [0] * 9)
    assert list(loop.tdc_readings(data, edges[:3], VDD)) == [expected] * 3

    # the same bits in the other order read otherwise
    low_two = high_two[::-1]
    data, edges = tdc_wave(low_two, [0] * 9)
    assert list(loop.tdc_readings(data, edges[:3], VDD)) == [weights[0] + weights[1] - sum(weights[2:]) + offset] * 3


def test_tdc_reading_without_done_keeps_the_sign():
    weights = loop.tdc_code.read_weights()
    data, edges = tdc_wave([1] + [0] * 8, [0] * 9, done=0)
    assert list(loop.tdc_readings(data, edges[:2], VDD)) == [sum(weights)] * 2
    data, edges = tdc_wave([0] + [1] * 8, [1] * 9, done=0)
    assert list(loop.tdc_readings(data, edges[:2], VDD)) == [-sum(weights)] * 2


def test_tdc_reading_fails_without_a_decision_line():
    data, edges = tdc_wave([1] * 9, [1] * 9)
    del data["q3"]
    with pytest.raises(KeyError):
        loop.tdc_readings(data, edges[:2], VDD)


def test_held_open_runs_take_the_closed_run_options(monkeypatch, tmp_path):
    taken = {}

    def deck(folder, writes, cycles, **options):
        taken.update(options)
        raise spice.SimulationError("stop here")

    monkeypatch.setattr(loop, "loop_deck", deck)
    for method in ("gear", "trap"):
        with pytest.raises(spice.SimulationError):
            loop.top_point((8, 152, tmp_path / method, VDD, method))
        assert taken == {"method": method, "shunt": True}


STALL = "ngspice failed on loop.sp (exit 0):\ndoAnalyses: TRAN:  Timestep too small; trouble with xtop.xdco.q1"


def test_a_stall_with_trap_repeats_preset_and_closed_run_with_gear():
    tried = []

    def attempt(method):
        tried.append(method)
        if method == "trap":
            raise spice.SimulationError(STALL)
        return "preset"

    assert loop.gear_on_stall(attempt) == ("gear", "preset")
    assert tried == ["trap", "gear"]


def test_only_a_stall_takes_gear_and_gear_is_taken_once():
    tried = []

    def attempt(method):
        tried.append(method)
        return method

    assert loop.gear_on_stall(attempt) == ("trap", "trap")
    assert tried == ["trap"]

    def broken(method):
        raise spice.SimulationError("missing simulation output loop_wave.txt")

    with pytest.raises(spice.SimulationError, match="missing"):
        loop.gear_on_stall(broken)

    def always_stalls(method):
        tried.append(method)
        raise spice.SimulationError(STALL)

    tried.clear()
    with pytest.raises(spice.SimulationError, match="Timestep too small"):
        loop.gear_on_stall(always_stalls)
    assert tried == ["trap", "gear"]


def test_falling_corner_stays_off_the_largest_step_grid():
    # after a corner ngspice climbs back through a tenth, a fifth, two fifths and four fifths of the largest step
    largest = 1 / (loop.TARGET_GHZ * 1e9) / 50
    gap = loop.REF_PERIOD / 2 - loop.REF_EDGE - 1.5 * largest
    steps = gap / largest
    assert abs(steps - round(steps)) > 0.25
    assert (loop.REF_PERIOD / 2 - 100e-12 - 1.5 * largest) / largest == pytest.approx(486)
