import numpy as np
import pytest

from benches import tdc

VDD = 1.2


def ideal_codes(errors_ps, step_ps=4.0, low_ps=-510.0, high_ps=510.0):
    errors_ps = np.clip(np.asarray(errors_ps, dtype=float), low_ps, high_ps)
    return np.clip(np.floor(errors_ps / step_ps + 128), 0, 255).astype(int)


def bit_waves(codes, cycle_ns=8.0, points=40):
    """Bits that take each code for one cycle, most significant first."""
    time = np.linspace(0, cycle_ns * len(codes), points * len(codes), endpoint=False) * 1e-9
    index = (time / (cycle_ns * 1e-9)).astype(int)
    return time, [VDD * ((np.asarray(codes)[index] >> bit) & 1) for bit in range(7, -1, -1)]


# CODE CONVENTION

def test_code_to_error_known_answers():
    assert tdc.code_to_error_ps(128, 4.0) == pytest.approx(2.0)
    assert tdc.code_to_error_ps(127, 4.0) == pytest.approx(-2.0)
    assert tdc.code_to_error_ps(255, 4.0) == pytest.approx(510.0)
    assert tdc.code_to_error_ps(0, 4.0) == pytest.approx(-510.0)


def test_code_to_error_rejects_codes_outside_eight_bits():
    with pytest.raises(ValueError):
        tdc.code_to_error_ps(256, 4.0)
    with pytest.raises(ValueError):
        tdc.code_to_error_ps(-1, 4.0)


def test_sample_codes_reads_the_sign_bit_first():
    time, bits = bit_waves([0b10110010, 0b01001101])
    codes = tdc.sample_codes(time, bits, [4.0, 12.0], VDD)
    assert list(codes) == [0b10110010, 0b01001101]


def test_sample_codes_rejects_a_missing_bit():
    time, bits = bit_waves([5])
    with pytest.raises(ValueError):
        tdc.sample_codes(time, bits[:7], [4.0], VDD)


# TRANSFER FIGURES

def test_lsb_fit_recovers_the_step():
    errors = np.arange(-40.0, 41.0, 1.0)
    assert tdc.lsb_fit(errors, ideal_codes(errors, 4.0)) == pytest.approx(4.0, rel=0.05)
    assert tdc.lsb_fit(errors, ideal_codes(errors, 2.0)) == pytest.approx(2.0, rel=0.05)


def test_lsb_fit_fails_on_a_stuck_code():
    with pytest.raises(ValueError):
        tdc.lsb_fit([-2.0, 0.0, 2.0], [128, 128, 128])


def test_reversals_counts_decreases_along_error():
    errors = np.array([3.0, -1.0, 1.0, 0.0, 2.0])
    assert tdc.reversals(errors, [131, 127, 129, 128, 130]) == 0
    assert tdc.reversals(errors, [131, 127, 128, 129, 130]) == 1


def test_reversals_rejects_mismatched_inputs():
    with pytest.raises(ValueError):
        tdc.reversals([0.0, 1.0], [1, 2, 3])


@pytest.mark.parametrize("low, high", [(-300.0, 500.0), (-500.0, 300.0)])
def test_linear_range_keeps_each_side(low, high):
    errors = np.arange(-600.0, 601.0, 20.0)
    codes = ideal_codes(errors, 4.0, low, high)
    codes[errors < low] = 0
    codes[errors > high] = 255
    negative, positive = tdc.linear_range(errors, codes)
    assert negative == pytest.approx(-low, abs=20.0)
    assert positive == pytest.approx(high, abs=20.0)


def test_linear_range_fails_when_one_side_is_saturated():
    errors = np.arange(-100.0, 101.0, 20.0)
    with pytest.raises(ValueError):
        tdc.linear_range(errors, np.where(errors < 0, 0, 140))


def test_transfer_figures_on_an_ideal_converter():
    errors = np.concatenate([np.arange(-600.0, 601.0, 20.0), np.arange(-40.0, 41.0, 1.0)])
    fine = np.arange(errors.size) >= 61
    figures = tdc.transfer_figures(errors, ideal_codes(errors), fine)
    assert figures["step_ps"] == pytest.approx(4.0, rel=0.05)
    assert figures["gain_coarse_ps"] == pytest.approx(4.0, rel=0.05)
    assert figures["nonmonotonic"] == 0
    assert figures["range_pos_ps"] == pytest.approx(500.0, abs=20.0)
    assert figures["range_neg_ps"] == pytest.approx(500.0, abs=20.0)


# TIMING

def test_last_transitions_finds_the_final_edge_in_each_window():
    time = np.linspace(0, 4e-9, 4001)
    wave = np.where((time > 1.3e-9) & (time < 1.5e-9), VDD, 0.0)
    still = np.zeros_like(time)
    latest = tdc.last_transitions(time, [wave] + [still] * 7, [1.0, 2.0], [2.0, 4.0], VDD)
    assert latest[0] == pytest.approx(1.5, abs=0.002)
    assert latest[1] == pytest.approx(2.0)


def test_first_transitions_finds_the_earliest_edge_in_each_window():
    time = np.linspace(0, 4e-9, 4001)
    first = np.where((time > 1.3e-9) & (time < 1.5e-9), VDD, 0.0)
    second = np.where(time > 1.4e-9, VDD, 0.0)
    still = np.zeros_like(time)
    earliest = tdc.first_transitions(time, [second, first] + [still] * 6, [1.0, 2.0], [2.0, 4.0], VDD)
    assert earliest[0] == pytest.approx(1.3, abs=0.002)
    assert earliest[1] == pytest.approx(4.0)


def test_sweep_plan_holds_every_point_once_in_a_fixed_order():
    errors, fine, used = tdc.sweep_plan()
    again, _, _ = tdc.sweep_plan()
    assert np.array_equal(errors, again)
    assert not used[:tdc.WARM_UP].any()
    assert fine.sum() == tdc.FINE_PS.size
    assert sorted(errors[used & ~fine]) == sorted(tdc.COARSE_PS)


def test_edge_times_put_div_after_ref_for_a_positive_error():
    ref, div = tdc.edge_times([250.0, -250.0])
    assert div[0] - ref[0] == pytest.approx(0.25)
    assert div[1] - ref[1] == pytest.approx(-0.25)
    assert ref[1] - ref[0] == pytest.approx(tdc.PERIOD_NS)
