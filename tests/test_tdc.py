import numpy as np
import pytest

from benches import tdc
from pheasant import tdc_code

VDD = 1.2
WEIGHTS = (0, 1, 2, 4, 8, 16, 32, 64, 128)
SUB_BINARY = (0, 1, 2, 3, 7, 14, 28, 55, 111)
NEW_TDC = "Xdut ...\n.subckt tdc ref div q8 q7 q6 q5 q4 q3 q2 q1 q0 done vdd vss\nxcoarse a b tdc_coarse\nxvernier c d tdc_vernier\n"
FIRST_TDC = ".subckt tdc ref div q8 q7 q6 q5 q4 q3 q2 q1 q0 done vdd vss\nxbinary ref_held div_held tdc_binary\n"


def ideal_levels(errors_ps, half_step_ps=2.0, weights=WEIGHTS):
    """Port levels of a search that moves the residue by each compare's weight in turn, done held high."""
    errors_ps = np.asarray(errors_ps, dtype=float)
    rows = []
    for error in errors_ps:
        residue = error / half_step_ps
        decisions = np.zeros(tdc_code.COMPARES, int)
        for compare in range(tdc_code.COMPARES - 1, 0, -1):
            decisions[compare] = residue > 0
            residue -= weights[compare] if decisions[compare] else -weights[compare]
        rows.append(np.append(decisions[::-1], 1))
    return np.array(rows, dtype=int)


def ideal_stages(errors_ps, up, down, after_same=None):
    """Residues and decisions of a search whose stage k steps by up[k] or down[k].

    after_same[k], where given, is added to the step of stage k when the stage before
    decided the same way as stage k.
    """
    after_same = after_same or {}
    stages = sorted(up, reverse=True)
    last = stages[-1] - 1
    residues = {k: [] for k in stages + [last]}
    decisions = np.zeros((len(errors_ps), tdc_code.COMPARES), int)
    for cycle, error in enumerate(errors_ps):
        residue = error
        before = None
        for k in stages:
            residues[k].append(residue)
            own = int(residue > 0)
            decisions[cycle, k] = own
            step = up[k] if own else down[k]
            if before is not None and before == own:
                step += after_same.get(k, 0.0)
            residue += -step if own else step
            before = own
        residues[last].append(residue)
        decisions[cycle, last] = int(residue > 0)
    return {k: np.array(v) for k, v in residues.items()}, decisions


def port_waves(levels, cycle_ns=8.0, points=40):
    """Port waveforms that hold each row of levels for one cycle, in PORTS order."""
    levels = np.asarray(levels)
    time = np.linspace(0, cycle_ns * len(levels), points * len(levels), endpoint=False) * 1e-9
    index = (time / (cycle_ns * 1e-9)).astype(int)
    return time, [VDD * levels[index, port] for port in range(levels.shape[1])]


def edge_wave(time_ns, edges_ns, rising=True, width_ns=0.03, pulse_ns=1.0):
    """A pulse a time in edges_ns, pulse_ns long, with smooth edges of about width_ns."""
    wave = np.zeros_like(time_ns)
    for edge in edges_ns:
        rise = 0.5 * (1 + np.tanh((time_ns - edge) / width_ns * 2))
        fall = 0.5 * (1 + np.tanh((time_ns - edge - pulse_ns) / width_ns * 2))
        wave = wave + rise - fall
    return VDD * wave if rising else VDD * (1 - wave)


# STAGE NETS

def test_stage_nets_take_a_net_that_joins_the_cells_from_the_tdc_level():
    text = NEW_TDC + "xcoarse ref_free div_free ref_low r3 d3 latch_en q8 q7 q6 q5 q4 vdd vss tdc_coarse\n" \
        "xvernier r3 d3 latch_en ref_low q3 q2 q1 q0 done vdd vss tdc_vernier\n"
    nets = tdc.stage_nets(text)
    assert nets[3] == ("xdut.r3", "xdut.d3")
    assert nets[4] == ("xdut.xcoarse.r4", "xdut.xcoarse.d4")
    assert nets[2] == ("xdut.xvernier.r2", "xdut.xvernier.d2")


def test_late_edges_count_edges_past_their_windows():
    edges = {8: (np.array([2.1, 10.2]), np.array([2.2, 13.5])), 7: (np.array([4.9, 10.3]), np.array([2.3, 10.4]))}
    assert tdc.late_edges(edges, [5.0, 13.0]) == 1
    assert tdc.late_edges(edges, [4.5, 13.0]) == 2


def test_stage_nets_of_the_nine_compare_tdc():
    nets = tdc.stage_nets(NEW_TDC)
    assert sorted(nets) == list(range(9))
    assert nets[8] == ("xdut.xcoarse.r8", "xdut.xcoarse.d8")
    assert nets[4] == ("xdut.xcoarse.r4", "xdut.xcoarse.d4")
    assert nets[3] == ("xdut.xvernier.r3", "xdut.xvernier.d3")
    assert nets[0] == ("xdut.xvernier.r0", "xdut.xvernier.d0")


def test_stage_nets_of_the_first_build():
    nets = tdc.stage_nets(FIRST_TDC)
    assert sorted(nets) == list(range(1, 9))
    assert nets[8] == ("xdut.ref_held", "xdut.div_held")
    assert nets[7] == ("xdut.xbinary.r1", "xdut.xbinary.d1")
    assert nets[1] == ("xdut.xbinary.r7", "xdut.xbinary.d7")


def test_stage_nets_fail_on_an_unknown_tdc():
    with pytest.raises(ValueError):
        tdc.stage_nets(".subckt tdc ref div q8 q7 q6 q5 q4 q3 q2 q1 q0 done vdd vss\nxother a b c\n")


def test_tied_ports_of_the_first_build_and_none_of_the_new_tdc():
    text = FIRST_TDC + "xlast q0 vdd vss sg13g2_tielo\nxdone done vdd vss sg13g2_tiehi\n"
    assert tdc.tied_ports(text) == ["q0", "done"]
    assert tdc.tied_ports(NEW_TDC) == []


def test_tied_ports_of_the_committed_tdc():
    text = (tdc.spice.ROOT / "spice/tdc.sp").read_text()
    assert set(tdc.tied_ports(text)) <= {"q0", "done"}


# CYCLE PLAN

def test_sweep_plan_holds_every_sweep_point_once_in_a_fixed_order():
    errors, widths, kinds = tdc.sweep_plan()
    again, _, _ = tdc.sweep_plan()
    assert np.array_equal(errors, again)
    assert kinds[0] == tdc.WARM
    sweep = (kinds == tdc.FINE) | (kinds == tdc.STAGE)
    assert sorted(errors[sweep]) == sorted(tdc.FINE_PS)


def test_every_stage_lag_follows_each_sign_once():
    errors, _, kinds = tdc.sweep_plan()
    staged = np.flatnonzero((kinds == tdc.STAGE) | (kinds == tdc.REPEAT))
    for lag in tdc.STAGE_PS:
        cycles = staged[errors[staged] == lag]
        assert cycles.size == 2
        assert sorted(np.sign(errors[cycles - 1])) == [-1.0, 1.0]
    assert np.all(np.abs(errors[staged]) <= 10.0)
    assert np.sum(kinds == tdc.STAGE) == tdc.STAGE_PS.size


def test_reference_plan_repeats_the_head_of_the_main_run():
    errors, widths, kinds = tdc.sweep_plan()
    head, head_widths, head_kinds = tdc.reference_plan()
    assert np.array_equal(errors[:head.size], head)
    assert np.array_equal(kinds[:head.size], head_kinds)
    assert np.sum(head_kinds == tdc.STAGE) == tdc.CHECKED == 10


def test_sweep_plan_takes_every_sign_case_at_both_div_widths():
    errors, widths, kinds = tdc.sweep_plan()
    for width in (0.38, 0.55):
        cases = (kinds == tdc.SIGN) & np.isclose(widths, width)
        assert sorted(errors[cases]) == sorted(tdc.SIGN_PS)
    assert np.all(widths[(kinds == tdc.FINE) | (kinds == tdc.STAGE) | (kinds == tdc.REPEAT)] == tdc.DIV_WIDTH_NS)
    assert sorted(set(np.abs(tdc.SIGN_PS))) == [800.0, 3500.0, 3900.0]


def test_sweep_plan_pulses_never_overlap():
    errors, widths, _ = tdc.sweep_plan()
    _, div = tdc.edge_times(errors)
    assert tdc.clock_pwl(div, widths, VDD).startswith("0 0 ")


def test_clock_pwl_rejects_overlapping_pulses():
    with pytest.raises(ValueError):
        tdc.clock_pwl([2.0, 2.2], 0.3, VDD)


def test_clock_pwl_takes_a_width_for_each_pulse():
    points = tdc.clock_pwl([2.0, 10.0], [0.3, 0.48], VDD).split()
    times = [float(text.rstrip("n")) for text in points[2::2]]
    assert times[2] - times[0] == pytest.approx(0.3)
    assert times[6] - times[4] == pytest.approx(0.48)


def test_edge_times_put_div_after_ref_for_a_positive_error():
    ref, div = tdc.edge_times([250.0, -250.0])
    assert div[0] - ref[0] == pytest.approx(0.25)
    assert div[1] - ref[1] == pytest.approx(-0.25)
    assert ref[1] - ref[0] == pytest.approx(tdc.PERIOD_NS)


def test_windows_start_before_the_earlier_edge_and_last_three_and_a_half_ns_after_ref():
    starts, stops = tdc.windows([300.0, -300.0, -3900.0])
    ref, div = tdc.edge_times([300.0, -300.0, -3900.0])
    assert starts[0] == pytest.approx(ref[0] - 0.05)
    assert starts[1] == pytest.approx(div[1] - 0.05)
    assert starts[2] == pytest.approx(div[2] - 0.05)
    assert np.allclose(stops - ref, 3.5)


def test_every_plan_has_windows_apart():
    errors, _, _ = tdc.sweep_plan()
    starts, stops = tdc.windows(errors)
    assert np.all(starts[1:] > stops[:-1])
    lags, _ = tdc.range_plan((40.0, 1500.0), (40.0, 1500.0))
    tdc.windows(np.concatenate([lags, [1500.0, -1500.0]]))


def test_window_envelope_is_high_only_inside():
    text = tdc.window_envelope([2.0], [5.0]).split()
    times = [float(item.rstrip("n")) for item in text[0::2]]
    levels = [float(item) for item in text[1::2]]
    assert np.interp(1.9, times, levels) == 0 and np.interp(3.0, times, levels) == 1
    assert np.interp(5.5, times, levels) == 0


def test_dummy_frequency_scales_inversely_with_the_step():
    assert tdc.dummy_ghz(1.0) == pytest.approx(3 * tdc.dummy_ghz(3.0))
    assert 1e3 / tdc.dummy_ghz(3.0) / 3.0 == pytest.approx(tdc.LARGEST_STEPS_PER_PERIOD)


# EDGES

def test_crossing_time_of_a_coarsely_sampled_edge():
    fine = np.linspace(0.0, 2.0, 20001)
    for spacing in (0.005, 0.01):
        time = np.arange(0.0, 2.0, spacing)
        rising = edge_wave(time, [1.0123])
        falling = edge_wave(time, [0.7031], rising=False)
        exact_rise = fine[np.argmax(edge_wave(fine, [1.0123]) >= VDD / 2)]
        exact_fall = fine[np.argmax(edge_wave(fine, [0.7031], rising=False) <= VDD / 2)]
        assert tdc.crossing_time(time, rising, VDD / 2, 0.5, 1.5) == pytest.approx(exact_rise, abs=2e-4)
        assert tdc.crossing_time(time, falling, VDD / 2, 0.5, 1.5) == pytest.approx(exact_fall, abs=2e-4)


def test_crossing_time_keeps_to_its_window():
    time = np.arange(0.0, 4.0, 0.005)
    wave = edge_wave(time, [1.0, 3.0], pulse_ns=0.5)
    assert tdc.crossing_time(time, wave, VDD / 2, 2.5, 3.5) == pytest.approx(3.0, abs=0.002)
    assert tdc.crossing_time(time, wave, VDD / 2, 0.0, 1.5) == pytest.approx(1.0, abs=0.002)


@pytest.mark.parametrize("start, stop", [(1.5, 1.9), (5.0, 6.0)])
def test_crossing_time_fails_without_a_crossing(start, stop):
    time = np.arange(0.0, 4.0, 0.005)
    with pytest.raises(ValueError):
        tdc.crossing_time(time, edge_wave(time, [1.0]), VDD / 2, start, stop)


def test_crossing_time_rejects_garbled_waves():
    with pytest.raises(ValueError):
        tdc.crossing_time([0.0, 1.0, 2.0], [0.0, 1.2], VDD / 2, 0.0, 2.0)


def test_stage_edges_give_positive_residues_when_d_lags():
    time = np.arange(0.0, 20.0, 0.002)
    waves = {"r": edge_wave(time, [2.30, 10.40]), "d": edge_wave(time, [2.35, 10.38])}
    edges = tdc.stage_edges(time, waves, {8: ("r", "d")}, [1.9, 9.9], [5.0, 13.0], VDD)
    residues = tdc.residues_ps(edges)
    assert residues[8] == pytest.approx([50.0, -20.0], abs=0.2)


def test_stage_edges_skip_a_re_arm_that_falls_before_the_stage_above_fires():
    time = np.arange(0.0, 12.0, 0.002)
    waves = {"r8": edge_wave(time, [2.10]), "d8": edge_wave(time, [2.12]),
             "r7": edge_wave(time, [-4.9, 2.60], pulse_ns=6.85), "d7": edge_wave(time, [-4.8, 2.65], pulse_ns=6.85)}
    nets = {8: ("r8", "d8"), 7: ("r7", "d7")}
    edges = tdc.stage_edges(time, waves, nets, [1.9], [5.0], VDD)
    assert edges[7][0] == pytest.approx([2.60], abs=0.002)
    assert tdc.residues_ps(edges)[7] == pytest.approx([50.0], abs=0.3)


def test_stage_edges_fail_on_a_missing_net():
    time = np.arange(0.0, 4.0, 0.01)
    with pytest.raises(ValueError):
        tdc.stage_edges(time, {"r": edge_wave(time, [1.0])}, {8: ("r", "d")}, [0.5], [3.0], VDD)


def test_largest_steps_reads_only_inside_the_windows():
    time = np.concatenate([np.arange(0.0, 1.0, 0.025), np.arange(1.0, 4.0, 0.003), np.arange(4.0, 6.0, 0.025)])
    assert tdc.largest_steps(time, [1.0], [4.0]) == pytest.approx(3.0, abs=0.01)
    with pytest.raises(ValueError):
        tdc.largest_steps(time, [10.0], [11.0])


def test_active_stops_end_each_window_where_done_drops_the_step_limit():
    time = np.arange(0.0, 20.0, 0.01)
    active = ((time > 1.0) & (time < 2.5)) | ((time > 11.0) & (time < 14.0))
    ends = tdc.active_stops(time, active.astype(float), [1.0, 11.0], [4.5, 13.5])
    assert ends == pytest.approx([2.5, 13.5], abs=0.011)


def test_active_stops_fail_on_a_window_never_raised_or_a_garbled_envelope():
    time = np.arange(0.0, 10.0, 0.01)
    with pytest.raises(ValueError):
        tdc.active_stops(time, np.zeros(time.size), [1.0], [4.0])
    with pytest.raises(ValueError):
        tdc.active_stops(time, np.ones(time.size - 1), [1.0], [4.0])
    late = ((time > 1.5) & (time < 3.0)).astype(float)
    with pytest.raises(ValueError):
        tdc.active_stops(time, late, [1.0], [4.0])


def test_active_source_follows_done_unless_done_is_tied():
    assert "done" not in tdc.active_source(VDD, True)
    text = tdc.active_source(VDD, False)
    assert "v(done)" in text and "1.08" in text
    capacitor = [line for line in text.splitlines() if line.startswith("Cdone")][0]
    assert float(capacitor.split()[-1]) * 1e3 == pytest.approx(tdc.DONE_LAG_PS * 1e-12)


# STAGE TABLE

UP = {8: 200.0, 7: 110.0, 6: 61.0, 5: 34.0, 4: 19.0, 3: 10.6, 2: 5.9, 1: 3.3}
DOWN = {8: 200.0, 7: 108.0, 6: 61.0, 5: 34.0, 4: 19.0, 3: 10.6, 2: 5.9, 1: 3.3}


def test_stage_table_rows_follow_the_search():
    residues, decisions = ideal_stages([5.0], UP, DOWN)
    table = tdc.stage_table(residues, decisions)
    sign = table[table[:, 1] == 8][0]
    assert sign[2] == pytest.approx(5.0)
    assert sign[3] == -1 and sign[4] == 1
    assert sign[5] == pytest.approx(-195.0)
    assert sign[6] == pytest.approx(200.0)
    second = table[table[:, 1] == 7][0]
    assert second[3] == 1 and second[4] == 0
    assert second[6] == pytest.approx(108.0)
    last = table[table[:, 1] == 0][0]
    assert np.isnan(last[5]) and np.isnan(last[6])


def test_stage_table_rejects_garbled_input():
    residues, decisions = ideal_stages([5.0, -3.0], UP, DOWN)
    with pytest.raises(ValueError):
        tdc.stage_table(residues, decisions[:1])
    gapped = {k: v for k, v in residues.items() if k != 5}
    with pytest.raises(ValueError):
        tdc.stage_table(gapped, decisions)


def test_step_summary_recovers_each_direction():
    lags = np.array(tdc.STAGE_PS)
    residues, decisions = ideal_stages(lags, UP, DOWN)
    summary = tdc.step_summary(tdc.stage_table(residues, decisions))
    assert summary[7]["up"] == pytest.approx(110.0)
    assert summary[7]["down"] == pytest.approx(108.0)
    assert summary[7]["direction"] == pytest.approx(2.0)
    assert summary[8]["direction"] == pytest.approx(0.0)
    assert 0 not in summary


@pytest.mark.parametrize("stage, change, other", [(2, 0.8, 1), (1, -0.8, 2)])
def test_dependence_takes_the_larger_change_in_either_order(stage, change, other):
    lags = np.arange(-10.0, 10.5, 0.5)
    residues, decisions = ideal_stages(lags, UP, DOWN, after_same={stage: change, other: 0.3})
    summary = tdc.step_summary(tdc.stage_table(residues, decisions))
    assert summary[stage]["dependence"] == pytest.approx(0.8)
    assert summary[other]["dependence"] == pytest.approx(0.3)
    assert np.isnan(summary[5]["dependence"])
    assert tdc.dependence_ps(summary) == pytest.approx(0.8)


def test_dependence_fails_when_no_stage_met_both_decisions_before_it():
    summary = {8: {"dependence": float("nan")}, 7: {"dependence": float("nan")}}
    with pytest.raises(ValueError):
        tdc.dependence_ps(summary)


def test_step_summary_marks_a_direction_never_taken():
    residues, decisions = ideal_stages([5.0, 7.0], UP, DOWN)
    summary = tdc.step_summary(tdc.stage_table(residues, decisions))
    assert np.isnan(summary[8]["down"]) and summary[8]["down_count"] == 0
    assert summary[8]["up_count"] == 2


def test_convergence_finds_the_worst_move_in_either_run():
    residues, decisions = ideal_stages([5.0, -3.0], UP, DOWN)
    moved = {k: v.copy() for k, v in residues.items()}
    moved[4][1] += 0.3
    moved[2][0] -= 0.1
    assert tdc.convergence_ps(moved, residues, decisions, decisions) == (pytest.approx(0.3), 0)
    assert tdc.convergence_ps(residues, moved, decisions, decisions) == (pytest.approx(0.3), 0)


def test_convergence_stops_at_a_split_decision():
    residues, decisions = ideal_stages([5.0, -3.0], UP, DOWN)
    other = decisions.copy()
    other[0, 3] = 1 - other[0, 3]
    moved = {k: v.copy() for k, v in residues.items()}
    moved[2][0] += 50.0
    worst, split = tdc.convergence_ps(moved, residues, decisions, other)
    assert split == 1 and worst == pytest.approx(0.0)


def test_convergence_rejects_different_stages():
    residues, decisions = ideal_stages([5.0], UP, DOWN)
    fewer = {k: v for k, v in residues.items() if k != 0}
    with pytest.raises(ValueError):
        tdc.convergence_ps(fewer, residues, decisions, decisions)


# READING

def test_ideal_levels_reproduce_a_binary_code():
    levels = ideal_levels([-600.0, -1.0, 1.0, 5.0, 600.0])
    values = tdc.reading(levels, WEIGHTS)
    assert list(values) == [-255, -1, 1, 3, 255]


def test_reading_adds_the_offset():
    levels = ideal_levels([-1.0, 1.0])
    assert list(tdc.reading(levels, WEIGHTS, 2)) == [1, 3]


def test_sample_ports_reads_each_port_in_order():
    rows = [[1, 0, 1, 1, 0, 0, 1, 0, 0, 1], [0, 1, 0, 0, 1, 1, 0, 1, 0, 0]]
    time, waves = port_waves(rows)
    assert tdc.sample_ports(time, waves, [4.0, 12.0], VDD).tolist() == rows


def test_sample_ports_rejects_a_missing_port():
    time, waves = port_waves([[1] * 10])
    with pytest.raises(ValueError):
        tdc.sample_ports(time, waves[:9], [4.0], VDD)


def test_reading_takes_q8_as_the_sign_and_q1_as_the_last_compare():
    sign_only = [1, 0, 0, 0, 0, 0, 0, 0, 0, 1]
    last_only = [0, 0, 0, 0, 0, 0, 0, 1, 0, 1]
    assert tdc.reading([sign_only, last_only], SUB_BINARY).tolist() == [111 - 110, 1 - 220]


def test_reading_applies_the_done_rule():
    positive = [1, 0, 0, 0, 0, 0, 0, 0, 0, 0]
    negative = [0, 1, 1, 1, 1, 1, 1, 1, 0, 0]
    assert tdc.reading([positive, negative], SUB_BINARY).tolist() == [221, -221]


@pytest.mark.parametrize("levels", [[[1] * 9], [[1, 0, 2, 0, 0, 0, 0, 0, 0, 1]], [1] * 10])
def test_reading_rejects_garbled_levels(levels):
    with pytest.raises(ValueError):
        tdc.reading(levels, WEIGHTS)


def test_decisions_by_compare_put_q8_last():
    rows = [[1, 0, 0, 0, 0, 0, 0, 1, 0, 1]]
    assert tdc.decisions_by_compare(rows).tolist() == [[0, 1, 0, 0, 0, 0, 0, 0, 1]]


# SWEEP FIGURES

def test_half_step_fit_recovers_the_half_step():
    errors = np.arange(-40.0, 41.0, 1.0)
    for half_step in (2.0, 1.0):
        values = tdc.reading(ideal_levels(errors, half_step), WEIGHTS)
        assert tdc.half_step_fit(errors, values) == pytest.approx(half_step, rel=0.05)


def test_half_step_fit_fails_on_a_stuck_reading():
    with pytest.raises(ValueError):
        tdc.half_step_fit([-2.0, 0.0, 2.0], [5, 5, 5])


def test_reversals_counts_decreases_along_error():
    errors = np.array([3.0, -1.0, 1.0, 0.0, 2.0])
    assert tdc.reversals(errors, [7, -1, 3, 1, 5]) == 0
    assert tdc.reversals(errors, [7, -1, 1, 3, 5]) == 1


def test_reversals_rejects_mismatched_inputs():
    with pytest.raises(ValueError):
        tdc.reversals([0.0, 1.0], [1, 2, 3])


def test_widest_flat_known_answers():
    errors = np.arange(0.0, 10.0, 1.0)
    assert tdc.widest_flat(errors, [0, 0, 1, 1, 1, 1, 2, 3, 3, 4]) == pytest.approx(4.0)
    assert tdc.widest_flat(errors, [0, 1, 2, 3, 4, 5, 6, 7, 8, 9]) == pytest.approx(1.0)


def test_widest_flat_reads_both_orders():
    errors = np.arange(0.0, 10.0, 1.0)
    early = [0, 0, 0, 0, 0, 1, 2, 3, 3, 4]
    late = [0, 1, 1, 2, 3, 4, 4, 4, 4, 4]
    assert tdc.widest_flat(errors, early) == pytest.approx(4.5)
    assert tdc.widest_flat(errors, late) == pytest.approx(4.5)
    assert tdc.widest_flat(errors[::-1], early[::-1]) == pytest.approx(4.5)


def test_widest_flat_splits_a_value_that_returns():
    errors = np.arange(0.0, 8.0, 1.0)
    assert tdc.widest_flat(errors, [0, 0, 0, 1, 0, 0, 0, 2]) == pytest.approx(3.0)


def test_widest_flat_rejects_mismatched_inputs():
    with pytest.raises(ValueError):
        tdc.widest_flat([0.0, 1.0, 2.0], [1, 2])


def test_zero_jump_of_a_converter_without_a_gap_is_one_step():
    errors = np.arange(-4.0, 5.0, 1.0)
    values = np.array([-5, -5, -3, -1, -1, 1, 3, 3, 5])
    assert tdc.zero_jump(errors, values, 1.65) == pytest.approx(3.3)
    assert tdc.zero_jump(errors[::-1], values[::-1], 1.65) == pytest.approx(3.3)


def test_zero_jump_sees_a_gap_and_scales_with_the_half_step():
    errors = np.array([-2.0, -1.0, 0.0, 1.0, 2.0])
    values = np.array([-7, -5, 11, 13, 15])
    assert tdc.zero_jump(errors, values, 1.25) == pytest.approx(20.0)
    assert tdc.zero_jump(errors, values, 2.5) == pytest.approx(40.0)


def test_zero_jump_reads_across_a_zero_reading():
    errors = np.array([-2.0, -1.0, 0.0, 1.0, 2.0])
    assert tdc.zero_jump(errors, [-2, -1, 0, 1, 2], 1.0) == pytest.approx(2.0)


def test_zero_jump_fails_with_one_sign():
    with pytest.raises(ValueError):
        tdc.zero_jump([-1.0, 1.0], [1, 3], 1.0)
    with pytest.raises(ValueError):
        tdc.zero_jump([-1.0, 1.0, 2.0], [1, 3], 1.0)


def test_sweep_figures_on_an_ideal_converter():
    errors = np.arange(-40.0, 41.0, 1.0)
    values = tdc.reading(ideal_levels(errors, 2.0), WEIGHTS)
    figures = tdc.sweep_figures(errors, values)
    assert figures["step_ps"] == pytest.approx(4.0, rel=0.05)
    assert figures["half_step_ps"] == pytest.approx(2.0, rel=0.05)
    assert figures["nonmonotonic"] == 0
    assert figures["flat_ps"] == pytest.approx(4.0, abs=0.5)
    assert figures["jump_zero_ps"] == pytest.approx(4.0, abs=0.3)
    assert abs(figures["zero_ps"]) < 1.0


def test_sweep_figures_see_a_gap_at_zero():
    errors = np.arange(-40.0, 41.0, 1.0)
    wide = (0, 1, 2, 4, 8, 16, 32, 64, 136)
    figures = tdc.sweep_figures(errors, tdc.reading(ideal_levels(errors, 2.0), wide))
    assert figures["jump_zero_ps"] > 15.0


def test_zero_offset_finds_the_crossing_on_either_side():
    errors = np.arange(-40.0, 41.0, 1.0)
    assert tdc.zero_offset(errors, (errors + 6.0) / 2.0) == pytest.approx(-6.0)
    assert tdc.zero_offset(errors, (errors - 4.0) / 2.0) == pytest.approx(4.0)
    assert tdc.zero_offset(errors[::-1], (errors[::-1] - 4.0) / 2.0) == pytest.approx(4.0)


def test_zero_offset_fails_on_a_falling_or_stuck_reading():
    with pytest.raises(ValueError):
        tdc.zero_offset([-2.0, 0.0, 2.0], [3, 1, -1])
    with pytest.raises(ValueError):
        tdc.zero_offset([-2.0, 0.0, 2.0], [1, 1, 1])


def test_wrong_signs_counts_each_side():
    errors = np.array([-3900.0, -800.0, 800.0, 3900.0])
    assert tdc.wrong_signs(errors, [-223, -223, 223, 223]) == 0
    assert tdc.wrong_signs(errors, [223, -223, 223, 223]) == 1
    assert tdc.wrong_signs(errors, [-223, -223, 223, -7]) == 1
    assert tdc.wrong_signs(errors, [223, 7, -5, -223]) == 4


def test_wrong_signs_rejects_a_case_without_error_or_reading():
    with pytest.raises(ValueError):
        tdc.wrong_signs([0.0, 800.0], [-1, 223])
    with pytest.raises(ValueError):
        tdc.wrong_signs([800.0], [])


# RANGE SEARCH

def test_probes_split_the_bracket_evenly():
    assert tdc.probes((40.0, 1500.0), 3) == pytest.approx([405.0, 770.0, 1135.0])


def test_narrow_converges_on_a_known_edge():
    edge = 333.3
    bracket = (40.0, 1500.0)
    for _ in range(8):
        magnitudes = tdc.probes(bracket)
        bracket = tdc.narrow(bracket, magnitudes, magnitudes >= edge)
    assert bracket[0] < edge <= bracket[1]
    assert bracket[1] - bracket[0] < 0.1


def test_narrow_keeps_the_smallest_saturated_probe():
    assert tdc.narrow((40.0, 1500.0), [405.0, 770.0, 1135.0], [False, True, True]) == (405.0, 770.0)
    assert tdc.narrow((40.0, 1500.0), [405.0, 770.0, 1135.0], [True, True, True]) == (40.0, 405.0)
    assert tdc.narrow((40.0, 1500.0), [405.0, 770.0, 1135.0], [False, False, False]) == (1135.0, 1500.0)


def test_narrow_rejects_garbled_probes():
    with pytest.raises(ValueError):
        tdc.narrow((40.0, 1500.0), [30.0], [True])
    with pytest.raises(ValueError):
        tdc.narrow((40.0, 1500.0), [400.0, 800.0], [True])


def test_range_plan_interleaves_the_sides_after_a_warm_cycle():
    lags, kinds = tdc.range_plan((40.0, 440.0), (40.0, 840.0), 3)
    assert kinds[0] == tdc.WARM and lags[0] == 0.0
    assert sorted(lags[1:][lags[1:] > 0]) == pytest.approx([240.0, 440.0, 640.0])
    assert sorted(-lags[1:][lags[1:] < 0]) == pytest.approx([140.0, 240.0, 340.0])
    assert np.all(np.sign(lags[1:-1]) != np.sign(lags[2:]))


# TIMING

def test_last_transitions_finds_the_final_edge_in_each_window():
    time = np.linspace(0, 4e-9, 4001)
    wave = np.where((time > 1.3e-9) & (time < 1.5e-9), VDD, 0.0)
    still = np.zeros_like(time)
    latest = tdc.last_transitions(time, [wave] + [still] * 9, [1.0, 2.0], [2.0, 4.0], VDD)
    assert latest[0] == pytest.approx(1.5, abs=0.002)
    assert latest[1] == pytest.approx(2.0)


def test_first_transitions_finds_the_earliest_edge_in_each_window():
    time = np.linspace(0, 4e-9, 4001)
    first = np.where((time > 1.3e-9) & (time < 1.5e-9), VDD, 0.0)
    second = np.where(time > 1.4e-9, VDD, 0.0)
    still = np.zeros_like(time)
    earliest = tdc.first_transitions(time, [second, first] + [still] * 8, [1.0, 2.0], [2.0, 4.0], VDD)
    assert earliest[0] == pytest.approx(1.3, abs=0.002)
    assert earliest[1] == pytest.approx(4.0)


def test_worker_count_honours_the_limit(monkeypatch):
    monkeypatch.delenv("PHEASANT_WORKERS", raising=False)
    assert tdc.worker_count() == 1
    monkeypatch.setenv("PHEASANT_WORKERS", "2")
    assert tdc.worker_count() == 2
    monkeypatch.setenv("PHEASANT_WORKERS", "two")
    with pytest.raises(ValueError):
        tdc.worker_count()


def test_split_plan_keeps_every_cycle_and_the_stage_cycles_together():
    errors, widths, kinds = tdc.sweep_plan()
    first, second = tdc.split_plan(errors, widths, kinds)
    assert second[2][0] == tdc.WARM and second[0][0] == 0.0
    assert np.array_equal(np.concatenate([first[0], second[0][1:]]), errors)
    assert np.array_equal(np.concatenate([first[2], second[2][1:]]), kinds)
    assert np.sum((first[2] == tdc.STAGE) | (first[2] == tdc.REPEAT)) == 2 * tdc.STAGE_PS.size
    assert np.sum(first[2] == tdc.SIGN) == 2 * tdc.SIGN_PS.size
    assert abs(first[0].size - second[0].size) <= 1
    _, div = tdc.edge_times(second[0])
    tdc.clock_pwl(div, second[1], VDD)


def test_split_plan_fails_with_nothing_to_split_off():
    with pytest.raises(ValueError):
        tdc.split_plan(np.zeros(3), np.zeros(3), np.array([tdc.WARM, tdc.STAGE, tdc.STAGE]))


def test_search_range_stops_where_each_side_reaches_its_far_reading(monkeypatch):
    # A reading that rises 1 a 2 ps, flat beyond -333 and +271 ps, where the last
    # compare leaves the low side two short of full scale as the nine-compare TDC does.
    def fake_simulate(lags, widths, vdd, includes, folder, name, nets, step):
        return {"lags": np.asarray(lags)}

    def fake_levels(waves, lags, vdd):
        return (np.asarray(lags),)

    def fake_reading(lags, weights, offset):
        lags = np.asarray(lags, dtype=float)
        return np.where(lags >= 271.0, 181, np.where(lags <= -333.0, -179, np.round(lags / 2)))

    monkeypatch.setattr(tdc, "simulate", fake_simulate)
    monkeypatch.setattr(tdc, "cycle_levels", fake_levels)
    monkeypatch.setattr(tdc, "reading", fake_reading)
    negative, positive, runs, low, high = tdc.search_range(1.2, "", "", {}, WEIGHTS, 0)
    assert negative == pytest.approx(333.0, abs=tdc.RANGE_RESOLUTION_PS)
    assert positive == pytest.approx(271.0, abs=tdc.RANGE_RESOLUTION_PS)
    assert (low, high) == (-179, 181)
    assert runs == 5


def test_search_range_fails_when_the_outer_end_is_not_the_far_reading(monkeypatch):
    monkeypatch.setattr(tdc, "simulate", lambda lags, *args: {"lags": np.asarray(lags)})
    monkeypatch.setattr(tdc, "cycle_levels", lambda waves, lags, vdd: (np.asarray(lags),))
    monkeypatch.setattr(tdc, "reading", lambda lags, weights, offset: np.where(np.abs(lags) >= 1500.0, 0, lags))
    with pytest.raises(tdc.spice.SimulationError):
        tdc.search_range(1.2, "", "", {}, WEIGHTS, 0)
