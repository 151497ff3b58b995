import dataclasses
import json

import numpy as np
import pytest

from pheasant import blocks as model
from pheasant import tdc_code

CASES = model.ROOT / "tests/cases/logic_blocks.toml"


# TDC WEIGHTS

def test_tdc_takes_the_rtl_header_weights():
    assert model.Tdc(step_ps=4.0, range_ps=500.0, resolve_ns=3.0).weights == tdc_code.read_weights()


# DCO

def test_dco_from_range_meets_its_ends():
    dco = model.Dco.from_range(1.07e9, 5.52e9, 0.237)
    assert dco.frequency(0, 0) == pytest.approx(1.07e9, rel=1e-9)
    assert dco.frequency(15, 255) == pytest.approx(5.52e9, rel=1e-9)
    assert dco.fine_range() == pytest.approx(0.237, rel=1e-9)


def test_dco_gain_shape_and_inverse():
    dco = model.Dco(1.25e9, 1.09, 0.0008)
    assert dco.local_gain(8, 128) == pytest.approx(0.0008)
    assert dco.local_gain(8, 0) == pytest.approx(0.0004)
    assert dco.local_gain(8, 256) == pytest.approx(0.00112)
    # one code near mid moves the frequency by the gain
    ratio = dco.frequency(8, 129) / dco.frequency(8, 128)
    assert ratio - 1 == pytest.approx(0.0008, rel=0.01)
    assert dco.frequency(9, 128) / dco.frequency(8, 128) == pytest.approx(1.09)
    hz = float(dco.frequency(8, 100.5))
    assert dco.code_for(8, hz) == pytest.approx(100.5, abs=0.01)
    assert dco.code_for(8, float(dco.frequency(9, 255))) is None
    with pytest.raises(ValueError):
        dco.frequency(16, 0)


# TDC

def test_tdc_reads_the_lag_in_half_steps_with_its_sign():
    tdc = model.Tdc(step_ps=4.0, range_ps=548.0, resolve_ns=2.0)
    for lag, expected in ((10.0, 5), (-10.0, -5), (100.0, 50), (-36.0, -18)):
        q, done = tdc.decisions(lag)
        assert done == 1
        assert abs(tdc.estimate(q, done) - expected) <= 1
    q, done = tdc.decisions(5000.0 / 4)
    assert tdc.estimate(q, done) == sum(tdc.weights) + tdc.offset


def test_tdc_coarse_slope_beyond_the_vernier_range():
    tdc = model.Tdc(step_ps=4.0, range_ps=548.0, resolve_ns=2.0, coarse_slope=0.5)
    assert tdc.transfer_ps(30.0) == 30.0
    assert tdc.transfer_ps(60.0) == 50.0
    assert tdc.transfer_ps(-60.0) == -50.0
    assert tdc.transfer_ps(2000.0) == 548.0


def test_unresolved_code_keeps_the_sign_only():
    tdc = model.Tdc(step_ps=4.0, range_ps=548.0, resolve_ns=2.0)
    q, done = tdc.decisions(3000.0)
    assert done == 0 and q[-1] == 1 and sum(q) == 1
    assert tdc.estimate(q, done) == sum(tdc.weights)
    assert tdc.decisions(None) == ((0,) * 9, 0)


# DIVIDER

def test_divider_counts_from_its_release():
    divider = model.Divider(20, latency_ps=150.0)
    assert divider.advance(8000.0, 2.5e9) == []
    divider.release(8000.0)
    edges = divider.advance(8000.0 + 80000.0, 2.5e9)
    assert len(edges) == 10
    assert edges[0] == pytest.approx(8000.0 + 8000.0 + 150.0)
    assert edges[1] - edges[0] == pytest.approx(8000.0)
    # a faster oscillator gives earlier edges
    fast = model.Divider(20, latency_ps=0.0)
    fast.release(0.0)
    assert fast.advance(8000.0, 2.6e9)[0] < 8000.0
    divider.hold(100000.0)
    assert divider.advance(200000.0, 2.5e9) == []


# LOOP EQUATIONS

def test_loop_response_known_answer():
    bandwidth, peaking = model.loop_response(0.125, 0.125 / 128)
    assert bandwidth == pytest.approx(4.16e6, rel=0.03)
    assert peaking == pytest.approx(0.46, abs=0.05)
    double, _ = model.loop_response(0.25, 0.25 / 128)
    assert double > 1.6 * bandwidth
    _, high = model.loop_response(0.36, 0.36 / 32)
    assert high > 3.0
    with pytest.raises(ValueError):
        model.loop_response(-0.1, 0.001)


def test_trimmed_response_scales_with_the_gain():
    slow, _ = model.trimmed_response(2560, 320, 3.2)
    fast, _ = model.trimmed_response(2560, 320, 6.4)
    assert slow == pytest.approx(4.2e6, rel=0.05)
    assert fast > 1.6 * slow


def test_loop_gain_in_half_steps():
    dco = model.Dco(1.25e9, 1.09, 0.0008)
    tdc = model.Tdc(step_ps=4.0, range_ps=548.0, resolve_ns=2.0)
    assert model.loop_gain(dco, tdc, 8, 128) == pytest.approx(3.2)


# BLOCK FILE

def test_block_file_loads_every_set():
    sets = model.load_blocks(CASES)
    assert {"typ", "slow", "fast", "target_typ", "target_slow", "target_fast"} <= set(sets)
    assert sets["typ"].tdc.step_ps == 2.76
    assert sets["slow"].dco.frequency(0, 0) == pytest.approx(0.65e9)


def test_block_set_without_tdc_fails(tmp_path):
    path = tmp_path / "blocks.toml"
    path.write_text("[typ]\ndco = { f_mid_ghz = 1.25, band_ratio = 1.09, gain = 0.0008 }\n")
    with pytest.raises(ValueError):
        model.load_blocks(path)


# MEASURED TRANSFER

def measured_rows():
    """A made-up transfer in port order: -1 full scale, a ramp near zero, done low far out."""
    low = (0,) * 9
    return ((-300.0,) + low + (1,),
            (-4.0, 0, 1, 1, 1, 1, 1, 0, 0, 0, 1),
            (0.0, 1, 0, 0, 0, 0, 0, 0, 0, 0, 1),
            (4.0, 1, 0, 0, 0, 0, 1, 0, 0, 0, 1),
            (300.0, 1, 0, 0, 0, 0, 0, 0, 0, 0, 0))


def measured(rows=None, **extra):
    return model.MeasuredTransferTdc(rows or measured_rows(), run="made up", weights=(0, 1, 3, 5, 9, 12, 39, 44, 112),
                                     offset=0, **extra)


def test_measured_tdc_holds_the_nearest_row():
    tdc = measured()
    weights = tdc.weights
    # the row at 0 ps reads +112 - 113, the one at 4 ps adds twice weight 3
    assert tdc.estimate(*tdc.decisions(0.0)) == 112 - 113
    assert tdc.estimate(*tdc.decisions(1.9)) == -1
    assert tdc.estimate(*tdc.decisions(2.1)) == -1 + 2 * weights[3]
    # a tie takes the lower row
    assert tdc.estimate(*tdc.decisions(2.0)) == -1
    assert tdc.estimate(*tdc.decisions(-2.1)) == -112 + 109 - 3 - 1
    # decisions come back in compare order, q[8] last
    q, done = tdc.decisions(4.0)
    assert q[8] == 1 and q[3] == 1 and q[0] == 0 and done == 1
    # done low at 300 ps reads full scale with the sign of q[8]
    assert tdc.estimate(*tdc.decisions(299.0)) == sum(weights)
    assert tdc.decisions(None) == ((0,) * 9, 0)


def test_measured_tdc_saturates_with_the_sign_of_the_nearest_end():
    tdc = measured()
    assert tdc.estimate(*tdc.decisions(5000.0)) == sum(tdc.weights)
    assert tdc.estimate(*tdc.decisions(-5000.0)) == -sum(tdc.weights)
    # an end row whose sign compare reads the other way saturates that way
    rows = list(measured_rows())
    rows[-1] = (300.0,) + (0,) * 9 + (1,)
    assert measured(tuple(rows)).estimate(*measured(tuple(rows)).decisions(400.0)) == -sum(tdc.weights)


def test_measured_tdc_offset_moves_resolved_readings_only():
    tdc = dataclasses.replace(measured(), offset=3)
    assert tdc.estimate(*tdc.decisions(0.0)) == -1 + 3
    assert tdc.estimate(*tdc.decisions(299.0)) == sum(tdc.weights)


def test_measured_tdc_step_from_its_slope():
    # an ideal 4 ps step: readings of 2 half steps every 4 ps within 40 ps
    weights = (0, 1, 2, 4, 8, 16, 32, 64, 128)
    rows = []
    for lag in range(-40, 41, 4):
        value = lag // 2
        residue, q = value, [0] * 9
        for k in range(8, 0, -1):
            q[k] = 1 if residue > -1 else 0
            residue += -weights[k] if q[k] else weights[k]
        rows.append((float(lag),) + tuple(q[::-1]) + (1,))
    tdc = model.MeasuredTransferTdc(tuple(rows), weights=weights, offset=0)
    assert tdc.step_ps == pytest.approx(4.0, rel=0.1)
    assert model.loop_gain(model.Dco(1.25e9, 1.09, 0.0008), tdc, 8, 128) == pytest.approx(3.2, rel=0.1)


def test_measured_tdc_file_round_trip(tmp_path):
    path = tmp_path / "tdc_transfer_typ.csv"
    header = "lag_ps," + ",".join(f"q{k}" for k in range(8, -1, -1)) + ",done"
    lines = ["# tdc sweep, made up", header] + [",".join(str(item) for item in row) for row in measured_rows()]
    path.write_text("\n".join(lines) + "\n")
    tdc = model.MeasuredTransferTdc.from_csv(path, weights=measured().weights, offset=0)
    assert tdc.run == "tdc sweep, made up"
    assert tdc.rows == measured().rows
    from pheasant import logic_sim
    blocks = model.Blocks("m", model.Dco(1.25e9, 1.09, 0.0008), tdc)
    assert logic_sim.blocks_from_dict(json.loads(json.dumps(logic_sim.blocks_to_dict(blocks)))) == blocks


@pytest.mark.parametrize("change", ["columns", "letter", "short", "order", "level"])
def test_garbled_measured_transfer_fails(tmp_path, change):
    header = "lag_ps," + ",".join(f"q{k}" for k in range(8, -1, -1)) + ",done"
    rows = [",".join(str(item) for item in row) for row in measured_rows()]
    if change == "columns":
        header = header.replace("q0,", "")
    elif change == "letter":
        rows[1] = rows[1].replace("1", "x", 1)
    elif change == "short":
        rows[1] = rows[1].rsplit(",", 1)[0]
    elif change == "order":
        rows[1], rows[2] = rows[2], rows[1]
    elif change == "level":
        rows[2] = rows[2][:-1] + "2"
    path = tmp_path / "tdc.csv"
    path.write_text("\n".join(["# run", header] + rows) + "\n")
    with pytest.raises(ValueError):
        model.MeasuredTransferTdc.from_csv(path, weights=measured().weights, offset=0)


# MEASURED BANDS

def measured_bands(bands=(6, 7, 8), gain=0.0008, bend=0.0):
    rows = []
    for band in bands:
        x = (np.array([0.0, 128.0, 255.0]) - 128) / 128
        rows.append(tuple(1.2e9 * 1.1 ** band * np.exp(gain * 128 * x + bend * x ** 2)))
    return model.MeasuredDco(tuple(bands), tuple(rows))


def test_measured_dco_meets_its_points_and_gain():
    dco = measured_bands(bend=0.02)
    assert dco.frequency(7, 0) == pytest.approx(1.2e9 * 1.1 ** 7 * np.exp(-0.1024 + 0.02), rel=1e-12)
    assert dco.frequency(8, 128) == pytest.approx(1.2e9 * 1.1 ** 8, rel=1e-12)
    # d ln f / d code = gain + 2 bend x / 128
    assert dco.local_gain(7, 128) == pytest.approx(0.0008, rel=1e-9)
    assert dco.local_gain(7, 0) == pytest.approx(0.0008 - 2 * 0.02 / 128, rel=1e-9)
    assert dco.band_ratio == pytest.approx(1.1, rel=1e-12)
    hz = float(dco.frequency(7, 100.5))
    assert dco.code_for(7, hz) == pytest.approx(100.5, abs=0.01)
    assert dco.code_for(7, float(dco.frequency(8, 255))) is None
    assert dco.fine_range() == pytest.approx(np.exp(0.0008 * 255 + 0.02 * ((127 / 128) ** 2 - 1)) - 1, rel=1e-9)


def test_measured_dco_moves_the_nearest_band_by_the_band_ratio():
    dco = measured_bands((6, 7, 9))
    assert dco.frequency(8, 128) == pytest.approx(1.2e9 * 1.1 ** 8, rel=1e-9)
    assert dco.frequency(12, 200) == pytest.approx(float(dco.frequency(9, 200)) * 1.1 ** 3, rel=1e-9)
    assert dco.frequency(2, 10) == pytest.approx(float(dco.frequency(6, 10)) / 1.1 ** 4, rel=1e-9)
    assert dco.with_scale(1.01).frequency(7, 128) == pytest.approx(1.01 * dco.frequency(7, 128), rel=1e-12)
    with pytest.raises(ValueError):
        dco.frequency(16, 0)


@pytest.mark.parametrize("bands, rows", [
    ((7,), ((1.0e9, 1.1e9, 1.2e9),)),                                    # one band
    ((7, 8), ((1.0e9, 1.1e9, 1.2e9), (1.3e9, 1.2e9, 1.4e9))),            # falls with code
    ((7, 8), ((1.0e9, 1.1e9, 1.2e9), (1.0e9, 1.05e9, 1.3e9))),           # falls with band
    ((8, 7), ((1.0e9, 1.1e9, 1.2e9), (1.1e9, 1.2e9, 1.3e9))),            # bands not rising
    ((7, 8), ((1.0e9, float("nan"), 1.2e9), (1.1e9, 1.2e9, 1.3e9))),     # not a number
    ((7, 8), ((1.0e9, 1.2e9), (1.1e9, 1.2e9, 1.3e9))),                   # a code missing
])
def test_measured_dco_refuses_garbled_tables(bands, rows):
    with pytest.raises(ValueError):
        model.MeasuredDco(bands, rows)


def test_measured_tdc_late_edge_leaves_the_sign_only():
    tdc = measured(resolve_ns=1.5)
    assert tdc.decisions(2600.0) == ((0,) * 8 + (1,), 0)
    assert tdc.estimate(*tdc.decisions(2600.0)) == sum(tdc.weights)
    assert tdc.decisions(2400.0) == ((1,) * 9, 1)
    # inside the table the captured rows stand
    assert tdc.decisions(4.0) == measured().decisions(4.0)
