import importlib.util

import numpy as np
import pytest

from pheasant import blocks, tdc_code

spec = importlib.util.spec_from_file_location("tdc_transfer", blocks.ROOT / "scripts/tdc_transfer.py")
transfer = importlib.util.module_from_spec(spec)
spec.loader.exec_module(transfer)

WEIGHTS = (0, 1, 3, 5, 9, 12, 39, 44, 112)
LAGS = np.concatenate([np.arange(-300.0, -40.0, 50.0), np.arange(-40.0, 41.0, 1.0), np.arange(50.0, 301.0, 50.0)])


def decisions(lag_ps, half_step_ps=1.3):
    """Port order q8..q0 and done of a binary search on lag / half step."""
    residue, q = lag_ps / half_step_ps, [0] * 9
    for k in range(8, 0, -1):
        q[k] = 1 if residue > 0 else 0
        residue += -WEIGHTS[k] if q[k] else WEIGHTS[k]
    return q[::-1] + [1]


def bench_file(tmp_path, lags=LAGS, change=None):
    lines = [",".join(transfer.BENCH_COLUMNS)]
    for lag in lags:
        bits = decisions(lag)
        reading = int(tdc_code.decode(tdc_code.from_ports(bits[:-1]), bits[-1], WEIGHTS))
        lines.append(f"{lag:.3f},{reading}," + ",".join(str(bit) for bit in bits))
    if change == "columns":
        lines[0] = lines[0].replace("q1,q0", "q0,q1")
    elif change == "reading":
        first = lines[50].split(",")
        first[1] = str(int(first[1]) + 2)
        lines[50] = ",".join(first)
    elif change == "letter":
        lines[50] = lines[50][:-1] + "x"
    path = tmp_path / "tdc_reading.csv"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_rows_keep_the_decisions_in_port_order_by_lag(tmp_path):
    shuffled = np.random.default_rng(1).permutation(LAGS)
    rows, repeated = transfer.read_bench_rows(bench_file(tmp_path, shuffled), WEIGHTS, 0)
    assert repeated == []
    assert [row[0] for row in rows] == sorted(LAGS)
    by_lag = {row[0]: row[1:] for row in rows}
    assert list(by_lag[13.0]) == decisions(13.0)
    assert by_lag[13.0][0] == 1 and by_lag[-13.0][0] == 0


def test_table_reads_back_as_a_measured_tdc(tmp_path):
    rows, _ = transfer.read_bench_rows(bench_file(tmp_path), WEIGHTS, 0)
    path = tmp_path / "tdc_transfer_typ.csv"
    path.write_text(transfer.table_text(rows, ["TDC transfer at typ: made-up run", "second line"]))
    tdc = blocks.MeasuredTransferTdc.from_csv(path, weights=WEIGHTS, offset=0)
    assert tdc.run == "TDC transfer at typ: made-up run"
    assert tdc.step_ps == pytest.approx(2.6, rel=0.05)
    assert tdc.estimate(*tdc.decisions(26.2)) == tdc.estimate(*tdc.decisions(26.0)) > 0
    assert tdc.estimate(*tdc.decisions(-26.0)) < 0


def test_repeated_lag_keeps_the_first_and_is_named(tmp_path):
    path = bench_file(tmp_path)
    lines = path.read_text().splitlines()
    bits = decisions(5.0)
    reading = int(tdc_code.decode(tdc_code.from_ports(bits[:-1]), 1, WEIGHTS))
    lines.append(f"0.000,{reading}," + ",".join(str(bit) for bit in bits))
    path.write_text("\n".join(lines) + "\n")
    rows, repeated = transfer.read_bench_rows(path, WEIGHTS, 0)
    assert repeated == [0.0]
    assert list({row[0]: row[1:] for row in rows}[0.0]) == decisions(0.0)


@pytest.mark.parametrize("change", ["columns", "reading", "letter"])
def test_garbled_bench_file_fails(tmp_path, change):
    with pytest.raises(ValueError):
        transfer.read_bench_rows(bench_file(tmp_path, change=change), WEIGHTS, 0)


def test_sweep_without_the_fine_grid_or_the_wide_points_fails(tmp_path):
    with pytest.raises(ValueError):
        transfer.read_bench_rows(bench_file(tmp_path, LAGS[np.abs(LAGS) <= 100]), WEIGHTS, 0)
    with pytest.raises(ValueError):
        transfer.read_bench_rows(bench_file(tmp_path, LAGS[::2]), WEIGHTS, 0)


def test_committed_tables_load():
    for corner in transfer.CORNERS:
        path = transfer.table_path(corner)
        if not path.is_file():
            pytest.fail(f"no measured transfer at {corner}")
        tdc = blocks.MeasuredTransferTdc.from_csv(path)
        assert corner in tdc.run and "commit" in tdc.run
        assert tdc.lags_ps[0] < -240 and tdc.lags_ps[-1] > 240
