import numpy as np
import pytest

from benches import tdc
from pheasant import tdc_code

VDD = 1.2
WEIGHTS = (0, 1, 2, 4, 8, 16, 32, 64, 128)
SUB_BINARY = (0, 1, 2, 3, 7, 14, 28, 55, 111)


def ideal_levels(errors_ps, half_step_ps=2.0, weights=WEIGHTS):
    """Port levels of a search that moves the residue by each compare's weight in turn, done held high."""
    errors_ps = np.asarray(errors_ps, dtype=float)
    rows = []
    for error in errors_ps:
        residue = error / half_step_ps
        decisions = np.zeros(tdc_code.COMPARES, int)
        for compare in range(tdc_code.COMPARES - 1, 0, -1):
            decisions[compare] = residue > 0
            residue -= weights[compare] if decisions[compare] else -weights[compare]
        rows.append(np.append(decisions[::-1], 1))
    return np.array(rows, dtype=int)


def port_waves(levels, cycle_ns=8.0, points=40):
    """Port waveforms that hold each row of levels for one cycle, in PORTS order."""
    levels = np.asarray(levels)
    time = np.linspace(0, cycle_ns * len(levels), points * len(levels), endpoint=False) * 1e-9
    index = (time / (cycle_ns * 1e-9)).astype(int)
    return time, [VDD * levels[index, port] for port in range(levels.shape[1])]


# READING

def test_ideal_levels_reproduce_a_binary_code():
    levels = ideal_levels([-600.0, -1.0, 1.0, 5.0, 600.0])
    values = tdc.reading(levels, WEIGHTS)
    assert list(values) == [-255, -1, 1, 3, 255]


def test_sample_ports_reads_each_port_in_order():
    rows = [[1, 0, 1, 1, 0, 0, 1, 0, 0, 1], [0, 1, 0, 0, 1, 1, 0, 1, 0, 0]]
    time, waves = port_waves(rows)
    assert tdc.sample_ports(time, waves, [4.0, 12.0], VDD).tolist() == rows


def test_sample_ports_rejects_a_missing_port():
    time, waves = port_waves([[1] * 10])
    with pytest.raises(ValueError):
        tdc.sample_ports(time, waves[:9], [4.0], VDD)


def test_reading_takes_q8_as_the_sign_and_q1_as_the_last_compare():
    sign_only = [1, 0, 0, 0, 0, 0, 0, 0, 0, 1]
    last_only = [0, 0, 0, 0, 0, 0, 0, 1, 0, 1]
    assert tdc.reading([sign_only, last_only], SUB_BINARY).tolist() == [111 - 110, 1 - 220]


def test_reading_applies_the_done_rule():
    positive = [1, 0, 0, 0, 0, 0, 0, 0, 0, 0]
    negative = [0, 1, 1, 1, 1, 1, 1, 1, 0, 0]
    assert tdc.reading([positive, negative], SUB_BINARY).tolist() == [221, -221]


@pytest.mark.parametrize("levels", [[[1] * 9], [[1, 0, 2, 0, 0, 0, 0, 0, 0, 1]], [1] * 10])
def test_reading_rejects_garbled_levels(levels):
    with pytest.raises(ValueError):
        tdc.reading(levels, WEIGHTS)


def test_decisions_number_reads_q8_first():
    rows = [[1, 0, 0, 0, 0, 0, 0, 1, 0, 1], [0, 1, 1, 1, 1, 1, 1, 0, 0, 1]]
    assert tdc.decisions_number(rows).tolist() == [129, 126]


# TRANSFER FIGURES

def test_half_step_fit_recovers_the_half_step():
    errors = np.arange(-40.0, 41.0, 1.0)
    for half_step in (2.0, 1.0):
        values = tdc.reading(ideal_levels(errors, half_step), WEIGHTS)
        assert tdc.half_step_fit(errors, values) == pytest.approx(half_step, rel=0.05)


def test_half_step_fit_fails_on_a_stuck_reading():
    with pytest.raises(ValueError):
        tdc.half_step_fit([-2.0, 0.0, 2.0], [5, 5, 5])


def test_reversals_counts_decreases_along_error():
    errors = np.array([3.0, -1.0, 1.0, 0.0, 2.0])
    assert tdc.reversals(errors, [7, -1, 3, 1, 5]) == 0
    assert tdc.reversals(errors, [7, -1, 1, 3, 5]) == 1


def test_reversals_rejects_mismatched_inputs():
    with pytest.raises(ValueError):
        tdc.reversals([0.0, 1.0], [1, 2, 3])


def test_widest_flat_known_answers():
    errors = np.arange(0.0, 10.0, 1.0)
    assert tdc.widest_flat(errors, [0, 0, 1, 1, 1, 1, 2, 3, 3, 4]) == pytest.approx(4.0)
    assert tdc.widest_flat(errors, [0, 1, 2, 3, 4, 5, 6, 7, 8, 9]) == pytest.approx(1.0)


def test_widest_flat_reads_both_orders():
    errors = np.arange(0.0, 10.0, 1.0)
    early = [0, 0, 0, 0, 0, 1, 2, 3, 3, 4]
    late = [0, 1, 1, 2, 3, 4, 4, 4, 4, 4]
    assert tdc.widest_flat(errors, early) == pytest.approx(4.5)
    assert tdc.widest_flat(errors, late) == pytest.approx(4.5)
    assert tdc.widest_flat(errors[::-1], early[::-1]) == pytest.approx(4.5)


def test_widest_flat_splits_a_value_that_returns():
    errors = np.arange(0.0, 8.0, 1.0)
    assert tdc.widest_flat(errors, [0, 0, 0, 1, 0, 0, 0, 2]) == pytest.approx(3.0)


def test_widest_flat_rejects_mismatched_inputs():
    with pytest.raises(ValueError):
        tdc.widest_flat([0.0, 1.0, 2.0], [1, 2])


def test_sign_jump_reads_the_rise_where_the_sign_compare_changes():
    errors = np.array([-2.0, -1.0, 0.0, 1.0, 2.0])
    values = np.array([-5, -3, 9, 11, 13])
    sign = np.array([0, 0, 1, 1, 1])
    assert tdc.sign_jump(errors, values, sign) == pytest.approx(12.0)
    assert tdc.sign_jump(errors[::-1], values[::-1], sign[::-1]) == pytest.approx(12.0)


def test_sign_jump_takes_the_larger_of_two_flips():
    errors = np.arange(-3.0, 3.0, 1.0)
    first = tdc.sign_jump(errors, [-6, -4, 8, -2, 0, 2], [0, 0, 1, 0, 1, 1])
    second = tdc.sign_jump(errors, [-6, -4, -2, 0, 9, 11], [0, 0, 1, 0, 1, 1])
    assert first == pytest.approx(12.0)
    assert second == pytest.approx(9.0)


def test_sign_jump_fails_without_a_sign_change():
    with pytest.raises(ValueError):
        tdc.sign_jump([-1.0, 1.0], [-1, 1], [1, 1])


@pytest.mark.parametrize("low, high", [(-300.0, 500.0), (-500.0, 300.0)])
def test_linear_range_keeps_each_side(low, high):
    errors = np.arange(-600.0, 601.0, 20.0)
    values = np.clip(np.round(errors / 2.0), -200, 200)
    values[errors < low] = -255
    values[errors > high] = 255
    negative, positive = tdc.linear_range(errors, values, 255)
    assert negative == pytest.approx(-low, abs=20.0)
    assert positive == pytest.approx(high, abs=20.0)


def test_linear_range_fails_when_one_side_is_saturated():
    errors = np.arange(-100.0, 101.0, 20.0)
    with pytest.raises(ValueError):
        tdc.linear_range(errors, np.where(errors < 0, -255, 40), 255)


def test_linear_range_rejects_a_reading_beyond_full_scale():
    with pytest.raises(ValueError):
        tdc.linear_range([-50.0, 50.0], [-10, 300], 255)


def test_transfer_figures_on_an_ideal_converter():
    errors = np.concatenate([np.arange(-600.0, 601.0, 20.0), np.arange(-40.0, 41.0, 1.0)])
    fine = np.arange(errors.size) >= 61
    levels = ideal_levels(errors, 2.0)
    values = tdc.reading(levels, WEIGHTS)
    figures = tdc.transfer_figures(errors, values, levels[:, 0], fine, WEIGHTS)
    assert figures["step_ps"] == pytest.approx(4.0, rel=0.05)
    assert figures["half_step_ps"] == pytest.approx(2.0, rel=0.05)
    assert figures["gain_coarse_ps"] == pytest.approx(4.0, rel=0.05)
    assert figures["nonmonotonic"] == 0
    assert figures["flat_ps"] == pytest.approx(4.0, abs=0.5)
    assert figures["jump_zero_ps"] == pytest.approx(4.0, abs=0.5)
    assert figures["range_pos_ps"] == pytest.approx(500.0, abs=20.0)
    assert figures["range_neg_ps"] == pytest.approx(500.0, abs=20.0)
    assert abs(figures["zero_ps"]) < 1.0


def test_transfer_figures_on_sub_binary_weights():
    errors = np.concatenate([np.arange(-600.0, 601.0, 20.0), np.arange(-40.0, 41.0, 1.0)])
    fine = np.arange(errors.size) >= 61
    levels = ideal_levels(errors, 1.5, SUB_BINARY)
    values = tdc.reading(levels, SUB_BINARY)
    figures = tdc.transfer_figures(errors, values, levels[:, 0], fine, SUB_BINARY)
    assert figures["half_step_ps"] == pytest.approx(1.5, rel=0.05)
    assert figures["step_ps"] == pytest.approx(3.0, rel=0.05)
    assert figures["nonmonotonic"] == 0
    assert figures["range_pos_ps"] == pytest.approx(330.0, abs=20.0)


def test_transfer_figures_see_a_gap_at_zero():
    errors = np.concatenate([np.arange(-600.0, 601.0, 20.0), np.arange(-40.0, 41.0, 1.0)])
    fine = np.arange(errors.size) >= 61
    levels = ideal_levels(errors, 2.0)
    wide = (0, 1, 2, 4, 8, 16, 32, 64, 136)
    figures = tdc.transfer_figures(errors, tdc.reading(levels, wide), levels[:, 0], fine, wide)
    assert figures["jump_zero_ps"] > 15.0


def test_zero_offset_finds_the_crossing_on_either_side():
    errors = np.arange(-40.0, 41.0, 1.0)
    assert tdc.zero_offset(errors, (errors + 6.0) / 2.0) == pytest.approx(-6.0)
    assert tdc.zero_offset(errors, (errors - 4.0) / 2.0) == pytest.approx(4.0)
    assert tdc.zero_offset(errors[::-1], (errors[::-1] - 4.0) / 2.0) == pytest.approx(4.0)


def test_zero_offset_of_a_quantised_ideal_reading_is_near_zero():
    errors = np.arange(-40.0, 41.0, 1.0)
    values = tdc.reading(ideal_levels(errors, 2.0), WEIGHTS)
    assert abs(tdc.zero_offset(errors, values)) < 1.0


def test_zero_offset_fails_on_a_falling_or_stuck_reading():
    with pytest.raises(ValueError):
        tdc.zero_offset([-2.0, 0.0, 2.0], [3, 1, -1])
    with pytest.raises(ValueError):
        tdc.zero_offset([-2.0, 0.0, 2.0], [1, 1, 1])


def test_wrong_signs_counts_each_side():
    errors = np.array([-3900.0, -800.0, 800.0, 3900.0])
    assert tdc.wrong_signs(errors, [-223, -223, 223, 223]) == 0
    assert tdc.wrong_signs(errors, [223, -223, 223, 223]) == 1
    assert tdc.wrong_signs(errors, [-223, -223, 223, -7]) == 1
    assert tdc.wrong_signs(errors, [223, 7, -5, -223]) == 4


def test_wrong_signs_rejects_a_case_without_error_or_reading():
    with pytest.raises(ValueError):
        tdc.wrong_signs([0.0, 800.0], [-1, 223])
    with pytest.raises(ValueError):
        tdc.wrong_signs([800.0], [])


# TIMING

def test_last_transitions_finds_the_final_edge_in_each_window():
    time = np.linspace(0, 4e-9, 4001)
    wave = np.where((time > 1.3e-9) & (time < 1.5e-9), VDD, 0.0)
    still = np.zeros_like(time)
    latest = tdc.last_transitions(time, [wave] + [still] * 9, [1.0, 2.0], [2.0, 4.0], VDD)
    assert latest[0] == pytest.approx(1.5, abs=0.002)
    assert latest[1] == pytest.approx(2.0)


def test_first_transitions_finds_the_earliest_edge_in_each_window():
    time = np.linspace(0, 4e-9, 4001)
    first = np.where((time > 1.3e-9) & (time < 1.5e-9), VDD, 0.0)
    second = np.where(time > 1.4e-9, VDD, 0.0)
    still = np.zeros_like(time)
    earliest = tdc.first_transitions(time, [second, first] + [still] * 8, [1.0, 2.0], [2.0, 4.0], VDD)
    assert earliest[0] == pytest.approx(1.3, abs=0.002)
    assert earliest[1] == pytest.approx(4.0)


def test_sweep_plan_holds_every_point_once_in_a_fixed_order():
    errors, widths, kinds = tdc.sweep_plan()
    again, _, _ = tdc.sweep_plan()
    assert np.array_equal(errors, again)
    assert np.all(kinds[:tdc.WARM_UP] == tdc.WARM)
    assert sorted(errors[kinds == tdc.FINE]) == sorted(tdc.FINE_PS)
    assert sorted(errors[kinds == tdc.COARSE]) == sorted(tdc.COARSE_PS)


def test_sweep_plan_takes_every_sign_case_at_both_div_widths():
    errors, widths, kinds = tdc.sweep_plan()
    for width in (0.3, 0.48):
        cases = (kinds == tdc.SIGN) & np.isclose(widths, width)
        assert sorted(errors[cases]) == sorted(tdc.SIGN_PS)
    assert np.all(widths[(kinds == tdc.FINE) | (kinds == tdc.COARSE)] == tdc.DIV_WIDTH_NS)
    assert np.abs(tdc.SIGN_PS).max() >= 3900.0


def test_sweep_plan_pulses_never_overlap():
    errors, widths, _ = tdc.sweep_plan()
    _, div = tdc.edge_times(errors)
    assert tdc.clock_pwl(div, widths, VDD).startswith("0 0 ")


def test_clock_pwl_rejects_overlapping_pulses():
    with pytest.raises(ValueError):
        tdc.clock_pwl([2.0, 2.2], 0.3, VDD)


def test_clock_pwl_takes_a_width_for_each_pulse():
    points = tdc.clock_pwl([2.0, 10.0], [0.3, 0.48], VDD).split()
    times = [float(text.rstrip("n")) for text in points[2::2]]
    assert times[2] - times[0] == pytest.approx(0.3)
    assert times[6] - times[4] == pytest.approx(0.48)


def test_edge_times_put_div_after_ref_for_a_positive_error():
    ref, div = tdc.edge_times([250.0, -250.0])
    assert div[0] - ref[0] == pytest.approx(0.25)
    assert div[1] - ref[1] == pytest.approx(-0.25)
    assert ref[1] - ref[0] == pytest.approx(tdc.PERIOD_NS)
