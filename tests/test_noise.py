
import numpy as np
import pytest

from pheasant import dco, measure, noise, spice

# LC TANK CASE
# A van der Pol oscillator: a 1 GHz tank with a cubic negative conductance. It is nearly
# sinusoidal, so its ISF is close to -sin with an rms of 1/sqrt(2), and it is cheap enough
# to run a long transient with a seeded white-noise current.
INDUCTANCE = 10e-9
CAPACITANCE = 2.533e-12
RESISTANCE = 1e3
AMPLITUDE = 0.5
PERIOD = 2 * np.pi * np.sqrt(INDUCTANCE * CAPACITANCE)
Q_MAX = CAPACITANCE * AMPLITUDE
G3 = 4 / (3 * RESISTANCE * AMPLITUDE ** 2)



def tank(extra, stop, step):
    return f"""lc tank for the phase-noise method
l1 p0 0 {INDUCTANCE:g}
c1 p0 0 {CAPACITANCE:g}
r1 p0 0 {RESISTANCE:g}
bneg 0 p0 i = {2 / RESISTANCE:g} * v(p0) - {G3:g} * v(p0) * v(p0) * v(p0)
{extra}
.ic v(p0)={AMPLITUDE:g}
.options method=trap seed=20261221
.tran {step:.4g} {stop:.4g} 0 {step:.4g} uic
.control
run
wrdata wave.txt v(p0)
quit
.endc
.end
"""


def run_tank(tmp_path, extra, stop, step):
    spice.run(tank(extra, stop, step), "tank", tmp_path)
    data = spice.read_wrdata(tmp_path / "wave.txt", ["p0"])
    data["p4"] = np.zeros_like(data["p0"])
    return data


def kicked_tank(tmp_path):
    charge = 0.01 * Q_MAX
    first = 20 * PERIOD
    kicks = noise.kick_times(first, PERIOD)
    width = noise.KICK_WIDTH * PERIOD
    extra = f"ikick 0 p0 pwl({noise.kick_pwl(kicks, charge, width)})"
    wave = run_tank(tmp_path, extra, kicks[-1] + noise.KICK_SPACING * PERIOD, PERIOD / 200)
    return noise.analyse_kicks(wave, kicks, PERIOD, charge)


def test_kicks_give_the_isf_of_a_sinusoidal_tank(tmp_path):
    result = kicked_tank(tmp_path)
    assert result["gamma_rms"] * Q_MAX == pytest.approx(1 / np.sqrt(2), rel=0.1)
    assert abs(result["gamma_mean"]) * Q_MAX < 0.1
    # v = A sin(2 pi x) after its rising crossing, so Gamma = cos(2 pi x): charge at the
    # rising crossing advances the next one, and at the falling crossing delays it
    phase = result["phase"]
    rising = result["gamma"][(phase < 0.1) | (phase > 0.9)]
    falling = result["gamma"][(phase > 0.4) & (phase < 0.6)]
    assert rising.size and np.all(rising > 0)
    assert falling.size and np.all(falling < 0)
    assert result["share"] == pytest.approx(0.01, rel=0.2)


def test_isf_predicts_the_diffusion_of_white_noise(tmp_path):
    # trrandom type 2 is Gaussian with PARAM1 its standard deviation; type 1 is uniform
    # and read as Gaussian gives a third of the variance.
    # This is the factor-of-2 check of the white-noise sum: the timing variance that the
    # ISF and L(f) predict for a seeded white current, against the period spread of one
    # transient that carries it.
    kicked = kicked_tank(tmp_path / "kicks")
    step = PERIOD / 50
    density = 2.5e-19                                    # one-sided, A^2/Hz
    sigma = np.sqrt(density / (2 * step))
    cycles = 420
    wave = run_tank(tmp_path / "noise", f"inoise 0 p0 dc 0 trrandom(2 {step:.6g} 0 {sigma:.6g} 0)",
                    cycles * PERIOD, PERIOD / 100)
    edges = measure.rising_edges(wave["time"], wave["p0"], 0.0)
    measured = noise.measured_diffusion(edges[20:])
    predicted = noise.diffusion_from_white(kicked["gamma_rms"], density, PERIOD)
    assert measured / predicted == pytest.approx(1.0, abs=0.3)

    # the same prediction through L(f) of one stage
    offset = np.array([1e6])
    white, _ = noise.ring_phase_noise(offset, kicked["phase"], kicked["gamma"], np.arange(16) / 16,
                                      np.full(16, density), np.zeros(16), stages=1)
    phase_diffusion = white[0] * (2 * np.pi * offset[0]) ** 2     # L = D / (2 pi f)^2 for one side
    assert phase_diffusion * (PERIOD / (2 * np.pi)) ** 2 == pytest.approx(predicted, rel=0.05)


# FIT AND ISF ARITHMETIC

def synthetic_crossings(period, kicks, advances, drift=0.0, cycles=80):
    times, kinds = [], []
    for n in range(2 * cycles):
        time = n * period / 2 + drift * (n / (2 * cycles)) ** 2
        time -= sum(advance for kick, advance in zip(kicks, advances) if time > kick)
        times.append(time)
        kinds.append(n % 2)
    return np.array(times), np.array(kinds, float)


@pytest.mark.parametrize("drift", [0.0, 3e-12])
def test_fit_recovers_unequal_advances_in_order(drift):
    period = 400e-12
    kicks = 5.13 * period + np.arange(10) * 3.1 * period
    advances = np.linspace(-1e-12, 2e-12, 10)[::-1]
    times, kinds = synthetic_crossings(period, kicks, advances, drift)
    fitted, found, _, residual = noise.fit_shifts(times, kinds, kicks, 1.5 * period, 3 * period)
    assert fitted == pytest.approx(period, rel=1e-3)
    assert np.allclose(found, advances, atol=2e-14)
    assert residual < 1e-14


def test_fit_refuses_kicks_without_crossings_between():
    period = 400e-12
    kicks = 5 * period + np.arange(10) * 0.2 * period
    times, kinds = synthetic_crossings(period, kicks, np.zeros(10))
    with pytest.raises(ValueError):
        noise.fit_shifts(times, kinds, kicks, 1.5 * period, 3 * period)


def test_isf_sign_and_scale():
    # 1 ps earlier for 1 fC in a 400 ps cycle
    assert noise.isf([1e-12], 400e-12, 1e-15)[0] == pytest.approx(2 * np.pi / 400e-12 / 1e-15 * 1e-12)
    assert noise.isf([-1e-12], 400e-12, 1e-15)[0] < 0


def test_isf_figures_of_a_sine():
    phase = np.random.default_rng(1).uniform(0, 1, 40)
    mean, rms = noise.isf_figures(phase, np.sin(2 * np.pi * phase))
    assert abs(mean) < 0.05
    assert rms == pytest.approx(1 / np.sqrt(2), rel=0.05)


def test_crossings_must_alternate():
    time = np.linspace(0, 1, 11)
    wave = np.array([-1, 1, -1, 1, 1, -1, -1, 1, -1, 1, -1], float)
    noise.crossings(time, wave)
    with pytest.raises(ValueError):
        noise.crossings(time[:3], np.array([-1.0, 1.0, 1.0]))


def test_largest_gap():
    assert noise.largest_gap([0.1, 0.2, 0.9]) == pytest.approx(0.7)
    assert noise.largest_gap([0.9, 0.1, 0.2]) == pytest.approx(0.7)


# NOISE DENSITIES

def test_white_and_flicker_fit():
    frequency = np.logspace(4, 8, 21)
    density = 4e-21 * (1 + 500e3 / frequency)
    white, flicker = noise.white_flicker(frequency, density)
    assert white == pytest.approx(4e-21, rel=1e-3)
    assert flicker / white == pytest.approx(500e3, rel=1e-3)


def test_fit_refuses_too_few_points():
    with pytest.raises(ValueError):
        noise.white_flicker([1e8, 2e8], [1e-21, 1e-21])


def test_garbled_noise_output_fails(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text("1e4 nan\n1e5 nan\n1e6 nan\n1e7 nan\n1e8 nan\n")
    with pytest.raises(spice.SimulationError):
        noise.read_noise(path)
    with pytest.raises(spice.SimulationError):
        noise.read_noise(tmp_path / "absent.txt")


def test_ring_noise_follows_the_isf_where_the_noise_is():
    offset = np.array([1e6])
    gamma_phase = np.arange(20) / 20
    gamma = np.where(gamma_phase < 0.5, 1e13, 1e12)
    bias_phase = np.arange(12) / 12
    loud_early = np.where(bias_phase < 0.5, 1e-20, 1e-22)
    loud_late = loud_early[::-1].copy()
    early, _ = noise.ring_phase_noise(offset, gamma_phase, gamma, bias_phase, loud_early, np.zeros(12))
    late, _ = noise.ring_phase_noise(offset, gamma_phase, gamma, bias_phase, loud_late, np.zeros(12))
    assert early[0] > 10 * late[0]


def test_ring_noise_scales_with_stages_and_offset():
    offset = np.array([1e6, 2e6])
    args = (np.arange(20) / 20, np.full(20, 1e13), np.arange(12) / 12, np.full(12, 1e-20), np.full(12, 1e-14))
    white, flicker = noise.ring_phase_noise(offset, *args, stages=4)
    single, _ = noise.ring_phase_noise(offset, *args, stages=1)
    assert white[0] == pytest.approx(4 * single[0])
    assert white[0] / white[1] == pytest.approx(4)
    assert flicker[0] / flicker[1] == pytest.approx(8)
    # L = N g^2 S / (2 (2 pi f)^2)
    assert white[0] == pytest.approx(4 * 1e26 * 1e-20 / (2 * (2 * np.pi * 1e6) ** 2))


def test_phase_origin_is_a_rising_crossing_whichever_kind_comes_first():
    period = 400e-12
    kicks = 5.13 * period + np.arange(6) * 3.1 * period
    times, kinds = synthetic_crossings(period, kicks, np.zeros(6))
    for lead in (3.0 * period, 3.25 * period):
        _, _, offset, _ = noise.fit_shifts(times, kinds, kicks, 1.5 * period, lead)
        assert np.mod(offset / period + 1e-6, 1.0) == pytest.approx(1e-6, abs=1e-4)


def test_operating_point_keeps_node_voltages_only(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text("p0 = 1.300000e+00\nxbias.kick = 1.8e-02\nvvcc#branch = -1.0e-02\n"
                    "n.xbias.xm1.nsg13_lv_nmos#bi = 5.0e-01\n")
    assert noise.read_operating_point(path) == {"p0": 1.3, "xbias.kick": 0.018}
    path.write_text("no values here\n")
    with pytest.raises(spice.SimulationError):
        noise.read_operating_point(path)
    with pytest.raises(spice.SimulationError):
        noise.read_operating_point(tmp_path / "absent.txt")


def white_spectra(level, count=12):
    frequency = np.logspace(4, 10.3, 64)
    return [(frequency, np.full(frequency.size, level))] * count


def test_bands_add_up_to_the_white_form():
    offset = np.array([1e6])
    gamma_phase = np.arange(20) / 20
    gamma = 1e13 * (np.cos(2 * np.pi * gamma_phase) + 0.3 * np.sin(4 * np.pi * gamma_phase) + 0.2)
    bias_phase = np.arange(12) / 12
    low, near = noise.ring_phase_noise_bands(offset, gamma_phase, gamma, bias_phase, white_spectra(1e-20),
                                             400e-12, harmonics=6)
    white, _ = noise.ring_phase_noise(offset, gamma_phase, gamma, bias_phase, np.full(12, 1e-20), np.zeros(12))
    assert low[0] + near[0] == pytest.approx(white[0], rel=0.02)
    assert low[0] == pytest.approx(white[0] * 0.2 ** 2 / (0.2 ** 2 + 0.5 + 0.045), rel=0.05)


def test_noise_below_the_carrier_only_reaches_through_the_mean():
    offset = np.array([1e6])
    gamma_phase = np.arange(20) / 20
    gamma = 1e13 * np.cos(2 * np.pi * gamma_phase)
    frequency = np.logspace(4, 10.3, 64)
    low_pass = 1e-20 / (1 + (frequency / 50e6) ** 4)
    spectra = [(frequency, low_pass)] * 12
    low, near = noise.ring_phase_noise_bands(offset, gamma_phase, gamma, np.arange(12) / 12, spectra, 400e-12)
    white, _ = noise.ring_phase_noise(offset, gamma_phase, gamma, np.arange(12) / 12, np.full(12, 1e-20),
                                      np.zeros(12))
    assert low[0] + near[0] < 1e-3 * white[0]


def test_bands_refuse_a_short_noise_run():
    frequency = np.logspace(4, 9, 30)
    spectra = [(frequency, np.full(30, 1e-20))] * 12
    with pytest.raises(ValueError):
        noise.ring_phase_noise_bands(np.array([1e6]), np.arange(20) / 20, np.ones(20), np.arange(12) / 12,
                                     spectra, 400e-12)


# RING AND NOISE DECKS

def cell_includes(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(f".subckt {name} a vss\n.ends\n"
                               for name in ("bias", "ring_stage", "divbuf", "phase_buffer", "lane_load")))
    return f".include {netlist}"


def deck_lines(text, prefix):
    return [line for line in text.splitlines() if line.startswith(prefix)]


def test_dco_circuit_holds_one_band_and_code_with_real_loads(tmp_path):
    circuit = noise.dco_circuit(cell_includes(tmp_path), 4, 0b10100101, "typ")
    assert ".tran" not in circuit and ".control" not in circuit
    assert len(deck_lines(circuit, "xphase")) == 8 and len(deck_lines(circuit, "xlane")) == 8
    assert len(deck_lines(circuit, "xbias ")) == 1
    levels = {line.split()[0][1:]: line.split("pwl(")[1] for line in deck_lines(circuit, "v")
              if "_source 0 pwl(" in line and line.split()[0][1] in "bd"}
    assert [levels[f"b{k}"] == "0 {vdd})" for k in range(15)] == [k < 11 for k in range(15)]
    assert [levels[f"d{k}"] == "0 {vdd})" for k in range(8)] == [bool(0b10100101 >> k & 1) for k in range(8)]


def test_dco_circuit_refuses_missing_cells_and_bad_points(tmp_path):
    netlist = tmp_path / "bias.spice"
    netlist.write_text(".subckt bias a vss\n.ends\n")
    with pytest.raises(spice.SimulationError):
        noise.dco_circuit(f".include {netlist}", 4, 128, "typ")
    with pytest.raises(ValueError):
        noise.dco_circuit(cell_includes(tmp_path), 16, 128, "typ")
    with pytest.raises(ValueError):
        noise.dco_circuit(cell_includes(tmp_path), 4, 256, "typ")


def test_ring_deck_kicks_only_when_asked(tmp_path):
    includes = cell_includes(tmp_path)
    period = 400e-12
    free = noise.ring_deck(includes, 4, 128, "typ", period, "free.txt", stop=noise.free_stop(period))
    assert "ikick" not in free
    assert f".tran {period / noise.STEPS_PER_CYCLE:.4g} {noise.free_stop(period):.4g}" in free
    kicks = noise.kick_times(10e-9, period)
    kicked = noise.ring_deck(includes, 4, 128, "typ", period, "kick.txt", kicks, 8e-12, 40e-9)
    assert len(deck_lines(kicked, "ikick p4 p0 pwl(")) == 1
    assert kicked.count(".tran") == 1


def test_free_run_outlasts_the_dco_settling():
    period = 400e-12
    stop = noise.free_stop(period)
    assert stop == pytest.approx(dco.START_NS * 1e-9 + (noise.START_CYCLES + noise.FREE_CYCLES + 2) * period)
    assert noise.free_stop(2 * period) > stop


def test_complement_lines_are_the_inverse_of_the_dac_lines():
    for code in (0, 1, 128, 255):
        levels = {line.split()[0][1:]: line.split()[3] for line in noise.control_sources(7, code)}
        for k in range(8):
            high = bool(code >> k & 1)
            assert levels[f"d{k}"] == ("{vdd}" if high else "0")
            assert levels[f"dn{k}"] == ("0" if high else "{vdd}")
    with pytest.raises(ValueError):
        noise.control_sources(7, -1)


def test_bias_deck_ring_stages_take_every_control_port():
    voltages = {f"p{k}": 0.1 * k for k in range(8)}
    deck = noise.bias_deck("* cells", 3, 200, voltages, "noise.txt")
    stages = [line.split() for line in deck_lines(deck, "xstage")]
    assert len(stages) == 3
    controls = ([f"b{k}" for k in range(14, -1, -1)] + [f"d{k}" for k in range(7, -1, -1)]
                + [f"dn{k}" for k in range(7, -1, -1)])
    for words in stages:
        assert words[-1] == "ring_stage"
        assert words[7:7 + len(controls)] == controls
        assert len(words) == 1 + 6 + len(controls) + 4 + 1
    assert "vp3 fp3 0 0.300000" in deck


def test_bias_deck_ends_every_bias_output_once():
    deck = noise.bias_deck("* cells", 3, 128, {f"p{k}": 1.0 for k in range(8)}, "noise.txt")
    outputs = deck_lines(deck, "xbias ")[0].split()[1:-3]
    assert len(outputs) == 18
    loads = [line.split() for line in deck.splitlines()
             if line.startswith(("xstage", "xbuf", "xphase", "xsink"))]
    for output in outputs:
        users = [words for words in loads if output in words[1:]]
        assert len(users) == 1, output
    sinks = deck_lines(deck, "xsink")
    assert all("sg13_lv_nmos" in line for line in sinks)
    assert "phase_buffer" not in deck and ".subckt phase_input" in deck
