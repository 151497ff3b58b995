import sys

import numpy as np
import pytest

from pheasant import spice

sys.path.insert(0, str(spice.ROOT / "scripts"))
import gain_sweep  # noqa: E402

LINEAR = (np.arange(-508, 512, 4.0), np.arange(0, 255))


def test_linear_tdc_settles_from_either_side():
    for start in (150.0, -150.0):
        errors = gain_sweep.settle(LINEAR, 2097, 131, 60, 0.0, start, 3.84)
        largest, ppm = gain_sweep.lock_figures(errors)
        assert errors[0] == start
        assert largest < 10
        assert abs(ppm) < 100


def test_swapped_sign_moves_away_from_zero():
    flipped = (LINEAR[0], LINEAR[1][::-1])
    errors = gain_sweep.settle(flipped, 2097, 131, 10, 0.0, 150.0, 3.84)
    assert errors[-1] > 300


def test_tdc_code_saturates_and_picks_the_lower_point():
    transfer = (np.array([-10.0, 0.0, 10.0]), np.array([100.0, 128.0, 150.0]))
    assert gain_sweep.tdc_code(transfer, -20) == 0
    assert gain_sweep.tdc_code(transfer, 5) == 128
    assert gain_sweep.tdc_code(transfer, 10) == 255


def test_lock_figures_known_drift():
    errors = np.concatenate([np.zeros(10), 0.8 * np.arange(16)])
    largest, ppm = gain_sweep.lock_figures(errors)
    assert largest == pytest.approx(12.0)
    assert ppm == pytest.approx(100.0)


def test_garbled_transfer_fails(tmp_path):
    path = tmp_path / "transfer.csv"
    path.write_text("time,value\n1,2\n")
    with pytest.raises(ValueError):
        gain_sweep.read_transfer(path)
