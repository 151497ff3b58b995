import sys

import pytest

from pheasant import logic_deck, spice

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
