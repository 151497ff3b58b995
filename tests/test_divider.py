import importlib.util

import numpy as np
import pytest

from pheasant import spice

_spec = importlib.util.spec_from_file_location("divider_bench", spice.ROOT / "benches/divider.py")
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)

PERIOD = 0.4e-9
RELEASE = 10e-9


def clock(count=400):
    return np.arange(count) * PERIOD


def pulses(ratio, latency=5.25, count=4, width=0.5, skip=()):
    """div rising and falling edges after RELEASE, one every 2 M input periods."""
    rises = RELEASE + (latency + 2 * ratio * np.arange(count)) * PERIOD
    rises = np.delete(rises, list(skip))
    return rises, rises + width * 2 * PERIOD


def count(rises, falls, ratio=10, periods=2, asserted=0.0, end=RELEASE + 120 * PERIOD):
    return bench.count_release(clock(), rises, falls, ratio, periods, asserted, RELEASE, end, PERIOD)


# COUNT

def test_exact_division_has_no_miscount():
    rises, falls = pulses(10)
    miscounts, latency, widths = count(rises, falls)
    assert miscounts == 0
    assert latency == pytest.approx(5.25)
    assert widths == pytest.approx([0.5] * 4)


def test_one_cycle_long_or_short_is_a_miscount():
    for extra in (1, -1):
        rises, falls = pulses(10)
        rises[2:] += extra * PERIOD
        falls[2:] += extra * PERIOD
        assert count(rises, falls)[0] == 1


def test_wrong_ratio_or_half_rate_counts_every_period():
    rises, falls = pulses(11)
    assert count(rises, falls, ratio=10)[0] == 3
    rises, falls = pulses(5, count=8)
    assert count(rises, falls, ratio=10)[0] == 7


def test_missing_pulse_and_short_run_are_miscounts():
    rises, falls = pulses(10, skip=[1])
    assert count(rises, falls)[0] == 1
    rises, falls = pulses(10, count=2)
    assert count(rises, falls)[0] == 1


def test_no_pulse_counts_every_period():
    assert count(np.array([]), np.array([]), periods=2) == (2, None, [])


def test_pulse_in_reset_is_a_miscount():
    rises, falls = pulses(10)
    rises = np.concatenate([[RELEASE - 3 * PERIOD], rises])
    falls = np.concatenate([[RELEASE - 2 * PERIOD], falls])
    assert count(rises, falls, asserted=2e-9)[0] == 1


def test_garbled_edges_raise():
    rises, falls = pulses(10)
    rises[1] = np.nan
    with pytest.raises(ValueError):
        count(rises, falls)
    with pytest.raises(ValueError):
        count(falls[::-1], rises)


# PULSE WIDTH

def test_width_is_measured_to_the_next_falling_edge():
    rises, falls = pulses(10, width=0.3)
    assert count(rises, falls)[2] == pytest.approx([0.3] * 4)


def test_swapped_edges_fail_the_width():
    rises, falls = pulses(10, width=0.3)
    widths = count(falls, rises)[2]
    assert widths[0] == pytest.approx(9.7)
    assert bench.bad_widths(widths) == len(widths)


def test_bad_widths_counts_both_sides():
    assert bench.bad_widths([0.5, 0.5, 0.5]) == 0
    assert bench.bad_widths([0.2, 0.5, 0.9]) == 2
    assert bench.bad_widths([0.9, 0.5, 0.2]) == 2
    assert bench.bad_widths([0.5, np.inf]) == 1


# RESTART

def test_restart_spread_in_either_order():
    assert bench.restart_spread([5.3, 5.8]) == pytest.approx(0.5)
    assert bench.restart_spread([5.8, 5.3]) == pytest.approx(0.5)
    assert bench.restart_spread([5.3, None]) is None
    assert bench.restart_spread([]) is None


def test_restarts_that_share_m1_must_agree():
    assert bench.moved_restarts([(8, 12.4), (9, 12.41), (10, 16.4), (11, 16.4), (8, 12.9)]) == 0
    assert bench.moved_restarts([(10, 16.4), (11, 18.4)]) == 1
    assert bench.moved_restarts([(11, 18.4), (10, 16.4)]) == 1
    assert bench.moved_restarts([(8, 12.4), (9, None)]) == 1
    assert bench.moved_restarts([(8, 12.4), (10, 16.4)]) == 0


def test_schedule_releases_at_the_phase_and_steps_the_ratio():
    assert bench.schedule(PERIOD, bench.BLOCKS_DOWN)[0][0] == 11
    blocks = bench.schedule(PERIOD)
    assert [block[0] for block in blocks] == [ratio for ratio, _, _ in bench.BLOCKS]
    for ratio, phase, periods, asserted, release, end in blocks:
        assert (release / PERIOD) % 1 == pytest.approx(phase)
        assert release > asserted
        assert end - release > (periods + 1) * 2 * ratio * PERIOD
    assert blocks[0][4] > bench.SETTLE_NS * 1e-9


def ring_levels(line, times, period):
    """Values of a ring stand-in B source at the given times, with vcc = 1.5 V.

    ngspice pastes a parameter expression in braces into a B source as text, so the
    braces are dropped here the same way."""
    expression = line.split(" v = ", 1)[1].replace("{", "").replace("}", "")
    return [eval(expression, {"floor": np.floor, "min": min, "max": max, "time": time, "vcc": 1.5})
            for time in times]


def test_ring_stand_in_draws_the_pulse_trapezoid():
    period = 0.5e-9
    line = bench.ring_source("bring_p", "ring_p", "{vcc - 0.35}", "{vcc}", period)
    assert line.startswith("bring_p ring_p 0 v = ({vcc - 0.35}) + ")
    shares = [0.0, 0.1, 0.2, 0.35, 0.5, 0.6, 0.7, 0.85, 1.1, 3.6]
    expected = [1.15, 1.325, 1.5, 1.5, 1.5, 1.325, 1.15, 1.15, 1.325, 1.325]
    assert ring_levels(line, [share * period for share in shares], period) == pytest.approx(expected)


def test_ring_stand_ins_are_complementary():
    period = 0.4e-9
    rising = bench.ring_source("bring_p", "ring_p", "{vcc - 0.35}", "{vcc}", period)
    falling = bench.ring_source("bring_n", "ring_n", "{vcc}", "{vcc - 0.35}", period)
    times = np.linspace(0, 3 * period, 37)
    total = np.add(ring_levels(rising, times, period), ring_levels(falling, times, period))
    assert total == pytest.approx(np.full(times.size, 2.65))


def test_logic_line_source_is_inverted():
    text = bench._logic_pwl([(0.0, 1), (5e-9, 0), (6e-9, 0), (9e-9, 1)])
    assert text == "pwl(0 0 5e-09 0 5.05e-09 {vdd} 9e-09 {vdd} 9.05e-09 0)"


# SG13_LV TERMINALS

NETLIST = """
.subckt inner a y vdd vss
xmp y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmn y a n1 vss sg13_lv_nmos w=0.3u l=0.13u
xmr n1 a vss vss sg13_hv_nmos w=0.3u l=0.45u
.ends
.subckt outer in out vdd vss
x1 in mid vdd vss inner
x2 mid out vdd vss
+ inner
xc mid vss cparasitic c=1f
.ends
"""


def test_devices_are_named_as_ngspice_flattens_them():
    cells = bench.subcircuits(NETLIST)
    devices = dict(bench.lv_devices(cells, "xtop a b vdd 0 outer"))
    assert devices == {
        "xtop.x1.xmp": ["xtop.mid", "a", "vdd", "vdd"],
        "xtop.x1.xmn": ["xtop.mid", "a", "xtop.x1.n1", "0"],
        "xtop.x2.xmp": ["b", "xtop.mid", "vdd", "vdd"],
        "xtop.x2.xmn": ["b", "xtop.mid", "xtop.x2.n1", "0"],
    }


def test_pairs_skip_shorted_terminals_and_repeat_nothing():
    pairs = bench.terminal_pairs([("m1", ["y", "a", "vdd", "vdd"]), ("m2", ["vdd", "a", "y", "vdd"])])
    assert set(pairs) == {("a", "y"), ("vdd", "y"), ("a", "vdd")}
    assert pairs[("a", "y")] == "m1"


def test_pair_control_handles_ground():
    lines = bench.pair_control([("0", "xtop.mid"), ("a", "b")])
    assert lines[0] == "let lvpair0 = vecmax(abs(0 - v(xtop.mid)))"
    assert lines[2] == "let lvpair1 = vecmax(abs(v(a) - v(b)))"
    assert lines[3] == "echo lvpair 1 $&lvpair1"


def test_read_pairs_needs_every_value():
    log = "lvpair 0 1.21\nnoise\nlvpair 1 1.4\n"
    assert bench.read_pairs(log, 2) == [1.21, 1.4]
    with pytest.raises(ValueError):
        bench.read_pairs(log, 3)
    with pytest.raises(ValueError):
        bench.read_pairs("lvpair 0 1.21\nlvpair 1 garbled\n", 2)


def test_worst_pair_in_either_order():
    pairs = [("a", "b"), ("c", "d")]
    assert bench.worst_pair(pairs, [[1.1, 1.25], [1.3, 1.2]]) == (1.3, ("a", "b"))
    assert bench.worst_pair(pairs, [[1.3, 1.2], [1.1, 1.25]]) == (1.3, ("a", "b"))
    assert bench.worst_pair(pairs, [[1.2, 1.3]]) == (1.3, ("c", "d"))
    with pytest.raises(ValueError):
        bench.worst_pair(pairs, [])


def test_missing_cell_or_no_device_fails():
    cells = bench.subcircuits(NETLIST)
    with pytest.raises(ValueError):
        bench.lv_devices(cells, "xtop a b vdd 0 nosuchcell")
    with pytest.raises(ValueError):
        bench.lv_devices(cells, "xtop a vdd 0 outer")
