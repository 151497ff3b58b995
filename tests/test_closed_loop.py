import sys

import numpy as np
import pytest

from pheasant import closed_loop, logic_deck, spice

sys.path.insert(0, str(spice.ROOT / "benches"))
import loop  # noqa: E402


def test_package_puts_every_rail_behind_its_own_wire():
    text = closed_loop.package_lines()
    assert "lvss vss_wire vss 1e-09" in text
    assert "rvss 0 vss_wire 0.2" in text
    for rail in ("vdd", "vcc"):
        assert f"l{rail} {rail}_wire {rail} 1e-09" in text


# TREND

def test_trend_of_a_held_lock_and_of_a_pull_in():
    saw = np.tile([3.0, -1.0, -5.0, 1.0], 8)
    last, before, shift = closed_loop.trend(saw, 16)
    assert abs(last) < 0.2 and abs(before) < 0.2 and abs(shift) < 1e-9

    ramp = -0.74 * np.arange(32)
    last, before, shift = closed_loop.trend(ramp, 16)
    assert last == pytest.approx(-0.74)
    assert before == pytest.approx(-0.74)
    assert shift == pytest.approx(-0.74 * 16)


def test_trend_needs_two_windows():
    with pytest.raises(ValueError):
        closed_loop.trend(np.zeros(31), 16)
    with pytest.raises(ValueError):
        closed_loop.trend([0.0] * 31 + [float("nan")], 16)


def test_cycles_inside_counts_from_the_end():
    assert closed_loop.cycles_inside([50, 30, 5, -9, 2], 10) == 3
    assert closed_loop.cycles_inside([5, -9, 2], 10) == 3
    assert closed_loop.cycles_inside([5, -9, 12], 10) == 0
    with pytest.raises(ValueError):
        closed_loop.cycles_inside([], 10)


# OUTPUT COUNT

def test_output_count_against_the_ratio():
    div = 4e-9 + 8e-9 * np.arange(16) + 50e-12
    phase = np.arange(0, 140e-9, 0.4e-9) + 20e-12
    count, ppm = closed_loop.output_count(phase, div, 20)
    assert count == 0
    assert abs(ppm) < 1

    # 21 periods a cycle: the count is off by one a cycle and the frequency by 5%
    phase = np.arange(0, 140e-9, 8e-9 / 21) + 20e-12
    count, ppm = closed_loop.output_count(phase, div, 20)
    assert count == 15
    assert ppm == pytest.approx(5e4, rel=1e-3)

    # 19 periods a cycle
    phase = np.arange(0, 140e-9, 8e-9 / 19) + 20e-12
    count, ppm = closed_loop.output_count(phase, div, 20)
    assert count == -15
    assert ppm == pytest.approx(-5e4, rel=1e-3)


def test_output_count_fails_on_short_or_garbled_input():
    div = 4e-9 + 8e-9 * np.arange(16)
    with pytest.raises(ValueError):
        closed_loop.output_count(np.arange(0, 60e-9, 0.4e-9), div, 20)
    with pytest.raises(ValueError):
        closed_loop.output_count(np.arange(0, 140e-9, 0.4e-9), div[::-1], 20)
    with pytest.raises(ValueError):
        closed_loop.output_count(np.arange(0, 140e-9, 0.4e-9), div, 0)


# TONES

def test_tone_of_a_sine_on_the_edges():
    n = np.arange(80)
    # 1 ps at 12.5 MHz on a 2.5 GHz carrier is 2 pi 2.5e9 1e-12 rad, half of it a sideband
    errors = 1.0 * np.sin(2 * np.pi * n / 10)
    level, offset = closed_loop.tone_dbc(errors, 2.5e9)
    assert level == pytest.approx(20 * np.log10(np.pi * 2.5e9 * 1e-12), abs=0.15)
    assert level == pytest.approx(-42.1, abs=0.15)
    assert offset == pytest.approx(12.5e6)

    # twice the amplitude is 6 dB more
    level_double, _ = closed_loop.tone_dbc(2 * errors, 2.5e9)
    assert level_double - level == pytest.approx(6.02, abs=0.05)


def test_tone_picks_the_larger_of_two_in_either_order():
    n = np.arange(80)
    small = 0.5 * np.sin(2 * np.pi * n / 10)
    large = 2.0 * np.cos(2 * np.pi * n / 4)
    for first, second, frequency in ((small, large, 31.25e6), (large, 0.2 * small, 31.25e6)):
        level, offset = closed_loop.tone_dbc(first + second, 2.5e9)
        assert offset == pytest.approx(frequency)
    _, offset = closed_loop.tone_dbc(4 * small + 0.1 * large, 2.5e9)
    assert offset == pytest.approx(12.5e6)


def test_tone_ignores_a_constant_frequency_offset():
    n = np.arange(80)
    level, _ = closed_loop.tone_dbc(0.9 * n + 0.5 * np.sin(2 * np.pi * n / 8), 2.5e9)
    assert level == pytest.approx(20 * np.log10(np.pi * 2.5e9 * 0.5e-12), abs=0.1)


def test_tone_fails_on_short_or_garbled_input():
    with pytest.raises(ValueError):
        closed_loop.tone_dbc(np.zeros(4), 2.5e9)
    with pytest.raises(ValueError):
        closed_loop.tone_dbc([1.0] * 20 + [float("nan")], 2.5e9)
    with pytest.raises(ValueError):
        closed_loop.tone_dbc(np.zeros(20), 0)


# SUPPLIES

def test_peak_to_peak_inside_the_window():
    time = np.linspace(0, 20e-9, 2001)
    values = 1.2 + 0.01 * np.sin(2 * np.pi * time / 4e-9)
    values[time > 15e-9] += 0.5
    assert closed_loop.peak_to_peak(time, values, (2e-9, 14e-9)) == pytest.approx(0.02, rel=1e-3)
    with pytest.raises(ValueError):
        closed_loop.peak_to_peak(time, values, (30e-9, 40e-9))


def test_period_spread_of_a_modulated_clock():
    k = np.arange(60)
    edges = k * 400e-12 + 10e-12 * np.sin(2 * np.pi * k / 20)
    shortest, longest = closed_loop.period_spread(edges, (0, 30e-9))
    assert shortest < 400e-12 < longest
    assert longest - shortest == pytest.approx(2 * 10e-12 * 2 * np.sin(np.pi / 20), rel=0.05)
    with pytest.raises(ValueError):
        closed_loop.period_spread(edges, (0, 0.5e-9))


# PRESET FROM ONE HELD-OPEN RUN

def test_two_code_writes_start_again_before_the_release():
    writes = loop.closed_writes(7, 140.5, first=132, control=logic_deck.START | logic_deck.LOW_GEAR)
    assert [(w.cycle, w.address, w.data) for w in writes] == [
        (2, logic_deck.BAND, 7),
        (3, logic_deck.INTEGRATOR, 132 * 256),
        (4, logic_deck.CONTROL, logic_deck.START),
        (5, logic_deck.INTEGRATOR, 140 * 256 + 128),
        (6, logic_deck.CONTROL, logic_deck.START | logic_deck.LOW_GEAR)]
    # the restart of the first start holds the dividers for two edges, so the second
    # start comes before their release
    assert loop.SECOND_START - loop.TOP_START == 2


def test_second_code_window_lies_before_the_filter():
    first, _ = loop.top_windows(loop.TOP_START)
    second, ripple = loop.top_windows(loop.SECOND_START)
    assert first[1] < loop.edge_time(loop.SECOND_START + 1) < second[0]
    assert second[1] < loop.edge_time(loop.SECOND_START + 3)
    assert (second[1] - second[0]) * 2.5e9 >= loop.N + 2
    assert ripple[0] == pytest.approx(loop.edge_time(loop.SECOND_START + 2))
    assert ripple[1] <= loop.FIRST_EDGE + loop.HELD_CYCLES * loop.REF_PERIOD + 1e-15
    assert loop.SECOND_COMPARE == loop.SECOND_START + 3


def test_restart_offset_moves_with_the_code_held():
    # 16 ns at 2.49 GHz is 39.84 cycles, which take 64 ps less at 2.5 GHz
    assert loop.restart_for_code(100e-12, 76e-9, 60e-9, 2.49, 2.5) == pytest.approx(36e-12, abs=1e-15)
    assert loop.restart_for_code(100e-12, 76e-9, 60e-9, 2.5, 2.49) == pytest.approx(164.257e-12, abs=1e-15)
    assert loop.restart_for_code(-50e-12, 76e-9, 60e-9, 2.5, 2.5) == pytest.approx(-50e-12)


def test_restart_offset_fails_on_garbled_input():
    with pytest.raises(ValueError):
        loop.restart_for_code(100e-12, 59e-9, 60e-9, 2.49, 2.5)
    with pytest.raises(ValueError):
        loop.restart_for_code(100e-12, 76e-9, 60e-9, 0.0, 2.5)
    with pytest.raises(ValueError):
        loop.restart_for_code(float("nan"), 76e-9, 60e-9, 2.49, 2.5)


def test_loop_deck_takes_gear_only_by_name(monkeypatch, tmp_path):
    monkeypatch.setattr(loop, "includes", lambda: "* models")
    monkeypatch.setattr(loop.logic_deck, "logic_deck", lambda *args, **kwargs: "* logic")
    assert ".options method=trap klu" in loop.loop_deck(tmp_path, [], 4)
    assert ".options method=gear maxord=2 klu" in loop.loop_deck(tmp_path, [], 4, method="gear")
    assert ".options method=trap rshunt=1e9 itl4=50 klu" in loop.loop_deck(tmp_path, [], 4, shunt=True)
    with pytest.raises(ValueError):
        loop.loop_deck(tmp_path, [], 4, method="euler")


# CYCLES BENCH

def cycles_bench():
    import importlib.util
    spec = importlib.util.spec_from_file_location("cycles_bench", spice.ROOT / "benches" / "cycles.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_sweep_plan_holds_every_error_once_after_a_zero():
    bench = cycles_bench()
    plan = bench.sweep_plan()
    assert plan[0] == 0.0
    assert sorted(plan[1:]) == sorted(bench.SWEEP_PS)
    assert not np.array_equal(plan[1:], np.sort(plan[1:]))
    assert np.array_equal(plan, bench.sweep_plan())


def test_only_a_time_step_stall_takes_gear():
    bench = cycles_bench()
    stall = spice.SimulationError("ngspice failed on open.sp (exit 0):\ndoAnalyses: TRAN:  Timestep too small; "
                                  "time = 6.795e-08, timestep = 1e-23: trouble with q1")
    assert bench.stalled(stall)
    assert bench.first_line(stall).startswith("doAnalyses: TRAN:  Timestep too small")
    assert not bench.stalled(spice.SimulationError("missing simulation output loop_wave.txt"))


def test_stall_note_names_time_and_device_without_the_failure_line():
    stall = spice.SimulationError("ngspice failed on open.sp (exit 0):\ndoAnalyses: TRAN:  Timestep too small; "
                                  "time = 6.795e-08, timestep = 1e-23: trouble with xtop.xd.q1:npn13g2")
    note = loop.stall_note(stall)
    assert note == "at 6.795e-08 s on xtop.xd.q1"
    assert "too small" not in note.lower()
    assert loop.stall_note(spice.SimulationError("Timestep too small")) == "on the time step"


def test_gain_writes_follow_the_second_start():
    bench = cycles_bench()
    writes = bench.gain_writes({"kp_low": 1812, "ki_low": 226})
    assert [(w.cycle, w.address, w.data) for w in writes] == [
        (loop.SECOND_START + 1, logic_deck.KP_LOW, 1812), (loop.SECOND_START + 2, logic_deck.KI_LOW, 226)]
    assert bench.FILTER_START - bench.FIRST_COMPARE == 2
