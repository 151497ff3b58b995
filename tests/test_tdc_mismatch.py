import numpy as np
import pytest

from benches import tdc
from scripts import tdc_mismatch


def test_header_switches_the_low_voltage_devices_to_mismatch(monkeypatch, tmp_path):
    kit = tmp_path / "ihp-sg13g2"
    kit.mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    first, second = tdc_mismatch.header(7101), tdc_mismatch.header(7102)
    assert "cornerMOSlv.lib mos_tt_mismatch" in first
    assert ".option seed=7101" in first and ".option seed=7102" in second
    assert first.replace("7101", "7102") == second
    assert ".param vdd=1.2" in first


def test_header_fails_without_the_kit(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(Exception):
        tdc_mismatch.header(1)


def test_sample_plan_holds_the_sweep_once_after_a_warm_cycle():
    lags, kinds = tdc_mismatch.sample_plan()
    assert kinds[0] == tdc.WARM
    assert sorted(lags[1:]) == sorted(tdc.FINE_PS)
    assert np.array_equal(lags, tdc_mismatch.sample_plan()[0])


def test_bench_cells_fail_without_a_tdc_bench(tmp_path):
    config = tmp_path / "pll.toml"
    config.write_text('[library]\nschematic = "build/netlist/{cell}.spice"\n[[bench]]\nname = "dco"\ncell = ["bias"]\n')
    with pytest.raises(ValueError):
        tdc_mismatch.bench_cells(config)
