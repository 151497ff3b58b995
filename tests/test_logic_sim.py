import importlib.util
import json
import pytest

from pheasant import blocks as model
from pheasant import logic_deck, logic_sim

spec = importlib.util.spec_from_file_location("logic_bench", model.ROOT / "benches/logic.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

END_LOW = logic_deck.STATES.index("end_low")
SEARCH = logic_deck.STATES.index("search")
ACQUIRE = logic_deck.STATES.index("acquire")


def typ_blocks():
    return model.Blocks("t", model.Dco(1.25e9, 1.09, 0.0008), model.Tdc(4.0, 548.0, 2.0))


def trace(states, bands, locks=None, dac=None, lags=None):
    count = len(states)
    return {"state": states, "band": bands, "lock": locks or [0] * count,
            "dac": dac or [128] * count, "lag_ps": lags or [0.0] * count,
            "cal_fail": [0] * count, "error": [0] * count, "m": [2] * count}


def result(run_trace, registers=None):
    return logic_sim.outcome({"trace": run_trace, "registers": registers or {}})


# CASE FILE

def test_blocks_round_trip():
    blocks = typ_blocks()
    again = logic_sim.blocks_from_dict(logic_sim.blocks_to_dict(blocks))
    assert again == blocks


def test_measured_bands_round_trip_through_json():
    dco = model.MeasuredDco((7, 8), ((2.2e9, 2.4e9, 2.6e9), (2.4e9, 2.62e9, 2.85e9)))
    blocks = model.Blocks("measured", dco, model.Tdc(4.0, 548.0, 2.0))
    again = logic_sim.blocks_from_dict(json.loads(json.dumps(logic_sim.blocks_to_dict(blocks))))
    assert again == blocks
    assert again.dco.frequency(8, 255) == pytest.approx(2.85e9, rel=1e-12)


def test_missing_build_fails(tmp_path):
    with pytest.raises(logic_sim.LogicSimError):
        logic_sim.run_case({"cycles": 1}, tmp_path / "run", build_dir=tmp_path / "nothing")


def test_outcome_reads_lock_and_trim():
    run = trace([0, 1, 1, 1], [8] * 4, locks=[0, 0, 1, 1])
    registers = {str(logic_deck.TRIM): 819, str(logic_deck.BAND): 8, str(logic_deck.LOCK_WINDOW): 5}
    found = result(run, registers)
    assert found.lock_cycle == 2
    assert found.lock_time_us == pytest.approx(0.016)
    assert found.trim_gain == pytest.approx(3.2, abs=0.01)
    assert found.cal_fail_cycle is None


# BENCH CHECKS

def test_retry_is_seen_in_either_direction():
    assert bench.retry_band(trace([SEARCH, END_LOW, END_LOW], [8, 7, 7])) == (7, False)
    assert bench.retry_band(trace([END_LOW, END_LOW], [7, 8])) == (7, True)
    assert bench.retry_band(trace([END_LOW, END_LOW], [8, 7])) == (8, True)
    assert bench.retry_band(trace([SEARCH], [8])) == (None, False)


def test_false_retry_only_when_the_band_held_the_target():
    blocks = typ_blocks()
    code = blocks.dco.code_for(8, 2.5e9)
    case = bench.Case("c", blocks, 2, {}, ())
    held = result(trace([END_LOW, END_LOW], [8, 9]))
    assert 8 <= code <= 247
    assert not bench.check_no_false_retry(case, held)[0]
    # band 5 cannot reach 2.5 GHz, so moving away from it is right
    assert blocks.dco.code_for(5, 2.5e9) is None
    assert bench.check_no_false_retry(case, result(trace([END_LOW, END_LOW], [5, 6])))[0]
    assert bench.check_no_false_retry(case, result(trace([END_LOW], [8])))[0]


def test_lock_edges_and_relock():
    run = trace([0] * 8, [8] * 8, locks=[0, 1, 1, 0, 0, 1, 1, 1])
    assert bench.lock_edges(run) == ([1, 5], [3])
    case = bench.Case("c", typ_blocks(), 2, {}, ())
    assert bench.check_relocked(case, result(run))[0]
    never = trace([0] * 4, [8] * 4, locks=[0, 1, 0, 0])
    assert not bench.check_relocked(case, result(never))[0]


@pytest.mark.parametrize("window, good", [(5, True), (4, True), (6, True), (3, False), (7, False)])
def test_lock_window_is_ten_picoseconds(window, good):
    case = bench.Case("c", typ_blocks(), 2, {}, ())
    found = result(trace([0], [8]), {str(logic_deck.LOCK_WINDOW): window, str(logic_deck.BAND): 8})
    assert bench.check_lock_window(case, found)[0] == good


def test_settled_needs_every_cycle():
    case = bench.Case("c", typ_blocks(), 2, {}, ())
    assert bench.check_settled(case, result(trace([0] * 64, [8] * 64, lags=[5.0] * 64)))[0]
    assert not bench.check_settled(case, result(trace([0] * 64, [8] * 64, lags=[5.0] * 63 + [25.0])))[0]
    assert not bench.check_settled(case, result(trace([0] * 64, [8] * 64, lags=[25.0] + [5.0] * 63)))[0]
    assert not bench.check_settled(case, result(trace([0] * 64, [8] * 64, lags=[None] + [5.0] * 63)))[0]


def test_unresolved_correction_sign():
    blocks = typ_blocks()
    case = bench.Case("c", blocks, 2, {}, ())
    states = [ACQUIRE] * 8
    lags = [3000.0] * 4 + [100.0] * 4
    rising = result(trace(states, [8] * 8, dac=[130, 131, 133, 135, 137, 138, 138, 138], lags=lags))
    falling = result(trace(states, [8] * 8, dac=[130, 129, 127, 125, 123, 122, 122, 122], lags=lags))
    assert bench.check_raises_code_while_unresolved(case, rising)[0]
    assert not bench.check_raises_code_while_unresolved(case, falling)[0]


def test_trim_loop_check_uses_the_true_gain():
    case = bench.Case("c", typ_blocks(), 2, {}, ())
    registers = {str(logic_deck.BAND): 8, str(logic_deck.KP_LOW): 2560, str(logic_deck.KI_LOW): 320}
    assert bench.check_trim_loop(case, result(trace([0], [8], dac=[128]), registers))[0]
    registers[str(logic_deck.KP_LOW)] = 5120
    registers[str(logic_deck.KI_LOW)] = 640
    assert not bench.check_trim_loop(case, result(trace([0], [8], dac=[128]), registers))[0]


# ICARUS

def test_reset_leaves_no_unknown_output(tmp_path):
    build_dir = logic_sim.build(tmp_path / "icarus")
    assert logic_sim.reset_test(tmp_path / "reset", build_dir, cycles=40) == []


def test_reset_test_finds_unreset_read_data(tmp_path):
    build_dir = logic_sim.build(tmp_path / "icarus", source=model.ROOT / "tests/cases/unreset_logic.v")
    unknown = logic_sim.reset_test(tmp_path / "reset", build_dir, cycles=8)
    assert unknown
    assert {name for _, name, _, _ in unknown} == {"reg_rdata"}
