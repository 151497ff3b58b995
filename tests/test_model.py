import control
import numpy as np
import pytest

from pheasant import blocks as model_blocks
from pheasant import model, tdc_code
from tests import bench_module

T = model.REF_PERIOD


def typical():
    # alpha = 0.12 with 2 MHz a code and a 4 ps step at N = 20
    return model.Loop(20, 2e6, 4e-12, 0.075, 0.00075)


def first_order(alpha):
    return model.unit_loop(alpha, 0.0, delay=0)


# BANDWIDTH AND PEAKING

@pytest.mark.parametrize("alpha", [0.05, 0.2])
def test_first_order_bandwidth(alpha):
    # H = alpha / (z - p) with p = 1 - alpha; |H| = 1/sqrt(2) where
    # cos(theta) = (1 + p^2 - 2 alpha^2) / (2 p)
    p = 1 - alpha
    theta = np.arccos((1 + p * p - 2 * alpha * alpha) / (2 * p))
    expected = theta / (2 * np.pi * T)
    assert model.bandwidth(first_order(alpha)) == pytest.approx(expected, rel=2e-3)


def test_bandwidth_grows_with_gain():
    assert model.bandwidth(first_order(0.2)) > 3 * model.bandwidth(first_order(0.05))


def test_pure_delay_has_no_peaking_and_no_bandwidth():
    # alpha = 1 without delay closes to H = 1/z, a pure delay of one cycle
    loop = first_order(1.0)
    assert model.peaking(loop) == pytest.approx(0.0, abs=1e-6)
    with pytest.raises(ValueError):
        model.bandwidth(loop)


@pytest.mark.parametrize("alpha", [1.3, 1.5])
def test_overdriven_first_order_peaks_at_half_the_rate(alpha):
    assert model.peaking(first_order(alpha)) == pytest.approx(20 * np.log10(alpha / (2 - alpha)), abs=0.01)


def test_delay_adds_peaking():
    plain = model.unit_loop(0.25, 0.02, delay=0)
    delayed = model.unit_loop(0.25, 0.02, delay=2)
    assert model.peaking(delayed) > model.peaking(plain) + 1.0


def test_unstable_loop_is_refused():
    with pytest.raises(ValueError):
        model.peaking(model.unit_loop(0.8, 0.1, delay=2))


def test_factor_of_two_in_the_step():
    loop = typical()
    double = model.Loop(20, 2e6, 8e-12, 0.075, 0.00075)
    assert double.alpha == pytest.approx(loop.alpha / 2)
    assert model.bandwidth(double) < 0.6 * model.bandwidth(loop)
    compensated = model.Loop(20, 2e6, 8e-12, 0.15, 0.0015)
    assert model.bandwidth(compensated) == pytest.approx(model.bandwidth(loop), rel=1e-3)
    assert model.tdc_quantisation(double) == pytest.approx(4 * model.tdc_quantisation(loop))


def test_open_loop_matches_the_difference_equation():
    loop = typical()
    system = control.feedback(model.open_loop(loop), 1) - 1
    cycles = 40
    _, expected = control.step_response(system, T=np.arange(cycles) * T)
    errors = model.step_response(loop, model.LinearTdc(loop.step), cycles, 1e-12)
    # a later reference edge is a negative step of e = t_div - t_ref
    assert np.allclose(errors, np.squeeze(expected) * 1e-12, atol=1e-18)


def test_bad_parameters_fail():
    with pytest.raises(ValueError):
        model.Loop(20, 2e6, 0.0, 0.5, 0.01)
    with pytest.raises(ValueError):
        model.Loop(20, float("nan"), 4e-12, 0.5, 0.01)
    with pytest.raises(ValueError):
        model.Loop(20, 2e6, 4e-12, 0.5, 0.01, delay=1.5)


# TIME DOMAIN

def test_step_response_corrects_with_the_right_sign():
    loop = typical()
    errors = model.step_response(loop, model.LinearTdc(loop.step), 2000, 50e-12)
    assert errors[0] == pytest.approx(-50e-12)
    # nothing moves until the DAC loads, two cycles after the compare
    assert errors[1] == errors[0] and errors[2] == errors[0]
    assert errors[3] > errors[0]
    assert abs(errors[-1]) < 0.5e-12


def test_settling_counts_cycles_and_takes_the_tail():
    errors = np.array([100.0, -40.0, 12.0, -11.0, 3.0, -2.0, 1.0, 0.5]) * 1e-12
    cycles, residual = model.settling(errors, 10e-12, 3)
    assert cycles == 4
    assert residual == pytest.approx(2e-12)
    assert model.settling(errors[::-1], 10e-12, 3) == (8, pytest.approx(100e-12))
    # a limit cycle that never comes inside: every cycle counts, the tail keeps its size
    cycling = np.array([15.0, -15.0] * 8) * 1e-12
    assert model.settling(cycling, 10e-12, 4) == (16, pytest.approx(15e-12))


def test_settling_rejects_short_or_garbled_input():
    with pytest.raises(ValueError):
        model.settling(np.zeros(4), 10e-12, 4)
    with pytest.raises(ValueError):
        model.settling(np.array([1.0, np.nan, 0.0, 0.0, 0.0]), 10e-12, 2)


def test_fast_oscillator_pulls_div_early_then_recovers():
    loop = typical()
    errors = model.run(loop, model.LinearTdc(loop.step), 3000, frequency_error=1e-3)
    assert errors[1] < errors[0]
    assert abs(errors[-1]) < 0.5e-12


def test_measured_tdc_keeps_flats_and_saturation():
    errors = np.array([-100, -10, -5, 0, 5, 10, 100]) * 1e-12
    codes = np.array([-5, -2, -1, 0, 0, 1, 5])
    tdc = model.MeasuredTdc(errors[::-1], codes[::-1])
    assert tdc(-1e-9) == -5
    assert tdc(1e-9) == 5
    assert tdc(2e-12) == 0 and tdc(7e-12) == 0
    assert tdc(12e-12) == 1
    assert tdc.widest_flat(20e-12) == pytest.approx(10e-12)


def test_measured_tdc_slope():
    errors = np.arange(-40, 41, 1.0) * 1e-12
    tdc = model.MeasuredTdc(errors, np.floor(errors / 4e-12))
    assert tdc.slope(40e-12) == pytest.approx(4e-12, rel=0.03)


def test_measured_tdc_refuses_bad_tables():
    with pytest.raises(ValueError):
        model.MeasuredTdc([1e-12, 2e-12, 3e-12, 4e-12], [0, 1, 2, 3])
    with pytest.raises(ValueError):
        model.MeasuredTdc([-1e-12, 0, 1e-12, float("nan")], [0, 1, 2, 3])
    with pytest.raises(ValueError):
        model.MeasuredTdc([-1e-12, 1e-12], [0, 1])


def test_modulator_keeps_the_mean_code():
    loop = typical()
    errors = model.run(loop, model.LinearTdc(loop.step), 3000, frequency_error=3e-4, modulator=True)
    assert abs(np.mean(errors[-1000:])) < loop.step


# NOISE

def test_dco_quantisation_level():
    loop = model.Loop(20, 1.75e6, 4e-12, 0.6, 0.01)
    level = 10 * np.log10(model.dco_quantisation(loop, np.array([1e5]))[0])
    # K^2/12 T (2 pi T)^2, so -112.9 dBc/Hz at 1.75 MHz a code
    assert level == pytest.approx(-112.9, abs=0.1)


def test_tdc_quantisation_level():
    loop = model.Loop(20, 2e6, 6e-12, 0.6, 0.01)
    expected = (2 * np.pi) ** 2 / 12 * (6e-12 * 2.5e9) ** 2 / 125e6
    assert model.tdc_quantisation(loop) == pytest.approx(expected)


def test_flat_noise_integrates_to_the_known_jitter():
    loop = typical()
    frequency = np.logspace(4, np.log10(62.5e6), 500)
    density = np.full(frequency.size, 1e-13)
    expected = np.sqrt(2 * 1e-13 * (62.5e6 - 1e4)) / (2 * np.pi * 2.5e9)
    assert model.jitter_rms(loop, frequency, density) == pytest.approx(expected, rel=1e-6)


def test_integration_refuses_a_short_grid():
    loop = typical()
    frequency = np.logspace(5, 7, 50)
    with pytest.raises(ValueError):
        model.jitter_rms(loop, frequency, np.ones(frequency.size))


def test_shares_add_up_and_follow_the_largest_source():
    loop = typical()
    loud = lambda f: 1e3 / f ** 2           # noqa: E731
    quiet = lambda f: 3e2 / f ** 2          # noqa: E731
    for ring in ({"ring_a": loud, "ring_b": quiet}, {"ring_a": quiet, "ring_b": loud}):
        total, each, shares, _, _ = model.jitter_budget(loop, ring)
        assert sum(shares.values()) == pytest.approx(1.0)
        louder = max(ring, key=lambda name: ring[name](1e6))
        assert max(shares, key=shares.get) == louder


def test_ring_noise_is_high_passed_and_tdc_low_passed():
    loop = typical()
    frequency = np.array([1e4, 20e6])
    sources = model.noise_sources(loop, frequency, lambda f: 1e3 / f ** 2)
    assert sources["ring"][0] < 1e-3 * 1e3 / 1e8
    assert sources["tdc"][0] > 10 * sources["tdc"][1]


# TRIM RULE

def test_low_gear_meets_its_targets():
    alpha, ratio = model.design_low_gear(4.2e6, 1.0)
    loop = model.unit_loop(alpha, ratio)
    assert model.bandwidth(loop) == pytest.approx(4.2e6, rel=0.01)
    assert model.peaking(loop) <= 1.0


def test_gains_for_give_the_designed_alpha():
    kp, ki = model.gains_for(20, 2e6, 4e-12, 0.12, 0.01)
    loop = model.Loop(20, 2e6, 4e-12, kp, ki)
    assert loop.alpha == pytest.approx(0.12)
    assert loop.ki / loop.kp == pytest.approx(0.01)


# BENCH MEASUREMENTS

def bench():
    return bench_module.load("model")


def test_decode_refuses_the_raw_binary_code():
    decode = bench().decode
    ports = [f"code[{bit}]" for bit in range(7, -1, -1)]
    with pytest.raises(Exception):
        decode(ports, [True] * 8)


def test_decode_weighted_decisions_and_done():
    module = bench()
    weights = tdc_code.read_weights()
    ports = [f"q[{k}]" for k in range(len(weights) - 1, -1, -1)] + ["done"]
    top = len(weights) - 1
    # only the sign compare high: +w[top] - the rest
    levels = [k == top for k in range(top, -1, -1)] + [True]
    offset = tdc_code.read_offset()
    assert module.decode(ports, levels) == pytest.approx((weights[top] - sum(weights[:top]) + offset) / 2)
    # done low keeps the sign compare's sign at full scale
    assert module.decode(ports, levels[:-1] + [False]) == pytest.approx(sum(weights) / 2)
    low = [False] * (top + 1) + [False]
    assert module.decode(ports, low) == pytest.approx(-sum(weights) / 2)
    # without done the reading is refused
    with pytest.raises(Exception):
        module.decode(ports[:-1], levels[:-1])


def test_tdc_ports_of_the_loop_wrapper():
    module = bench()
    assert module.tdc_ports(module.TDC_LEVEL)[0] == "q8"
    assert module.tdc_ports(module.TDC_LEVEL)[-1] == "done"


def test_decode_refuses_unknown_ports():
    module = bench()
    with pytest.raises(Exception):
        module.decode(["a", "b"], [True, False])


def test_tdc_ports_read_from_the_netlist(tmp_path):
    module = bench()
    path = tmp_path / "cells.spice"
    path.write_text(".subckt tdc ref div q8 q7\n+ q6 done vdd vss\nx1 a b c\n.ends\n")
    assert module.tdc_ports(path) == ["q8", "q7", "q6", "done"]
    path.write_text(".subckt other a b\n.ends\n")
    with pytest.raises(Exception):
        module.tdc_ports(path)


def test_working_code_and_local_gain():
    module = bench()
    codes = [0, 128, 255]
    hz = [2.3e9 + 1.6e6 * code for code in codes]
    assert module.working_code(codes, hz, 2.5e9) == pytest.approx(125.0, abs=0.25)
    assert module.local_gain(codes, hz, 125) == pytest.approx(1.6e6, rel=1e-6)
    with pytest.raises(ValueError):
        module.working_code(codes, hz[::-1], 2.5e9)


# TDC SWEEP

def test_tdc_plan_covers_the_acquisition_once():
    module = bench()
    decks = module.tdc_plan()
    assert len(decks) == module.TDC_DECKS
    for deck in decks:
        assert np.all(deck[:module.WARM_UP] == 0)
    swept = np.sort(np.concatenate([deck[module.WARM_UP:] for deck in decks]))
    assert swept.size == np.unique(swept).size
    fine = swept[np.abs(swept) <= 40]
    assert np.array_equal(fine, np.arange(-40.0, 41.0, 1.0))
    assert swept[0] == -300 and swept[-1] == 300
    # coarser beyond the vernier range, and symmetric
    assert np.all(np.diff(swept[swept > 40]) >= 5)
    assert np.array_equal(swept, -swept[::-1])


def test_port_decisions_by_name():
    module = bench()
    ports = [f"q{k}" for k in range(8, -1, -1)] + ["done"]
    levels = [True, False, False, True, False, False, False, False, True, False]
    q, done = module.port_decisions(ports, levels)
    assert q == (1, 0, 0, 0, 0, 1, 0, 0, 1)
    assert done == 0
    # the same levels against the ports listed the other way round
    q, done = module.port_decisions(ports[::-1], levels)
    assert q == (0, 0, 1, 0, 0, 0, 0, 1, 0) and done == 1


@pytest.mark.parametrize("ports", [
    [f"q{k}" for k in range(8, -1, -1)],                   # no done
    [f"q{k}" for k in range(8, 0, -1)] + ["done", "done"],  # q0 missing, done twice
])
def test_port_decisions_refuse_garbled_ports(ports):
    module = bench()
    with pytest.raises(Exception):
        module.port_decisions(ports, [True] * len(ports))


def edge_wave(time, rises, falls):
    wave = np.zeros_like(time)
    for start, stop in zip(rises, falls):
        wave[(time >= start) & (time < stop)] = 1.2
    return wave


def test_last_transitions_and_resolve_time():
    module = bench()
    time = np.arange(0, 20e-9, 1e-12)
    # bit a settles 1.5 ns after 1 ns, bit b rises at 1.2 ns and again at 11.8 ns
    a = edge_wave(time, [2.5e-9], [16.5e-9])
    b = edge_wave(time, [1.2e-9, 11.8e-9], [3e-9, 19e-9])
    starts = np.array([1.0e-9, 11.0e-9])
    stops = np.array([5.0e-9, 15.0e-9])
    settled = module.last_transitions(time, [a, b], starts, stops, 0.6)
    assert settled[0] == pytest.approx(3.0e-9, abs=2e-12)
    assert settled[1] == pytest.approx(11.8e-9, abs=2e-12)
    # a window in which nothing moves reads its own start
    quiet = module.last_transitions(time, [a, b], [17e-9], [18e-9], 0.6)
    assert quiet[0] == 17e-9
    with pytest.raises(ValueError):
        module.last_transitions(time, [a, b], [5e-9], [4e-9], 0.6)

    # from the later of the two input edges, whichever it is
    ref = np.array([1.0e-9, 11.0e-9])
    div = np.array([0.9e-9, 11.5e-9])
    assert module.resolve_time(ref, div, settled) == pytest.approx(2.0e-9, abs=2e-12)
    assert module.resolve_time(div, ref, settled) == pytest.approx(2.0e-9, abs=2e-12)


def test_resolve_time_takes_the_worst_point_in_either_order():
    module = bench()
    ref = np.array([0.0, 8.0, 16.0])
    div = ref + np.array([0.01, -0.02, 0.03])
    settled = ref + np.array([0.8, 2.5, 1.1])
    assert module.resolve_time(ref, div, settled) == pytest.approx(2.5)
    assert module.resolve_time(ref[::-1], div[::-1], settled[::-1]) == pytest.approx(2.5)


@pytest.mark.parametrize("settled", [[1.0, float("nan")], [1.0]])
def test_resolve_time_refuses_garbled_input(settled):
    module = bench()
    with pytest.raises(ValueError):
        module.resolve_time([0.0, 8.0], [0.1, 8.1], settled)


def sweep_part(errors, steps, settled):
    errors = np.asarray(errors, dtype=float)
    count = errors.size
    return {"errors": errors, "steps": np.asarray(steps, dtype=float), "q": np.zeros((count, 9), int),
            "done": np.ones(count, int), "ref": np.arange(count) * 8e-9, "div": np.arange(count) * 8e-9 + errors,
            "settled": np.arange(count) * 8e-9 + np.asarray(settled), "cpu": 10.0}


def test_join_sweeps_sorts_and_takes_the_slowest_point():
    module = bench()
    first = sweep_part([3e-12, -5e-12], [1, -2], [1.0e-9, 1.4e-9])
    second = sweep_part([-1e-12, 7e-12], [0, 2], [1.1e-9, 0.9e-9])
    joined = module.join_sweeps([first, second])
    assert np.allclose(joined["errors"], [-5e-12, -1e-12, 3e-12, 7e-12])
    assert np.allclose(joined["steps"], [-2, 0, 1, 2])
    assert joined["resolve"] == pytest.approx(1.4e-9, abs=1e-15)
    assert joined["cpu"] == 20.0
    assert module.join_sweeps([second, first])["resolve"] == pytest.approx(1.4e-9, abs=1e-15)


# DCO BANDS

def test_mid_estimate_between_and_beyond_the_known_bands():
    module = bench()
    mids = {4: 2.0e9, 6: 2.42e9}
    assert module.mid_estimate(mids, 5) == pytest.approx(2.2e9, rel=1e-9)
    assert module.mid_estimate(mids, 7) == pytest.approx(2.662e9, rel=1e-9)
    assert module.mid_estimate(mids, 3) == pytest.approx(2.0e9 / 1.1, rel=1e-9)
    assert module.mid_estimate(mids, 6) == 2.42e9
    with pytest.raises(ValueError):
        module.mid_estimate({4: 2.0e9}, 5)


def test_bracket_follows_the_search():
    module = bench()
    mids = {b: 1.2e9 * 1.1 ** b for b in range(16)}
    assert module.bracket(mids, 2.5e9) == (7, 8)
    # a band exactly on the target counts as at or above it
    assert module.bracket(mids, mids[8]) == (7, 8)
    assert module.bracket(mids, 1.0e9) == (None, 0)
    assert module.bracket(mids, 9.9e9) == (15, None)
    with pytest.raises(ValueError):
        module.bracket({5: 2.2e9, 6: 2.1e9}, 2.15e9)


def test_bands_needed_for_every_target():
    module = bench()
    mids = {5: 1.2e9 * 1.1 ** 5, 9: 1.2e9 * 1.1 ** 9}
    targets = [2.0e9, 2.25e9, 2.5e9, 2.75e9]
    # 2.0 GHz lies between bands 5 and 6, 2.75 GHz between 8 and 9
    assert module.bands_needed(mids, targets) == [5, 6, 7, 8, 9]
    assert module.bands_needed(mids, [2.0e9]) == [5, 6]


def test_first_bands_follow_the_temperature():
    module = bench()
    targets = [2.0e9, 2.75e9]
    hot = module.first_bands("slow", targets)
    cold = module.first_bands("slow", targets, temp=-40)
    assert module.first_bands("slow", targets, temp=125) == hot
    # the cold ring runs faster, so lower bands bracket the same targets
    assert cold[0] < hot[0] and cold[1] < hot[1]


def known_bands(bands, gain=0.0008):
    return {(b, c): 1.2e9 * 1.1 ** b * np.exp(gain * (c - 128)) for b in bands for c in (0, 128, 255)}


def test_measured_dco_keeps_only_whole_bands():
    module = bench()
    known = known_bands([6, 7, 8])
    known[(9, 128)] = 1.2e9 * 1.1 ** 9
    dco_model = module.measured_dco(known)
    assert dco_model.bands == (6, 7, 8)
    assert dco_model.frequency(7, 255) == pytest.approx(known[(7, 255)], rel=1e-9)


def test_working_band_takes_the_code_nearer_mid_code():
    module = bench()
    dco_model = module.measured_dco(known_bands([6, 7, 8, 9], gain=0.0006))
    # targets 30% and 70% of the way from band 7 to band 8 at mid-code, so codes 176 and
    # 17, then 239 and 80
    step = np.log(1.1) / 0.0006
    low = 1.2e9 * 1.1 ** 7 * np.exp(0.0006 * 0.3 * step)
    high = 1.2e9 * 1.1 ** 7 * np.exp(0.0006 * 0.7 * step)
    assert dco_model.code_for(7, low) is not None and dco_model.code_for(8, low) is not None
    assert module.working_band(dco_model, low) == 7
    assert module.working_band(dco_model, high) == 8
    with pytest.raises(Exception):
        module.working_band(dco_model, 9e9)


def test_logic_blocks_carry_the_table_and_resolve_time():
    module = bench()
    dco_model = module.measured_dco(known_bands([6, 7, 8]))
    lags = np.array([-300e-12, -1e-12, 0.0, 2e-12, 300e-12])
    q = np.zeros((5, 9), int)
    q[3, 8] = 1
    q[3, 2] = 1
    q[4, 8] = 1
    sweep = {"errors": lags, "q": q, "done": np.array([1, 1, 1, 1, 0]), "resolve": 1.25e-9}
    blocks_set = module.logic_blocks(dco_model, sweep, "typ")
    tdc = blocks_set.tdc
    assert tdc.resolve_ns == pytest.approx(1.25)
    # rows in port order: q8 first, done last
    assert tdc.rows[3] == (2.0, 1, 0, 0, 0, 0, 0, 1, 0, 0, 1)
    assert tdc.decisions(2.2) == ((0, 0, 1, 0, 0, 0, 0, 0, 1), 1)
    # a divider edge later than capture less resolve leaves the sign alone, done low
    assert tdc.decisions(3000.0) == ((0,) * 8 + (1,), 0)
    assert tdc.decisions(2000.0) == ((1,) * 9, 1)
    assert blocks_set.dco is dco_model


def test_tables_read_back_as_the_logic_bench_reads_them(tmp_path):
    module = bench()
    dco_model = module.measured_dco(known_bands([6, 7]))
    lags = np.array([-300e-12, 0.0, 2e-12, 300e-12])
    q = np.zeros((4, 9), int)
    q[2, 8] = q[2, 1] = q[3, 8] = 1
    sweep = {"errors": lags, "q": q, "done": np.array([1, 1, 1, 0]), "steps": np.array([-90, -1, 1, 90]),
             "ref": np.zeros(4), "div": lags, "settled": np.array([1.0, 2.0, 1.5, 0.5]) * 1e-9}
    module.write_tables(tmp_path, "typ", dco_model, sweep)
    tdc = model_blocks.MeasuredTransferTdc.from_csv(tmp_path / "tdc_table.csv")
    assert tdc.run.startswith("model bench, typ corner")
    assert tdc.decisions(2.0) == ((0, 1, 0, 0, 0, 0, 0, 0, 1), 1)
    assert tdc.decisions(300.0) == ((0,) * 8 + (1,), 0)
    lines = (tmp_path / "tdc_sweep.csv").read_text().splitlines()
    assert lines[2] == "0.000,-1,2.0000"
    assert (tmp_path / "dco_bands.csv").read_text().splitlines()[1].startswith("6,")


# RUN FROM A STATE

def test_run_from_pending_codes_moves_the_edge_by_their_offset():
    # no gains: the two codes in flight are applied first, then the integral's code
    loop = model.Loop(20, 2e6, 2e-12, 1e-9, 0.0)
    target = 150.0
    frequency_error = -2e6 * target / loop.f0
    errors = model.run(loop, model.LinearTdc(2e-12), 4, start_error=10e-12, frequency_error=frequency_error,
                       integral=150.0, pending=[151.0, 149.0])
    # 6.4 ps a cycle for each code above the target, div earlier
    assert errors * 1e12 == pytest.approx([10.0, 3.6, 10.0, 10.0], abs=1e-3)


def test_run_from_a_state_follows_the_rtl_filter_and_modulator():
    from pheasant import cycles

    kp, ki = 2560, 320
    loop = model.Loop(20, 2e6, 1e-12, kp * model_blocks.KP_SCALE, ki * model_blocks.KI_SCALE)
    tdc = model.LinearTdc(1e-12)

    def rounded(error):
        return float(np.round(tdc(error)))

    integrator, residue = (150 << 20) + 300000, 77
    pending = [150.0, 151.0]
    target = 150.42
    frequency_error = -2e6 * target / loop.f0
    errors = model.run(loop, rounded, 12, start_error=-40e-12, frequency_error=frequency_error, modulator=True,
                       integral=integrator / 2 ** 20, residue=residue / 256 - 0.5, pending=pending)

    # the same loop stepped with the RTL's integer filter
    expected, error, queue = [], -40e-12, list(pending)
    for _ in range(12):
        expected.append(error)
        integrator, residue, dac = cycles.filter_update(integrator, residue, int(rounded(error)), kp, ki)
        queue.append(dac)
        error -= loop.period * loop.kdco / loop.f0 * (queue.pop(0) - target)
    assert errors * 1e12 == pytest.approx(np.array(expected) * 1e12, abs=0.05)
    # a residue of the wrong sign convention gives another response
    other = model.run(loop, rounded, 12, start_error=-40e-12, frequency_error=frequency_error, modulator=True,
                      integral=((150 << 20) + 300000) / 2 ** 20, residue=0.5 - 77 / 256, pending=pending)
    assert np.max(np.abs(other - errors)) > 1e-12


def test_run_from_a_state_fails_on_a_garbled_state():
    loop = model.Loop(20, 2e6, 1e-12, 0.04, 0.0003)
    tdc = model.LinearTdc(1e-12)
    with pytest.raises(ValueError):
        model.run(loop, tdc, 4, pending=[150.0])
    with pytest.raises(ValueError):
        model.run(loop, tdc, 4, pending=[150.0, np.nan])
    with pytest.raises(ValueError):
        model.run(loop, tdc, 4, residue=0.7)
    with pytest.raises(ValueError):
        model.run(loop, tdc, 4, integral=np.inf)
