import sys

import pytest

from pheasant import logic_deck, logic_sim, spice

sys.path.insert(0, str(spice.ROOT / "benches"))
import logic as logic_bench  # noqa: E402


# HAND-OVER AND LOCK COUNTS

def test_count_completes_two_edges_after_its_last_reading():
    readings = [30, 12, 9, -10, 8, 7, 11, 5]
    assert logic_bench.counted_edge(readings, 0, 10, 3) == 4 + 2
    assert logic_bench.counted_edge(readings, 0, 10, 2) == 3 + 2
    # twice the threshold completes earlier, and half of it never
    assert logic_bench.counted_edge(readings, 0, 20, 3) == 3 + 2
    assert logic_bench.counted_edge(readings, 0, 5, 2) is None
    # readings before first are not counted
    assert logic_bench.counted_edge(readings, 4, 10, 2) == 5 + 2


def test_count_restarts_on_either_sign_outside():
    assert logic_bench.counted_edge([1, 2, -11, 3, 4, 5], 0, 10, 3) == 7
    assert logic_bench.counted_edge([1, 2, 11, 3, 4, 5], 0, 10, 3) == 7


def test_mean_limit_restarts_the_count():
    # the first three readings sum to 24 against a limit of 20, so the count starts again
    readings = [8, 8, 8, 1, -1, 1]
    assert logic_bench.counted_edge(readings, 0, 10, 3) == 4
    assert logic_bench.counted_edge(readings, 0, 10, 3, mean_limit=20) == 7
    # a mean of either sign
    assert logic_bench.counted_edge([-8, -8, -8, 1, -1, 1], 0, 10, 3, mean_limit=20) == 7


def test_count_fails_on_a_missing_reading_or_garbled_limits():
    with pytest.raises(ValueError):
        logic_bench.counted_edge([1, None, 2], 0, 10, 3)
    with pytest.raises(ValueError):
        logic_bench.counted_edge([1, 2, 3], 0, 10, 0)
    with pytest.raises(ValueError):
        logic_bench.counted_edge([1, 2, 3], -1, 10, 2)


def test_written_takes_the_last_write_to_an_address():
    case = logic_bench.Case("preset", None, 2, {"writes": [[3, logic_deck.LOCK_WINDOW, 5],
                                                          [4, logic_deck.CONTROL, 1],
                                                          [5, logic_deck.LOCK_WINDOW, 7]]}, ())
    assert logic_bench.written(case, logic_deck.LOCK_WINDOW) == 7
    assert logic_bench.written(case, logic_deck.KP_LOW) is None


# LOCK COUNT WITH OUTLIERS

def test_two_outliers_are_forgiven_and_a_third_restarts_after_itself():
    inside, outside = 1, 20
    assert logic_bench.counted_edge([inside, outside, inside, outside, inside], 0, 10, 5, outliers=2) == 4 + 2
    # the third one outside restarts, and the count runs from the reading after it
    readings = [outside, outside, outside, inside, inside, inside]
    assert logic_bench.counted_edge(readings, 0, 10, 3, outliers=2) == 5 + 2
    assert logic_bench.counted_edge(readings, 0, 10, 3) == 5 + 2
    # either sign counts as outside
    assert logic_bench.counted_edge([-20, 20, 1], 0, 10, 3, outliers=2) == 2 + 2
    assert logic_bench.counted_edge([-20, 20, -20, 1, 1, 1], 0, 10, 3, outliers=2) == 5 + 2


def test_alternating_in_and_out_never_counts():
    readings = [1, 20] * 100
    assert logic_bench.counted_edge(readings, 0, 10, 64, outliers=2) is None
    assert logic_bench.counted_edge([1] * 64, 0, 10, 64, outliers=2) == 63 + 2


def test_outliers_with_a_mean_limit_fail():
    with pytest.raises(ValueError):
        logic_bench.counted_edge([1, 2, 3], 0, 10, 2, mean_limit=5, outliers=2)


# NO-LOCK TRANSFER

def test_jump_transfer_takes_the_rows_at_its_edges():
    from pheasant import blocks as model
    low = (0,) * 9 + (1,)
    rows = tuple((float(lag),) + ((1,) + (0,) * 8 if lag >= 0 else (0,) + (1,) * 8) + ((abs(lag) % 2),) for lag in range(-30, 31))
    tdc = model.MeasuredTransferTdc(((-300.0,) + low,) + rows, run="made up", offset=0)
    jumped = logic_bench.jump_transfer(tdc, 20.0)
    by_lag = {row[0]: row for row in jumped.rows}
    assert by_lag[5.0][1:] == by_lag[20.0][1:] and by_lag[-19.0][1:] == by_lag[-20.0][1:]
    assert by_lag[21.0] == {row[0]: row for row in tdc.rows}[21.0]
    assert "20 ps" in jumped.run
    with pytest.raises(ValueError):
        logic_bench.jump_transfer(tdc, 400.0)


# CHECKS ON TRACES

def run_of(states, lock=None, dac=None, lags=None, errors=None, registers=None):
    count = len(states)
    trace = {"state": [logic_deck.STATES.index(name) for name in states], "band": [8] * count,
             "lock": lock or [0] * count, "cal_fail": [0] * count, "dac": dac or [128] * count,
             "lag_ps": lags or [0.0] * count, "error": errors or [0] * count, "m": [2] * count}
    return logic_sim.outcome({"trace": trace, "registers": registers or {}})


def test_state_runs_in_order():
    run = run_of(["acquire", "track", "track", "restart", "track", "hold"])
    assert logic_bench.state_runs(run.trace, "track") == [(1, 3), (4, 5)]
    assert logic_bench.state_runs(run.trace, "locked") == []


def test_lock_count_ends_with_its_run():
    case = logic_bench.Case("c", None, 2, {"writes": [[4, logic_deck.LOCK_WINDOW, 5]]}, ())
    states = ["acquire"] + ["track"] * 3 + ["restart"] + ["track"] * 70 + ["locked"]
    errors = [0] * len(states)
    # the second run enters at edge 5 and counts the readings of edges 4 to 67 at edges 6 to 69
    good = run_of(states, errors=errors)
    good.lock_cycle = 5 + 64
    assert logic_bench.check_lock_count(case, good)[0]
    # no count completes inside the three-cycle first run, so a lock there is wrong
    early = run_of(states, errors=errors)
    early.lock_cycle = 4
    assert not logic_bench.check_lock_count(case, early)[0]
    # a count that would complete after the last run ended expects no lock
    short = run_of(["acquire"] + ["track"] * 10 + ["hold"] * 100)
    short.lock_cycle = None
    assert logic_bench.check_lock_count(case, short)[0]


def test_rail_counts_only_while_locked():
    cycles = logic_bench.DISTURB_CYCLE + 10
    states = ["locked"] * cycles
    dac = [200] * cycles
    dac[-3] = 255
    lock = [1] * cycles
    assert logic_bench.check_railed_locked(None, run_of(states, lock=lock, dac=dac))[0]
    lock[-3] = 0
    assert not logic_bench.check_railed_locked(None, run_of(states, lock=lock, dac=dac))[0]
    dac[-2] = 0
    assert logic_bench.check_railed_locked(None, run_of(states, lock=lock, dac=dac))[0]


def test_centred_code_from_the_integrator():
    for word, good in ((64 * 256, True), (192 * 256, True), (63 * 256 + 255, False), (193 * 256, False)):
        run = run_of(["locked"], registers={str(logic_deck.INTEGRATOR): word})
        assert logic_bench.check_code_centred(None, run)[0] == good
    assert not logic_bench.check_code_centred(None, run_of(["locked"]))[0]


def test_lock_retried_needs_two_full_runs_with_a_restart():
    limit = logic_bench.TRACK_LIMIT
    both = ["track"] * limit + ["restart", "skip", "acquire"] + ["track"] * limit + ["hold"]
    assert logic_bench.check_lock_retried(None, run_of(both))[0]
    assert not logic_bench.check_lock_retried(None, run_of(["track"] * limit + ["hold"]))[0]
    assert not logic_bench.check_lock_retried(None, run_of(["track"] * (limit - 1) + both[limit:]))[0]


def test_kept_closed_needs_tracking_after_cal_fail():
    tail = logic_bench.CLOSED_TAIL + 2
    states = ["track"] * 10 + ["hold"] * tail
    dac = [128] * 10 + [128, 129] * (tail // 2)
    run = run_of(states, dac=dac, lags=[5.0] * len(states))
    run.cal_fail_cycle = 10
    assert logic_bench.check_kept_closed(None, run)[0]
    held = run_of(states, dac=[128] * len(states), lags=[5.0] * len(states))
    held.cal_fail_cycle = 10
    assert not logic_bench.check_kept_closed(None, held)[0]
    opened = run_of(states, dac=dac, lags=[5.0] * 12 + [None] * (len(states) - 12))
    opened.cal_fail_cycle = 10
    assert not logic_bench.check_kept_closed(None, opened)[0]
    assert not logic_bench.check_kept_closed(None, run_of(states, dac=dac))[0]
