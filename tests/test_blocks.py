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
    assert tdc.estimate(q, done) == sum(tdc.weights)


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
