import sys

import numpy as np
import pytest

from pheasant import closed_loop, logic_deck, settle, spice

sys.path.insert(0, str(spice.ROOT / "benches"))
import settle as settle_bench  # noqa: E402

VDD = 1.2


def pulse_train(time, rises, width, rise=40e-12, fall=60e-12):
    level = np.zeros_like(time)
    for edge in rises:
        up = np.clip((time - edge) / rise + 0.5, 0, 1)
        down = np.clip((edge + width - time) / fall + 0.5, 0, 1)
        level = np.maximum(level, np.minimum(up, down))
    return VDD * level


# DIVIDER FIT

def divider_wave(divide=20, ghz=2.5, latency=8.3e-9, width=0.4e-9, skip=None):
    period = 1e-9 / ghz
    time = np.arange(0, 40e-9, 1e-12)
    release = 6.1e-9
    rises = release + latency + divide * period * np.arange(3)
    if skip is not None:
        rises = np.delete(rises, skip)
    div = pulse_train(time, rises, width)
    div_rst = np.where(time < release, VDD, 0.0)
    return time, div, div_rst


def test_divider_fit_reads_latency_edges_and_width():
    time, div, div_rst = divider_wave()
    fit = settle.divider_fit(time, div, div_rst, VDD, 2.5, 20)
    assert fit.latency_s == pytest.approx(8.3e-9, abs=2e-12)
    assert fit.width_s == pytest.approx(0.4e-9, abs=2e-12)
    assert fit.rise_s == pytest.approx(0.6 * 40e-12, abs=2e-12)
    assert fit.fall_s == pytest.approx(0.6 * 60e-12, abs=2e-12)
    assert fit.period_cycles == pytest.approx(20, abs=0.01)


def test_divider_fit_fails_on_a_wrong_count_or_a_lost_edge():
    time, div, div_rst = divider_wave(divide=21)
    with pytest.raises(spice.SimulationError):
        settle.divider_fit(time, div, div_rst, VDD, 2.5, 20)
    time, div, div_rst = divider_wave(skip=1)
    with pytest.raises(spice.SimulationError):
        settle.divider_fit(time, div, div_rst, VDD, 2.5, 20)
    with pytest.raises(ValueError):
        settle.divider_fit(time, np.zeros_like(time), div_rst, VDD, 2.5, 20)


# DCO FIT

def test_dco_fit_interpolates_and_scales_by_band():
    fit = settle.dco_fit(7, {0: 2.3, 128: 2.5, 255: 2.7}, 1.09)
    assert fit.frequency_ghz(64) == pytest.approx(2.4)
    assert fit.frequency_ghz(128, band=8) == pytest.approx(2.5 * 1.09)
    assert fit.frequency_ghz(128, band=6) == pytest.approx(2.5 / 1.09)
    assert fit.code_for(2.5) == pytest.approx(128)
    assert fit.code_for(2.35) == pytest.approx(32)
    # the same curve given in another order
    other = settle.dco_fit(7, {255: 2.7, 0: 2.3, 128: 2.5}, 1.09)
    assert other.codes == fit.codes and other.ghz == fit.ghz


def test_dco_fit_fails_on_a_falling_curve_a_target_outside_or_too_few_codes():
    with pytest.raises(spice.SimulationError):
        settle.dco_fit(7, {0: 2.5, 128: 2.4, 255: 2.7}, 1.09)
    with pytest.raises(spice.SimulationError):
        settle.dco_fit(7, {0: 2.3, 255: 2.7}, 0.95)
    with pytest.raises(ValueError):
        settle.dco_fit(7, {0: 2.3}, 1.09)
    with pytest.raises(spice.SimulationError):
        settle.dco_fit(7, {0: 2.3, 255: 2.45}, 1.09).code_for(2.5)


def test_ladder_band_on_a_geometric_ladder():
    found = {(band, 128): 1.2 * 1.09 ** band for band in (0, 5, 10, 15)}
    band, ratio = closed_loop.ladder_band(found, 2.5)
    assert band == round(np.log(2.5 / 1.2) / np.log(1.09))
    assert ratio == pytest.approx(1.09)
    reordered = dict(reversed(list(found.items())))
    assert closed_loop.ladder_band(reordered, 2.5) == (band, pytest.approx(1.09))
    with pytest.raises(spice.SimulationError):
        closed_loop.ladder_band({(0, 128): 2.0, (5, 128): 1.5}, 2.5)
    with pytest.raises(ValueError):
        closed_loop.ladder_band({(0, 128): 2.0, (5, 64): 2.5}, 2.5)


# DECK TEXT

def test_oscillator_reads_the_logic_lines():
    fit = settle.dco_fit(7, {0: 2.3, 128: 2.5, 255: 2.7}, 1.09)
    divider = settle.DividerFit(latency_s=8.3e-9, rise_s=24e-12, fall_s=36e-12, width_s=0.4e-9,
                                period_cycles=20)
    text = settle.oscillator_lines(fit, divider, logic_deck.Nodes())
    assert "128*min(max((v(d7)" in text and "1*min(max((v(d0)" in text
    assert "2*(8 + 2*min(max((v(m1)" in text
    assert "pwl(v(osc_code), 0, 2.3, 128, 2.5, 255, 2.7)" in text
    assert "pow(1.090000, v(osc_band) - 7)" in text
    assert "v(b14)" in text and "v(b0)" in text


def test_control_watches_lock_only_after_the_loop_closes():
    text = settle.control_lines(70e-9, 1.9e-6, 132e-9, 1.2, "v(ref) v(div)")
    lines = text.splitlines()
    assert lines[1] == "stop when time > 7.000000e-08"
    assert lines.index("stop when lock > 0.9600") > lines.index("run")
    assert "wrdata settle_wave.txt v(ref) v(div)" in text


def test_tdc_line_takes_the_decision_lines():
    assert settle.tdc_line(logic_deck.Nodes()).startswith("xtdc ref div " + " ".join(logic_deck.Nodes().code))


def test_reference_steps_later_from_the_step_edge():
    points = settle.reference_pwl(10, "1.2", 7, 150e-12, 4e-9, 8e-9, 100e-12).split()
    starts = np.array([float(t) for t in points[0::2]])[1::4] + 50e-12
    expected = 4e-9 + 8e-9 * np.arange(11)
    expected[7:] += 150e-12
    assert starts == pytest.approx(expected, abs=1e-15)


# SETTLED RUN

def test_output_edges_from_the_count():
    time = np.linspace(0, 100e-9, 10001)
    release = 20e-9
    count = np.where(time < release, -0.25, -0.25 + (time - release) * 2.5e9)
    edges = settle_bench.output_edges({"time": time, "cycles": count}, release)
    assert edges[0] == pytest.approx(release + 0.25 / 2.5e9, abs=1e-13)
    assert np.diff(edges) == pytest.approx(np.full(edges.size - 1, 0.4e-9), abs=1e-13)
    with pytest.raises(spice.SimulationError):
        settle_bench.output_edges({"time": time, "cycles": np.zeros_like(time)}, release)


# CYCLE COUNT

def counted_edges(cycles=15, ratio=20, ghz=2.5, extra=None, lost=None):
    period = 1e-9 / ghz
    edges = 100e-9 + period * np.arange(-2 * ratio, (cycles + 2) * ratio)
    div = edges[np.arange(cycles + 1) * ratio + 2 * ratio].copy()
    if extra is not None:
        edges = np.sort(np.append(edges, div[extra] + period / 2))
    if lost is not None:
        edges = np.delete(edges, np.flatnonzero(edges > div[lost])[0])
    return edges, div


def test_cycle_count_with_divider_edges_on_output_edges():
    edges, div = counted_edges()
    assert settle.cycle_count(edges, div, 20) == (0, pytest.approx(0, abs=1e-6))
    # a divider edge a femtosecond early or late at either end
    for shift in (-1e-15, 1e-15):
        moved = div.copy()
        moved[0] += shift
        moved[-1] -= shift
        assert settle.cycle_count(edges, moved, 20)[0] == 0


def test_the_plain_window_rounds_on_edges_that_tie():
    edges, div = counted_edges()
    early, late = div.copy(), div.copy()
    early[-1] += 1e-15
    late[0] += 1e-15
    counts = {closed_loop.output_count(edges, early, 20)[0], closed_loop.output_count(edges, late, 20)[0]}
    assert counts == {1, -1}


def test_cycle_count_sees_a_slip_either_way_and_a_wrong_ratio():
    edges, div = counted_edges(extra=4)
    assert settle.cycle_count(edges, div, 20)[0] == 1
    edges, div = counted_edges(lost=7)
    assert settle.cycle_count(edges, div, 20)[0] == -1
    edges, div = counted_edges()
    assert settle.cycle_count(edges, div, 10)[0] == 150


def test_cycle_count_frequency_in_ppm():
    edges, div = counted_edges()
    slow = 100e-9 + (edges - 100e-9) * (1 + 50e-6)
    slow_div = 100e-9 + (div - 100e-9) * (1 + 50e-6)
    count, ppm = settle.cycle_count(slow, slow_div, 20)
    assert count == 0
    assert ppm == pytest.approx(-50, abs=0.1)


def test_cycle_count_fails_on_garbled_edges():
    edges, div = counted_edges()
    with pytest.raises(ValueError):
        settle.cycle_count(edges[::-1], div, 20)
    with pytest.raises(ValueError):
        settle.cycle_count(edges, div[:1], 20)
    with pytest.raises(ValueError):
        settle.cycle_count(edges, div, 20.5)
    with pytest.raises(ValueError):
        settle.cycle_count(edges[edges > div[0] + 1e-12], div, 20)
    with pytest.raises(ValueError):
        settle.cycle_count(edges[edges < div[-1] - 1e-12], div, 20)
    with pytest.raises(ValueError):
        settle.cycle_count(np.append(edges[:-1], np.nan), div, 20)


# DIVIDER RUN LENGTH

def test_divider_fit_needs_two_edges_and_the_deck_its_step():
    time, div, div_rst = divider_wave(skip=[1, 2])
    with pytest.raises(spice.SimulationError):
        settle.divider_fit(time, div, div_rst, VDD, 2.5, 20)
    time, div, div_rst = divider_wave(skip=2)
    assert settle.divider_fit(time, div, div_rst, VDD, 2.5, 20).latency_s == pytest.approx(8.3e-9, abs=2e-12)
    text = settle.divider_deck("* includes", 2.5, 2, logic_deck.Nodes())
    assert "tran 1.6000e-11 " in text


# LOCK WINDOW FROM THE TDC SWEEP

def test_lock_window_in_half_steps_of_the_step():
    assert settle.lock_window_half_steps(4.0, 10) == 5
    assert settle.lock_window_half_steps(2.0, 10) == 10
    assert settle.lock_window_half_steps(2.972, 10) == 7
    assert settle.lock_window_half_steps(1.54, 10) == 13
    # the logic's own limits
    assert settle.lock_window_half_steps(0.05, 10) == 255
    assert settle.lock_window_half_steps(40.0, 10) == 2


def test_lock_window_fails_on_a_garbled_step():
    for step in (0.0, -3.0, float("nan"), float("inf")):
        with pytest.raises(ValueError):
            settle.lock_window_half_steps(step, 10)
    with pytest.raises(ValueError):
        settle.lock_window_half_steps(3.0, 0)


def sweep_wave(nodes, drop_ref=False, unresolved=None):
    """ref and div at the sweep's lags; each decision line follows the sign of the lag."""
    plan = settle.sweep_plan()
    time = np.arange(0, settle.SWEEP_FIRST + 8e-9 * (plan.size + 1), 2e-12)
    ref_rises = settle.SWEEP_FIRST + 8e-9 * np.arange(plan.size)
    if drop_ref:
        ref_rises = ref_rises[:-1]
    div_rises = settle.SWEEP_FIRST + 8e-9 * np.arange(plan.size) + plan * 1e-12
    wave = {"time": time, "ref": pulse_train(time, ref_rises, 4e-9),
            "div": pulse_train(time, div_rises, 0.37e-9)}
    # decisions settle a nanosecond after each reference edge and hold for the cycle
    cycle = np.clip(np.floor((time - settle.SWEEP_FIRST - 1e-9) / 8e-9).astype(int), 0, plan.size - 1)
    late = plan[cycle] > 0
    for node in nodes.code:
        wave[node] = np.where(late, VDD, 0.0)
    done = np.full(time.size, VDD)
    if unresolved is not None:
        done[cycle == unresolved] = 0.0
    wave[nodes.done] = done
    return wave, plan


def test_sweep_readings_take_lags_and_codes_with_their_signs():
    nodes = logic_deck.Nodes()
    weights = (0, 1, 3, 5, 9, 12, 39, 44, 110)
    wave, plan = sweep_wave(nodes)
    errors, codes = settle.sweep_readings(wave, nodes, VDD, weights)
    assert errors == pytest.approx(plan[1:], abs=0.5)
    assert np.all(codes[plan[1:] > 0] == sum(weights))
    assert np.all(codes[plan[1:] < 0] == -sum(weights))


def test_sweep_readings_take_full_scale_with_done_low():
    nodes = logic_deck.Nodes()
    weights = (0, 1, 3, 5, 9, 12, 39, 44, 110)
    plan = settle.sweep_plan()
    early = int(np.flatnonzero(plan < 0)[0])
    wave, _ = sweep_wave(nodes, unresolved=early)
    # the later compares read high in that cycle, but done is low and q8 says early
    during = wave[nodes.done] == 0
    for node in nodes.code[1:]:
        wave[node] = np.where(during, VDD, wave[node])
    errors, codes = settle.sweep_readings(wave, nodes, VDD, weights)
    assert codes[early - 1] == -sum(weights)
    wave[nodes.done] = np.full(wave["time"].size, VDD)
    errors, codes = settle.sweep_readings(wave, nodes, VDD, weights)
    assert codes[early - 1] == sum(weights) - 2 * weights[8]


def test_sweep_readings_fail_on_a_missing_edge():
    nodes = logic_deck.Nodes()
    wave, _ = sweep_wave(nodes, drop_ref=True)
    with pytest.raises(spice.SimulationError):
        settle.sweep_readings(wave, nodes, VDD, (0, 1, 3, 5, 9, 12, 39, 44, 110))


def test_sweep_deck_moves_div_by_the_plan():
    divider = settle.DividerFit(latency_s=6.6e-9, rise_s=27e-12, fall_s=25e-12, width_s=0.37e-9,
                                period_cycles=20)
    text = settle.sweep_deck("* includes", divider, logic_deck.Nodes(), 8e-9)
    plan = settle.sweep_plan()
    assert plan[0] == 0 and sorted(plan[1:]) == pytest.approx(np.arange(-40, 41, 8))
    div_line = next(line for line in text.splitlines() if line.startswith("vdiv_source"))
    points = div_line[div_line.index("pwl(") + 4:-1].split()
    rises = np.array([float(t) for t in points[2::8]]) + 45e-12 / 2
    expected = settle.SWEEP_FIRST + 8e-9 * np.arange(plan.size) + plan * 1e-12
    assert rises == pytest.approx(expected, abs=1e-15)
    assert "xtdc ref div q8" in text and "xload9 load9 done vdd 0 sg13g2_inv_1" in text


def test_settle_writes_the_window_after_the_start():
    writes = settle_bench.writes(8, 148.9, 7)
    addresses = [write.address for write in writes]
    assert addresses == [logic_deck.BAND, logic_deck.INTEGRATOR, logic_deck.CONTROL, logic_deck.LOCK_WINDOW]
    assert writes[-1].data == 7 and writes[-1].cycle == writes[-2].cycle + 1


def test_readings_take_the_code_at_the_next_fall_of_ref():
    nodes = logic_deck.Nodes()
    weights = (0, 1, 3, 5, 9, 12, 39, 44, 110)
    wave, plan = sweep_wave(nodes)
    rises = settle.SWEEP_FIRST + 8e-9 * np.arange(plan.size)
    codes = settle.readings(wave, rises[1:4], nodes, VDD, weights)
    assert list(codes) == [sum(weights) if lag > 0 else -sum(weights) for lag in plan[1:4]]
    # the direction constant moves every resolved code
    assert list(settle.readings(wave, rises[1:4], nodes, VDD, weights, offset=3)) == [code + 3 for code in codes]
    # a wave that ends before the last fall
    short = {name: values[wave["time"] < rises[3] + 3e-9] for name, values in wave.items()}
    with pytest.raises(spice.SimulationError):
        settle.readings(short, rises[1:4], nodes, VDD, weights)


def test_longest_run_counts_consecutive_cycles():
    assert settle.longest_run([True, True, False, True, True, True, False]) == 3
    assert settle.longest_run([False, True, True, True, False, True, True]) == 3
    assert settle.longest_run([False, False]) == 0


def test_sweep_deck_method_and_stall_text():
    divider = settle.DividerFit(latency_s=6.6e-9, rise_s=27e-12, fall_s=25e-12, width_s=0.37e-9,
                                period_cycles=20)
    assert ".options method=trap" in settle.sweep_deck("* includes", divider, logic_deck.Nodes(), 8e-9)
    assert ".options method=gear" in settle.sweep_deck("* includes", divider, logic_deck.Nodes(), 8e-9,
                                                       method="gear")
    assert settle.stalled(spice.SimulationError("doAnalyses: TRAN:  Timestep too small; time = 4.3e-08"))
    assert not settle.stalled(spice.SimulationError("missing simulation output"))
