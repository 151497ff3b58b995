import numpy as np
import pytest

from benches import tdc

VDD = 1.2
WEIGHTS = (1, 2, 4, 6, 12, 21, 38, 68, 122)


def ideal_values(errors_ps, step_ps=4.0, full=274):
    """Half steps of an ideal converter: two half steps per step, zero between two codes."""
    values = 2 * np.floor(np.asarray(errors_ps, dtype=float) / step_ps) + 1
    return np.clip(values, -full, full).astype(int)


def port_waves(rows, cycle_ns=8.0, points=40):
    """Port waveforms (q8 first, then done) that hold each row for one cycle."""
    rows = np.asarray(rows)
    time = np.linspace(0, cycle_ns * len(rows), points * len(rows), endpoint=False) * 1e-9
    index = (time / (cycle_ns * 1e-9)).astype(int)
    waves = {"time": time}
    for column, port in enumerate(tdc.PORTS):
        waves[port] = VDD * rows[index, column]
    return waves


# STIMULUS

def test_edge_times_put_div_after_ref_for_a_positive_error():
    ref, div = tdc.edge_times([250.0, -250.0], warm_up=1)
    assert div[1] - ref[1] == pytest.approx(0.25)
    assert div[2] - ref[2] == pytest.approx(-0.25)
    assert div[0] - ref[0] == pytest.approx(0.25)
    assert ref[1] - ref[0] == pytest.approx(tdc.PERIOD_NS)


def test_pulse_pwl_centres_the_rising_edge():
    text = tdc.pulse_pwl([2.0], 0.5, 50.0, VDD)
    values = [float(item.rstrip("n")) for item in text.split()]
    times, levels = values[0::2], values[1::2]
    assert times[1] == pytest.approx(1.975)
    assert times[2] == pytest.approx(2.025)
    assert levels[1:3] == [0.0, VDD]
    assert times[3] - times[1] == pytest.approx(0.5)


# READING THE PORTS

def test_read_ports_takes_q8_first_and_done_last():
    rows = [[1, 0, 1, 1, 0, 0, 1, 0, 1, 1], [0, 1, 0, 0, 1, 1, 0, 1, 0, 0]]
    waves = port_waves(rows)
    bits, done = tdc.read_ports(waves["time"], waves, [4.0, 12.0], VDD)
    assert bits.tolist() == [row[:9] for row in rows]
    assert done.tolist() == [1, 0]


def test_read_ports_fails_on_a_missing_port():
    waves = port_waves([[1] * 10])
    del waves["done"]
    with pytest.raises(ValueError):
        tdc.read_ports(waves["time"], waves, [4.0], VDD)


def test_decoded_applies_the_done_rule():
    positive = [1, 0, 0, 0, 0, 0, 0, 0, 0]
    assert tdc.decoded(np.array([positive]), np.array([1]), WEIGHTS)[0] == 122 - 152
    assert tdc.decoded(np.array([positive]), np.array([0]), WEIGHTS)[0] == 274


# TRANSFER FIGURES

def test_step_fit_recovers_the_step():
    errors = np.arange(-40.0, 41.0, 1.0)
    assert tdc.step_fit(errors, ideal_values(errors, 4.0)) == pytest.approx(4.0, rel=0.05)
    assert tdc.step_fit(errors, ideal_values(errors, 2.0)) == pytest.approx(2.0, rel=0.05)


def test_step_fit_fails_on_a_stuck_reading():
    with pytest.raises(ValueError):
        tdc.step_fit([-2.0, 0.0, 2.0], [5, 5, 5])


def test_reversals_count_decreases_along_error():
    errors = np.array([3.0, -1.0, 1.0, 0.0, 2.0])
    assert tdc.reversals(errors, [7, -1, 3, 1, 5]) == 0
    assert tdc.reversals(errors, [7, -1, 1, 3, 5]) == 1


def test_reversals_reject_mismatched_inputs():
    with pytest.raises(ValueError):
        tdc.reversals([0.0, 1.0], [1, 2, 3])


def test_widest_flat_of_an_ideal_converter_is_one_step():
    errors = np.arange(-40.0, 41.0, 1.0)
    assert tdc.widest_flat(errors, ideal_values(errors, 4.0), 1.0) == pytest.approx(4.0)
    assert tdc.widest_flat(errors, ideal_values(errors, 8.0), 1.0) == pytest.approx(8.0)


@pytest.mark.parametrize("where", [-32.0, 24.0])
def test_widest_flat_finds_one_wide_code_on_either_side(where):
    errors = np.arange(-40.0, 41.0, 1.0)
    values = ideal_values(errors, 4.0)
    wide = (errors >= where) & (errors < where + 9.0)
    values[wide] = values[wide][0]
    assert tdc.widest_flat(errors[::-1], values[::-1], 1.0) == pytest.approx(9.0, abs=1.0)


def test_wrong_sign_counts_zero_and_reversed_readings():
    errors = np.array([-3000.0, -2.0, 10.0, 500.0, 3900.0, -3900.0])
    assert tdc.wrong_sign(errors, np.array([-274, 1, 5, 100, 274, -274]), 4.0) == 0
    assert tdc.wrong_sign(errors, np.array([274, 1, 0, 100, -274, -274]), 4.0) == 3


def test_wrong_sign_rejects_mismatched_inputs():
    with pytest.raises(ValueError):
        tdc.wrong_sign([1.0, 2.0], [1], 4.0)


@pytest.mark.parametrize("side", [-1.0, 1.0])
def test_saturation_edge_brackets_full_scale(side):
    errors = side * np.arange(250.0, 801.0, 50.0)
    values = ideal_values(errors, 3.8)
    low, high = tdc.saturation_edge(errors[::-1], values[::-1], 274)
    assert abs(low) == pytest.approx(500.0)
    assert abs(high) == pytest.approx(550.0)
    assert np.sign(low) == side


def test_saturation_edge_fails_without_full_scale_or_on_mixed_sides():
    errors = np.arange(250.0, 401.0, 50.0)
    with pytest.raises(ValueError):
        tdc.saturation_edge(errors, ideal_values(errors, 4.0), 274)
    with pytest.raises(ValueError):
        tdc.saturation_edge(np.array([-300.0, 300.0]), np.array([-274, 274]), 274)
    with pytest.raises(ValueError):
        tdc.saturation_edge(errors, np.full(errors.size, 274), 274)


# TIMING

def test_timing_finds_the_resolve_time_and_hold_margin():
    time = np.linspace(0, 8e-9, 8001)
    ref = np.array([1.0])
    div = np.array([1.2])
    waves = {"time": time}
    for port in tdc.PORTS:
        waves[port] = np.zeros_like(time)
    waves["q3"] = np.where((time > 2.5e-9) & (time < 6.0e-9), VDD, 0.0)
    waves["done"] = np.where(time > 2.0e-9, VDD, 0.0)
    resolve, hold = tdc.timing(time, waves, ref, div, VDD)
    assert resolve[0] == pytest.approx(2.5 - 1.2, abs=0.01)
    capture = 1.0 + tdc.PERIOD_NS / 2 + tdc.CLOCK_INSERTION_NS
    assert hold[0] == pytest.approx(6.0 - capture, abs=0.01)


def test_workers_honour_the_limit(monkeypatch):
    monkeypatch.setenv("PHEASANT_WORKERS", "1")
    assert tdc.workers() == 1
    monkeypatch.setenv("PHEASANT_WORKERS", "none")
    with pytest.raises(ValueError):
        tdc.workers()


# WHOLE BENCH ON AN IDEAL CONVERTER

def ideal_bits(error_ps, weights, step_ps=4.0):
    """Port bits (q8 first) of a converter whose steps equal its weights."""
    residue = error_ps / (step_ps / 2)
    bits = {}
    for k in range(8, -1, -1):
        bits[k] = int(residue > 0)
        residue -= weights[k] if bits[k] else -weights[k]
    return [bits[k] for k in range(8, -1, -1)]


def fake_simulate(job):
    name, errors_ps, width_ns, step_ps, vdd, includes, folder = job
    weights = WEIGHTS
    ref, div = tdc.edge_times(errors_ps)
    time = np.arange(0.0, (ref[-1] + tdc.PERIOD_NS - 0.5) * 1e-9, 0.5e-12)
    phase = (time * 1e9 - ref[0]) % tdc.PERIOD_NS
    waves = {"time": time, "supply": np.full_like(time, 1e-3)}
    waves["ref"] = np.where((time * 1e9 >= ref[0]) & (phase < tdc.PERIOD_NS / 2), vdd, 0.0)
    waves["div"] = np.zeros_like(time)
    for edge in div:
        waves["div"][(time * 1e9 >= edge) & (time * 1e9 < edge + width_ns)] = vdd
    for port in tdc.PORTS:
        waves[port] = np.zeros_like(time)
    planned = np.concatenate([np.full(tdc.WARM_UP, errors_ps[0]), errors_ps])
    for start, error in zip(ref, planned):
        inside = (time * 1e9 >= start + 1.0) & (time * 1e9 < start + tdc.PERIOD_NS + 1.0)
        for port, bit in zip(tdc.PORTS, ideal_bits(error, weights) + [1]):
            waves[port][inside] = vdd * bit
    return ref, div, waves, 1.0


def test_main_prints_every_figure_for_an_ideal_converter(tmp_path, monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = tmp_path / f"{name}.spice"
        path.write_text("* empty\n")
        monkeypatch.setenv(name, str(path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setattr(tdc, "run_jobs", lambda jobs: [fake_simulate(job) for job in jobs])
    monkeypatch.setattr(tdc.tdc_code, "read_weights", lambda: WEIGHTS)
    tdc.main()
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["step_ps"]) == pytest.approx(4.0, rel=0.05)
    assert float(figures["nonmonotonic"]) == 0
    assert float(figures["widest_flat_ps"]) <= 4.0
    assert float(figures["wrong_sign"]) == 0
    full_ps = 2.0 * sum(WEIGHTS)         # half steps of 2 ps
    assert float(figures["range_pos_ps"]) == pytest.approx(full_ps, abs=4.0)
    assert float(figures["range_neg_ps"]) == pytest.approx(full_ps, abs=4.0)
    assert float(figures["hold_margin_ns"]) > 0.2
