import numpy as np
import pytest

from pheasant import dco, spice

STEP = 4e-12


def ring_wave(ghz, stop=20e-9, grow=1e-9, amplitude=0.15, phase=0.0):
    """p0 and p4 of a ring whose swing grows with time constant grow."""
    time = np.arange(0.0, stop, STEP)
    envelope = amplitude * (1 - np.exp(-time / grow))
    swing = envelope * np.sin(2 * np.pi * ghz * 1e9 * time + phase)
    return {"time": time, "p0": 1.35 + swing, "p4": 1.35 - swing,
            "ivcc": np.full(time.size, -4e-3), "ivdd": np.full(time.size, -1e-3),
            "vcc": np.full(time.size, 1.5), "vdd": np.full(time.size, 1.2)}


def flat_table(low=2.0, step=1.094, fine=0.07, slope_band=8):
    """Bands of equal ratio, each linear in code over +-fine of its centre."""
    table = {}
    for band in range(dco.BANDS):
        centre = low * step ** band
        codes = (0, 112, 127, 128, 144, 255) if band == slope_band else (0, 128, 255)
        for code in codes:
            table[(band, code)] = centre * (1 - fine + 2 * fine * code / 255)
    return table


# CONTROL LINES

def test_band_lines_are_a_thermometer_from_the_lowest_band():
    assert dco.band_lines(0) == [1] * 15
    assert dco.band_lines(15) == [0] * 15
    assert dco.band_lines(13) == [1, 1] + [0] * 13


def test_code_bits_are_lsb_first():
    assert dco.code_bits(1) == [1, 0, 0, 0, 0, 0, 0, 0]
    assert dco.code_bits(128) == [0, 0, 0, 0, 0, 0, 0, 1]
    assert dco.code_bits(0x5A) == [0, 1, 0, 1, 1, 0, 1, 0]


@pytest.mark.parametrize("value", [-1, 16, 2.5])
def test_band_out_of_range_fails(value):
    with pytest.raises(ValueError):
        dco.band_lines(value)


@pytest.mark.parametrize("value", [-1, 256, 7.5])
def test_code_out_of_range_fails(value):
    with pytest.raises(ValueError):
        dco.code_bits(value)


# FREQUENCY AND START-UP

def test_frequency_of_a_known_ring():
    wave = ring_wave(2.5)
    assert dco.frequency_from_wave(wave, 4e-9) == pytest.approx(2.5, rel=1e-4)


def test_frequency_does_not_depend_on_polarity():
    wave = ring_wave(1.7)
    wave["p0"], wave["p4"] = wave["p4"], wave["p0"]
    assert dco.frequency_from_wave(wave, 4e-9) == pytest.approx(1.7, rel=1e-4)


def test_startup_time_of_a_known_envelope():
    # 90% of the final swing after ln(10) time constants, read at a peak, so
    # the answer may fall up to one 0.4 ns cycle late
    wave = ring_wave(2.5, grow=1e-9)
    assert np.log(10) <= dco.startup_ns(wave) <= np.log(10) + 0.4


def test_a_ring_that_never_starts_fails():
    wave = ring_wave(2.5, amplitude=1e-4)
    with pytest.raises(spice.SimulationError):
        dco.startup_ns(wave)
    with pytest.raises(spice.SimulationError):
        dco.frequency_from_wave(wave, 4e-9)


def test_too_few_settled_cycles_fail():
    wave = ring_wave(0.5, stop=20e-9)
    with pytest.raises(spice.SimulationError):
        dco.frequency_from_wave(wave, 4e-9)


def test_garbled_wave_fails():
    wave = ring_wave(2.5)
    wave["p0"][100] = np.nan
    with pytest.raises(ValueError):
        dco.frequency_from_wave(wave, 4e-9)


def test_steps_per_cycle_takes_the_sparsest_cycle_in_either_order():
    wave = ring_wave(2.5)
    dense_then_sparse = np.concatenate([wave["time"][wave["time"] < 10e-9],
                                        wave["time"][wave["time"] >= 10e-9][::2]])
    sparse_then_dense = np.concatenate([wave["time"][wave["time"] < 10e-9][::2],
                                        wave["time"][wave["time"] >= 10e-9]])
    for grid in (dense_then_sparse, sparse_then_dense):
        thinned = ring_wave(2.5)
        keep = np.isin(thinned["time"], grid)
        for key in thinned:
            thinned[key] = thinned[key][keep]
        assert dco.steps_per_cycle(thinned, 4e-9) in (49, 50, 51)


def test_power_of_known_currents():
    wave = ring_wave(2.5)
    assert dco.supply_power_mw(wave, 4e-9) == pytest.approx(1.5 * 4 + 1.2 * 1, rel=1e-6)


# TUNING FIGURES

def test_figures_of_a_known_table():
    table = flat_table()
    figures = dco.tuning_figures(table, 8)
    assert figures["f_low_ghz"] == pytest.approx(2.0 * 0.93)
    assert figures["f_high_ghz"] == pytest.approx(2.0 * 1.094 ** 15 * 1.07)
    assert figures["fine_range_pct_min"] == pytest.approx(14.0)
    # adjacent spans of 0.14 f overlap by (1.07 - 0.93 * 1.094) / (0.14)
    assert figures["overlap_pct"] == pytest.approx((1.07 - 0.93 * 1.094) / 0.14 * 100)
    centre = 2.0 * 1.094 ** 8
    assert figures["kdco_mhz_per_code"] == pytest.approx(centre * 0.14 / 255 * 1e3, rel=0.02)


@pytest.mark.parametrize("band", [0, 15])
def test_least_fine_range_is_found_at_either_end(band):
    table = flat_table()
    centre = 2.0 * 1.094 ** band
    table[(band, 0)], table[(band, 255)] = centre * 0.96, centre * 1.04
    assert dco.tuning_figures(table, 8)["fine_range_pct_min"] == pytest.approx(8.0)


def test_a_band_falling_with_code_fails():
    table = flat_table()
    table[(5, 0)], table[(5, 255)] = table[(5, 255)], table[(5, 0)]
    with pytest.raises(ValueError):
        dco.tuning_figures(table, 8)


def test_carry_step_keeps_its_sign():
    table = flat_table()
    table[(8, 127)] = table[(8, 128)] + 0.003
    assert dco.tuning_figures(table, 8)["carry_step_mhz"] == pytest.approx(-3.0)
    table[(8, 127)] = table[(8, 128)] - 0.002
    assert dco.tuning_figures(table, 8)["carry_step_mhz"] == pytest.approx(2.0)


def test_a_missing_band_fails():
    table = flat_table()
    del table[(9, 128)]
    with pytest.raises(KeyError):
        dco.tuning_figures(table, 8)


def test_nearest_band():
    assert dco.nearest_band(flat_table(), 2.5) == 2
    assert dco.nearest_band(flat_table(), 100.0) == 15
