import pathlib

import numpy as np
import pytest

from pheasant import cycles

PERIOD = 0.4e-9


def test_counts_per_cycle_of_a_right_and_a_wrong_divider():
    output = np.arange(0, 100e-9, PERIOD) + 10e-12
    div = 4e-9 + 8e-9 * np.arange(10)
    assert list(cycles.counts_per_cycle(output, div)) == [20] * 9
    output = np.arange(0, 100e-9, 8e-9 / 21) + 10e-12
    assert list(cycles.counts_per_cycle(output, div)) == [21] * 9
    with pytest.raises(ValueError):
        cycles.counts_per_cycle(output[output > 10e-9], div)
    with pytest.raises(ValueError):
        cycles.counts_per_cycle(output, div[::-1])


def test_edge_errors_of_a_modulated_clock():
    k = np.arange(200)
    edges = 1e-9 + k * PERIOD + 3e-12 * np.sin(2 * np.pi * k / 20)
    errors = cycles.edge_errors(edges)
    assert np.ptp(errors) == pytest.approx(6.0, abs=0.6)


def test_spur_of_a_known_sine_at_the_reference_rate():
    k = np.arange(200)
    # 1 ps at 125 MHz on a 2.5 GHz clock: pi 2.5e9 1e-12 is -42.1 dBc
    edges = k * PERIOD + 1e-12 * np.sin(2 * np.pi * 125e6 * k * PERIOD)
    level, multiple = cycles.spur_dbc(edges, 125e6)
    assert level == pytest.approx(20 * np.log10(np.pi * 2.5e9 * 1e-12), abs=0.1)
    assert multiple == 1
    double, _ = cycles.spur_dbc(k * PERIOD + 2e-12 * np.sin(2 * np.pi * 125e6 * k * PERIOD), 125e6)
    assert double - level == pytest.approx(6.02, abs=0.1)


def test_spur_picks_the_larger_multiple_in_either_order():
    k = np.arange(200)
    time = k * PERIOD
    first = 0.5e-12 * np.cos(2 * np.pi * 125e6 * time) + 2e-12 * np.sin(2 * np.pi * 375e6 * time)
    second = 2e-12 * np.cos(2 * np.pi * 125e6 * time) + 0.5e-12 * np.sin(2 * np.pi * 375e6 * time)
    assert cycles.spur_dbc(time + first, 125e6)[1] == 3
    assert cycles.spur_dbc(time + second, 125e6)[1] == 1


def test_spur_fails_on_short_or_garbled_input():
    with pytest.raises(ValueError):
        cycles.spur_dbc(np.arange(5) * PERIOD, 125e6)
    with pytest.raises(ValueError):
        cycles.spur_dbc(np.arange(10) * PERIOD, 125e6)
    with pytest.raises(ValueError):
        cycles.spur_dbc(np.arange(200)[::-1] * PERIOD, 125e6)


def test_within_cycle_pp_takes_the_worst_cycle():
    k = np.arange(200)
    bump = np.where((k >= 40) & (k < 60), 4e-12 * np.sin(np.pi * (k - 40) / 20), 0.0)
    edges = k * PERIOD + bump + 1e-13
    ref = np.arange(0, 80e-9 + 1e-12, 8e-9)
    assert cycles.within_cycle_pp(edges, ref) == pytest.approx(4.0, abs=0.3)
    with pytest.raises(ValueError):
        cycles.within_cycle_pp(edges, [200e-9, 300e-9])


def test_wrong_sign_counts_corrections_against_the_error():
    errors = np.array([-40.0, -30.0, -20.0, -8.0, 15.0, 25.0])
    right = np.array([128.0, 127.0, 126.0, 128.0, 131.0, 130.0])
    assert cycles.wrong_sign(errors, right, 128.4, 10) == 0
    wrong = np.array([130.0, 127.0, 126.0, 128.0, 126.0, 130.0])
    assert cycles.wrong_sign(errors, wrong, 128.4, 10) == 2
    # a late divider with a lower code is wrong, the small error is not judged
    assert cycles.wrong_sign([30.0, 5.0], [125.0, 120.0], 128, 10) == 1
    with pytest.raises(ValueError):
        cycles.wrong_sign(errors, right[:3], 128, 10)
    with pytest.raises(ValueError):
        cycles.wrong_sign(errors, right, float("nan"), 10)


def test_model_error_as_a_share_of_the_step():
    measured = np.array([-40.0, -30.0, -15.0, -5.0])
    model = np.array([-40.0, -28.0, -19.0, -6.0])
    assert cycles.model_error_pct(measured, model, -40.0) == pytest.approx(10.0)
    assert cycles.model_error_pct(model, measured, 40.0) == pytest.approx(10.0)
    with pytest.raises(ValueError):
        cycles.model_error_pct(measured, model[:2], 40.0)
    with pytest.raises(ValueError):
        cycles.model_error_pct(measured, model, 0.0)


def test_rtl_gains_from_the_localparams():
    text = ("localparam logic [15:0] KP_LOW_RESET      = 16'd2560;\n"
            "localparam logic [15:0] KI_LOW_RESET      = 16'd320;\n"
            "localparam logic [15:0] KP_HIGH_RESET     = 16'd2253;\n"
            "localparam logic [15:0] KI_HIGH_RESET     = 16'd1126;\n")
    assert cycles.rtl_gains(text) == {"kp_low": 2560, "ki_low": 320, "kp_high": 2253, "ki_high": 1126}
    with pytest.raises(ValueError):
        cycles.rtl_gains(text.replace("KI_HIGH", "KI_OTHER"))


def test_tdc_step_from_the_loop_codes():
    errors = np.linspace(-45, 45, 31)
    half_steps = np.round(errors / 2.0)             # a 4 ps step reads 2 ps a half step
    assert cycles.tdc_step_ps(errors, half_steps) == pytest.approx(4.0, rel=0.05)
    assert cycles.tdc_step_ps(errors, np.round(errors / 4.0)) == pytest.approx(8.0, rel=0.05)
    with pytest.raises(ValueError):
        cycles.tdc_step_ps(errors, -half_steps)
    with pytest.raises(ValueError):
        cycles.tdc_step_ps(np.full(5, 1.0), np.zeros(5))


def test_wrong_sign_sums_corrections_under_one_code():
    errors = np.full(4, -40.0)
    # a late divider needs lower codes: the right filter dithers half a code below the base
    assert cycles.wrong_sign(errors, [128.0, 128.0, 129.0, 128.0], 128.5, 10) == 0
    assert cycles.wrong_sign(errors, [129.0, 129.0, 128.0, 129.0], 128.5, 10) == 2
    # the sum starts again where the error changes sign
    assert cycles.wrong_sign([-40.0, -40.0, 30.0, 30.0], [127.0, 127.0, 129.0, 129.0], 128.4, 10) == 0
    assert cycles.wrong_sign([30.0, 30.0, -40.0, -40.0], [127.0, 127.0, 129.0, 129.0], 128.4, 10) == 3


def test_loop_gain_as_the_trim_reads_it():
    # 2 MHz a code at 2.5 GHz moves div by 6.4 ps a cycle, 3.2 half steps of a 4 ps TDC
    assert cycles.loop_gain(2e6, 4.0, 20, 8e-9) == pytest.approx(3.2)
    assert cycles.loop_gain(2e6, 2.0, 20, 8e-9) == pytest.approx(6.4)
    assert cycles.loop_gain(4e6, 4.0, 20, 8e-9) == pytest.approx(6.4)
    with pytest.raises(ValueError):
        cycles.loop_gain(-2e6, 4.0, 20, 8e-9)
    with pytest.raises(ValueError):
        cycles.loop_gain(2e6, float("nan"), 20, 8e-9)


RTL = cycles.rtl_text(pathlib.Path(__file__).resolve().parent.parent)


def test_trimmed_gains_follow_the_rtl_division():
    # G 3.2 gives the reset gains, which suit the target blocks
    assert cycles.trimmed_gains(RTL, 3.2) == {"kp_low": 2560, "ki_low": 320, "trim_gain": 819}
    assert cycles.trimmed_gains(RTL, 6.4) == {"kp_low": 1280, "ki_low": 160, "trim_gain": 1638}
    assert cycles.trimmed_gains(RTL, 1.6)["kp_low"] == 2097152 // 409


def test_trimmed_gains_fail_outside_the_trim_or_without_the_constants():
    with pytest.raises(ValueError):
        cycles.trimmed_gains(RTL, 30.0)
    with pytest.raises(ValueError):
        cycles.trimmed_gains(RTL, 0.4)
    with pytest.raises(ValueError):
        cycles.trimmed_gains(RTL, float("nan"))
    with pytest.raises(ValueError):
        cycles.trimmed_gains(RTL.replace("KP_LOW_TARGET", "KP_LOW_GOAL"), 3.2)
    with pytest.raises(ValueError):
        cycles.rtl_constant("localparam logic [15:0] TRIM_G_MIN = 16'hff;", "TRIM_G_MIN", 16)


def test_curve_codes_step_outward_towards_the_target():
    assert cycles.curve_codes({}, 2.5) == [128]
    assert cycles.curve_codes({128: 2.46}, 2.5) == [192]
    assert cycles.curve_codes({128: 2.54}, 2.5) == [64]
    assert cycles.curve_codes({128: 2.46, 192: 2.58}, 2.5) == []
    assert cycles.curve_codes({64: 2.43, 128: 2.54}, 2.5) == []
    assert cycles.curve_codes({128: 2.40, 192: 2.46}, 2.5) == [255]
    assert cycles.curve_codes({64: 2.53, 128: 2.60}, 2.5) == [0]


def test_curve_codes_fail_beyond_the_band_or_on_a_falling_curve():
    with pytest.raises(ValueError):
        cycles.curve_codes({128: 2.40, 192: 2.44, 255: 2.48}, 2.5)
    with pytest.raises(ValueError):
        cycles.curve_codes({0: 2.51, 64: 2.53, 128: 2.60}, 2.5)
    with pytest.raises(ValueError):
        cycles.curve_codes({128: 2.54, 192: 2.46}, 2.5)
    with pytest.raises(ValueError):
        cycles.curve_codes({100: 2.5}, 2.5)
    with pytest.raises(ValueError):
        cycles.curve_codes({128: 2.46}, float("nan"))


DECK = """* a deck
.options method=trap klu
.tran 8.0000e-12 2.360000e-07 0 8.0000e-12
.control
run
wrdata loop_wave.txt v(div)
quit
.endc
.end
"""


def test_with_time_step_changes_the_step_stop_and_tolerance():
    text = cycles.with_time_step(DECK, 16e-12, 7)
    assert ".tran 1.6000e-11 2.360000e-07 0 1.6000e-11\n" in text
    assert ".control\nset xtrtol=7\nrun\n" in text
    assert "8.0000e-12" not in text
    shorter = cycles.with_time_step(DECK, 16e-12, 7, stop_s=80e-9)
    assert ".tran 1.6000e-11 8.000000e-08 0 1.6000e-11\n" in shorter


def test_with_time_step_fails_without_one_tran_line_or_control_block():
    with pytest.raises(ValueError):
        cycles.with_time_step(DECK.replace(".tran", "* tran"), 16e-12, 7)
    with pytest.raises(ValueError):
        cycles.with_time_step(DECK + ".tran 1p 1n 0 1p\n", 16e-12, 7)
    with pytest.raises(ValueError):
        cycles.with_time_step(DECK.replace(".control\nrun", ".control\nset x=1\nrun"), 16e-12, 7)
    with pytest.raises(ValueError):
        cycles.with_time_step(DECK, 0.0, 7)


def test_clock_deviation_of_a_modulated_clock():
    k = np.arange(200)
    edges = 1e-9 + k * PERIOD + 3e-12 * np.sin(2 * np.pi * k / 20)
    assert cycles.clock_deviation_pp(edges, PERIOD) == pytest.approx(6.0, abs=0.05)


def test_clock_deviation_keeps_a_frequency_error():
    # 0.2 ps a period over 99 periods, which a fitted clock would remove
    edges = np.arange(100) * (PERIOD + 0.2e-12)
    assert cycles.clock_deviation_pp(edges, PERIOD) == pytest.approx(19.8, abs=0.01)
    assert cycles.clock_deviation_pp(edges, PERIOD + 0.2e-12) == pytest.approx(0.0, abs=1e-6)


def test_clock_deviation_fails_on_a_missing_edge_or_garbled_input():
    edges = np.arange(100) * PERIOD
    with pytest.raises(ValueError):
        cycles.clock_deviation_pp(np.delete(edges, 40), PERIOD)
    with pytest.raises(ValueError):
        cycles.clock_deviation_pp(edges[::-1], PERIOD)
    with pytest.raises(ValueError):
        cycles.clock_deviation_pp(edges, 0.0)
    with pytest.raises(ValueError):
        cycles.clock_deviation_pp(edges[:2], PERIOD)


def test_filter_update_follows_the_rtl_arithmetic():
    integrator = 150 << 20                        # code 150.0, residue 0
    # +10 half steps: Ki 320 adds 3200 / 2^20, Kp 2560 adds 25600 / 2^16 = 0.39 of a code
    new, residue, dac = cycles.filter_update(integrator, 0, 10, 2560, 320)
    assert new == integrator + 3200
    assert residue == ((3200 + 25600 * 16) >> 12) & 0xFF == 100
    assert dac == 150
    # a late carry: the residue of 200 and the new 100 pass one code
    assert cycles.filter_update(integrator, 200, 10, 2560, 320)[2] == 151
    # the opposite error lowers the code
    low, _, dac = cycles.filter_update(integrator, 0, -10, 2560, 320)
    assert low == integrator - 3200 and dac == 149


def test_filter_update_fails_outside_the_registers():
    with pytest.raises(ValueError):
        cycles.filter_update(150 << 20, 0, 10.5, 2560, 320)
    with pytest.raises(ValueError):
        cycles.filter_update(150 << 20, 256, 10, 2560, 320)
    with pytest.raises(ValueError):
        cycles.filter_update(-1, 0, 10, 2560, 320)


def replayed(load_word, readings, first, kp=2560, ki=320, delay=2):
    dacs = np.full(readings.size, float(load_word >> 8))
    integrator, residue, states = load_word << 12, 0, {}
    for compare in range(first, readings.size - delay):
        states[compare] = (integrator, residue)
        integrator, residue, dacs[compare + delay] = cycles.filter_update(
            integrator, residue, int(readings[compare]), kp, ki)
    return dacs, states


def test_filter_state_finds_the_first_compare_and_the_state():
    readings = np.array([0, 0, 0, 0, 0, 0, 0, 0, 255, 40, -35, 30, -20, 12, -8, 20, -30, 4, 9, -12,
                         25, -3, 7, 1, 0], dtype=float)
    load = round(150.37 * 256)
    for first in (8, 9):
        dacs, states = replayed(load, readings, first)
        integrator, residue, found = cycles.filter_state(load, readings, dacs, 2560, 320, range(7, 11), 20)
        assert found == first
        assert (integrator, residue) == states[20]


def test_filter_state_fails_on_a_wrong_code_or_missing_reading():
    readings = np.array([0, 0, 0, 0, 0, 0, 0, 0, 255, 40, -35, 30, -20, 12, -8, 20, -30, 4, 9, -12,
                         25, -3, 7, 1, 0], dtype=float)
    load = round(150.37 * 256)
    dacs, _ = replayed(load, readings, 9)
    garbled = dacs.copy()
    garbled[15] += 1
    with pytest.raises(ValueError):
        cycles.filter_state(load, readings, garbled, 2560, 320, range(7, 11), 20)
    missing = readings.copy()
    missing[12] = np.nan
    with pytest.raises(ValueError):
        cycles.filter_state(load, missing, dacs, 2560, 320, range(7, 11), 20)
    with pytest.raises(ValueError):
        cycles.filter_state(load, readings, dacs[:10], 2560, 320, range(7, 11), 20)
    # a swapped sign of every reading gives other codes
    with pytest.raises(ValueError):
        cycles.filter_state(load, -readings, dacs, 2560, 320, range(7, 11), 20)


def test_code_at_target_from_codes_and_edge_errors():
    # 2 MHz a code at 2.5 GHz moves the edge by 6.4 ps a cycle for each code from the target
    codes = np.array([150.0, 151.0, 150.0, 151.0, 151.0, 150.0, 151.0, 150.0])
    target = 150.3
    errors = np.concatenate([[5.0], 5.0 - np.cumsum(6.4 * (codes - target))])
    assert cycles.code_at_target(errors, codes, 2e6, 20, 8e-9) == pytest.approx(target, abs=1e-9)
    # a gain twice as large halves the move that the errors show
    assert cycles.code_at_target(errors, codes, 4e6, 20, 8e-9) == pytest.approx(150.5 - 0.1, abs=1e-9)
    # the errors in the other direction put the target on the other side of the mean
    assert cycles.code_at_target(errors[::-1], codes, 2e6, 20, 8e-9) == pytest.approx(150.7, abs=1e-9)


def test_code_at_target_fails_on_garbled_input():
    with pytest.raises(ValueError):
        cycles.code_at_target([1.0, 2.0, 3.0], [150.0, 151.0, 150.0], 2e6, 20, 8e-9)
    with pytest.raises(ValueError):
        cycles.code_at_target([1.0, np.nan, 3.0], [150.0, 151.0], 2e6, 20, 8e-9)
    with pytest.raises(ValueError):
        cycles.code_at_target([1.0, 2.0, 3.0], [150.0, 151.0], -2e6, 20, 8e-9)


def test_swept_tdc_interpolates_between_points_in_either_order():
    errors = np.arange(-60.0, 61.0, 4.0)
    codes = np.round(errors / 1.5)
    for order in (slice(None), slice(None, None, -1)):
        tdc = cycles.swept_tdc(errors[order], codes[order])
        assert tdc(10.5e-12) == 7.0                 # between 8 ps (code 5) and 12 ps (code 8)
        assert tdc(-10.5e-12) == -7.0
        assert tdc(-100e-12) == -40.0 and tdc(100e-12) == 40.0


def test_swept_tdc_fails_on_a_repeated_or_missing_point():
    errors = np.arange(-60.0, 61.0, 4.0)
    codes = np.round(errors / 1.5)
    with pytest.raises(ValueError):
        cycles.swept_tdc(np.append(errors, 0.0), np.append(codes, 0.0))
    with pytest.raises(ValueError):
        cycles.swept_tdc(errors, np.where(errors == 0, np.nan, codes))
    with pytest.raises(ValueError):
        cycles.swept_tdc(errors, codes[:-1])


def test_bracket_code_interpolates_between_adjacent_held_codes():
    found = {152: 2.4948, 154: 2.4990, 155: 2.5010}
    assert cycles.bracket_code(found, 2.5) == (154, pytest.approx(154.5))
    # a code two apart does not bracket, however near
    assert cycles.bracket_code({152: 2.4948, 154: 2.5010}, 2.5) is None
    # a step that falls does not bracket either
    assert cycles.bracket_code({154: 2.5010, 155: 2.4990}, 2.5) is None
    # of two brackets on a non-monotonic curve the lower code is taken, in either order of entry
    curve = {150: 2.4990, 151: 2.5010, 152: 2.4995, 153: 2.5020}
    assert cycles.bracket_code(curve, 2.5)[0] == 150
    assert cycles.bracket_code(dict(reversed(list(curve.items()))), 2.5)[0] == 150


def test_bracket_code_fails_on_a_garbled_frequency():
    with pytest.raises(ValueError):
        cycles.bracket_code({154: np.nan, 155: 2.501}, 2.5)
    with pytest.raises(ValueError):
        cycles.bracket_code({154: 2.499, 155: 2.501}, -2.5)


def test_next_codes_aim_on_the_slope_then_step_towards_the_target():
    # 2 MHz a code: 5.2 MHz below the target from code 152 aims at 154.6
    assert cycles.next_codes({152: 2.4948}, 2.5, 0.002) == [154, 155]
    assert cycles.next_codes({152: 2.5052}, 2.5, 0.002) == [149, 150]
    # both aimed codes known but no bracket: one further towards the target
    assert cycles.next_codes({154: 2.4990, 155: 2.4995}, 2.5, 0.002) == [156]
    assert cycles.next_codes({154: 2.5005, 155: 2.5010}, 2.5, 0.002) == [153]


def test_next_codes_fail_without_a_slope_or_beyond_the_dac():
    with pytest.raises(ValueError):
        cycles.next_codes({152: 2.4948}, 2.5, -0.002)
    with pytest.raises(ValueError):
        cycles.next_codes({}, 2.5, 0.002)
    with pytest.raises(ValueError):
        cycles.next_codes({254: 2.49, 255: 2.495}, 2.5, 0.002)
