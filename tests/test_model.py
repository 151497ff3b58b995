import control
import numpy as np
import pytest

from pheasant import model, tdc_code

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
    import importlib.util
    import pathlib
    path = pathlib.Path(__file__).resolve().parent.parent / "benches" / "model.py"
    spec = importlib.util.spec_from_file_location("model_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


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
    assert module.decode(ports, levels) == pytest.approx((weights[top] - sum(weights[:top])) / 2)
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


def test_dco_shape_reads_gain_and_its_ends():
    module = bench()
    codes = np.array([0, 94, 128, 255])
    x = (codes - 128) / 128
    # d ln f / d code = g (1 + s x + b x^2) with g = 0.002, ends 0.5 and 1.4 of mid-code
    slope, bend = 0.45, -0.05
    log_f = np.log(2e9) + 0.002 * 128 * (x + slope * x ** 2 / 2 + bend * x ** 3 / 3)
    gain, low_end, high_end = module.dco_shape(codes, np.exp(log_f))
    assert gain == pytest.approx(0.002, rel=1e-6)
    assert low_end == pytest.approx(0.5, rel=1e-6)
    assert high_end == pytest.approx(1.4, rel=1e-6)


def test_logic_blocks_reproduce_the_measured_band():
    module = bench()
    codes = [0, 128, 255, 94]
    hz = [2.2e9, 2.5e9, 2.8e9, 2.42e9]
    errors = np.arange(-40, 41, 2) * 1e-12
    tdc = model.MeasuredTdc(errors, np.round(errors / 4e-12))
    blocks_set = module.logic_blocks(9, codes, hz, 1.09, tdc, "typ")
    for code, value in zip(codes, hz):
        assert blocks_set.dco.frequency(9, code) == pytest.approx(value, rel=2e-3)
    assert blocks_set.dco.frequency(10, 128) == pytest.approx(2.5e9 * 1.09, rel=1e-6)
    assert blocks_set.tdc.step_ps == pytest.approx(4.0, rel=0.05)
