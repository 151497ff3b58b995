import numpy as np
import pytest

from pheasant import dco, spice

STEP = 4e-12


def stepped_wave(segments, ghz, grow=0.5e-9, amplitude=0.15, step=STEP, stages=(1, 1, 1, 1)):
    """Ring nodes p0..p7 of a ring that runs at ghz[i] through segment i, phase continuous;
    stage k swings stages[k] times the amplitude on each side."""
    stop = segments[-1][4]
    time = np.arange(0.0, stop, step)
    frequency = np.zeros(time.size)
    for (_, _, start, _, end), value in zip(segments, ghz):
        frequency[(time >= start) & (time < end)] = value * 1e9
    phase = 2 * np.pi * np.concatenate(([0.0], np.cumsum(frequency[:-1] * np.diff(time))))
    envelope = amplitude * (1 - np.exp(-time / grow))
    wave = {"time": time, "ivcc": np.full(time.size, -4e-3), "ivdd": np.full(time.size, -1e-3),
            "vcc": np.full(time.size, 1.5), "vdd": np.full(time.size, 1.2)}
    for k in range(4):
        swing = stages[k] * envelope * np.sin(phase - k * np.pi / 4)
        wave[f"p{k}"], wave[f"p{k + 4}"] = 1.35 + swing, 1.35 - swing
    return wave


def three_holds(corner="typ"):
    return dco.schedule([(9, 120), (9, 128), (9, 136)], corner)[0]


def flat_table(low=1.2, step=1.09, fine=0.07, gain_band=9):
    """Bands of equal ratio, each linear in code over +-fine of its centre."""
    table = {}
    for band in range(dco.BANDS):
        centre = low * step ** band
        codes = (0, 112, 128, 144, 255) if band == gain_band else (0, 255)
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


def test_a_line_changes_with_an_edge_at_the_start_of_its_hold():
    segments = [(0, 0, 0.0, 1e-9, 5e-9), (0, 1, 5e-9, 6e-9, 9e-9), (0, 1, 9e-9, 10e-9, 12e-9)]
    source, resistor = dco._line_source("d0", [0, 1, 1], segments)
    assert source == "vd0 d0_source 0 pwl(0 0 5e-09 0 5.1e-09 {vdd})"
    assert resistor == "rd0 d0_source d0 100"


# SCHEDULE

def test_points_are_grouped_by_neighbouring_bands_in_rising_order():
    points = [(15, 255), (0, 0), (15, 0), (0, 255), (1, 0), (8, 128)]
    groups = dco.group_points(points)
    assert groups[0] == [(0, 0)]
    assert groups[1] == [(0, 255), (1, 0)]
    assert groups[-2:] == [[(15, 0)], [(15, 255)]]
    assert sorted(sum(groups, [])) == sorted(points)
    for group in groups:
        assert dco.estimate_ghz(group[-1][0], code=group[-1][1]) <= dco.GROUP_RATIO * dco.estimate_ghz(group[0][0], code=group[0][1])
    assert dco.group_points(points, ratio=1.25)[0] == [(0, 0), (0, 255), (1, 0)]


@pytest.mark.parametrize("points", [[], [(3, 0), (3, 0)], [(16, 0)], [(3, 256)]])
def test_bad_point_lists_fail(points):
    with pytest.raises(ValueError):
        dco.group_points(points)


def test_holds_follow_one_another_and_settle_longer_after_a_band_change():
    segments, step = dco.schedule([(4, 0), (4, 255), (5, 0)])
    assert dco.estimate_ghz(4, code=255) > dco.estimate_ghz(5, code=0)
    for earlier, later in zip(segments, segments[1:]):
        assert later[2] == earlier[4]
    settle = [count_from - start for _, _, start, count_from, _ in segments]
    assert settle[0] == pytest.approx(dco.START_NS * 1e-9 + dco.SETTLE_CYCLES / dco.estimate_ghz(4, code=0) * 1e-9)
    assert settle[2] > settle[1]
    assert step == pytest.approx(1e-9 / dco.estimate_ghz(5, code=0) / dco.STEPS_PER_CYCLE)


def test_finer_steps_on_request():
    points = [(4, 0), (5, 0)]
    _, step = dco.schedule(points)
    _, finer = dco.schedule(points, steps_per_cycle=70)
    assert finer == pytest.approx(step * dco.STEPS_PER_CYCLE / 70)


def test_every_hold_has_room_for_its_counted_cycles_on_a_slow_ring():
    segments, _ = dco.schedule([(0, 0), (0, 255)], "slow")
    for band, code, _, count_from, stop in segments:
        period = 1e-9 / dco.estimate_ghz(band, "slow", code=code)
        assert stop - count_from >= (dco.MEASURE_CYCLES + 1) * period


def test_the_ring_starts_from_a_charge_pulse_on_steady_supplies():
    segments, step = dco.schedule([(8, 128)])
    text = dco.deck("* no models", segments, step)
    assert "vvcc vcc_source 0 {vcc}\n" in text
    start = next(line for line in text.splitlines() if line.startswith("istart "))
    assert start.split()[1:3] == ["p4", "p0"]
    values = [spice_number(word) for word in start.split("pwl(")[1].rstrip(")").split()]
    times, amps = np.array(values[0::2]), np.array(values[1::2])
    assert np.trapezoid(amps, times) == pytest.approx(50e-15)


def spice_number(word):
    scale = {"m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}
    return float(word[:-1]) * scale[word[-1]] if word[-1] in scale else float(word)


def test_a_cold_crossing_is_faster_than_its_corner():
    assert dco.speed("slow", -40) > 1.3 * dco.speed("slow")
    assert dco.speed("fast", 125) < dco.speed("fast") / 1.3


# WAVEFORMS

def test_each_hold_reads_its_own_frequency_in_either_order():
    segments = three_holds()
    for ghz in ([2.5, 2.6, 2.7], [2.7, 2.6, 2.5]):
        results = dco.curve_from_wave(stepped_wave(segments, ghz), segments)
        for (band, code, *_), value in zip(segments, ghz):
            assert results[(band, code)]["ghz"] == pytest.approx(value, rel=2e-4)
            assert abs(results[(band, code)]["drift_pct"]) < 0.02


def unsettled_second_hold(segments):
    """Three holds whose second one moves to a faster frequency half-way through its counted window."""
    wave = stepped_wave(segments, [2.5, 2.6, 2.7])
    band, code, start, count_from, stop = segments[1]
    late = wave["time"] >= (count_from + stop) / 2
    shifted = stepped_wave([(0, 0, 0.0, 0.0, (count_from + stop) / 2), (0, 1, (count_from + stop) / 2, 0, segments[-1][4])],
                           [2.6, 2.63])
    for key in ("p0", "p4"):
        wave[key][late] = shifted[key][late]
    return wave


def test_a_hold_that_has_not_settled_fails():
    segments = three_holds()
    with pytest.raises(spice.SimulationError, match="not settled"):
        dco.curve_from_wave(unsettled_second_hold(segments), segments)


def test_settling_check_can_be_lifted_and_still_reads_the_frequency():
    segments = three_holds()
    results = dco.curve_from_wave(unsettled_second_hold(segments), segments, drift_limit_pct=None)
    assert abs(results[(segments[1][0], segments[1][1])]["drift_pct"]) > dco.DRIFT_LIMIT_PCT
    assert results[(segments[0][0], segments[0][1])]["ghz"] == pytest.approx(2.5, rel=2e-4)


def test_too_few_counted_cycles_fail():
    segments = three_holds()
    wave = stepped_wave(segments, [2.5, 0.4, 2.7])
    with pytest.raises(spice.SimulationError):
        dco.curve_from_wave(wave, segments)


def test_too_few_time_steps_fail():
    segments = three_holds()
    wave = stepped_wave(segments, [2.5, 2.6, 2.7], step=1e-11)
    with pytest.raises(spice.SimulationError):
        dco.curve_from_wave(wave, segments)


def test_a_ring_that_never_starts_fails():
    segments = three_holds()
    wave = stepped_wave(segments, [2.5, 2.6, 2.7], amplitude=1e-4)
    with pytest.raises(spice.SimulationError):
        dco.curve_from_wave(wave, segments)


def test_garbled_wave_fails():
    segments = three_holds()
    wave = stepped_wave(segments, [2.5, 2.6, 2.7])
    wave["p0"][100] = np.nan
    with pytest.raises(ValueError):
        dco.curve_from_wave(wave, segments)


def test_startup_time_of_a_known_envelope():
    # 90% of the final swing after ln(10) time constants, read at a peak, so
    # the answer may fall up to one 0.4 ns cycle late
    segments = three_holds()
    wave = stepped_wave(segments, [2.5, 2.5, 2.5], grow=1e-9)
    assert np.log(10) <= dco.startup_ns(wave) <= np.log(10) + 0.4


def test_power_of_known_currents():
    segments = three_holds()
    results = dco.curve_from_wave(stepped_wave(segments, [2.5, 2.6, 2.7]), segments)
    assert results[(9, 128)]["power_mw"] == pytest.approx(1.5 * 4 + 1.2 * 1, rel=1e-6)


# SWING AND FORWARD BIAS

def test_each_stage_swing_is_its_differential_peak():
    segments = three_holds()
    wave = stepped_wave(segments, [2.5, 2.5, 2.5], stages=(1.0, 1.2, 0.9, 1.1))
    swings = dco.stage_swings(wave, segments[2][3], segments[2][4])
    assert swings == pytest.approx([0.30, 0.36, 0.27, 0.33], rel=2e-3)


@pytest.mark.parametrize("stages", [(1.0, 0.8, 1.0, 1.3), (1.3, 1.0, 0.8, 1.0)])
def test_every_hold_reads_its_least_and_largest_stage_swing(stages):
    segments = three_holds()
    results = dco.curve_from_wave(stepped_wave(segments, [2.5, 2.6, 2.7], stages=stages), segments)
    for result in results.values():
        assert result["swing_low_v"] == pytest.approx(0.24, rel=2e-3)
        assert result["swing_high_v"] == pytest.approx(0.39, rel=2e-3)
        assert result["swing_v"] == pytest.approx(0.3 * stages[0], rel=2e-3)


def junction_wave():
    """Two junctions: q1 from a (1.30 V) to b (1.2 V, 0.05 V peak), q2 from c to ground."""
    time = np.linspace(0.0, 10e-9, 2001)
    ripple = 0.05 * np.sin(2 * np.pi * 1e9 * time)
    return {"time": time, "a": np.full(time.size, 1.30), "b": 1.2 + ripple, "c": 0.08 - ripple}


def test_forward_bias_of_known_junctions():
    wave = junction_wave()
    assert dco.forward_bias(wave, [("q1", "a", "b", "ring_stage")], 0.0, 10e-9)[0] == (pytest.approx(0.15, abs=1e-4), "q1")
    # the reverse junction is never forward biased by more than -0.05 V
    assert dco.forward_bias(wave, [("q3", "b", "a", "divbuf")], 0.0, 10e-9)[0][0] == pytest.approx(-0.05, abs=1e-4)
    assert dco.forward_bias(wave, [("q2", "c", "0", "divbuf")], 0.0, 10e-9)[0][0] == pytest.approx(0.13, abs=1e-4)


@pytest.mark.parametrize("reverse", [False, True])
def test_the_largest_forward_bias_is_found_in_either_order_in_all_and_in_each_cell(reverse):
    junctions = [("q1", "a", "b", "ring_stage"), ("q2", "c", "0", "divbuf"), ("q3", "b", "a", "divbuf")]
    if reverse:
        junctions.reverse()
    worst, cells = dco.forward_bias(junction_wave(), junctions, 0.0, 10e-9)
    assert worst == (pytest.approx(0.15, abs=1e-4), "q1")
    assert cells == {"ring_stage": pytest.approx(0.15, abs=1e-4), "divbuf": pytest.approx(0.13, abs=1e-4)}


def test_forward_bias_is_read_inside_its_window_only():
    wave = junction_wave()
    wave["a"][wave["time"] < 2e-9] = 1.9
    junctions = [("q1", "a", "b", "ring_stage")]
    assert dco.forward_bias(wave, junctions, 3e-9, 10e-9)[0][0] == pytest.approx(0.15, abs=1e-4)
    assert dco.forward_bias(wave, junctions, 0.0, 10e-9)[0][0] == pytest.approx(0.75, abs=1e-3)


def test_a_missing_or_garbled_junction_node_fails():
    wave = junction_wave()
    with pytest.raises(spice.SimulationError, match="xdco.dummy1_p"):
        dco.forward_bias(wave, [("q1", "a", "xdco.dummy1_p", "divbuf")], 0.0, 10e-9)
    wave["b"][7] = np.nan
    with pytest.raises(ValueError):
        dco.forward_bias(wave, [("q1", "a", "b", "ring_stage")], 0.0, 10e-9)
    with pytest.raises(ValueError):
        dco.forward_bias(junction_wave(), [], 0.0, 10e-9)
    with pytest.raises(spice.SimulationError):
        dco.forward_bias(junction_wave(), [("q1", "a", "b", "ring_stage")], 20e-9, 30e-9)


def test_a_missing_ring_node_fails():
    segments = three_holds()
    wave = stepped_wave(segments, [2.5, 2.6, 2.7])
    del wave["p6"]
    with pytest.raises(spice.SimulationError, match="p6"):
        dco.curve_from_wave(wave, segments)


def test_the_first_hold_reads_forward_bias_after_start_up_and_later_holds_from_their_start():
    segments = three_holds()
    wave = stepped_wave(segments, [2.5, 2.6, 2.7])
    wave["c"] = np.full(wave["time"].size, 0.1)
    wave["c"][wave["time"] < 0.3e-9] = 0.9
    junctions = [("q", "c", "0", "phase_buffer")]
    results = dco.curve_from_wave(wave, segments, junctions)
    assert results[(9, 120)]["bc_forward_v"] == pytest.approx(0.1)
    start = segments[1][2]
    wave["c"][(wave["time"] > start) & (wave["time"] < start + 0.2e-9)] = 0.5
    results = dco.curve_from_wave(wave, segments, junctions)
    assert results[(9, 128)]["bc_forward_v"] == pytest.approx(0.5)
    assert results[(9, 128)]["bc_cells_v"] == {"phase_buffer": pytest.approx(0.5)}
    assert results[(9, 136)]["bc_forward_v"] == pytest.approx(0.1)


def holds(values):
    """Hold records of band 9 codes 0, 128, 255 and band 3 code 0 from
    (swing_low, swing_high, bc) triples."""
    keys = [(9, 0), (9, 128), (9, 255), (3, 0)]
    return [{"band": band, "code": code, "swing_v": (low + high) / 2, "swing_low_v": low,
             "swing_high_v": high, "bc_forward_v": bc, "bc_device": f"q{band}_{code}",
             "bc_cells_v": {"ring_stage": bc - 0.1 * band / 9, "divbuf": bc - 0.05, "phase_buffer": bc - 0.2}}
            for (band, code), (low, high, bc) in zip(keys, values)]


@pytest.mark.parametrize("reverse", [False, True])
def test_swing_figures_take_the_gain_band_and_every_hold_for_the_bias(reverse):
    records = holds([(0.30, 0.33, 0.20), (0.31, 0.32, 0.25), (0.28, 0.36, 0.22), (0.10, 0.60, 0.41)])
    if reverse:
        records.reverse()
    figures, worst = dco.swing_figures(records, 9)
    assert figures == {"swing_v": pytest.approx(0.315), "swing_min_v": 0.28, "swing_max_v": 0.36,
                       "bc_forward_v": 0.41, "bc_ring_stage_v": pytest.approx(0.41 - 0.1 / 3),
                       "bc_divbuf_v": pytest.approx(0.36), "bc_phase_buffer_v": pytest.approx(0.21)}
    assert worst["bc_device"] == "q3_0"


def test_swing_figures_need_the_gain_band_at_mid_code():
    records = holds([(0.30, 0.33, 0.20), (0.31, 0.32, 0.25), (0.28, 0.36, 0.22), (0.10, 0.60, 0.41)])
    with pytest.raises(ValueError):
        dco.swing_figures(records, 3)


# HBT JUNCTIONS

RING_PORTS = ("in_p in_n ff_p ff_n out_p out_n " + " ".join(f"b{k}" for k in range(14, -1, -1)) + " "
              + " ".join(f"d{k}" for k in range(7, -1, -1)) + " " + " ".join(f"dn{k}" for k in range(7, -1, -1))
              + " ib vcc vdd vss")


def junction_netlist(phase_body="xqp[0] col_p in_p tail vss npn13G2 Nx=1\nxqn[0] col_n in_n tail vss npn13G2 Nx=1"):
    return (f".subckt ring_stage {RING_PORTS}\n"
            "XQA[0] out_n in_p tail_main vss npn13G2 Nx=1\n"
            "XQB[0] out_p in_n tail_main vss npn13G2 Nx=1\n"
            "XQC[0] out_n ff_p tail_ff vss npn13G2 Nx=1\n"
            "XQD[0] out_p ff_n tail_ff vss npn13G2 Nx=1\n"
            "XRP vcc out_p vss rsil w=1e-6 l=34e-6 m=1 b=0\n"
            ".ends\n"
            ".subckt divbuf in_p in_n out_p out_n ib vcc vss\n"
            "XQA[0] out_n in_p tail vss npn13G2 Nx=1\n"
            "XQB[0] out_p in_n tail vss npn13G2 Nx=1\n"
            ".ends\n"
            ".subckt phase_buffer in_p in_n phase ib vcc vdd vss\n"
            f"{phase_body}\n"
            ".ends\n")


def test_junctions_are_named_as_ngspice_flattens_the_deck(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(junction_netlist())
    junctions = dco.hbt_junctions(dco.included_cells(f".include {netlist}"))
    found = {(base, collector): name for name, base, collector, _ in junctions}
    cells = {(base, collector): cell for _, base, collector, cell in junctions}
    # stage 0 drives (p0, p4) from (p7, p3), its feed-forward pair from (p6, p2)
    assert found[("p7", "p4")] == "xdco.xstage0.xqa[0]"
    assert found[("p3", "p0")] == "xdco.xstage0.xqb[0]"
    assert found[("p6", "p4")] == "xdco.xstage0.xqc[0]"
    assert found[("p2", "p0")] == "xdco.xstage0.xqd[0]"
    assert found[("p1", "xdco.dummy1_n")] == "xdco.xbuf1.xqa[0]"
    assert found[("p0", "div_n")] == "xdco.xbuf0.xqa[0]"
    assert found[("p7", "xphase3.col_n")] == "xphase3.xqn[0]"
    assert (cells[("p7", "p4")], cells[("p1", "xdco.dummy1_n")], cells[("p7", "xphase3.col_n")]) == (
        "ring_stage", "divbuf", "phase_buffer")
    assert len(junctions) == 4 * 4 + 4 * 2 + 8 * 2
    assert "xphase7.col_p" in dco.junction_nodes(junctions)


def test_a_cell_without_hbts_or_a_missing_cell_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(junction_netlist(phase_body="XRP vcc col_p vss rppd w=2e-6 l=13.8e-6 m=1 b=0"))
    with pytest.raises(spice.SimulationError, match="phase_buffer"):
        dco.hbt_junctions(dco.included_cells(f".include {netlist}"))
    netlist.write_text(junction_netlist().split(".subckt phase_buffer")[0])
    with pytest.raises(spice.SimulationError, match="phase_buffer"):
        dco.hbt_junctions(dco.included_cells(f".include {netlist}"))


def test_an_hbt_in_a_cell_below_the_watched_ones_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(junction_netlist(phase_body="xqp[0] col_p in_p tail vss npn13G2 Nx=1\nxinner in_p col_n vss inner")
                       + ".subckt inner b c vss\nxq c b vss vss npn13G2 Nx=1\n.ends\n")
    with pytest.raises(spice.SimulationError, match="inner"):
        dco.hbt_junctions(dco.included_cells(f".include {netlist}"))


def test_the_deck_saves_and_writes_the_junction_nodes_after_its_options():
    segments, step = dco.schedule([(8, 128)])
    text = dco.deck("* no models", segments, step, nodes=["xphase3.col_n", "p1", "0"])
    lines = text.splitlines()
    save = lines.index(next(line for line in lines if line.startswith(".save ")))
    assert lines[save - 1].startswith(".options method=trap")
    vectors = lines[save].split()[1:]
    assert vectors[:8] == [f"v(p{k})" for k in range(8)]
    assert vectors[8:] == ["i(vvcc)", "i(vvdd)", "v(vcc)", "v(vdd)", "v(xphase3.col_n)"]
    written = next(line for line in lines if line.startswith("wrdata "))
    assert written.split()[2:] == vectors


def test_a_probe_file_without_every_node_fails(tmp_path):
    probe = tmp_path / "wave.txt"
    columns = len(dco.saved_vectors(["xphase3.col_n"])) - 1
    np.savetxt(probe, np.ones((5, 2 * columns)))
    with pytest.raises(spice.SimulationError):
        dco.read_wave(probe, ["xphase3.col_n"])
    np.savetxt(probe, np.ones((5, 2 * columns + 2)))
    assert set(dco.read_wave(probe, ["xphase3.col_n"])) >= {"p7", "vdd", "xphase3.col_n"}


# MISSING CELLS AND WORKERS

def test_the_deck_refuses_to_run_without_its_loads(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt bias a vss\n.ends\n.subckt ring_stage a vss\n.ends\n.subckt divbuf a vss\n.ends\n")
    includes = f".include {netlist}"
    assert dco.cells_missing(includes) == ["phase_buffer", "lane_load"]
    with pytest.raises(spice.SimulationError, match="phase_buffer, lane_load"):
        dco.measure_curve(includes, tmp_path, [(8, 128)])
    with pytest.raises(ValueError):
        dco.simulate(includes, 8, 128, tmp_path, use_cells=False)


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        dco.cells_missing(f".include {tmp_path / 'none.spice'}")


def test_workers_keep_to_the_limit(monkeypatch):
    monkeypatch.setenv("PHEASANT_WORKERS", "1")
    assert dco.workers_allowed(4) == 1
    monkeypatch.setenv("PHEASANT_WORKERS", "8")
    assert dco.workers_allowed(2) == 2
    monkeypatch.setenv("PHEASANT_WORKERS", "two")
    with pytest.raises(ValueError):
        dco.workers_allowed(2)


# TUNING FIGURES

def test_figures_of_a_known_table():
    table = flat_table()
    figures = dco.tuning_figures(table, 9)
    assert figures["f_low_ghz"] == pytest.approx(1.2 * 0.93)
    assert figures["f_high_ghz"] == pytest.approx(1.2 * 1.09 ** 15 * 1.07)
    assert figures["fine_range_pct_min"] == pytest.approx(14.0)
    # centres 9% apart, as a share of their mean
    assert figures["band_step_pct_max"] == pytest.approx(0.09 / 1.045 * 100, rel=1e-3)
    assert figures["fine_ratio"] == pytest.approx(14.0 / (0.09 / 1.045 * 100), rel=1e-3)
    # adjacent spans of 0.14 f overlap by (1.07 - 0.93 * 1.09) / 0.14
    assert figures["overlap_pct"] == pytest.approx((1.07 - 0.93 * 1.09) / 0.14 * 100)
    assert figures["gain_pct_per_code"] == pytest.approx(14.0 / 255, rel=1e-3)
    assert figures["kdco_mhz_per_code"] == pytest.approx(1.2 * 1.09 ** 9 * 0.14 / 255 * 1e3, rel=1e-3)


@pytest.mark.parametrize("band", [0, 15])
def test_least_fine_range_is_found_at_either_end(band):
    table = flat_table()
    centre = 1.2 * 1.09 ** band
    table[(band, 0)], table[(band, 255)] = centre * 0.96, centre * 1.04
    assert dco.tuning_figures(table, 9)["fine_range_pct_min"] == pytest.approx(8.0)


@pytest.mark.parametrize("band", [1, 14])
def test_largest_band_step_is_found_anywhere(band):
    table = flat_table()
    for code in (0, 255):
        table[(band, code)] *= 1.03
    steps = dco.band_steps_pct(table)
    assert max(steps) == pytest.approx(dco.tuning_figures(table, 9)["band_step_pct_max"])
    assert int(np.argmax(steps)) == band - 1


def test_a_band_falling_with_code_fails():
    table = flat_table()
    table[(5, 0)], table[(5, 255)] = table[(5, 255)], table[(5, 0)]
    with pytest.raises(ValueError):
        dco.tuning_figures(table, 9)


def test_bands_out_of_order_fail():
    table = flat_table()
    for code in (0, 255):
        table[(6, code)], table[(7, code)] = table[(7, code)], table[(6, code)]
    with pytest.raises(ValueError):
        dco.tuning_figures(table, 9)


def test_a_falling_gain_keeps_its_sign():
    table = flat_table()
    table[(9, 112)], table[(9, 144)] = table[(9, 144)], table[(9, 112)]
    assert dco.tuning_figures(table, 9)["gain_pct_per_code"] == pytest.approx(-14.0 / 255, rel=1e-3)


def test_the_gain_needs_codes_about_mid_code():
    with pytest.raises(ValueError):
        dco.gain_pct_per_code(flat_table(), 9, (0, 112))


def test_a_missing_band_fails():
    table = flat_table()
    del table[(9, 255)]
    with pytest.raises(KeyError):
        dco.tuning_figures(table, 9)


def test_nearest_band():
    assert dco.nearest_band(flat_table(), 2.5) == 9
    assert dco.nearest_band(flat_table(), 100.0) == 15


# SPEED OF THE PASSIVES' CORNER

def model_header(process, passives, suffix=""):
    models = "/kit/libs.tech/ngspice/models"
    return "\n".join(["* corner", f".lib {models}/cornerMOSlv.lib mos_{process}{suffix}",
                      f".lib {models}/cornerRES.lib res_{passives}{suffix}",
                      f".lib {models}/cornerCAP.lib cap_{passives}{suffix}",
                      f".lib {models}/cornerHBT.lib hbt_{passives}{suffix}", ".temp 125"])


def test_speed_follows_the_passives_not_the_process():
    assert dco.passives_corner(model_header("ss", "wcs")) == "slow"
    assert dco.passives_corner(model_header("ss", "bcs")) == "fast"
    assert dco.passives_corner(model_header("ff", "wcs")) == "slow"
    assert dco.passives_corner(model_header("tt", "typ", "_mismatch")) == "typ"


def test_speed_without_or_with_mixed_passives_fails():
    with pytest.raises(ValueError):
        dco.passives_corner(model_header("ss", "wcs").replace("cornerHBT", "cornerXYZ"))
    with pytest.raises(ValueError):
        dco.passives_corner(model_header("ss", "wcs").replace("cap_wcs", "cap_bcs"))
    with pytest.raises(ValueError):
        dco.passives_corner("")
